* thresh_dac, behavioural view: the same ports as blocks/thresh_dac.sp.
* vmid = vdd - 0.2 V (the gain buffer's output common mode at tt); dlev_dac = 4.6 mV x code,
* vthp = vmid + dlev_dac/2, vthn = vmid - dlev_dac/2 (the error slicers refer it 2:1).
* Ports: d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdd vss
.subckt thresh_dac d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdd vss
Bc nc vss V = 32*u(v(d5,vss)-0.35) + 16*u(v(d4,vss)-0.35) + 8*u(v(d3,vss)-0.35) + 4*u(v(d2,vss)-0.35) + 2*u(v(d1,vss)-0.35) + u(v(d0,vss)-0.35)
Rc nc vss 1meg
Bm vmid vss V = v(vdd,vss) - 0.2
Bp vthp vss V = v(vdd,vss) - 0.2 + 0.0023 * v(nc,vss)
Bn vthn vss V = v(vdd,vss) - 0.2 - 0.0023 * v(nc,vss)
.ends thresh_dac
