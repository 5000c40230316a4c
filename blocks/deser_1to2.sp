* deser_1to2: 1:2 demultiplexer with retiming to its output clock (Dabrel receiver lane, deserialiser tree)
*
* Function: on each rising edge of ck launches the two bits that din carried in the last ck period: q0 the earlier
*   (sampled at ck falling), q1 the later (sampled at ck rising). Static C2MOS latches with clocked keepers:
*     q0 path: la (transparent ck high, samples at ck falling) -> lb (transparent ck low) -> lc (transparent ck high)
*     q1 path: ld (transparent ck low, samples at ck rising)   -> le (transparent ck high)
*   lc and le open on ck rising, so q0 and q1 change together after ck rising and hold for a whole ck period.
*   ck is buffered once to cb (= not ck) and again to ci (= ck); the latches use ci and cb.
* Ports: din ck q0 q1 vdd vss
* Budget: 0.1 mW each (architecture, block table); sized at tt (0.70 V, 25 C), nmos_lvt/pmos_lvt. The tree runs at
*   4 GHz (first stage) and 2 GHz (second stage); outputs drive one deser_1to2 input or the logic's capture input
*   (about 2 fF).
* Timing (chain bench tb in the deserialiser helper's scratch: div2 chain + two deser_1to8, PRBS7, tt, 2 fF per output):
*   ck rising (50 %) to q0/q1 (50 %): 32.1 to 36.7 ps at 2 fF; q valid 495 ps of every 500 ps clk2g period.
*   Sampling latches la/ld, referred to the 50 % points of ck at this cell's pin and of din (10 ps din edges):
*   setup about 7 ps, hold about 5 ps (6.2..8.1 and 3.9..5.8 ps: from the pass window of the slicer delay, 10.1 to
*   60.6 ps, against ck4b's edges at ckb + 66.8..68.7 ps).
* Wire: every local net carries {wire_cap*wire_scale*cap_scale} to vss.
*
.subckt deser_1to2 din ck q0 q1 vdd vss
* ---- local clock buffer: ck -> cb -> ci
Ncbp cb ck  vdd vdd pmos_lvt nfin=2      $ 2 fins: the only load on the div2 output per deser (light, FO about 2 there)
Ncbn cb ck  vss vss nmos_lvt nfin=2      $ as the pmos
Ncip ci cb  vdd vdd pmos_lvt nfin=3      $ drives 10 clocked gates of 1-2 fins (about 1.2 fF with wire): FO about 4 from 2+2
Ncin ci cb  vss vss nmos_lvt nfin=3      $ as the pmos
* ---- la: transparent while ck high (ci = 1, cb = 0); a = not din; samples at ck falling
Nlap1 lap1 din vdd  vdd pmos_lvt nfin=2  $ 2 fins: settles a within the 125 ps bit at 4 GHz with margin; din load 4 fins
Nlap2 a    cb  lap1 vdd pmos_lvt nfin=2  $ series clock device
Nlan2 a    ci  lan1 vss nmos_lvt nfin=2  $ series clock device
Nlan1 lan1 din vss  vss nmos_lvt nfin=2  $ as the pmos
Nlak1 ar   a   vdd  vdd pmos_lvt nfin=1  $ keeper inverter, minimum
Nlak2 ar   a   vss  vss nmos_lvt nfin=1  $ keeper inverter, minimum
Nlaf1 lak1 ar  vdd  vdd pmos_lvt nfin=1  $ clocked keeper (on while ck low), minimum: no contention in C2MOS
Nlaf2 a    ci  lak1 vdd pmos_lvt nfin=1  $ keeper clock device
Nlaf3 a    cb  lak2 vss nmos_lvt nfin=1  $ keeper clock device
Nlaf4 lak2 ar  vss  vss nmos_lvt nfin=1  $ clocked keeper, minimum
* ---- lb: transparent while ck low; b = not a = din (the bit of ck falling, held through ck high)
Nlbp1 lbp1 a   vdd  vdd pmos_lvt nfin=2  $ 2 fins, as la
Nlbp2 b    ci  lbp1 vdd pmos_lvt nfin=2  $ series clock device
Nlbn2 b    cb  lbn1 vss nmos_lvt nfin=2  $ series clock device
Nlbn1 lbn1 a   vss  vss nmos_lvt nfin=2  $ as the pmos
Nlbk1 br   b   vdd  vdd pmos_lvt nfin=1  $ keeper inverter, minimum
Nlbk2 br   b   vss  vss nmos_lvt nfin=1  $ keeper inverter, minimum
Nlbf1 lbk1 br  vdd  vdd pmos_lvt nfin=1  $ clocked keeper (on while ck high), minimum
Nlbf2 b    cb  lbk1 vdd pmos_lvt nfin=1  $ keeper clock device
Nlbf3 b    ci  lbk2 vss nmos_lvt nfin=1  $ keeper clock device
Nlbf4 lbk2 br  vss  vss nmos_lvt nfin=1  $ clocked keeper, minimum
* ---- lc: transparent while ck high; c = not b = not din; drives q0
Nlcp1 lcp1 b   vdd  vdd pmos_lvt nfin=2  $ 2 fins: sets ck-to-q0 with the output inverter
Nlcp2 c    cb  lcp1 vdd pmos_lvt nfin=2  $ series clock device
Nlcn2 c    ci  lcn1 vss nmos_lvt nfin=2  $ series clock device
Nlcn1 lcn1 b   vss  vss nmos_lvt nfin=2  $ as the pmos
Nlck1 cr   c   vdd  vdd pmos_lvt nfin=1  $ keeper inverter, minimum
Nlck2 cr   c   vss  vss nmos_lvt nfin=1  $ keeper inverter, minimum
Nlcf1 lck1 cr  vdd  vdd pmos_lvt nfin=1  $ clocked keeper (on while ck low), minimum
Nlcf2 c    ci  lck1 vdd pmos_lvt nfin=1  $ keeper clock device
Nlcf3 c    cb  lck2 vss nmos_lvt nfin=1  $ keeper clock device
Nlcf4 lck2 cr  vss  vss nmos_lvt nfin=1  $ clocked keeper, minimum
* ---- ld: transparent while ck low; d = not din; samples at ck rising
Nldp1 ldp1 din vdd  vdd pmos_lvt nfin=2  $ 2 fins, as la
Nldp2 d    ci  ldp1 vdd pmos_lvt nfin=2  $ series clock device
Nldn2 d    cb  ldn1 vss nmos_lvt nfin=2  $ series clock device
Nldn1 ldn1 din vss  vss nmos_lvt nfin=2  $ as the pmos
Nldk1 dr   d   vdd  vdd pmos_lvt nfin=2  $ keeper inverter, 2 fins: dr (= din) also feeds le
Nldk2 dr   d   vss  vss nmos_lvt nfin=2  $ as the pmos
Nldf1 ldk1 dr  vdd  vdd pmos_lvt nfin=1  $ clocked keeper (on while ck high), minimum
Nldf2 d    cb  ldk1 vdd pmos_lvt nfin=1  $ keeper clock device
Nldf3 d    ci  ldk2 vss nmos_lvt nfin=1  $ keeper clock device
Nldf4 ldk2 dr  vss  vss nmos_lvt nfin=1  $ clocked keeper, minimum
* ---- le: transparent while ck high; e = not dr = not din; drives q1
Nlep1 lep1 dr  vdd  vdd pmos_lvt nfin=2  $ 2 fins, as lc (q0 and q1 paths equal)
Nlep2 e    cb  lep1 vdd pmos_lvt nfin=2  $ series clock device
Nlen2 e    ci  len1 vss nmos_lvt nfin=2  $ series clock device
Nlen1 len1 dr  vss  vss nmos_lvt nfin=2  $ as the pmos
Nlek1 er   e   vdd  vdd pmos_lvt nfin=1  $ keeper inverter, minimum
Nlek2 er   e   vss  vss nmos_lvt nfin=1  $ keeper inverter, minimum
Nlef1 lek1 er  vdd  vdd pmos_lvt nfin=1  $ clocked keeper (on while ck low), minimum
Nlef2 e    ci  lek1 vdd pmos_lvt nfin=1  $ keeper clock device
Nlef3 e    cb  lek2 vss nmos_lvt nfin=1  $ keeper clock device
Nlef4 lek2 er  vss  vss nmos_lvt nfin=1  $ clocked keeper, minimum
* ---- outputs: q0 = not c, q1 = not e
Nq0p q0 c vdd vdd pmos_lvt nfin=2        $ 2 fins into 2 fF + wire: about 15 ps, well inside the 250 ps capture budget
Nq0n q0 c vss vss nmos_lvt nfin=2        $ as the pmos
Nq1p q1 e vdd vdd pmos_lvt nfin=2        $ as q0
Nq1n q1 e vss vss nmos_lvt nfin=2        $ as q0
* ---- wire load on every local net
Cw_cb   cb   vss {wire_cap*wire_scale*cap_scale}
Cw_ci   ci   vss {wire_cap*wire_scale*cap_scale}
Cw_a    a    vss {wire_cap*wire_scale*cap_scale}
Cw_ar   ar   vss {wire_cap*wire_scale*cap_scale}
Cw_lap1 lap1 vss {wire_cap*wire_scale*cap_scale}
Cw_lan1 lan1 vss {wire_cap*wire_scale*cap_scale}
Cw_lak1 lak1 vss {wire_cap*wire_scale*cap_scale}
Cw_lak2 lak2 vss {wire_cap*wire_scale*cap_scale}
Cw_b    b    vss {wire_cap*wire_scale*cap_scale}
Cw_br   br   vss {wire_cap*wire_scale*cap_scale}
Cw_lbp1 lbp1 vss {wire_cap*wire_scale*cap_scale}
Cw_lbn1 lbn1 vss {wire_cap*wire_scale*cap_scale}
Cw_lbk1 lbk1 vss {wire_cap*wire_scale*cap_scale}
Cw_lbk2 lbk2 vss {wire_cap*wire_scale*cap_scale}
Cw_c    c    vss {wire_cap*wire_scale*cap_scale}
Cw_cr   cr   vss {wire_cap*wire_scale*cap_scale}
Cw_lcp1 lcp1 vss {wire_cap*wire_scale*cap_scale}
Cw_lcn1 lcn1 vss {wire_cap*wire_scale*cap_scale}
Cw_lck1 lck1 vss {wire_cap*wire_scale*cap_scale}
Cw_lck2 lck2 vss {wire_cap*wire_scale*cap_scale}
Cw_d    d    vss {wire_cap*wire_scale*cap_scale}
Cw_dr   dr   vss {wire_cap*wire_scale*cap_scale}
Cw_ldp1 ldp1 vss {wire_cap*wire_scale*cap_scale}
Cw_ldn1 ldn1 vss {wire_cap*wire_scale*cap_scale}
Cw_ldk1 ldk1 vss {wire_cap*wire_scale*cap_scale}
Cw_ldk2 ldk2 vss {wire_cap*wire_scale*cap_scale}
Cw_e    e    vss {wire_cap*wire_scale*cap_scale}
Cw_er   er   vss {wire_cap*wire_scale*cap_scale}
Cw_lep1 lep1 vss {wire_cap*wire_scale*cap_scale}
Cw_len1 len1 vss {wire_cap*wire_scale*cap_scale}
Cw_lek1 lek1 vss {wire_cap*wire_scale*cap_scale}
Cw_lek2 lek2 vss {wire_cap*wire_scale*cap_scale}
.ends deser_1to2
