.subckt trim_dac t6 t5 t4 t3 t2 t1 t0 sgn vmid trp trn vbn vdd vss
* MAGNITUDE AND SIGN
Bm nm vss V = 64*u(v(t6,vss)-0.35) + 32*u(v(t5,vss)-0.35) + 16*u(v(t4,vss)-0.35) + 8*u(v(t3,vss)-0.35) + 4*u(v(t2,vss)-0.35) + 2*u(v(t1,vss)-0.35) + u(v(t0,vss)-0.35)
Rm nm vss 1meg
Bs ns vss V = 1 - 2*u(v(sgn,vss)-0.35)
Rs ns vss 1meg
* OUTPUTS
* 1 mV a code each side about vmid: 2 mV a code across the trim pair (the transistor DAC's 2.07 mV at tt)
Bp xp vss V = v(vmid,vss) + 1m * v(nm,vss) * v(ns,vss)
Bn xn vss V = v(vmid,vss) - 1m * v(nm,vss) * v(ns,vss)
Rp xp trp 20k $ the transistor DAC's load resistor
Rn xn trn 20k $ the transistor DAC's load resistor
Cp trp vss 3f $ the transistor DAC's output capacitor
Cn trn vss 3f $ the transistor DAC's output capacitor
.ends trim_dac
