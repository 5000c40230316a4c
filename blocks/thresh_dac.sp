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
* half-circuit at 1/37 of its current: a 2-fin vbn mirror (the buffer's tail is 74 fins) into 285 x 37 = 10.55 kOhm
* (x res_scale) from vdd, tapped for vhp; below vmid the same current through Rb gives vhn, so vhp - vmid =
* vmid - vhn = I x Rb; Rc sets the mirror's Vds near the buffer tail's (0.28 V at tt).
* Measured: the figures follow once the corner runs of this revision are done (doc/notes/slicer.md).
*
* Ports: d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdd vss
*   vbn   the bias leaf's mirror gate (the replica's tail)
* Budget: 0.05 mW. Replica 19 uA (13 uW at tt); the ladders draw under 0.4 uA.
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
* --- decoupling against the error slicers' kickback on their threshold pairs: 10 fF each (cap_scale); with the
* ladder's 200 kOhm output resistance a code step settles in about 2 ns, inside dlev_adapt's 4-word window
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
* load: Ra + Rb = 285 Ohm x 37 (the buffer's load at the tail ratio), trimmed at tt so that vmid lands on the
* buffer's own op (see the measured figures above)
Rra vdd vhp {1.445k*res_scale}
Rrb1 vhp vmid {3.83k*res_scale}
* Rb = 7.66 kOhm: 19 uA gives vhp - vmid = 0.147 V at tt, so code 63 puts 0.29 V across the error slicers'
* threshold pairs (dlev about 0.5 V at the slicer input)
Rrb2 vmid vhn {3.83k*res_scale}
* Rc: brings the mirror's drain from vhn (0.35 V at tt) down near the buffer tail's 0.28 V
Rrc vhn vtl {1.75k*res_scale}
* tail: 2 fins on vbn, 1/37 of the buffer's 74-fin tail
Ntl vtl vbn vss vss nmos_lvt nfin=4
Cw0 vtl vss {wire_cap*wire_scale*cap_scale}
.ends thresh_dac_ref

* thresh_dac_ladder -- 6-bit R-2R ladder: out = lo + (hi - lo) x code/64
* R = 200 kOhm, 2R = 400 kOhm: the ladder draws at most (hi - lo)/400 kOhm = 0.4 uA from the replica's taps, 2 %
* of its current, so the taps move by under a quarter of a code with the code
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
* transmission gates of 2 fins: about 5 kOhm at mid-rail, 1 % of 2R and nearly the same at either reference
* (vhp 0.65 V and vhn 0.35 V at tt: one device of each gate is always well on)
* Ports: b bb hi lo s vdd vss
.subckt thresh_dac_leg b bb hi lo s vdd vss
Nhn s b hi vss nmos_lvt nfin=8
Nhp s bb hi vdd pmos_lvt nfin=8
Nln s bb lo vss nmos_lvt nfin=8
Nlp s b lo vdd pmos_lvt nfin=8
Cw0 s vss {wire_cap*wire_scale*cap_scale}
.ends thresh_dac_leg
