.subckt retime_latch din ck ckb qb vdd vss
* LATCH (ck low)
Nrp1 rp1 din vdd vdd pmos_lvt nfin=2   $ 2 fins: qb drives the first stage's two sampling latches (8 gate fins) and the wire between blocks
Nrp2 qb  ck  rp1 vdd pmos_lvt nfin=2   $ series clock device, as its data device
Nrn2 qb  ckb rn1 vss nmos_lvt nfin=2   $ series clock device, as its data device
Nrn1 rn1 din vss vss nmos_lvt nfin=2   $ as the pmos: lvt p and n near equal a fin (sizing/tables/tt/delay.csv)
* WIRE LOADS
Cw_rp1 rp1 vss {wire_cap*wire_scale*cap_scale}
Cw_rn1 rn1 vss {wire_cap*wire_scale*cap_scale}
.ends retime_latch
