* trim_dac, behavioural view: the same ports as blocks/trim_dac.sp.
* trp = vmid + s x mag x 1 mV, trn = vmid - s x mag x 1 mV (s = +1 for sgn = 0, -1 for sgn = 1): 2 mV per code
* across the trim pair, through 5 kOhm per side as in the transistor DAC.
* Ports: t6 t5 t4 t3 t2 t1 t0 sgn vmid trp trn vbn vdd vss
.subckt trim_dac t6 t5 t4 t3 t2 t1 t0 sgn vmid trp trn vbn vdd vss
Bm nm vss V = 64*u(v(t6,vss)-0.35) + 32*u(v(t5,vss)-0.35) + 16*u(v(t4,vss)-0.35) + 8*u(v(t3,vss)-0.35) + 4*u(v(t2,vss)-0.35) + 2*u(v(t1,vss)-0.35) + u(v(t0,vss)-0.35)
Rm nm vss 1meg
Bs ns vss V = 1 - 2*u(v(sgn,vss)-0.35)
Rs ns vss 1meg
Bp xp vss V = v(vmid,vss) + 1m * v(nm,vss) * v(ns,vss)
Bn xn vss V = v(vmid,vss) - 1m * v(nm,vss) * v(ns,vss)
Rp xp trp 5k
Rn xn trn 5k
.ends trim_dac
