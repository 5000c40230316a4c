* deser_1to2: 1:2 demultiplexer with retiming to its output clock (Dabrel receiver lane, deserialiser tree)
*
* Function: on each rising edge of ck launches the two bits that din carried in the last ck period: q0 the earlier
*   (sampled at ck falling), q1 the later (sampled at ck rising). Five dynamic C2MOS latches (clocked inverters, no
*   keepers), each an inversion:
*     q0 path: la (transparent ck high, samples at ck falling) -> lb (transparent ck low) -> lc (transparent ck high)
*              -> static inverter -> q0                                   (four inversions: q0 = din)
*     q1 path: ld (transparent ck low, samples at ck rising) -> le (transparent ck high) = q1  (two: q1 = din)
*   lc and le open on ck rising, so q0 and q1 change together after ck rising and hold for a whole ck period.
*   ck and ckb come from the divider's two complementary outputs (shared by every cell on them: no local clock
*   buffer). A dynamic node floats for at most half a ck period: 125 ps in the first stage (4 GHz), 250 ps in the
*   second (2 GHz); a held level moved by at most 22.8 mV at ss (0.665 V, 100 C, the leakiest corner) and never came
*   nearer vdd/2 than 305 mV (chain run, benches/deser_chain.py, 2026-12-20, every corner and wire scale).
*   q1 is le's node itself (driven while ck is high, held while ck is low; in the second stage the logic captures it
*   at ck falling, when it has just begun to float); q0 is a static inverter.
* Ports: din ck ckb q0 q1 vdd vss (ck, ckb complementary rail-to-rail)
* Budget: 0.1 mW each (architecture, block table); 22 transistors (the first cut, static with keepers and a local
*   clock buffer, had 58). Sized at tt (0.70 V, 25 C), nmos_lvt/pmos_lvt.
* Timing: see the level's header (blocks/deser_1to8.sp) for the chain run's figures at tt, ss and ff.
* Wire: every local net carries {wire_cap*wire_scale*cap_scale} to vss.
*
.subckt deser_1to2 din ck ckb q0 q1 vdd vss
* ---- la: transparent while ck high; a = not din; samples at ck falling
Nlap1 lap1 din vdd  vdd pmos_lvt nfin=2  $ 2 fins: a sampling latch must swing its node in the ~50 ps left after the odd slicer's latest decision (ss, wire_scale 2); 1 fin left a 158 mV from vdd/2 there (chain run)
Nlap2 a    ckb lap1 vdd pmos_lvt nfin=2  $ series clock device, next to the output (charge sharing stays on the rail side)
Nlan2 a    ck  lan1 vss nmos_lvt nfin=2  $ series clock device
Nlan1 lan1 din vss  vss nmos_lvt nfin=2  $ as the pmos (lvt p and n near equal per fin at 0.7 V, sizing/tables/tt/delay.csv)
* ---- lb: transparent while ck low; b = not a = din
Nlbp1 lbp1 a   vdd  vdd pmos_lvt nfin=1  $ 1 fin: b has a whole half period to follow the held a
Nlbp2 b    ck  lbp1 vdd pmos_lvt nfin=1  $ series clock device
Nlbn2 b    ckb lbn1 vss nmos_lvt nfin=1  $ series clock device
Nlbn1 lbn1 a   vss  vss nmos_lvt nfin=1  $ as the pmos
* ---- lc: transparent while ck high; c = not b = not din
Nlcp1 lcp1 b   vdd  vdd pmos_lvt nfin=1  $ 1 fin: c drives only the output inverter
Nlcp2 c    ckb lcp1 vdd pmos_lvt nfin=1  $ series clock device
Nlcn2 c    ck  lcn1 vss nmos_lvt nfin=1  $ series clock device
Nlcn1 lcn1 b   vss  vss nmos_lvt nfin=1  $ as the pmos
* ---- ld: transparent while ck low; d = not din; samples at ck rising
Nldp1 ldp1 din vdd  vdd pmos_lvt nfin=2  $ 2 fins, as la (d also drives le's 4 gate fins); with 1 fin d reached only 0.51 V of 0.665 V at ck rising (ss, wire_scale 2, chain run)
Nldp2 d    ck  ldp1 vdd pmos_lvt nfin=2  $ series clock device
Nldn2 d    ckb ldn1 vss nmos_lvt nfin=2  $ series clock device
Nldn1 ldn1 din vss  vss nmos_lvt nfin=2  $ as the pmos
* ---- le: transparent while ck high; q1 = not d = din
Nlep1 lep1 d   vdd  vdd pmos_lvt nfin=2  $ 2 fins: q1 leaves the cell (next stage's two latches, or the logic's capture flop and its wire)
Nlep2 q1   ckb lep1 vdd pmos_lvt nfin=2  $ series clock device
Nlen2 q1   ck  len1 vss nmos_lvt nfin=2  $ series clock device
Nlen1 len1 d   vss  vss nmos_lvt nfin=2  $ as the pmos
* ---- q0 = not c, static
Nq0p q0 c vdd vdd pmos_lvt nfin=2        $ 2 fins, the same drive as le so that q0 and q1 see like loads alike
Nq0n q0 c vss vss nmos_lvt nfin=2        $ as the pmos
* ---- wire load on every local net
Cw_a    a    vss {wire_cap*wire_scale*cap_scale}
Cw_b    b    vss {wire_cap*wire_scale*cap_scale}
Cw_c    c    vss {wire_cap*wire_scale*cap_scale}
Cw_d    d    vss {wire_cap*wire_scale*cap_scale}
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
.ends deser_1to2
