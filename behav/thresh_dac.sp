* thresh_dac, behavioural view: the same ports as blocks/thresh_dac.sp.
* dlev = 4 mV x code; vthp = vmid + dlev/2, vthn = vmid - dlev/2, vmid = 0.5 V.
* Ports: d5 d4 d3 d2 d1 d0 vthp vthn vmid vdd vss
.subckt thresh_dac d5 d4 d3 d2 d1 d0 vthp vthn vmid vdd vss
Bc nc vss V = 32*u(v(d5,vss)-0.35) + 16*u(v(d4,vss)-0.35) + 8*u(v(d3,vss)-0.35) + 4*u(v(d2,vss)-0.35) + 2*u(v(d1,vss)-0.35) + u(v(d0,vss)-0.35)
Rc nc vss 1meg
Vm vmid vss 0.5
Bp vthp vss V = 0.5 + 0.002 * v(nc,vss)
Bn vthn vss V = 0.5 - 0.002 * v(nc,vss)
.ends thresh_dac
