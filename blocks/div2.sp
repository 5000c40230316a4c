* div2: dynamic CMOS divide-by-two (Dabrel receiver lane, clock divider chain ck -> ck4 -> clk2g)
*
* Function: q toggles on each rising edge of ckin; q and qb are complementary rail-to-rail CMOS at half the input
*   frequency. Dynamic C2MOS master-slave toggle flop (no keepers: the fastest node floats for half an input period,
*   62.5 ps at 8 GHz in, 125 ps at 4 GHz), then a two-inverter buffer on each output.
* Ports: ckin ckinb q qb vdd vss (ckin, ckinb complementary rail-to-rail; both are used, no local clock inverter).
* Budget: 0.3 mW at 8 GHz in (architecture, block table); 22 transistors (the first cut, static with keepers and a
*   nine-inverter delay chain on each output, had 62). Sized at tt (0.70 V, 25 C), nmos_lvt/pmos_lvt.
*
* Structure:
*   master (transparent while ckin is low):  m  = not s          (C2MOS clocked inverter)
*                                            mr = not m          (static inverter)
*   slave  (transparent while ckin is high): sb = not m, s = not mr (two C2MOS clocked inverters on the same clocks,
*                                            so s and sb switch together)
*   outputs: q = sb through two inverters, qb = s through two inverters (equal paths: q and qb stay complementary).
*   The loop s -> m -> mr -> s has three inversions: q toggles on every rising edge of ckin.
*   No delay chain: since the first-light review (F1) the deserialiser's first stage samples streams that the even
*   slicers' retiming latch has aligned to ckb; this divider's own delay after ck rising places the sampling instant
*   about half a UI inside each end of their common window (the chain run's margins: blocks/deser_1to8.sp).
*
* State nodes: m and s (q = sb = not s). Forcing them by .ic does not hold in a lane started from rest (both clocks
*   sit low until the interpolator starts, doc/notes.md, R3); the R3 test holds m, s and sb through bench-only
*   switches until the clocks run, then releases them (tests/test_divider_states.py).
*   A chain of two div2 (ck -> ck4 -> clk2g) has four states against the data.
* Timing: see blocks/deser_1to8.sp (ck rising to the ck4 edges at the first stage's cells, per corner and wire scale,
*   from the chain run).
* Wire: every local net carries {wire_cap*wire_scale*cap_scale} to vss.
*
.subckt div2 ckin ckinb q qb vdd vss
* ---- master: C2MOS clocked inverter s -> m, enabled while ckin low
Nmp1  mp1 s     vdd vdd pmos_lvt nfin=2  $ 2 fins: m drives mr and the slave's sb side (6 gate fins + wire) and settles well inside the 62.5 ps half period
Nmp2  m   ckin  mp1 vdd pmos_lvt nfin=2  $ series clock device, next to the output
Nmn2  m   ckinb mn1 vss nmos_lvt nfin=2  $ series clock device
Nmn1  mn1 s     vss vss nmos_lvt nfin=2  $ as the pmos (lvt p and n near equal per fin at 0.7 V, sizing/tables/tt/delay.csv)
* ---- mr = not m: the slave's s side
Nkp   mr  m     vdd vdd pmos_lvt nfin=1  $ 1 fin: drives the s side's 4 gate fins (FO 2); mr has the whole half period
Nkn   mr  m     vss vss nmos_lvt nfin=1  $ as the pmos
* ---- slave: two C2MOS clocked inverters enabled while ckin high: sb = not m, s = not mr
Nsap1 sap1 m    vdd  vdd pmos_lvt nfin=2 $ 2 fins: sb drives the q buffer's first stage (4 gate fins)
Nsap2 sb  ckinb sap1 vdd pmos_lvt nfin=2 $ series clock device
Nsan2 sb  ckin  san1 vss nmos_lvt nfin=2 $ series clock device
Nsan1 san1 m    vss  vss nmos_lvt nfin=2 $ as the pmos
Nsbp1 sbp1 mr   vdd  vdd pmos_lvt nfin=2 $ the s side, equal to the sb side so that s and sb switch together (s drives 8 gate fins: ob1 and the master)
Nsbp2 s   ckinb sbp1 vdd pmos_lvt nfin=2 $ series clock device
Nsbn2 s   ckin  sbn1 vss nmos_lvt nfin=2 $ series clock device
Nsbn1 sbn1 mr   vss  vss nmos_lvt nfin=2 $ as the pmos
* ---- output buffers: sb -> o1 -> q and s -> ob1 -> qb (FO about 3 a stage)
Nq1p   o1   sb   vdd vdd pmos_lvt nfin=2  $ 2 fins: light load on the slave node
Nq1n   o1   sb   vss vss nmos_lvt nfin=2  $ as the pmos
Nq2p   q    o1   vdd vdd pmos_lvt nfin=6  $ 6 fins: clk2g drives 40 latch clock gates of the two trees (1 fin each) and the logic's clock input, about 5 fF with wire
Nq2n   q    o1   vss vss nmos_lvt nfin=6  $ as the pmos
Nb1p   ob1  s    vdd vdd pmos_lvt nfin=2  $ mirror of the q buffer
Nb1n   ob1  s    vss vss nmos_lvt nfin=2  $ mirror of the q buffer
Nb2p   qb   ob1  vdd vdd pmos_lvt nfin=6  $ mirror of the q buffer
Nb2n   qb   ob1  vss vss nmos_lvt nfin=6  $ mirror of the q buffer
* ---- wire load on every local net
Cw_m    m    vss {wire_cap*wire_scale*cap_scale}
Cw_mr   mr   vss {wire_cap*wire_scale*cap_scale}
Cw_mp1  mp1  vss {wire_cap*wire_scale*cap_scale}
Cw_mn1  mn1  vss {wire_cap*wire_scale*cap_scale}
Cw_s    s    vss {wire_cap*wire_scale*cap_scale}
Cw_sb   sb   vss {wire_cap*wire_scale*cap_scale}
Cw_sap1 sap1 vss {wire_cap*wire_scale*cap_scale}
Cw_san1 san1 vss {wire_cap*wire_scale*cap_scale}
Cw_sbp1 sbp1 vss {wire_cap*wire_scale*cap_scale}
Cw_sbn1 sbn1 vss {wire_cap*wire_scale*cap_scale}
Cw_o1   o1   vss {wire_cap*wire_scale*cap_scale}
Cw_ob1  ob1  vss {wire_cap*wire_scale*cap_scale}
.ends div2
