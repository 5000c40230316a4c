* thresh_dac -- error-slicer threshold DAC: a replica of the gain buffer's output common mode, two 8-bit R-2R ladders
*
* What it does: vthp = vmid + dlev_dac/2, vthn = vmid - dlev_dac/2 with dlev_dac = (vhp - vhn) x code/256, code =
* d7..d0 (unsigned, d7 the MSB). The error slicers refer vthp - vthn 2:1 (their threshold pair has twice the signal
* pair's fins), so their threshold is dlev = 2 x dlev_dac at small codes, compressing at the top (the signal pair's
* own compression at large inputs). vmid is the data slicers' threshold (thp = thn = vmid) and the trim DACs'
* reference. Eight bits (first-light review F2): 0 to about 0.5 V at the slicer input in steps of about 2 mV, at
* most 1 % of the main cursor (266 to 353 mV); six bits gave 7.0 to 8.3 mV a step.
* Tree (two levels of subcircuits): thresh_dac = thresh_dac_ref (vmid, vhp, vhn) + two thresh_dac_r2r (resistors
* only: vthp between vmid and vhp, vthn between vmid and vhn) whose 2R legs are thrown by eight thresh_dac_legp and
* eight thresh_dac_legn (two devices each) + eight code inverters. 49 transistors (6-bit ladders of
* transmission-gate legs: 61): a leg needs only one device to each of its two references, each of a type that is
* well on at that reference's voltage, so no transmission gates:
*   legp (vhp 0.61 to 0.69 V, vmid 0.45 to 0.56 V over tt, ss, ff): PMOS to vhp on db (Vsg 0.6 V), PMOS to vmid on
*     d (Vsg 0.45 V); an NMOS would pass neither with its gate at vdd.
*   legn (vhn 0.29 to 0.43 V, vmid): NMOS to vhn on d (Vgs 0.3 to 0.38 V), PMOS to vmid on d (on when d = 0), so
*     the n side needs no inverted bit; only legp's PMOS to vhp takes db.
* At code 0 every leg sits on vmid, so vthp = vthn = vmid exactly and the error slicers decide as data slicers.
* Why a replica: vmid must sit at the slicers' input common mode at every corner, or the threshold pair is referred
* with a gain other than its fin ratio (a 0.05 V common-mode difference moved the scale by about 20 %, first cut);
* a fraction of vdd missed the buffer's common mode by 27 to 30 mV at ss and ff. thresh_dac_ref is the buffer's
* half-circuit at 1/18.5 of its current: a 4-fin vbn mirror (the buffer's tail is 74 fins) into 285 x 18.5 =
* 5.27 kOhm (x res_scale) from vdd, tapped for vhp; below vmid the same current through Rb gives vhn, so
* vhp - vmid = vmid - vhn = I x Rb; Rc sets the mirror's Vds near the buffer tail's (0.28 V at tt).
* Ladder resistance (R = 800 kOhm, 2R = 1.6 MOhm): each R-2R ladder draws from its high tap a current that changes
*   with every leg thrown, whatever the bit's weight, and the tap's resistance (Rb) turns it into a change of the
*   span: about 256 x Rb / (6 R) LSB a leg. R = 400 kOhm gave DNL -0.59..+0.62 LSB (steps 0.47 to 1.85 mV, tt,
*   worst at codes 208, 224, 240); with ideal references the same ladder gave -0.14..0 (scratch .op sweeps of all
*   256 codes, 2026-12-20). 800 kOhm halves it.
* Measured (benches/thresh.py at tt / ss / ff, 2026-12-20: the DAC's .op at all 256 codes, then error slicers,
* nth = 8, at every eighth code, 255 and both codes of the DAC's six smallest and six largest steps, thresholds by
* bisection after a 0; slicer input common mode = vmid):
*   vmid 0.498 / 0.447 / 0.556 V; vthp - vthn at code 255: 292.1 / 314.8 / 258.4 mV, DNL -0.30..+0.31 /
*   -0.26..+0.26 / -0.31..+0.32 LSB (its steps 0.81 to 1.50 mV at tt, all positive);
*   dlev through the slicer at code 255: 492.7 / 529.4 / 445.2 mV, monotonic at all three; mean step 1.93 / 2.08 /
*   1.75 mV; the DAC's smallest and largest steps through the slicer 1.50 to 1.66 / 1.61 to 1.80 / 1.27 to 1.50 mV
*   (the ladders' loading moves the pair's common mode with the span, and the slicer refers it back: DAC steps of
*   0.81 and 1.50 mV give 1.50 and 1.55 mV at tt); largest step (estimate, at the bottom codes) 2.48 / 2.66 / 2.21
*   mV; over the main cursor's span (266 to 353 mV, codes 119 to 168 / 111 to 154 / 136 to 191) at most 2.22 /
*   2.40 / 1.95 mV, under 1 % of it (2.66 mV); threshold at code 0 -0.9 / -1.7 / -0.6 mV (decision memory).
* Under the slicers' kickback (benches/thresh_dac_char.sp through benches/crossed.py at tt / ss / ff, 18:01 to
* 18:12 UTC, code 48, two error and two data slicers at 8 GHz): vthp - vthn ripples 0.48 / 0.36 / 0.62 mV pp, 0.97
*   / 0.72 / 1.25 mV at the error slicers' inputs, under one LSB (1.93 / 2.08 / 1.75 mV; 5 fF to vss alone gave
*   3.6 mV pp at tt, Cdd 12 fF 0.76 / 0.57 / 0.97 mV pp, 1.95 mV at ff: over its 1.75 mV LSB); vthp, vthn 10.8 /
*   6.9 / 17.2 mV pp common mode. A code step (48 -> 255) settles to one LSB in 166 ns at tt (to half an LSB in 177
*   ns): about 31 ns a time constant, four dlev_adapt windows; the same run stops at ss and ff ("timestep too small"
*   at 91 ps, node ir, clocks stopped). A lane transient from rest starts vthp, vthn at the DAC's .op
*   (benches/lane.py). Supply 26.8 / 23.9 / 29.3 uW at code 48.
*
* Ports: d7 d6 d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdd vss
*   d7..d0 dlev code, static CMOS levels from the logic (d7 the MSB)
*   vbn    the bias leaf's mirror gate (the replica's tail)
* Budget: 0.05 mW. Replica 38 uA (26.8 / 23.9 / 29.3 uW at tt / ss / ff, code 48, benches/thresh_dac_char.sp);
* the ladders draw under 0.1 uA.
* Sized at: tt (7nm_TT, 0.70 V, 25 C); vmid, range and steps checked at ss and ff.
*
.subckt thresh_dac d7 d6 d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdd vss
Xref vhp vmid vhn vbn vdd vss thresh_dac_ref
* --- code inverters (minimum size, static control) for legp's PMOS to vhp
Nip0 d0b d0 vdd vdd pmos_lvt nfin=1
Nin0 d0b d0 vss vss nmos_lvt nfin=1
Nip1 d1b d1 vdd vdd pmos_lvt nfin=1
Nin1 d1b d1 vss vss nmos_lvt nfin=1
Nip2 d2b d2 vdd vdd pmos_lvt nfin=1
Nin2 d2b d2 vss vss nmos_lvt nfin=1
Nip3 d3b d3 vdd vdd pmos_lvt nfin=1
Nin3 d3b d3 vss vss nmos_lvt nfin=1
Nip4 d4b d4 vdd vdd pmos_lvt nfin=1
Nin4 d4b d4 vss vss nmos_lvt nfin=1
Nip5 d5b d5 vdd vdd pmos_lvt nfin=1
Nin5 d5b d5 vss vss nmos_lvt nfin=1
Nip6 d6b d6 vdd vdd pmos_lvt nfin=1
Nin6 d6b d6 vss vss nmos_lvt nfin=1
Nip7 d7b d7 vdd vdd pmos_lvt nfin=1
Nin7 d7b d7 vss vss nmos_lvt nfin=1
* --- the two ladders: vthp from vmid up to vhp, vthn from vmid down to vhn
Xrp vmid sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0 vthp vss thresh_dac_r2r
Xrn vmid sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0 vthn vss thresh_dac_r2r
* --- leg switches, bit k throws leg k of both ladders
Xlp0 d0 d0b vhp vmid sp0 vdd vss thresh_dac_legp
Xln0 d0 vhn vmid sn0 vdd vss thresh_dac_legn
Xlp1 d1 d1b vhp vmid sp1 vdd vss thresh_dac_legp
Xln1 d1 vhn vmid sn1 vdd vss thresh_dac_legn
Xlp2 d2 d2b vhp vmid sp2 vdd vss thresh_dac_legp
Xln2 d2 vhn vmid sn2 vdd vss thresh_dac_legn
Xlp3 d3 d3b vhp vmid sp3 vdd vss thresh_dac_legp
Xln3 d3 vhn vmid sn3 vdd vss thresh_dac_legn
Xlp4 d4 d4b vhp vmid sp4 vdd vss thresh_dac_legp
Xln4 d4 vhn vmid sn4 vdd vss thresh_dac_legn
Xlp5 d5 d5b vhp vmid sp5 vdd vss thresh_dac_legp
Xln5 d5 vhn vmid sn5 vdd vss thresh_dac_legn
Xlp6 d6 d6b vhp vmid sp6 vdd vss thresh_dac_legp
Xln6 d6 vhn vmid sn6 vdd vss thresh_dac_legn
Xlp7 d7 d7b vhp vmid sp7 vdd vss thresh_dac_legp
Xln7 d7 vhn vmid sn7 vdd vss thresh_dac_legn
* --- decoupling against the error slicers' kickback on their threshold pairs. The kick that matters is
* differential (vthp - vthn is referred 2:1): Cdd across the pair counts twice for it, Cdp/Cdn set the common
* mode's. Cdd = 20 fF (with 3 fF each to vss): about 45 fF for the differential kick against 6.5 fF before;
* 12 fF left 1.95 mV pp at the slicer input at ff, over its LSB (figures above). More settles slower (R x C, about
* 31 ns at tt, review F2's trade: ripple under one LSB against a code step held for a few dlev_adapt windows).
Cdp vthp vss {3f*cap_scale}
Cdn vthn vss {3f*cap_scale}
Cdd vthp vthn {20f*cap_scale}
Cdm vmid vss {10f*cap_scale}
* --- wire loads on the local nets
Cw0 vhp vss {wire_cap*wire_scale*cap_scale}
Cw1 vhn vss {wire_cap*wire_scale*cap_scale}
Cw2 d0b vss {wire_cap*wire_scale*cap_scale}
Cw3 d1b vss {wire_cap*wire_scale*cap_scale}
Cw4 d2b vss {wire_cap*wire_scale*cap_scale}
Cw5 d3b vss {wire_cap*wire_scale*cap_scale}
Cw6 d4b vss {wire_cap*wire_scale*cap_scale}
Cw7 d5b vss {wire_cap*wire_scale*cap_scale}
Cw8 d6b vss {wire_cap*wire_scale*cap_scale}
Cw9 d7b vss {wire_cap*wire_scale*cap_scale}
* the legs' nodes, joined here between a leg and its ladder (tests/test_wire_loads.py found them unloaded)
Cw10 sp0 vss {wire_cap*wire_scale*cap_scale}
Cw11 sp1 vss {wire_cap*wire_scale*cap_scale}
Cw12 sp2 vss {wire_cap*wire_scale*cap_scale}
Cw13 sp3 vss {wire_cap*wire_scale*cap_scale}
Cw14 sp4 vss {wire_cap*wire_scale*cap_scale}
Cw15 sp5 vss {wire_cap*wire_scale*cap_scale}
Cw16 sp6 vss {wire_cap*wire_scale*cap_scale}
Cw17 sp7 vss {wire_cap*wire_scale*cap_scale}
Cw18 sn0 vss {wire_cap*wire_scale*cap_scale}
Cw19 sn1 vss {wire_cap*wire_scale*cap_scale}
Cw20 sn2 vss {wire_cap*wire_scale*cap_scale}
Cw21 sn3 vss {wire_cap*wire_scale*cap_scale}
Cw22 sn4 vss {wire_cap*wire_scale*cap_scale}
Cw23 sn5 vss {wire_cap*wire_scale*cap_scale}
Cw24 sn6 vss {wire_cap*wire_scale*cap_scale}
Cw25 sn7 vss {wire_cap*wire_scale*cap_scale}
.ends thresh_dac

* thresh_dac_ref -- the gain buffer's output common mode, replicated at 1/18.5 of its current, and vmid +- I x Rb
* Ports: vhp vmid vhn vbn vdd vss
.subckt thresh_dac_ref vhp vmid vhn vbn vdd vss
* load: Ra + Rb = 285 Ohm x 18.5 (the buffer's load at the tail ratio); vmid lands within 3 mV of the buffer's own
* op at tt, ss and ff (measured figures above)
Rra vdd vhp {1.445k*res_scale}
Rrb1 vhp vmid {3.83k*res_scale}
* Rb = 3.83 kOhm: 38 uA gives vhp - vmid = 0.147 V at tt, so code 255 puts 0.29 V across the error slicers'
* threshold pairs (dlev about 0.5 V at the slicer input). At 19 uA (Rb 7.66 kOhm) the ladders' code-dependent
* currents moved the taps enough to make steps of 2.4 to 6.8 mV (design notes; the ladder's note below)
Rrb2 vmid vhn {3.83k*res_scale}
* Rc: brings the mirror's drain from vhn (0.35 V at tt) down near the buffer tail's 0.28 V
Rrc vhn vtl {1.75k*res_scale}
* tail: 4 fins on vbn, 1/18.5 of the buffer's 74-fin tail
Ntl vtl vbn vss vss nmos_lvt nfin=4
Cw0 vtl vss {wire_cap*wire_scale*cap_scale}
.ends thresh_dac_ref

* thresh_dac_r2r -- 8-bit R-2R ladder, resistors only: out = lo + sum over k of (v(sk) - lo) x 2^k / 256
* R = 800 kOhm, 2R = 1.6 MOhm (x res_scale): see the ladder resistance note above; its output resistance is R
* Ports: lo s7 s6 s5 s4 s3 s2 s1 s0 out vss
.subckt thresh_dac_r2r lo s7 s6 s5 s4 s3 s2 s1 s0 out vss
Rt a0 lo {1.6meg*res_scale}
Rl0 a0 s0 {1.6meg*res_scale}
Rr1 a0 a1 {800k*res_scale}
Rl1 a1 s1 {1.6meg*res_scale}
Rr2 a1 a2 {800k*res_scale}
Rl2 a2 s2 {1.6meg*res_scale}
Rr3 a2 a3 {800k*res_scale}
Rl3 a3 s3 {1.6meg*res_scale}
Rr4 a3 a4 {800k*res_scale}
Rl4 a4 s4 {1.6meg*res_scale}
Rr5 a4 a5 {800k*res_scale}
Rl5 a5 s5 {1.6meg*res_scale}
Rr6 a5 a6 {800k*res_scale}
Rl6 a6 s6 {1.6meg*res_scale}
Rr7 a6 out {800k*res_scale}
Rl7 out s7 {1.6meg*res_scale}
Cw0 a0 vss {wire_cap*wire_scale*cap_scale}
Cw1 a1 vss {wire_cap*wire_scale*cap_scale}
Cw2 a2 vss {wire_cap*wire_scale*cap_scale}
Cw3 a3 vss {wire_cap*wire_scale*cap_scale}
Cw4 a4 vss {wire_cap*wire_scale*cap_scale}
Cw5 a5 vss {wire_cap*wire_scale*cap_scale}
Cw6 a6 vss {wire_cap*wire_scale*cap_scale}
Cw7 s0 vss {wire_cap*wire_scale*cap_scale}
Cw8 s1 vss {wire_cap*wire_scale*cap_scale}
Cw9 s2 vss {wire_cap*wire_scale*cap_scale}
Cw10 s3 vss {wire_cap*wire_scale*cap_scale}
Cw11 s4 vss {wire_cap*wire_scale*cap_scale}
Cw12 s5 vss {wire_cap*wire_scale*cap_scale}
Cw13 s6 vss {wire_cap*wire_scale*cap_scale}
Cw14 s7 vss {wire_cap*wire_scale*cap_scale}
.ends thresh_dac_r2r

* thresh_dac_legp -- one leg of the vthp ladder: s = hi (vhp) when b = 1, lo (vmid) when b = 0
* 8 fins: a few kOhm against the 1.6 MOhm leg; with ideal references the 8-bit ladder's worst step (MSB carry) was
* 0.14 LSB low, the same with 32 fins (scratch sweeps, tt)
* Ports: b bb hi lo s vdd vss
.subckt thresh_dac_legp b bb hi lo s vdd vss
Nh s bb hi vdd pmos_lvt nfin=8
Nl s b lo vdd pmos_lvt nfin=8
.ends thresh_dac_legp

* thresh_dac_legn -- one leg of the vthn ladder: s = hi (vhn) when b = 1, lo (vmid) when b = 0
* Ports: b hi lo s vdd vss
.subckt thresh_dac_legn b hi lo s vdd vss
Nh s b hi vss nmos_lvt nfin=8
Nl s b lo vdd pmos_lvt nfin=8
.ends thresh_dac_legn
