* retime_latch, behavioural view: the same ports as blocks/retime_latch.sp.
* qb = not din while ck is low (track-and-hold as a switch, then an ideal inverting restore); holds while ck is high.
* An RC gives about 10 ps of delay. ckb, the transistor view's second clock phase, is not used here.
* Ports: din ck ckb qb vdd vss
.subckt retime_latch din ck ckb qb vdd vss
Sr din r vss ck swlo
Cr r vss 5f
Bqb nqb vss V = v(vdd,vss) * (0.5 - 0.5 * tanh((v(r,vss) - v(vdd,vss)/2) * 50))
Rqb nqb qb 1k
Cqb qb vss 10f
.model swlo sw vt=-0.35 vh=0.01 ron=10 roff=1e12
.ends retime_latch
