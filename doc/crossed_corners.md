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
| slicer | slicer_char | ss_cold | decision_errors 0 of 17; decision_memory_mv 0.25 (0.75 before the mend); non_cmos_at_half_period 2; tcq 36.4 / 48.8 ps at 2 mV; tau 4.83 ps; aperture 6 ps (the slicer with its memory dummies; the 12:35 run of the earlier slicer: 0 of 17, tcq 36.1 / 48.2 ps, tau 4.67 ps) | no row; every decision right (the bench's own count) | pass | deck slicer_char (memory edges added), 17:46 |
| slicer | slicer_char | ff_hot_lowv | decision_errors 0 of 17; decision_memory_mv 0 (3.25 before); non_cmos 0; tcq 27.5 / 36.6 ps; tau 3.67 ps (12:37, earlier slicer and trim DAC: 2 of 17) | every decision right | pass | 17:49 |
| slicer | slicer_char | rc_hi_ff | decision_errors 0; decision_memory_mv -0.25 (1.25 before); non_cmos 0; tcq 22.9 / 30.5 ps; tau 2.93 ps | every decision right | pass | 17:52 |
| slicer | slicer_char | rc_lo_ss | decision_errors 0 of 17; decision_memory_mv 0.75 (3.75 before); non_cmos 2; tcq 36.8 / 50.0 ps; tau 4.88 ps (12:50, earlier slicer and trim DAC: 2 of 17) | every decision right | pass | 17:54 (own runner on crossed.py's header and leaves); 18:31 through benches/crossed.py, the same figures |
| div2, deser_1to2, retime_latch | deser_chain | ss_cold | 24 bytes, 0 byte errors, 0 marginal bits; first-stage margins 36.0 ps setup / 58.9 ps hold; droop 16.4 mV | 0 errors (the chain run's own check, F1) | pass | command deser_chain, 12:40 |
| div2, deser_1to2, retime_latch | deser_chain | ff_hot_lowv | 24 bytes, 0 errors; margins 42.1 / 59.5 ps; droop 15.0 mV | 0 errors | pass | 12:43 |
| div2, deser_1to2, retime_latch | deser_chain | rc_hi_ff | 24 bytes, 0 errors; margins 44.5 / 61.1 ps; droop 6.8 mV | 0 errors | pass | 12:45 |
| div2, deser_1to2, retime_latch | deser_chain | rc_lo_ss | 24 bytes, 0 errors; margins 36.9 / 57.4 ps; droop 23.7 mV | 0 errors | pass | 12:38 |
| trim_dac (33-device netlist of 13:06) | trim_dac_char | ss_cold | monotonic 1; step 0.019 to 2.10 mV (trim pair); range +-156.8 mV; word 0 at +-0.010 mV; 0 decision errors at +-384 mV, word 127 | step <= 3 mV (R11, on the trim pair here); monotonic | pass | deck trim_dac_char, 12:52 |
| trim_dac (33-device netlist of 13:06) | trim_dac_char | ff_hot_lowv | monotonic 1; step 0.87 to 2.22 mV; range +-168.5 mV; word 0 at +-0.87 mV; 0 decision errors | as above | pass | 12:58 |
| trim_dac (19-device netlist of 16:50) | trim_dac_char | ss_cold | range +-251.5 mV; largest step 2.04 mV; monotonic 1; word 0 at 0.000 mV; centre - vmid +11.0 / +26.4 mV (code 0 / 127); 32.2 uW; settle 733 ps; 0 decision errors | step <= 3 mV and range >= +-182 mV (R11: 5 x 36.3 mV, on the trim pair here); monotonic; centre within +-10 mV of vmid (F3, our own margin) | range and step pass; **centre misses** (+26 mV) | deck trim_dac_char, 17:22 (scratch: /tmp/dabrel/trim/runs) |
| trim_dac (19-device netlist of 16:50) | trim_dac_char | ff_hot_lowv | range +-228.4 mV; largest step 1.89 mV; monotonic 1; centre -14.1 / -3.1 mV; 36.8 uW; settle 608 ps; 0 decision errors | as above | range and step pass; **centre misses** (-14 mV) | 17:27 |
| trim_dac (19-device netlist of 16:50) | trim_dac_char | rc_hi_ff | range +-313.5 mV; largest step 2.59 mV; monotonic 1; centre -10.5 / +5.3 mV; 39.3 uW; settle 858 ps; 0 decision errors | as above | range and step pass; **centre misses** by 0.5 mV (-10.5 mV) | 17:18 |
| trim_dac (19-device netlist of 16:50) | trim_dac_char | rc_lo_ss | range +-203.3 mV; largest step 1.67 mV; monotonic 1; centre +0.4 / +10.7 mV; 34.4 uW; settle 483 ps; 0 decision errors | as above | range (12 % over 182 mV) and step pass; **centre misses** by 0.7 mV (+10.7 mV) | 17:12 |
| thresh_dac | thresh_dac_char | all four | not run then: the 8-bit DAC's crossings are in the section "The threshold DAC, 8 bits" below | - | - | - |

What failed: the slicer's characterisation at both hot crossings (ff devices at 100 C and 0.665 V; ss devices at
100 C with R and C -15 %), and at the locked ss corner, got 2 of its 17 decisions wrong: a +2 mV input decided 0
after a 1. Cause (found later the same day, doc/notes.md, slicer section): the NAND SR latch's state fed back onto
the StrongARM's outputs through its input devices' gate capacitance, so the slicer leaned towards repeating its last
decision (a memory of 2 to 4 mV at ss); with the trim DAC of that time at word 0 it left +0.6 mV more when hot.
Mended in blocks/slicer.sp (two dummy capacitors, the holding pmos at 1 fin): 0 of 17 wrong at all seven conditions,
memory -0.25 to +0.75 mV (slicer rows below).

Run since, by the blocks' helpers the same day: the threshold DAC at all four crossings (the 8-bit DAC, below), the
trim DAC at rc_hi_ff and rc_lo_ss and the interpolator at wire_scale 2 at ss cold and ff hot at low supply (the
sections below).

### The interpolator with doubled wire loads (pi, run 17:36 to 17:40 UTC)

Bench pi as it stands after design review R7's cut (benches/pi_sweep.py as of 2026-12-20 17:28 UTC: the lane's smooth
clocks from clock_sources, 5 periods a code, a 2 ps step cap, KLU), one run each of
`python3 benches/crossed.py CROSSING command "python3 benches/pi_sweep.py" --wire-scale 2` on 2026-12-20, one
ngspice at a time, in /tmp/dabrel/pi/. blocks/pi.sp and blocks/bias.sp as in the tree then.

| Block | Bench | Crossing | Figure | Limit | Result | Run (UTC) |
|---|---|---|---|---|---|---|
| pi | pi | ss_cold, wire_scale 2 | codes 64; max_step_ps 2.732; min_step_ps 1.621; wrap 2.442; duty within 0.61 %; skew 0.804 ps; vcm 0.534 V, tail Vds 0.226 V | <= 4 (pi_step_2x); >= 0 (pi_monotonic); 64 (pi_codes) | pass | command pi_sweep, 17:36 |
| pi | pi | ff_hot_lowv, wire_scale 2 | codes 64; max_step_ps 2.591; min_step_ps 1.467; wrap 2.534; duty within 0.91 %; skew 1.142 ps; vcm 0.521 V, tail Vds 0.277 V | <= 4; >= 0; 64 | pass | 17:38 |

The same bench at the locked corners with doubled wire loads (by hand, 17:33 to 17:37 UTC): 1.694..2.729 ps at tt,
1.218..3.653 ps at ss, 1.207..2.639 ps at ff. Neither crossing misses; the worst step with doubled wires stays at
the locked ss corner (ss devices at 100 C and 0.665 V, R and C +15 %: 3.653 ps against the 4 ps of pi_step_2x, duty
within 2.43 %, skew 3.56 ps), not at a crossing. No case is added for the interpolator.

### The threshold DAC, 8 bits (thresh_dac; bench thresh, run 17:35 to 18:01 UTC)

Bench thresh as it stands with the 8-bit DAC (first-light review F2), one run each of
`python3 benches/crossed.py CROSSING command "python3 benches/thresh.py"` on 2026-12-20, one ngspice at a time, in
/tmp/dabrel/dlev/runs/: the DAC's .op at all 256 codes, then error slicers (nth = 8) at every eighth code, 255 and
both codes of the DAC's six smallest and six largest steps, thresholds by bisection (the bench's header). The
figures are dlev through the slicer in slicer-input mV: the range (code 255), the mean step, the smallest step
(measured, at the DAC's smallest steps), the largest step (the estimate, which overstates it; at the bottom codes)
and the largest over the main cursor's span (266 to 353 mV: F2's figures at the locked corners, not measured at the
crossings). The test: a range above 353 mV with margin, monotonic, a step of at most 1 % of the main cursor (2.66 mV)
where the main cursor lies.

| Block | Bench | Crossing | Figure | Limit | Result | Run (UTC) |
|---|---|---|---|---|---|---|
| thresh_dac | thresh | ss_cold | 0 to 520.6 mV; mean step 2.04, smallest 1.55, largest 2.68 (estimate, bottom codes), over the main cursor 2.30 mV (codes 110 to 155); monotonic 1; DAC DNL -0.26..+0.27 LSB; vmid 0.445 V | range > 353 mV; monotonic; <= 2.66 mV over the main cursor (F2, no row) | pass | command thresh, 17:35 |
| thresh_dac | thresh | ff_hot_lowv | 0 to 441.8 mV; mean 1.73, smallest 1.33, largest 2.12, over the main cursor 1.97 mV (codes 140 to 195); monotonic 1; DNL -0.30..+0.32 LSB; vmid 0.490 V | as above | pass (second run) | 17:38 (stopped), 17:56 |
| thresh_dac | thresh | rc_hi_ff | 0 to 544.4 mV; mean 2.14, smallest 1.61, largest 2.82 (estimate, bottom codes), over the main cursor 2.40 mV (codes 104 to 147); monotonic 1; DNL -0.29..+0.30 LSB; vmid 0.504 V | as above | pass | 17:39 |
| thresh_dac | thresh | rc_lo_ss | 0 to 444.3 mV; mean 1.74, smallest 1.34, largest 2.11, over the main cursor 2.01 mV (codes 140 to 194); monotonic 1; DNL -0.30..+0.31 LSB; vmid 0.493 V | as above | pass | 17:42 |

The same bench at the locked corners (by hand, 17:24 to 17:35 UTC): 0 to 492.7 / 529.4 / 445.2 mV at tt / ss / ff,
mean step 1.93 / 2.08 / 1.75 mV, over the main cursor at most 2.22 / 2.40 / 1.95 mV, monotonic at all three. The
largest step anywhere (estimate) passes 2.66 mV only at rc_hi_ff and ss_cold (2.82 and 2.68 mV), at the bottom codes
(dlev under 100 mV), where no main cursor lies: R and C +15 % raise the replica's span (Rb) and with it the whole
range (544 mV). At ff_hot_lowv the first run stopped on the bench's own guard: one of the 256 .op runs
(code 7) converged to a false point (vmid 10 mV low) although it started from code 0's taps; the bench now takes
such a code again from a 2 us transient (model/blockruns.dlev_levels), which gave vmid 0.4902 V there, and the
second run passed. No case is added for the threshold DAC.

## Cases kept

No block stops working or misses a row of the specification at a crossing since the slicer's mend, so no case was
added to the project's configuration. Open items found at the crossings stay in signoff/pending with their figures:
the trim DAC's output centre off vmid (part/trim_centre); the threshold DAC's step, estimated from its .op, passes
2.66 mV below 100 mV at rc_hi_ff and ss_cold (at most 2.40 mV over the main cursor, where dlev works).
