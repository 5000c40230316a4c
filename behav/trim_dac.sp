* trim_dac, behavioural view: the same ports as blocks/trim_dac.sp.
* Sinks mag x 2 uA from trp (sgn = 0) or from trn (sgn = 1): 2 mV per code at the behavioural slicer.
* Ports: t6 t5 t4 t3 t2 t1 t0 sgn trp trn vbn vdd vss
.subckt trim_dac t6 t5 t4 t3 t2 t1 t0 sgn trp trn vbn vdd vss
.func bit(x) = u(v(x,vss) - v(vdd,vss)/2)
Bm nm vss V = 64*u(v(t6,vss)-0.35) + 32*u(v(t5,vss)-0.35) + 16*u(v(t4,vss)-0.35) + 8*u(v(t3,vss)-0.35) + 4*u(v(t2,vss)-0.35) + 2*u(v(t1,vss)-0.35) + u(v(t0,vss)-0.35)
Rm nm vss 1meg
Bp trp vss I = 2u * v(nm,vss) * (1 - u(v(sgn,vss)-0.35))
Bn trn vss I = 2u * v(nm,vss) * u(v(sgn,vss)-0.35)
.ends trim_dac
