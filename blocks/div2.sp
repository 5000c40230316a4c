.subckt div2 ckin ckinb q qb vdd vss
* MASTER (ckin low)
Nmp1  mp1 s     vdd vdd pmos_lvt nfin=2  $ 2 fins: m drives mr and the sb side (6 gate fins) and settles well inside the 62.5 ps half period
Nmp2  m   ckin  mp1 vdd pmos_lvt nfin=2  $ series clock device, as its data device
Nmn2  m   ckinb mn1 vss nmos_lvt nfin=2  $ series clock device, as its data device
Nmn1  mn1 s     vss vss nmos_lvt nfin=2  $ as the pmos: lvt p and n near equal a fin (sizing/tables/tt/delay.csv)
* MASTER INVERTER
Nkp   mr  m     vdd vdd pmos_lvt nfin=1  $ 1 fin: drives the s side's 4 gate fins and the master keeper's 2; mr has the whole half period
Nkn   mr  m     vss vss nmos_lvt nfin=1  $ as the pmos
* MASTER KEEPER (ckin high)
Nmkp1 mkp1 ckinb vdd vdd pmos_lvt nfin=1 $ 1 fin: holds m against leakage only; clocked, so it never fights the master
Nmkp2 m    mr  mkp1 vdd pmos_lvt nfin=1  $ data device next to m: the stack's inner node cannot share charge with m as the keeper opens
Nmkn2 m    mr  mkn1 vss nmos_lvt nfin=1  $ as the pmos
Nmkn1 mkn1 ckin vss vss nmos_lvt nfin=1  $ series clock device, 1 fin
* SLAVE (ckin high)
Nsap1 sap1 m    vdd  vdd pmos_lvt nfin=2 $ 2 fins: sb drives the q buffer's first stage and the s keeper (6 gate fins)
Nsap2 sb  ckinb sap1 vdd pmos_lvt nfin=2 $ series clock device, as its data device
Nsan2 sb  ckin  san1 vss nmos_lvt nfin=2 $ series clock device, as its data device
Nsan1 san1 m    vss  vss nmos_lvt nfin=2 $ as the pmos
Nsbp1 sbp1 mr   vdd  vdd pmos_lvt nfin=2 $ the s side equals the sb side, so that s and sb switch together
Nsbp2 s   ckinb sbp1 vdd pmos_lvt nfin=2 $ series clock device, as its data device
Nsbn2 s   ckin  sbn1 vss nmos_lvt nfin=2 $ series clock device, as its data device
Nsbn1 sbn1 mr   vss  vss nmos_lvt nfin=2 $ as the pmos
* SLAVE KEEPERS (ckin low, s and sb cross-coupled)
Nskp1 skp1 ckin vdd vdd pmos_lvt nfin=1  $ 1 fin: holds s against leakage only; clocked, so it never fights the slave
Nskp2 s    sb  skp1 vdd pmos_lvt nfin=1  $ data device next to s, as in the master keeper
Nskn2 s    sb  skn1 vss nmos_lvt nfin=1  $ as the pmos
Nskn1 skn1 ckinb vss vss nmos_lvt nfin=1 $ series clock device, 1 fin
Nbkp1 bkp1 ckin vdd vdd pmos_lvt nfin=1  $ 1 fin: holds sb, as the s keeper
Nbkp2 sb   s   bkp1 vdd pmos_lvt nfin=1  $ data device next to sb, as in the master keeper
Nbkn2 sb   s   bkn1 vss nmos_lvt nfin=1  $ as the pmos
Nbkn1 bkn1 ckinb vss vss nmos_lvt nfin=1 $ series clock device, 1 fin
* OUTPUT BUFFERS
Nq1p   o1   sb   vdd vdd pmos_lvt nfin=2  $ 2 fins: light load on the slave node (fan-out about 3 a stage)
Nq1n   o1   sb   vss vss nmos_lvt nfin=2  $ as the pmos
Nq2p   q    o1   vdd vdd pmos_lvt nfin=6  $ 6 fins: clk2g drives 80 latch clock fins of the two trees and the logic's clock input, about 6.5 fF with wire and the logic's input
Nq2n   q    o1   vss vss nmos_lvt nfin=6  $ as the pmos
Nb1p   ob1  s    vdd vdd pmos_lvt nfin=2  $ mirror of the q buffer
Nb1n   ob1  s    vss vss nmos_lvt nfin=2  $ mirror of the q buffer
Nb2p   qb   ob1  vdd vdd pmos_lvt nfin=6  $ mirror of the q buffer
Nb2n   qb   ob1  vss vss nmos_lvt nfin=6  $ mirror of the q buffer
* WIRE LOADS
Cw_m    m    vss {wire_cap*wire_scale*cap_scale}
Cw_mr   mr   vss {wire_cap*wire_scale*cap_scale}
Cw_mp1  mp1  vss {wire_cap*wire_scale*cap_scale}
Cw_mn1  mn1  vss {wire_cap*wire_scale*cap_scale}
Cw_mkp1 mkp1 vss {wire_cap*wire_scale*cap_scale}
Cw_mkn1 mkn1 vss {wire_cap*wire_scale*cap_scale}
Cw_s    s    vss {wire_cap*wire_scale*cap_scale}
Cw_sb   sb   vss {wire_cap*wire_scale*cap_scale}
Cw_sap1 sap1 vss {wire_cap*wire_scale*cap_scale}
Cw_san1 san1 vss {wire_cap*wire_scale*cap_scale}
Cw_sbp1 sbp1 vss {wire_cap*wire_scale*cap_scale}
Cw_sbn1 sbn1 vss {wire_cap*wire_scale*cap_scale}
Cw_skp1 skp1 vss {wire_cap*wire_scale*cap_scale}
Cw_skn1 skn1 vss {wire_cap*wire_scale*cap_scale}
Cw_bkp1 bkp1 vss {wire_cap*wire_scale*cap_scale}
Cw_bkn1 bkn1 vss {wire_cap*wire_scale*cap_scale}
Cw_o1   o1   vss {wire_cap*wire_scale*cap_scale}
Cw_ob1  ob1  vss {wire_cap*wire_scale*cap_scale}
.ends div2
