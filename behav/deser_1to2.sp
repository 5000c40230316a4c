* deser_1to2, behavioural view: the same ports as blocks/deser_1to2.sp.
* a: latch transparent while ck is high (holds the bit din carried at ck falling); q0 = flip-flop of a on ck rising,
* q1 = flip-flop of din on ck rising; so each rising edge launches the period's earlier bit on q0 and its later bit
* on q1. Latches are track-and-holds with ideal level restoring; an RC gives about 10 ps of clock-to-q.
* Ports: din ck ckb q0 q1 vdd vss (ckb, the transistor view's second clock phase, is not used here)
.subckt deser_1to2 din ck ckb q0 q1 vdd vss
Sa din a ck vss swhi
Ca a vss 5f
Bar ar vss V = v(vdd,vss) * (0.5 + 0.5 * tanh((v(a,vss) - v(vdd,vss)/2) * 50))
Sm0 ar m0 vss ck swlo
Cm0 m0 vss 5f
Bm0 m0r vss V = v(vdd,vss) * (0.5 + 0.5 * tanh((v(m0,vss) - v(vdd,vss)/2) * 50))
Ss0 m0r s0 ck vss swhi
Cs0 s0 vss 5f
Sm1 din m1 vss ck swlo
Cm1 m1 vss 5f
Bm1 m1r vss V = v(vdd,vss) * (0.5 + 0.5 * tanh((v(m1,vss) - v(vdd,vss)/2) * 50))
Ss1 m1r s1 ck vss swhi
Cs1 s1 vss 5f
Bq0 nq0 vss V = v(vdd,vss) * (0.5 + 0.5 * tanh((v(s0,vss) - v(vdd,vss)/2) * 50))
Rq0 nq0 q0 1k
Cq0 q0 vss 10f
Bq1 nq1 vss V = v(vdd,vss) * (0.5 + 0.5 * tanh((v(s1,vss) - v(vdd,vss)/2) * 50))
Rq1 nq1 q1 1k
Cq1 q1 vss 10f
.model swlo sw vt=-0.35 vh=0.01 ron=10 roff=1e12
.model swhi sw vt=0.35 vh=0.01 ron=10 roff=1e12
.ends deser_1to2
