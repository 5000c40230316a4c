* div2: static CMOS divide-by-two (Dabrel receiver lane, clock divider chain ck -> ck4 -> clk2g)
*
* Function: q toggles on each rising edge of ckin; q and qb are complementary rail-to-rail CMOS at half the input
*   frequency. C2MOS master-slave toggle flop, static (clocked keepers on every storage node), plus a buffer chain on
*   each output that drives the deserialiser clocks and sets the clock's insertion delay (see Timing).
* Ports: ckin ckinb q qb vdd vss (ckin, ckinb complementary rail-to-rail; both are used, no local clock inverter).
* Budget: 0.3 mW at 8 GHz in (architecture, block table); sized at tt (0.70 V, 25 C), nmos_lvt/pmos_lvt.
*
* Structure:
*   master (transparent while ckin is low):  m  = not s           (C2MOS, clocked keeper mr -> m while ckin high)
*                                            mr = not m           (static inverter, also the slave's second input)
*   slave  (transparent while ckin is high): sb = not m, s = not mr (differential C2MOS: both fire on the same edge,
*                                            so s and sb switch together; cross-coupled clocked keeper while ckin low)
*   outputs: q = nine inverters from sb, qb = nine inverters from s (equal paths, so q and qb stay complementary).
*   The loop s -> m -> sb/s has an odd number of inversions: q toggles on every rising edge of ckin.
*
* State nodes (for .ic): m and s (0 or vdd). While ckin is high the master holds and s = m = q (polarity of q); while
*   ckin is low the slave holds s = q and the master already shows m = not s (the next state).
*   Start state q = 0: ckin high at t = 0: .ic v(X.m)=0 v(X.s)=0      ckin low at t = 0: .ic v(X.s)=0 v(X.m)={vdd}
*   Start state q = 1: ckin high at t = 0: .ic v(X.m)={vdd} v(X.s)={vdd}  ckin low: .ic v(X.s)={vdd} v(X.m)=0
*   (forcing only m is enough when ckin starts high; forcing only s is enough when ckin starts low.)
*   A chain of two div2 (ck -> ck4 -> clk2g) has four states: (q of the first, q of the second) = 00, 01, 10, 11.
*
* Timing (chain bench tb in the deserialiser helper's scratch, tt, ideal 8 GHz ck/ckb with 15 ps edges, the lane's
*   loads: ck4b drives 4 deser_1to2 clock inputs + div2 #2, ck4 div2 #2, clk2g 8 deser_1to2):
*   ckin rising to q 50 %: 62 to 64 ps, to qb: 67 to 69 ps (qb carries the heavier load: up to 6.6 ps q/qb skew);
*   div2 #2 (ck4 -> clk2g): 63.5 to 73.5 ps. The core takes about 20 ps (a three-inverter chain gave 28 ps), the
*   chain the rest: the delay is deliberate.
*   With div2 #1 clocked from ckb, the deserialiser's first stage samples both slicer streams on the ck4 edges, so
*   this delay places that instant half-way between din1's change (ckb + t_slicer) and din0's next change
*   (ckb + 62.5 ps + t_slicer): the pass window of the slicer's clock-to-q is 10.1 to 60.6 ps at tt (see
*   deser_1to8.sp). The toggle loop (ckin falling -> m -> mr settled) is two gate delays against the 62.5 ps
*   half-period.
*   Power: the whole chain bench (2 div2 + 12 deser_1to2 + 16 x 2 fF) draws 125 uW at tt; each div2 is far below
*   its 0.3 mW (the first cut of this file, two div2 alone, drew 31 uW).
* Wire: every local net carries {wire_cap*wire_scale*cap_scale} to vss.
*
.subckt div2 ckin ckinb q qb vdd vss
* ---- master: C2MOS clocked inverter s -> m, enabled while ckin low
Nmp1  mp1 s     vdd vdd pmos_lvt nfin=2  $ 2 fins: the loop's critical edge (m must settle in 62.5 ps); FO4 of 2+2 is 8.2 ps, sizing/tables/tt/delay.csv
Nmp2  m   ckin  mp1 vdd pmos_lvt nfin=2  $ series clock device, same width as the data device
Nmn2  m   ckinb mn1 vss nmos_lvt nfin=2  $ series clock device
Nmn1  mn1 s     vss vss nmos_lvt nfin=2  $ 2 fins, as the pmos (lvt p and n near equal per fin at 0.7 V)
* ---- master keeper: static inverter m -> mr, clocked inverter mr -> m enabled while ckin high
Nkp   mr  m     vdd vdd pmos_lvt nfin=2  $ mr also drives the slave's s side: 2 fins so that s and sb see like drives
Nkn   mr  m     vss vss nmos_lvt nfin=2  $ as the pmos
Nkfp1 kp1 mr    vdd vdd pmos_lvt nfin=1  $ keeper: holds m only while the input is off, no contention, minimum fins
Nkfp2 m   ckinb kp1 vdd pmos_lvt nfin=1  $ keeper clock device, minimum
Nkfn2 m   ckin  kn1 vss nmos_lvt nfin=1  $ keeper clock device, minimum
Nkfn1 kn1 mr    vss vss nmos_lvt nfin=1  $ keeper, minimum
* ---- slave: differential C2MOS, enabled while ckin high: sb = not m, s = not mr
Nsap1 sap1 m    vdd  vdd pmos_lvt nfin=2 $ 2 fins: drives the output chain's first stage and the master input (about 4 fins of gate)
Nsap2 sb  ckinb sap1 vdd pmos_lvt nfin=2 $ series clock device
Nsan2 sb  ckin  san1 vss nmos_lvt nfin=2 $ series clock device
Nsan1 san1 m    vss  vss nmos_lvt nfin=2 $ as the pmos
Nsbp1 sbp1 mr   vdd  vdd pmos_lvt nfin=2 $ the s side, equal to the sb side so that s and sb switch together
Nsbp2 s   ckinb sbp1 vdd pmos_lvt nfin=2 $ series clock device
Nsbn2 s   ckin  sbn1 vss nmos_lvt nfin=2 $ series clock device
Nsbn1 sbn1 mr   vss  vss nmos_lvt nfin=2 $ as the pmos
* ---- slave keeper: cross-coupled clocked inverters s -> sb and sb -> s, enabled while ckin low
Nxap1 xap1 s    vdd  vdd pmos_lvt nfin=1 $ keeper, minimum (off while the slave is transparent: no contention)
Nxap2 sb  ckin  xap1 vdd pmos_lvt nfin=1 $ keeper clock device
Nxan2 sb  ckinb xan1 vss nmos_lvt nfin=1 $ keeper clock device
Nxan1 xan1 s    vss  vss nmos_lvt nfin=1 $ keeper
Nxbp1 xbp1 sb   vdd  vdd pmos_lvt nfin=1 $ keeper, minimum
Nxbp2 s   ckin  xbp1 vdd pmos_lvt nfin=1 $ keeper clock device
Nxbn2 s   ckinb xbn1 vss nmos_lvt nfin=1 $ keeper clock device
Nxbn1 xbn1 sb   vss  vss nmos_lvt nfin=1 $ keeper
* ---- output chains: sb -> o1 .. o8 -> q and s -> ob1 .. ob8 -> qb, nine inverters each (equal paths).
*      The first seven are minimum devices on purpose: they set the insertion delay (see Timing) at little power;
*      the last two taper up to the load. Each minimum stage moves the window by about 6.5 ps at tt (own sweep:
*      7, 8 and 11 stages; eight and eleven stages are in the helper's notes).
Nq1p   o1   sb   vdd vdd pmos_lvt nfin=1    $ 1 fin: light load on the slave node (the toggle loop's speed)
Nq1n   o1   sb   vss vss nmos_lvt nfin=1    $ as the pmos
Nq2p   o2   o1   vdd vdd pmos_lvt nfin=1    $ delay stage, minimum (about 6.5 ps each, own sweep of the stage count)
Nq2n   o2   o1   vss vss nmos_lvt nfin=1    $ as the pmos
Nq3p   o3   o2   vdd vdd pmos_lvt nfin=1    $ delay stage, minimum (about 6.5 ps each, own sweep of the stage count)
Nq3n   o3   o2   vss vss nmos_lvt nfin=1    $ as the pmos
Nq4p   o4   o3   vdd vdd pmos_lvt nfin=1    $ delay stage, minimum (about 6.5 ps each, own sweep of the stage count)
Nq4n   o4   o3   vss vss nmos_lvt nfin=1    $ as the pmos
Nq5p   o5   o4   vdd vdd pmos_lvt nfin=1    $ delay stage, minimum (about 6.5 ps each, own sweep of the stage count)
Nq5n   o5   o4   vss vss nmos_lvt nfin=1    $ as the pmos
Nq6p   o6   o5   vdd vdd pmos_lvt nfin=1    $ delay stage, minimum (about 6.5 ps each, own sweep of the stage count)
Nq6n   o6   o5   vss vss nmos_lvt nfin=1    $ as the pmos
Nq7p   o7   o6   vdd vdd pmos_lvt nfin=1    $ delay stage, minimum (about 6.5 ps each, own sweep of the stage count)
Nq7n   o7   o6   vss vss nmos_lvt nfin=1    $ as the pmos
Nq8p   o8   o7   vdd vdd pmos_lvt nfin=2    $ taper x2 towards the output
Nq8n   o8   o7   vss vss nmos_lvt nfin=2    $ as the pmos
Nq9p   q    o8   vdd vdd pmos_lvt nfin=4    $ drives 4 deser_1to2 clock inputs + one div2 (about 2 fF with wire): FO about 4
Nq9n   q    o8   vss vss nmos_lvt nfin=4    $ as the pmos
Nb1p   ob1  s    vdd vdd pmos_lvt nfin=1    $ mirror of the q chain
Nb1n   ob1  s    vss vss nmos_lvt nfin=1    $ mirror of the q chain
Nb2p   ob2  ob1  vdd vdd pmos_lvt nfin=1    $ mirror of the q chain
Nb2n   ob2  ob1  vss vss nmos_lvt nfin=1    $ mirror of the q chain
Nb3p   ob3  ob2  vdd vdd pmos_lvt nfin=1    $ mirror of the q chain
Nb3n   ob3  ob2  vss vss nmos_lvt nfin=1    $ mirror of the q chain
Nb4p   ob4  ob3  vdd vdd pmos_lvt nfin=1    $ mirror of the q chain
Nb4n   ob4  ob3  vss vss nmos_lvt nfin=1    $ mirror of the q chain
Nb5p   ob5  ob4  vdd vdd pmos_lvt nfin=1    $ mirror of the q chain
Nb5n   ob5  ob4  vss vss nmos_lvt nfin=1    $ mirror of the q chain
Nb6p   ob6  ob5  vdd vdd pmos_lvt nfin=1    $ mirror of the q chain
Nb6n   ob6  ob5  vss vss nmos_lvt nfin=1    $ mirror of the q chain
Nb7p   ob7  ob6  vdd vdd pmos_lvt nfin=1    $ mirror of the q chain
Nb7n   ob7  ob6  vss vss nmos_lvt nfin=1    $ mirror of the q chain
Nb8p   ob8  ob7  vdd vdd pmos_lvt nfin=2    $ mirror of the q chain
Nb8n   ob8  ob7  vss vss nmos_lvt nfin=2    $ mirror of the q chain
Nb9p   qb   ob8  vdd vdd pmos_lvt nfin=4    $ mirror of the q chain
Nb9n   qb   ob8  vss vss nmos_lvt nfin=4    $ mirror of the q chain
* ---- wire load on every local net
Cw_m    m    vss {wire_cap*wire_scale*cap_scale}
Cw_mr   mr   vss {wire_cap*wire_scale*cap_scale}
Cw_mp1  mp1  vss {wire_cap*wire_scale*cap_scale}
Cw_mn1  mn1  vss {wire_cap*wire_scale*cap_scale}
Cw_kp1  kp1  vss {wire_cap*wire_scale*cap_scale}
Cw_kn1  kn1  vss {wire_cap*wire_scale*cap_scale}
Cw_s    s    vss {wire_cap*wire_scale*cap_scale}
Cw_sb   sb   vss {wire_cap*wire_scale*cap_scale}
Cw_sap1 sap1 vss {wire_cap*wire_scale*cap_scale}
Cw_san1 san1 vss {wire_cap*wire_scale*cap_scale}
Cw_sbp1 sbp1 vss {wire_cap*wire_scale*cap_scale}
Cw_sbn1 sbn1 vss {wire_cap*wire_scale*cap_scale}
Cw_xap1 xap1 vss {wire_cap*wire_scale*cap_scale}
Cw_xan1 xan1 vss {wire_cap*wire_scale*cap_scale}
Cw_xbp1 xbp1 vss {wire_cap*wire_scale*cap_scale}
Cw_xbn1 xbn1 vss {wire_cap*wire_scale*cap_scale}
Cw_o1    o1   vss {wire_cap*wire_scale*cap_scale}
Cw_o2    o2   vss {wire_cap*wire_scale*cap_scale}
Cw_o3    o3   vss {wire_cap*wire_scale*cap_scale}
Cw_o4    o4   vss {wire_cap*wire_scale*cap_scale}
Cw_o5    o5   vss {wire_cap*wire_scale*cap_scale}
Cw_o6    o6   vss {wire_cap*wire_scale*cap_scale}
Cw_o7    o7   vss {wire_cap*wire_scale*cap_scale}
Cw_o8    o8   vss {wire_cap*wire_scale*cap_scale}
Cw_ob1   ob1  vss {wire_cap*wire_scale*cap_scale}
Cw_ob2   ob2  vss {wire_cap*wire_scale*cap_scale}
Cw_ob3   ob3  vss {wire_cap*wire_scale*cap_scale}
Cw_ob4   ob4  vss {wire_cap*wire_scale*cap_scale}
Cw_ob5   ob5  vss {wire_cap*wire_scale*cap_scale}
Cw_ob6   ob6  vss {wire_cap*wire_scale*cap_scale}
Cw_ob7   ob7  vss {wire_cap*wire_scale*cap_scale}
Cw_ob8   ob8  vss {wire_cap*wire_scale*cap_scale}
.ends div2
