* thresh_dac, behavioural view: the same ports as blocks/thresh_dac.sp (8-bit dlev).
* vmid = vdd - 0.2 V (the gain buffer's output common mode at tt); dlev_dac = 1.15 mV x code,
* vthp = vmid + dlev_dac/2, vthn = vmid - dlev_dac/2 (the error slicers refer it 2:1: about 2.3 mV a code).
* Ports: d7 d6 d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdd vss
.subckt thresh_dac d7 d6 d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdd vss
Bc nc vss V = 128*u(v(d7,vss)-0.35) + 64*u(v(d6,vss)-0.35) + 32*u(v(d5,vss)-0.35) + 16*u(v(d4,vss)-0.35) + 8*u(v(d3,vss)-0.35) + 4*u(v(d2,vss)-0.35) + 2*u(v(d1,vss)-0.35) + u(v(d0,vss)-0.35)
Rc nc vss 1meg
Bm vmid vss V = v(vdd,vss) - 0.2
Bp vthp vss V = v(vdd,vss) - 0.2 + 0.000575 * v(nc,vss)
Bn vthn vss V = v(vdd,vss) - 0.2 - 0.000575 * v(nc,vss)
.ends thresh_dac
