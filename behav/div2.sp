* div2, behavioural view: the same ports as blocks/div2.sp.
* Master track-and-hold m transparent while ckin is low (takes qb), slave s transparent while ckin is high (takes
* m): q toggles after each rising edge of ckin. State node: m (0 or vdd); .ic v(X.m) forces the start state.
* Ports: ckin ckinb q qb vdd vss
.subckt div2 ckin ckinb q qb vdd vss
Sm nqb m vss ckin swlo
Cm m vss 5f
Bmr mr vss V = v(vdd,vss) * (0.5 + 0.5 * tanh((v(m,vss) - v(vdd,vss)/2) * 50))
Ss mr s ckin vss swhi
Cs s vss 5f
Bq nq vss V = v(vdd,vss) * (0.5 + 0.5 * tanh((v(s,vss) - v(vdd,vss)/2) * 50))
Bqb nqb vss V = v(vdd,vss) - v(nq,vss)
Rq nq q 1k
Cq q vss 8f
Rqb nqb qb 1k
Cqb qb vss 8f
.model swlo sw vt=-0.35 vh=0.01 ron=10 roff=1e12
.model swhi sw vt=0.35 vh=0.01 ron=10 roff=1e12
.ends div2
