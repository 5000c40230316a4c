.subckt deser_1to2 din ck ckb q0 q1 vdd vss
* LATCH A (ck high, samples at ck falling)
Nlap1 lap1 din vdd  vdd pmos_lvt nfin=2  $ 2 fins: swings a in the 50 ps the odd slicer's latest decision leaves (ss, wire_scale 2, chain run)
Nlap2 a    ckb lap1 vdd pmos_lvt nfin=2  $ series clock device, as its data device
Nlan2 a    ck  lan1 vss nmos_lvt nfin=2  $ series clock device, as its data device
Nlan1 lan1 din vss  vss nmos_lvt nfin=2  $ as the pmos: lvt p and n near equal a fin (sizing/tables/tt/delay.csv)
* LATCH B (ck low)
Nlbp1 lbp1 a   vdd  vdd pmos_lvt nfin=1  $ 1 fin: b has a whole half period to follow a
Nlbp2 b    ck  lbp1 vdd pmos_lvt nfin=1  $ series clock device, as its data device
Nlbn2 b    ckb lbn1 vss nmos_lvt nfin=1  $ series clock device, as its data device
Nlbn1 lbn1 a   vss  vss nmos_lvt nfin=1  $ as the pmos
* LATCH C (ck high)
Nlcp1 lcp1 b   vdd  vdd pmos_lvt nfin=1  $ 1 fin: c drives only the q0 inverter (4 gate fins)
Nlcp2 c    ckb lcp1 vdd pmos_lvt nfin=1  $ series clock device, as its data device
Nlcn2 c    ck  lcn1 vss nmos_lvt nfin=1  $ series clock device, as its data device
Nlcn1 lcn1 b   vss  vss nmos_lvt nfin=1  $ as the pmos
* LATCH D (ck low, samples at ck rising)
Nldp1 ldp1 din vdd  vdd pmos_lvt nfin=2  $ 2 fins: at 1 fin d reached 0.51 of 0.665 V by ck rising (ss, wire_scale 2, chain run)
Nldp2 d    ck  ldp1 vdd pmos_lvt nfin=2  $ series clock device, as its data device
Nldn2 d    ckb ldn1 vss nmos_lvt nfin=2  $ series clock device, as its data device
Nldn1 ldn1 din vss  vss nmos_lvt nfin=2  $ as the pmos
* LATCH E (ck high)
Nlep1 lep1 d   vdd  vdd pmos_lvt nfin=2  $ 2 fins: q1 leaves the cell (next stage's two latches, or the logic's flop and its wire)
Nlep2 q1   ckb lep1 vdd pmos_lvt nfin=2  $ series clock device, as its data device
Nlen2 q1   ck  len1 vss nmos_lvt nfin=2  $ series clock device, as its data device
Nlen1 len1 d   vss  vss nmos_lvt nfin=2  $ as the pmos
* OUTPUT Q0
Nq0p q0 c vdd vdd pmos_lvt nfin=2        $ 2 fins: the drive of latch E, so that q0 and q1 see like loads alike
Nq0n q0 c vss vss nmos_lvt nfin=2        $ as the pmos
* KEEPER C (ck low)
Nkcp1 kcp1 ck  vdd  vdd pmos_lvt nfin=1  $ 1 fin: holds c against leakage only; clocked, so it never fights latch C
Nkcp2 c    q0  kcp1 vdd pmos_lvt nfin=1  $ data device next to c: the stack's inner node cannot share charge with c as the keeper opens
Nkcn2 c    q0  kcn1 vss nmos_lvt nfin=1  $ as the pmos
Nkcn1 kcn1 ckb vss  vss nmos_lvt nfin=1  $ series clock device, 1 fin
* KEEPER Q1 (ck low)
Nq1bp q1b q1 vdd vdd pmos_lvt nfin=1     $ 1 fin: feeds the keeper's two gate fins only
Nq1bn q1b q1 vss vss nmos_lvt nfin=1     $ as the pmos
Nkep1 kep1 ck  vdd  vdd pmos_lvt nfin=1  $ 1 fin: holds q1 and its wire against leakage only; clocked, so it never fights latch E
Nkep2 q1   q1b kep1 vdd pmos_lvt nfin=1  $ data device next to q1: with it outside, the inner node put 48 mV on q1 at clk2g falling (ss, wire_scale 2, chain run)
Nken2 q1   q1b ken1 vss nmos_lvt nfin=1  $ as the pmos
Nken1 ken1 ckb vss  vss nmos_lvt nfin=1  $ series clock device, 1 fin
* WIRE LOADS
Cw_a    a    vss {wire_cap*wire_scale*cap_scale}
Cw_b    b    vss {wire_cap*wire_scale*cap_scale}
Cw_c    c    vss {wire_cap*wire_scale*cap_scale}
Cw_d    d    vss {wire_cap*wire_scale*cap_scale}
Cw_q1b  q1b  vss {wire_cap*wire_scale*cap_scale}
Cw_lap1 lap1 vss {wire_cap*wire_scale*cap_scale}
Cw_lan1 lan1 vss {wire_cap*wire_scale*cap_scale}
Cw_lbp1 lbp1 vss {wire_cap*wire_scale*cap_scale}
Cw_lbn1 lbn1 vss {wire_cap*wire_scale*cap_scale}
Cw_lcp1 lcp1 vss {wire_cap*wire_scale*cap_scale}
Cw_lcn1 lcn1 vss {wire_cap*wire_scale*cap_scale}
Cw_ldp1 ldp1 vss {wire_cap*wire_scale*cap_scale}
Cw_ldn1 ldn1 vss {wire_cap*wire_scale*cap_scale}
Cw_lep1 lep1 vss {wire_cap*wire_scale*cap_scale}
Cw_len1 len1 vss {wire_cap*wire_scale*cap_scale}
Cw_kcp1 kcp1 vss {wire_cap*wire_scale*cap_scale}
Cw_kcn1 kcn1 vss {wire_cap*wire_scale*cap_scale}
Cw_kep1 kep1 vss {wire_cap*wire_scale*cap_scale}
Cw_ken1 ken1 vss {wire_cap*wire_scale*cap_scale}
.ends deser_1to2
