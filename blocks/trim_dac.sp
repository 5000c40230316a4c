* trim_dac -- signed 8-bit offset-trim DAC for one slicer (sgn + 7-bit magnitude): a degenerated PMOS pair steered
* by a resistor DAC, mirrored into two NMOS sinks under resistor loads from vdd
*
* What it does: turns the trim word into a differential voltage on the slicer's trim pair, centred on vmid:
*   trp - trn = +Vtrim(code) for sgn = 0 (the slicer's threshold moves UP), -Vtrim(code) for sgn = 1,
* code = t6..t0 unsigned (t6 the MSB); code 0 gives trp = trn exactly with either sign (the two halves are the same
* circuit). The slicer refers trp - trn 1:1 (its trim pair is its signal pair's size), so a slicer whose untrimmed
* threshold sits at -V is corrected by sgn = 0 and Vtrim(code) = V. No current reaches the slicer (its trim pair is
* two gates) in either clock phase (F3); nothing here depends on the clock.
* How:
*   - Outputs: trp and trn each hang on RL = 20 kOhm (x res_scale) from vdd and are pulled down by an NMOS sink (via a
*     cascode and the sign crossbar). The sinks carry 10 uA each at code 0: RL x 10 uA is the gain buffer's own
*     load drop (its 74-fin tail into 285 Ohm per side, i.e. 10 uA into 21 kOhm), so the outputs sit at the buffer's
*     common mode, where vmid (the threshold DAC's replica of it) also sits.
*   - Code: the magnitude bits drive binary-weighted resistors (1.2 to 76.8 MOhm) into g1; g2 gets the same network
*     with the bits' resistors lumped to vss, so g1 = g2 at code 0 and g1 - g2 = 0.17 V x vdd/0.7 x code/127 (a
*     resistor ratio of the bit levels). The bits are gates of nothing: a register output drives at most 0.6 uA, and
*     an output resistance of 6 kOhm would change the MSB by 0.5 % (a quarter of an LSB).
*   - A PMOS pair (16 fins each, 10 uA tails, 15 kOhm between its sources) turns g1 - g2 into a current difference
*     at a constant sum; its drains feed two NMOS diodes, whose copies are the two sinks: one sink gains what the
*     other loses, so trp - trn moves by 2 x i x RL while (trp + trn)/2 stays put.
*   - Sign: four NMOS switches cross the two sinks between trp and trn (sgnb from a minimum inverter).
*   - Cascodes with their gates on vmid sit between the outputs and the crossbar: they keep the sinks' drains near
*     vmid - 0.25 V on both sides, close to the diodes' own 0.24 V, whether the output is at vmid + 0.14 V or
*     vmid - 0.14 V (ASAP7's short channels: a sink 0.2 V off its diode's drain voltage is 10 % off its current).
*   - Npr holds the tails' master (Npd) at the tails' own drain voltage (its gate is g2, as the pair's), so the tails
*     copy 10 uA at every corner: with Npd as a plain diode the outputs' centre at code 0 sat -23 to +12 mV from vmid
*     over tt, ss, ff and the four crossings, with Npr -11 to +11 mV (.op scratch sweeps, 2026-12-20).
* Why this and not the current DAC before it (33 devices): see the design notes (trim DAC): the old source into the
* high output ran out of headroom at ff (trp near vmid + 90 mV = 0.65 V against vdd 0.735 V) and compressed the top
* codes; its 7 units, 7 switches and three mirrors cost 33 transistors in every lane run. This one has 19.
*
* Measured, Vtrim = trp - trn (benches/trim_dac_char.sp through benches/crossed.py at tt, ss, ff and the crossings,
* 2026-12-20 16:56 to 17:31 UTC; vmid from the threshold DAC; the tt run's last figure, trim_cm_max_mv, failed on a
* bench typo mended before the other runs), tt / ss / ff:
*   full scale (magnitude 127) +-263.2 / +-231.7 / +-275.6 mV; code 1 2.16 / 1.75 / 2.39 mV; largest step between
*   adjacent magnitudes 2.18 / 1.87 / 2.39 mV (at the bottom: code 1 gives 2.16 mV against a mean step of 2.07 mV at tt, the pair
*   compressing towards full scale);
*   monotonic for both signs at all three; code 0 gives trp - trn = 0.000 mV with either sign (within 2 uV).
*   Crossings: ss_cold +-251.5 mV, largest step 2.04 mV; ff_hot_lowv +-228.4 mV, 1.89 mV; rc_hi_ff +-313.5 mV, 2.59 mV;
*   rc_lo_ss +-203.3 mV, 1.67 mV; all monotonic.
*   Centre (trp + trn)/2 - vmid at code 0 / 127: +0.2 / +12.6 mV tt, -8.6 / +5.4 ss, -5.4 / +6.9 ff, +11.0 / +26.4
*   ss_cold, -14.1 / -3.1 ff_hot_lowv, -10.5 / +5.3 rc_hi_ff, +0.4 / +10.7 rc_lo_ss (it rises with the code: tail 1's drain).
*   Through the slicer: not measured for this netlist (bench offset stopped at 17:31 UTC on the threshold DAC's new
*   8-bit port list); the slicer refers trp - trn 1:1 within 0.5 % on ideal sources centred on vmid (slicer notes).
*   Supply, bit lines' share included: 36.3 / 33.8 / 40.1 uW at code 0, 35.1 / 32.6 / 38.7 uW at 127; 39.3 uW at
*   rc_hi_ff, the most.
*   Settling, clock running, Vtrim read at the slicer's clock edges: within 0.5 mV 608 / 733 / 608 ps after 0 -> 64
*   and 63 -> 1, 108 / 233 / 108 ps after 64 -> 63 and 1 -> 0 (tt / ss / ff); 858 ps at rc_hi_ff, the longest
*   (the first cut took 233 to 858 ps). Between edges the slicer's kickback ripples Vtrim by 8.2 / 3.9 / 15.7 mV pp
*   (3.0 / 2.6 / 3.6 before: 20 kOhm and 3 fF against 5 kOhm and 5 fF); the values at the edges agree within 0.5 mV
*   from cycle to cycle (how far they sit from the .op value is not measured: open, design notes).
*   Two slicers with their DACs at magnitude 127 (sgn 0 and sgn 1) decided +-384 mV right on all 140 edges at every
*   one of the seven conditions.
*
* Ports: t6 t5 t4 t3 t2 t1 t0 sgn vmid trp trn vbn vdd vss
*   t6..t0, sgn  static CMOS levels from the logic (sgn = bit 7 of the trim word)
*   vmid         the threshold DAC's vmid: the cascodes' gates (no DC current)
*   trp, trn     to the slicer's trim pair gates
*   vbn          the bias leaf's mirror gate (Nref: 10 uA)
* Budget: 0.05 mW. 10 uA reference, 20 uA in the pair, 2 x 10 uA in the loads, about 1.5 uA in the gate networks, at
*   every code: 36 uW at tt.
* Sized at: tt (7nm_TT, 0.70 V, 25 C); range, steps and common mode checked at ss, ff and the four crossings.
*
.subckt trim_dac t6 t5 t4 t3 t2 t1 t0 sgn vmid trp trn vbn vdd vss
* --- reference: 1 fin on vbn = 10 uA into Npd (4 fins); Npr (the pair's size, gate g2) holds Npd's drain where the
* tails' drains sit at code 0 (x = s1 = s2), so Npd and the tails see the same Vsd at every corner
Nref pb vbn vss vss nmos_lvt nfin=1
Npd x pb vdd vdd pmos_lvt nfin=4
Npr pb g2 x vdd pmos_lvt nfin=16
* --- tails: 4 fins each = 10 uA, copies of Npd at the same Vsd (s1 rises by up to 0.12 V at the top codes and its
* tail loses a little: the outputs' centre rises by 10 to 15 mV from code 0 to 127)
Nt1 s1 pb vdd vdd pmos_lvt nfin=4
Nt2 s2 pb vdd vdd pmos_lvt nfin=4
* --- degeneration: 15 kOhm against 2/gm of about 7 kOhm (16 fins at 10 uA): the pair's gain depends on gm (on
* temperature) for a third; 10 kOhm gave 1.6 times the range from rc_lo_ss to rc_hi_ff, 15 kOhm 1.55 (.op scratch
* sweeps); more needs more g1 - g2 than the tails' headroom allows at ss and 0 C (s1 rises by about 0.12 V)
Rs s1 s2 {15k*res_scale}
* --- pair: g1 rises with the code, so Np1 loses what Np2 gains; 16 fins each (weak inversion, gm/I near its best)
Np1 da g1 s1 vdd pmos_lvt nfin=16
Np2 db g2 s2 vdd pmos_lvt nfin=16
* --- diodes and their copies (1:1): 16 fins at 4 to 16 uA, drains near 0.24 V
Nda da da vss vss nmos_lvt nfin=16
Ndb db db vss vss nmos_lvt nfin=16
Nca qa da vss vss nmos_lvt nfin=16
Ncb qb db vss vss nmos_lvt nfin=16
* --- sign crossbar: sink a (the one that loses current, i.e. the higher output) to trp for sgn = 0, to trn for
* sgn = 1; 4 fins, Vgs about 0.45 V (sources near 0.25 V), a few mV of drop
Nx1 cp sgnb qa vss nmos_lvt nfin=4
Nx2 cn sgn qa vss nmos_lvt nfin=4
Nx3 cn sgnb qb vss nmos_lvt nfin=4
Nx4 cp sgn qb vss nmos_lvt nfin=4
* --- cascodes, gates on vmid: 16 fins put their sources about 0.25 V under vmid at 10 uA
Ncp trp vmid cp vss nmos_lvt nfin=16
Ncn trn vmid cn vss nmos_lvt nfin=16
* --- sgn inverter: minimum size, static control
Nip sgnb sgn vdd vdd pmos_lvt nfin=1
Nin sgnb sgn vss vss nmos_lvt nfin=1
* --- loads: 20 kOhm x 10 uA = the buffer's 285 Ohm x 74 fins x 10 uA, so trp = trn = the buffer's common mode
Rlp vdd trp {20k*res_scale}
Rln vdd trn {20k*res_scale}
* --- 3 fF on each output against the slicer's kickback (with 20 kOhm: 60 ps)
Cp trp vss {3f*cap_scale}
Cn trn vss {3f*cap_scale}
* --- gate networks, 149 kOhm each (about 0.15 ns with the pair's gate): 820 kOhm from vdd, 260 kOhm to vss, and
* the bits' resistors (t6 1.2 MOhm ... t0 76.8 MOhm; 604.7 kOhm in parallel) into g1, lumped to vss on g2.
* g2 = 0.18 x vdd puts the pair's sources about 0.3 V under vdd at code 0.
Rb1 vdd g1 {820k*res_scale}
Rz1 g1 vss {260k*res_scale}
Rb2 vdd g2 {820k*res_scale}
Rz2 g2 vss {260k*res_scale}
Rl2 g2 vss {1.2meg*64/127*res_scale}
R6 t6 g1 {1.2meg*res_scale}
R5 t5 g1 {2.4meg*res_scale}
R4 t4 g1 {4.8meg*res_scale}
R3 t3 g1 {9.6meg*res_scale}
R2 t2 g1 {19.2meg*res_scale}
R1 t1 g1 {38.4meg*res_scale}
R0 t0 g1 {76.8meg*res_scale}
* --- wire loads on the local nets
Cw1 pb vss {wire_cap*wire_scale*cap_scale}
Cw2 x vss {wire_cap*wire_scale*cap_scale}
Cw3 s1 vss {wire_cap*wire_scale*cap_scale}
Cw4 s2 vss {wire_cap*wire_scale*cap_scale}
Cw5 g1 vss {wire_cap*wire_scale*cap_scale}
Cw6 g2 vss {wire_cap*wire_scale*cap_scale}
Cw7 da vss {wire_cap*wire_scale*cap_scale}
Cw8 db vss {wire_cap*wire_scale*cap_scale}
Cw9 qa vss {wire_cap*wire_scale*cap_scale}
Cw10 qb vss {wire_cap*wire_scale*cap_scale}
Cw11 cp vss {wire_cap*wire_scale*cap_scale}
Cw12 cn vss {wire_cap*wire_scale*cap_scale}
Cw13 sgnb vss {wire_cap*wire_scale*cap_scale}
.ends trim_dac
