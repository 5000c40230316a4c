* trim_dac -- signed 8-bit offset-trim current DAC for one slicer (sgn + 7-bit magnitude)
*
* What it does: turns the trim word into a differential voltage on the slicer's trim pair, symmetric about vmid:
*   trp = vmid + Itrim x R,  trn = vmid - Itrim x R   (sgn = 0: the slicer's threshold moves UP by Vtrim)
*   trp = vmid - Itrim x R,  trn = vmid + Itrim x R   (sgn = 1: DOWN)
* with Itrim = code x I_lsb (code = t6..t0 unsigned, t6 the MSB), R = 5 kOhm x res_scale, Vtrim = trp - trn = 2 x
* Itrim x R. The slicer refers trp - trn 1:1 (its trim pair is its signal pair's size), so a slicer whose untrimmed
* threshold sits at -V is corrected by sgn = 0 and Vtrim(code) = V. The current flows only in this block's own
* resistors: none reaches the slicer's integrating nodes in either clock phase (F3), and none depends on the clock.
* Why a voltage on a trim pair: a current sunk from an integrating node during evaluation only was tried first; the
* threshold grew 1.3 to 4 times faster than the current and the growth doubled from ff to ss (the signal pair
* compresses at large inputs, the current does not: design notes). The trim pair compresses exactly as
* the signal pair does, provided its common mode stays at the signal's: hence the source AND the sink, equal, about
* vmid (a one-sided sink saturated near 105 mV).
* Structure: a vbn mirror (1 fin, 10 uA) and a PMOS 4:1 mirror put 2.5 uA into a cascode-bias diode (vcas) over a
* 13-fin unit diode (vbl). Binary units 1..64 fins on vbl, each behind a switch on its bit, join at tmn; one
* cascode carries the sum to tm, where a PMOS diode takes it. The PMOS diode's copy Npo1 sources Itrim into trp or
* trn (sgn); a second copy Npo2 feeds a stacked NMOS diode pair whose cascoded copy sinks Itrim from the other
* side. The stacked diode puts Npo2's drain near Npd's own Vsd and the cascode sets Nno's Vds near its diode's:
* with one 4-fin diode the sink carried 1.6 times the source at code 1 (drain-induced barrier lowering of the
* subthreshold copies, notes), which also pushes the difference into vmid.
*
* Measured, Vtrim = trp - trn (benches/trim_dac_char.sp at tt, ss and ff, 2026-12-20; vmid from the threshold DAC):
*   full scale (magnitude 127) +-178.9 mV tt, +-181.5 mV ss, +-167.7 mV ff; code 1 +2.32 / +2.53 / +2.13 mV;
*   steps between adjacent magnitudes 0.96 to 2.32 mV tt, 0.71 to 2.53 mV ss, up to 2.13 mV ff (largest at code 1,
*   shrinking towards full scale; 1.00 mV the smallest at ff in a scratch sweep with vmid ideal), monotonic for both
*   signs at all three; code 0 gives +-0.05 mV tt, +-0.61 mV ss (off-state leakage at 100 C), +-0.02 mV ff with
*   sgn 0 / 1, so the step across zero is twice that.
*   The slicer refers Vtrim 1:1: trp - trn = 50 / 100 / 200 / 250 mV on ideal sources moved the threshold by 49.5 /
*   99.0 / 198.8 / 248.7 mV at tt, 48.9 / 100.9 / 198.0 / 247.8 at ss, 49.3 / 99.3 / 199.1 / 249.1 at ff (threshold by
*   a tracking loop, scratch runs, 2026-12-20).
*   Supply of the DAC 8.6 uW at code 0, 49.4 uW at code 127 (tt).
*   Settling, clock running, Vtrim read at the slicer's clock edges: within 0.5 mV 233 / 358 / 233 ps after
*   0 -> 64, 108 / 233 / 108 ps after 64 -> 63, 483 / 608 / 483 ps after 63 -> 1, 733 / 858 / 608 ps after 1 -> 0
*   (tt / ss / ff; the mirrors' small currents near code 0); between edges the trim pair's kickback ripples Vtrim by
*   3.0 / 2.6 / 3.6 mV pp and recovers before the next edge.
*   Two slicers with their DACs at magnitude 127 (sgn 0 and sgn 1) decided +-384 mV right on all 140 edges at tt, ss
*   and ff.
*   Supply of the DAC 8.1 uW at code 0 and 43.6 uW at 127 at ss, 9.2 and 55.4 uW at ff (over the 0.05 mW budget at
*   the top codes at ff only).
*
* Ports: t6 t5 t4 t3 t2 t1 t0 sgn vmid trp trn vbn vdd vss
*   vmid      the reference of trp and trn (the threshold DAC's vmid, which follows the buffer's common mode)
*   trp, trn  to the slicer's trim pair gates
* Budget: 0.05 mW. Reference 12.5 uA (8.6 uW at tt, code 0) plus about three times Itrim (the array, the source,
*   the sink's diode): 49 uW at full scale at tt.
* Sized at: tt (7nm_TT, 0.70 V, 25 C); the transfer checked at ss and ff.
*
.subckt trim_dac t6 t5 t4 t3 t2 t1 t0 sgn vmid trp trn vbn vdd vss
* --- reference: 1 fin on vbn = 10 uA (bias unit); PMOS 4:1 mirror gives 2.5 uA into the diode stack
Nref pg vbn vss vss nmos_lvt nfin=1
Nppd pg pg vdd vdd pmos_lvt nfin=4
Nppm vcas pg vdd vdd pmos_lvt nfin=1
* cascode-bias diode: 1 fin at 2.5 uA puts vcas about 0.3 V above vbl (0.50 V at tt, op)
Ncd vcas vcas vbl vss nmos_lvt nfin=1
* unit diode: 13 fins at 2.5 uA, 0.19 uA a unit fin (vbl 0.20 V at tt); 14 fins gave +-169 mV at tt and
* +-155 mV at ff, 13 fins +-179 / +-165 mV with the largest step 2.5 mV (ss, code 0 -> 1)
Ndio vbl vbl vss vss nmos_lvt nfin=13
* --- binary-weighted units on vbl (1 ... 64 fins = 0.19 ... 12 uA)
Nu0 u0 vbl vss vss nmos_lvt nfin=1
Nu1 u1 vbl vss vss nmos_lvt nfin=2
Nu2 u2 vbl vss vss nmos_lvt nfin=4
Nu3 u3 vbl vss vss nmos_lvt nfin=8
Nu4 u4 vbl vss vss nmos_lvt nfin=16
Nu5 u5 vbl vss vss nmos_lvt nfin=32
Nu6 u6 vbl vss vss nmos_lvt nfin=64
* --- bit switches: 1 fin up to 1.5 uA, then 2, 4, 8 fins, so each unit keeps its drain within 30 mV of the
* diode's (units' Vds about 0.18 V against vbl 0.20 V at full scale, op at tt)
Ns0 tmn t0 u0 vss nmos_lvt nfin=1
Ns1 tmn t1 u1 vss nmos_lvt nfin=1
Ns2 tmn t2 u2 vss nmos_lvt nfin=1
Ns3 tmn t3 u3 vss nmos_lvt nfin=1
Ns4 tmn t4 u4 vss nmos_lvt nfin=2
Ns5 tmn t5 u5 vss nmos_lvt nfin=4
Ns6 tmn t6 u6 vss nmos_lvt nfin=8
* --- cascode: holds the units' drains near the diode's Vds at every code, so a unit's current does not depend on
* the code (the first cut had none: the units' current per fin fell with the code, notes)
Ncas tm vcas tmn vss nmos_lvt nfin=8
* --- PMOS diode and its two copies: 16 fins keep them in weak inversion up to full scale, so the source's Vsd
* (down to about 0.1 V at full scale, trp near vmid + 90 mV) still holds it in saturation; with 4 fins the top
* codes compressed (code 127: 162 mV against 179 mV, .op sweeps at tt)
Npd tm tm vdd vdd pmos_lvt nfin=16
Npo1 ts tm vdd vdd pmos_lvt nfin=16
Npo2 nd tm vdd vdd pmos_lvt nfin=16
* --- sink: stacked diodes (8 fins each; with 4 fins nd reached 0.64 V at full scale and starved Npo2) and a
* copy cascoded by the upper diode's gate
Nnd1 nd nd nd2 vss nmos_lvt nfin=8
Nnd2 nd2 nd2 vss vss nmos_lvt nfin=8
Nno tkn nd2 vss vss nmos_lvt nfin=8
Nnc tk nd tkn vss nmos_lvt nfin=8
* --- sign crossbar: the source to trp and the sink to trn for sgn = 0, crossed for sgn = 1; PMOS 8 fins drop
* under 20 mV at full scale (2 fins dropped 55 mV), NMOS 2 fins
Nxp1 trp sgn ts vdd pmos_lvt nfin=8
Nxp2 trn sgnb ts vdd pmos_lvt nfin=8
Nxn1 trn sgnb tk vss nmos_lvt nfin=2
Nxn2 trp sgn tk vss nmos_lvt nfin=2
* --- sgn inverter: minimum size, static control
Nip sgnb sgn vdd vdd pmos_lvt nfin=1
Nin sgnb sgn vss vss nmos_lvt nfin=1
* --- output resistors to vmid: 5 kOhm makes the step 2 x I_lsb x R = 1.9 mV nominal; with 5 fF each the
* outputs settle in tens of ps and recover from the trim pair's kickback within a clock period
Rp trp vmid {5k*res_scale}
Rn trn vmid {5k*res_scale}
Cp trp vss {5f*cap_scale}
Cn trn vss {5f*cap_scale}
* --- wire loads on the local nets
Cw1 vbl vss {wire_cap*wire_scale*cap_scale}
Cw2 vcas vss {wire_cap*wire_scale*cap_scale}
Cw3 pg vss {wire_cap*wire_scale*cap_scale}
Cw4 tmn vss {wire_cap*wire_scale*cap_scale}
Cw5 tm vss {wire_cap*wire_scale*cap_scale}
Cw6 ts vss {wire_cap*wire_scale*cap_scale}
Cw7 nd vss {wire_cap*wire_scale*cap_scale}
Cw8 nd2 vss {wire_cap*wire_scale*cap_scale}
Cw9 tkn vss {wire_cap*wire_scale*cap_scale}
Cw10 tk vss {wire_cap*wire_scale*cap_scale}
Cw11 sgnb vss {wire_cap*wire_scale*cap_scale}
Cw12 u0 vss {wire_cap*wire_scale*cap_scale}
Cw13 u1 vss {wire_cap*wire_scale*cap_scale}
Cw14 u2 vss {wire_cap*wire_scale*cap_scale}
Cw15 u3 vss {wire_cap*wire_scale*cap_scale}
Cw16 u4 vss {wire_cap*wire_scale*cap_scale}
Cw17 u5 vss {wire_cap*wire_scale*cap_scale}
Cw18 u6 vss {wire_cap*wire_scale*cap_scale}
.ends trim_dac
