* thresh_dac -- error-slicer threshold DAC: a replica of the gain buffer's output common mode, two 6-bit R-2R ladders
*
* What it does: vthp = vmid + dlev_dac/2, vthn = vmid - dlev_dac/2 with dlev_dac = (vhp - vhn) x code/64, code =
* d5..d0 (unsigned, d5 the MSB). The error slicers refer vthp - vthn 2:1 (their threshold pair has twice the signal
* pair's fins), so their threshold is dlev = 2 x dlev_dac at small codes, compressing at the top (the signal pair's
* own compression at large inputs). vmid is the data slicers' threshold (thp = thn = vmid) and the trim DACs'
* reference.
* Tree: thresh_dac = thresh_dac_ref (vmid, vhp, vhn) + two thresh_dac_ladder (vthp between vmid and vhp, vthn
* between vmid and vhn), each six thresh_dac_leg (a transmission-gate pair throwing one 2R leg to its high reference
* or to vmid). At code 0 every leg sits on vmid, so vthp = vthn = vmid exactly and the error slicers decide as data
* slicers.
* Why a replica: vmid must sit at the slicers' input common mode at every corner, or the threshold pair is referred
* with a gain other than its fin ratio (a 0.05 V common-mode difference moved the scale by about 20 %, first cut);
* a fraction of vdd missed the buffer's common mode by 27 to 30 mV at ss and ff. thresh_dac_ref is the buffer's
* half-circuit at 1/18.5 of its current: a 4-fin vbn mirror (the buffer's tail is 74 fins) into 285 x 18.5 =
* 5.27 kOhm (x res_scale) from vdd, tapped for vhp; below vmid the same current through Rb gives vhn, so
* vhp - vmid = vmid - vhn = I x Rb; Rc sets the mirror's Vds near the buffer tail's (0.28 V at tt).
* Measured (benches/thresh.py at tt / ss / ff, 2026-12-20: the DAC's .op at every code, then 64 error slicers,
* nth = 8, one a code, thresholds by bisection after a 0; slicer input common mode = vmid):
*   vmid 0.498 / 0.447 / 0.556 V (the buffer's own op: 0.498 / 0.444 / 0.557 V, front-end notes);
*   vthp - vthn at code 63: 288.3 / 310.7 / 255.0 mV;
*   dlev through the slicer at code 63: 488.0 / 524.2 / 440.8 mV, monotonic at all three; mean step 7.75 / 8.32 /
*   7.00 mV, steps 6.12 to 9.35 / 6.66 to 9.98 / 5.60 to 8.25 mV (largest at the bottom; the 2:1 referral
*   compresses at the top); threshold at code 0 -0.9 / -1.7 / -0.6 mV (decision memory after a 0, slicer notes).
*   The main cursor (266 to 347 mV at tt, 271 to 353 mV at ss) sits at codes 30 to 41 / 28 to 39, with steps of
*   7.8 to 6.9 mV / 8.6 to 7.5 mV there: 2.0 to 3.2 % of the main cursor, above F2's 1 % (6 bits over 0.5 V;
*   design notes).
* DAC alone (.op of all 64 codes, scratch sweep of this netlist, 2026-12-20): steps of vthp - vthn 4.03 to 5.17 mV
*   at tt, 4.43 to 5.48 at ss, 3.54 to 4.60 at ff; (vthp + vthn)/2 within 0.06 mV of vmid at every code.
*
* Ports: d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdd vss
*   vbn   the bias leaf's mirror gate (the replica's tail)
* Budget: 0.05 mW. Replica 38 uA (27 uW at tt); the ladders draw under 0.2 uA.
* Sized at: tt (7nm_TT, 0.70 V, 25 C); vmid and the range checked at ss and ff.
*
.subckt thresh_dac d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdd vss
Xref vhp vmid vhn vbn vdd vss thresh_dac_ref
* --- code inverters (minimum size, static control), shared by both ladders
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
Xlp d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b vhp vmid vthp vdd vss thresh_dac_ladder
Xln d5 d4 d3 d2 d1 d0 d5b d4b d3b d2b d1b d0b vhn vmid vthn vdd vss thresh_dac_ladder
* --- decoupling against the error slicers' kickback on their threshold pairs: 5 fF each (cap_scale); with the
* ladder's 400 kOhm output resistance (and the pairs' gates) a code step settles in a few ns, inside dlev_adapt's
* 4-word window
Cdp vthp vss {5f*cap_scale}
Cdn vthn vss {5f*cap_scale}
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
.ends thresh_dac

* thresh_dac_ref -- the gain buffer's output common mode, replicated at 1/37 of its current, and vmid +- I x Rb
* Ports: vhp vmid vhn vbn vdd vss
.subckt thresh_dac_ref vhp vmid vhn vbn vdd vss
* load: Ra + Rb = 285 Ohm x 18.5 (the buffer's load at the tail ratio); vmid lands within 3 mV of the buffer's own
* op at tt, ss and ff (measured figures above)
Rra vdd vhp {1.445k*res_scale}
Rrb1 vhp vmid {3.83k*res_scale}
* Rb = 3.83 kOhm: 38 uA gives vhp - vmid = 0.147 V at tt, so code 63 puts 0.29 V across the error slicers'
* threshold pairs (dlev about 0.5 V at the slicer input). At 19 uA (Rb 7.66 kOhm) the ladders' code-dependent
* currents moved the taps enough to make steps of 2.4 to 6.8 mV (design notes)
Rrb2 vmid vhn {3.83k*res_scale}
* Rc: brings the mirror's drain from vhn (0.35 V at tt) down near the buffer tail's 0.28 V
Rrc vhn vtl {1.75k*res_scale}
* tail: 4 fins on vbn, 1/18.5 of the buffer's 74-fin tail
Ntl vtl vbn vss vss nmos_lvt nfin=4
Cw0 vtl vss {wire_cap*wire_scale*cap_scale}
.ends thresh_dac_ref

* thresh_dac_ladder -- 6-bit R-2R ladder: out = lo + (hi - lo) x code/64
* R = 400 kOhm, 2R = 800 kOhm: the ladder draws at most about (hi - lo)/800 kOhm = 0.2 uA from the replica's taps,
* 0.5 % of its current, so the taps move by about a tenth of a code with the code
* Ports: b5 b4 b3 b2 b1 b0 b5b b4b b3b b2b b1b b0b hi lo out vdd vss
.subckt thresh_dac_ladder b5 b4 b3 b2 b1 b0 b5b b4b b3b b2b b1b b0b hi lo out vdd vss
Rt a0 lo {800k*res_scale}
Rl0 a0 s0 {800k*res_scale}
Rr0 a0 a1 {400k*res_scale}
Rl1 a1 s1 {800k*res_scale}
Rr1 a1 a2 {400k*res_scale}
Rl2 a2 s2 {800k*res_scale}
Rr2 a2 a3 {400k*res_scale}
Rl3 a3 s3 {800k*res_scale}
Rr3 a3 a4 {400k*res_scale}
Rl4 a4 s4 {800k*res_scale}
Rr4 a4 out {400k*res_scale}
Rl5 out s5 {800k*res_scale}
Xg0 b0 b0b hi lo s0 vdd vss thresh_dac_leg
Xg1 b1 b1b hi lo s1 vdd vss thresh_dac_leg
Xg2 b2 b2b hi lo s2 vdd vss thresh_dac_leg
Xg3 b3 b3b hi lo s3 vdd vss thresh_dac_leg
Xg4 b4 b4b hi lo s4 vdd vss thresh_dac_leg
Xg5 b5 b5b hi lo s5 vdd vss thresh_dac_leg
Cw0 a0 vss {wire_cap*wire_scale*cap_scale}
Cw1 a1 vss {wire_cap*wire_scale*cap_scale}
Cw2 a2 vss {wire_cap*wire_scale*cap_scale}
Cw3 a3 vss {wire_cap*wire_scale*cap_scale}
Cw4 a4 vss {wire_cap*wire_scale*cap_scale}
.ends thresh_dac_ladder

* thresh_dac_leg -- one 2R leg's switch: s = hi when b = 1, lo when b = 0
* transmission gates of 8 fins: a few kOhm, well under 1 % of 2R at either reference (vhp 0.65 V and vhn 0.35 V at
* tt: one device of each gate is always well on); with the first replica 2 fins gave the same steps within 0.2 mV
* Ports: b bb hi lo s vdd vss
.subckt thresh_dac_leg b bb hi lo s vdd vss
Nhn s b hi vss nmos_lvt nfin=8
Nhp s bb hi vdd pmos_lvt nfin=8
Nln s bb lo vss nmos_lvt nfin=8
Nlp s b lo vdd pmos_lvt nfin=8
Cw0 s vss {wire_cap*wire_scale*cap_scale}
.ends thresh_dac_leg
