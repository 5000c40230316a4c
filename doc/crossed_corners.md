# Crossed corners

The issue "Crossed corners" (and part 9 of "Logic, model and corners"): each block's shortest bench run once, outside
CI, at the crossings that the specification's ranges allow (0.7 V +-5 %, 0 to 100 C, ideal R and C +-15 %). The
locked corners (tt, ss, ff) stay as they are; the crossings are:

| Crossing | Devices | Temperature | Supply | R and C |
|---|---|---|---|---|
| ss_cold | ss | 0 C | 0.665 V | +15 % (as ss) |
| ff_hot_lowv | ff | 100 C | 0.665 V | -15 % (as ff) |
| rc_hi_ff (passives against the transistors) | ff | 0 C | 0.735 V | +15 % |
| rc_lo_ss (passives against the transistors) | ss | 100 C | 0.665 V | -15 % |

Every other corner parameter (wire load, pad capacitance, termination, transmitter, data rate) is the locked
file's. Each run is `python3 benches/crossed.py CROSSING deck|command BENCH`, which writes the crossing's header
(the kit's model file for the devices, `.temp`, `.param vdd` and the parameters) and hands the leaves from
`blocks/` to the bench as signoff would (a deck: title, header, leaves, deck; a command: `$SIGNOFF_HEADER`,
`$SIGNOFF_NETLIST`, with `SIGNOFF_CORNER` set to the locked corner whose devices the crossing uses). One ngspice at a
time, one thread, in /tmp/dabrel/frontend/crossed/. The limits are the locked rows' where a row exists; where a bench
has no row, the column says what the figure is held against and why.

## Results

### The front end, the interpolator and the bias (frontend's blocks, run 12:07 to 12:35 UTC)

Run on the tree as it stood after this session's repairs of the CTLE's and the buffer's headroom and the
interpolator's cut to 143 devices (blocks/ctle_stage.sp, gain_buf.sp, pi.sp of 2026-12-20); each row is one run of
`python3 benches/crossed.py CROSSING ...` on 2026-12-20 at the time given. The tails' Vdsat beside their drain
voltages comes from an `.op` of the same chain at the same crossing (own run, 12:36 UTC, `show ... vdssat`).

| Block | Bench | Crossing | Figure | Limit | Result | Run (UTC) |
|---|---|---|---|---|---|---|
| ctle_stage | ctle | ss_cold | peaking_db 22.14; min_step_db 0.375 | >= 12 (ctle_peaking); >= 0.1 (ctle_monotonic) | pass | deck ctle, 12:07 |
| ctle_stage | ctle | ff_hot_lowv | peaking_db 18.11; min_step_db 0.477 | >= 12; >= 0.1 | pass | deck ctle, 12:08 |
| ctle_stage | ctle | rc_hi_ff | peaking_db 25.33; min_step_db 0.444 | >= 12; >= 0.1 | pass | deck ctle, 12:08 |
| ctle_stage | ctle | rc_lo_ss | peaking_db 16.46; min_step_db 0.408 | >= 12; >= 0.1 | pass | deck ctle, 12:08 |
| ctle_stage | ctle (op) | ss_cold | tail Vds 0.222 / 0.227 V (stages 1 / 2), Vdsat 0.161 V | Vds above Vdsat (no row; the review's headroom) | pass, 61 / 66 mV over | deck ctle, 12:07 |
| ctle_stage | ctle (op) | ff_hot_lowv | tail Vds 0.283 / 0.325 V, Vdsat 0.154 V | Vds above Vdsat | pass | 12:08 |
| ctle_stage | ctle (op) | rc_hi_ff | tail Vds 0.302 / 0.314 V, Vdsat 0.133 V | Vds above Vdsat | pass | 12:08 |
| ctle_stage | ctle (op) | rc_lo_ss | tail Vds 0.249 / 0.297 V, Vdsat 0.184 V | Vds above Vdsat | pass, 65 mV over at stage 1 | 12:08 |
| gain_buf | ctle (op) | ss_cold | output common mode 0.445 V; tail Vds 0.211 V, Vdsat 0.161 V | Vds above Vdsat | pass, 50 mV over | 12:07 |
| gain_buf | ctle (op) | ff_hot_lowv | output common mode 0.490 V; tail Vds 0.306 V, Vdsat 0.154 V | Vds above Vdsat | pass | 12:08 |
| gain_buf | ctle (op) | rc_hi_ff | output common mode 0.499 V; tail Vds 0.299 V, Vdsat 0.133 V | Vds above Vdsat | pass | 12:08 |
| gain_buf | ctle (op) | rc_lo_ss | output common mode 0.496 V; tail Vds 0.274 V, Vdsat 0.184 V | Vds above Vdsat | pass | 12:08 |
| rx_term | ctle (op) | ss_cold, ff_hot_lowv, rc_lo_ss / rc_hi_ff | vcm (cm_tp_v) 0.475 V at 0.665 V, 0.525 V at 0.735 V (0.714 x vdd) | the stage-1 tails above (no row of its own) | pass | 12:07 to 12:08 |
| pi | pi | ss_cold | codes 64; max_step_ps 2.621; min_step_ps 1.752 | <= 4 (pi_step); >= 0 (pi_monotonic); 64 (pi_codes) | pass | command pi_sweep, 12:08 |
| pi | pi | ff_hot_lowv | codes 64; max 2.585; min 1.481 | <= 4; >= 0; 64 | pass | 12:21 |
| pi | pi | rc_hi_ff | codes 64; max 2.894; min 1.767 | <= 4; >= 0; 64 | pass | 12:28 |
| pi | pi | rc_lo_ss | codes 64; max 2.643; min 1.663 | <= 4; >= 0; 64 | pass | 12:15 |
| bias | bias_char | ss_cold | vbn 0.432 V; 2-fin mirror 17.9 / 19.5 / 20.3 uA at Vds 0.2 / 0.35 / 0.5 V; start-up 13.1 ns | no row; a 2-fin copy at Vds 0.35 V (near the diode's own 0.36 to 0.43 V) within 5 % of 20 uA; at 0.2 and 0.5 V the mirror's output conductance shows (printed, absorbed by each block's fin count at its own Vds) | pass | deck bias_char, 12:35 |
| bias | bias_char | ff_hot_lowv | vbn 0.363 V; 18.2 / 19.9 / 20.8 uA; start-up 8.0 ns | as above | pass | 12:35 |
| bias | bias_char | rc_hi_ff | vbn 0.374 V; 18.3 / 19.8 / 20.8 uA; start-up 10.6 ns | as above | pass | 12:35 |
| bias | bias_char | rc_lo_ss | vbn 0.426 V; 17.6 / 19.5 / 20.4 uA; start-up 10.0 ns | as above | pass | 12:35 |

Other figures of these runs: the pi's ck/ckb skew stays within 1.27 ps and its duty within 0.98 % of 50 % (rc_hi_ff
the largest); its power 0.50 to 0.63 mW (budget 3.5 mW at tt). The chain's supply current (bias, rx_term, two
stages, buffer) is 4.65 to 4.98 mA. The bias's start-up (vbn within 1 mV of its final value after iref steps from 0
to 20 uA, the bias leaf alone with three 2-fin mirrors) takes 8.0 to 13.1 ns (10.1 ns at tt): in the lane the
mirror gates and the interpolator's 100 fF on vbn add to the 200 fF it slews, so a lane run from rest needs its idle
time to cover at least that.
Nothing of the front end, the interpolator or the bias missed at a crossing, so no case was added to the project's
configuration for them.

The same benches at the locked corners for comparison (same day): ctle peaking 21.54 / 20.15 / 19.99 dB and smallest
step 0.454 / 0.321 / 0.568 dB at tt / ss / ff; pi steps 1.73..2.81 ps tt, 1.34..3.18 ps ss (the worst of all seven
conditions: ss devices hot at the low supply with R and C +15 %), 1.25..2.67 ps ff, and 1.72..2.75 ps at tt with
doubled wire loads.

### The other blocks (run 12:35 to 13:05 UTC with the tree as it stood then)

The slicer, trim DAC, threshold DAC, divider, deserialiser and retiming latch were being changed during the
session: these runs are of the files in the tree at the times given (2026-12-20), through
the same runner. The slicer's, trim DAC's and threshold DAC's benches carry their own tt header lines, which the
runner leaves out. div2, deser_1to2 and retime_latch are run together in the deserialiser's chain run (two data
slicers, the retiming latch, the divider chain and one deser_1to8, PRBS7 with per-bit amplitudes of 5, 35 and 300
mV), whose input common mode it takes by the locked corner whose devices the crossing uses.

| Block | Bench | Crossing | Figure | Limit | Result | Run (UTC) |
|---|---|---|---|---|---|---|
| channel | channel | ss_cold, ff_hot_lowv, rc_hi_ff, rc_lo_ss | loss_db 15.2965 at each (passive, no corner parameter acts on it) | >= 15 (channel_loss) | pass | deck channel, 12:35 to 12:38 |
| slicer | slicer_char | ss_cold | decision_errors 0 of 17; non_cmos_at_half_period 2; tcq 36.1 / 48.2 ps at 2 mV; tau 4.67 ps; aperture 6 ps | no row; every decision right (the bench's own count) | pass | deck slicer_char, 12:35 |
| slicer | slicer_char | ff_hot_lowv | decision_errors 2 of 17; non_cmos 0; tcq 27.2 / 34.3 ps; tau 3.53 ps | every decision right | **fail** | 12:37 |
| slicer | slicer_char | rc_hi_ff | decision_errors 0; non_cmos 0; tcq 22.5 / 29.8 ps; tau 2.83 ps | every decision right | pass | 12:48 |
| slicer | slicer_char | rc_lo_ss | decision_errors 2 of 17; non_cmos 3; tcq 35.7 / 47.8 ps; tau 4.71 ps | every decision right | **fail** | 12:50 |
| div2, deser_1to2, retime_latch | deser_chain | ss_cold | 24 bytes, 0 byte errors, 0 marginal bits; first-stage margins 36.0 ps setup / 58.9 ps hold; droop 16.4 mV | 0 errors (the chain run's own check, F1) | pass | command deser_chain, 12:40 |
| div2, deser_1to2, retime_latch | deser_chain | ff_hot_lowv | 24 bytes, 0 errors; margins 42.1 / 59.5 ps; droop 15.0 mV | 0 errors | pass | 12:43 |
| div2, deser_1to2, retime_latch | deser_chain | rc_hi_ff | 24 bytes, 0 errors; margins 44.5 / 61.1 ps; droop 6.8 mV | 0 errors | pass | 12:45 |
| div2, deser_1to2, retime_latch | deser_chain | rc_lo_ss | 24 bytes, 0 errors; margins 36.9 / 57.4 ps; droop 23.7 mV | 0 errors | pass | 12:38 |
| trim_dac | trim_dac_char | ss_cold | monotonic 1; step 0.019 to 2.10 mV (trim pair); range +-156.8 mV; word 0 at +-0.010 mV; 0 decision errors at +-384 mV, word 127 | step <= 3 mV (R11, on the trim pair here); monotonic | pass | deck trim_dac_char, 12:52 |
| trim_dac | trim_dac_char | ff_hot_lowv | monotonic 1; step 0.87 to 2.22 mV; range +-168.5 mV; word 0 at +-0.87 mV; 0 decision errors | as above | pass | 12:58 |
| trim_dac | trim_dac_char | rc_hi_ff, rc_lo_ss | not run: the bench costs 5 to 6 CPU-minutes a run and the window closed | - | not run | - |
| thresh_dac | thresh_dac_char | all four | not run: the window closed before it (one ngspice at a time) | - | not run | - |

What failed: the slicer's characterisation at both hot crossings (ff devices at 100 C and 0.665 V; ss devices at
100 C with R and C -15 %) got 2 of its 17 decisions wrong; the bench counts them but does not say which, and its 17
include the +-1 mV and +-2 mV decisions, so an offset of a millivolt or two on the nominal slicer (for example
leakage into one integrating node at 100 C, with the trim DAC at word 0) would do it. Its cause was not found in
these runs; it is listed in signoff/pending (part/crossed_slicer_hot). A clue: at ff_hot_lowv the trim DAC at word 0 already leaves +-0.87 mV
on the trim pair (+-0.010 mV at ss_cold), leakage of its off sources at 100 C, and the slicer bench holds its trim
DAC at word 0. The cold and the fast-cold crossings pass. The slicer is not compared here with the locked ss corner
(also 100 C), which these runs did not repeat.

Not run, for time: the threshold DAC at all four crossings, the trim DAC at rc_hi_ff and rc_lo_ss, and the
interpolator at wire_scale 2 outside tt.

## Cases kept

None of the front end's blocks missed at a crossing, so no case was added to the project's configuration for them.
The slicer's two hot crossings are listed for its owner (signoff/pending, part/crossed_slicer_hot); the issue stays
open until the threshold DAC's and the remaining trim DAC's crossings have run and the slicer's misses are mended or
kept as cases.
