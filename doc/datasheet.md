# Dabrel datasheet

Dabrel is one receive lane for an accelerator chip's links to its neighbours over a short cable. It takes 16 Gb/s
NRZ from the pads to a registered 32-bit word, with half-rate clocking and a baud-rate Mueller-Muller CDR, on the
ASAP7 predictive FinFET kit at 0.7 V ±5 % and 0 to 100 °C. It is a pre-layout design: on ASAP7 nothing analog is
drawn, so the layout step is every net's wire load doubled. The lane is 857 transistors (bench lane's device count in
the clean-clone CI run of commit 920d2bc); the logic is synthesisable SystemVerilog; C code trains the lane over the register
port.

Each figure names the run that made it. The parts marked as generated are written by `tools/datasheet.py` from one
sign-off run and name that run in their first line; the rest is written by hand, and copies figures only from files
that name their run (the README, `doc/wire_loads.md`, `doc/review.md`), saying which. The specification's rows that
are not met or not built yet are under "Known limitations".

## The lane

```
 bench TX (0.8 Vppd, -0.2 post-cursor, 15 ps edges, +200 ppm)
   |
 channel: RLGC cable and board traces, 15.3 dB at 8 GHz, AC-coupled on the board (3 to 18 dB: Channel range)
   |
 padp/padn - rx_term - ctle_stage - ctle_stage - gain_buf -+- slicer D0 (ck)  - retime_latch -+- deser_1to8 - d[7:0]
  50 ohm, 150 fF |                 boost[3:0]              +- slicer D1 (ckb) ----------------+
  cal -----------+                                         +- slicer E0 (ck)  - retime_latch -+- deser_1to8 - e[7:0]
                       thresh_dac (dlev[7:0]), trim_dac x4 +- slicer E1 (ckb) ----------------+
 bench I/Q 8 GHz - pi (64 codes a period) - ck, ckb - div2 - ck4 - div2 - clk2g (one chain for both trees)
 iref 20 uA - bias - vbn to every tail and DAC

 rx_logic (500 MHz word clock = clk2g / 4): rx_capture (8:32 on clk2g falling) - mm_pd - cdr_filter - pi_decode -> pi
   dlev_adapt, offset_cal, boost_search, prbs_gen, prbs_check, train_seq, regs on hclk <- sw/train.c
```

Two source-degenerated CTLE stages share one 4-bit boost code, which switches their degeneration capacitors and, on
the upper eight codes, a mid-band shelf. None of the switched branches carries DC, so the DC gain and hence the slicer
trims do not move with the code. Code 0 is flat for short cables, and code 15 serves an 18 dB cable. A gain buffer drives two data and two error
StrongARM slicers. The data slicers sample the even bits on ck and the odd bits on ckb; the error slicers sample at
the same instants against +dlev. Each slicer has a signed 8-bit trim DAC. A current-steering interpolator makes ck
and ckb from the bench's quadrature 8 GHz clocks with 64 codes a period (1.95 ps nominal). One divider chain clocks
both 1:8 trees, so d[k] and e[k] always hold the same bit. The logic captures each byte on clk2g's falling edge,
builds 32-bit words on the 500 MHz word clock, and closes the CDR through a sign-sign Mueller-Muller phase
detector, a second-order loop and the interpolator's decoder. The ports and contracts between the blocks are in
`doc/interfaces.md`.

## Pins

### Analog lane (`blocks/rx_lane.sp`)

| Pin | Direction | Level | Function |
|---|---|---|---|
| padp, padn | in | differential, AC-coupled on the board; common mode vcm = 0.714 x vdd inside the lane | line input, 50 Ω from each pad to vcm and 150 fF of pad and ESD on each |
| cki, ckib, ckq, ckqb | in | rail-to-rail 8 GHz, 15 ps edges, Q lagging I by 31.25 ps | the bench's quadrature clocks; the interpolator AC-couples them |
| iref | in | 20 µA into the lane, drawn from vdd | bias reference for every tail and DAC |
| cal | in | CMOS | 1 opens the series gates behind the pads and ties the CTLE inputs to vcm (offset calibration) |
| boost[3:0] | in | CMOS | CTLE boost code of both stages, 0 (least) to 15 (most) |
| dlev[7:0] | in | CMOS | error slicers' threshold code, unsigned |
| trim_d0, trim_d1, trim_e0, trim_e1 [7:0] | in | CMOS | each slicer's offset trim, bit 7 the sign (0 raises the threshold) and bits 6..0 the magnitude |
| pi_sel_i, pi_sel_q, pi_th[15:0] | in | CMOS | the interpolator's quadrant signs and its 16 cells' steering (from pi_decode) |
| d[7:0] | out | CMOS | data byte, d0 the earliest bit, launched on clk2g rising |
| e[7:0] | out | CMOS | error byte, the same bits as d, launched with it |
| clk2g | out | CMOS, 2 GHz | byte clock, ck divided by four |
| vdd, vss | supply | 0.70 V (0.665 V at ss, 0.735 V at ff) | the lane's one supply |

The control inputs are static levels at 0 or vdd. The common mode on the pads is 0.50 V at tt, 0.475 V at ss and
0.525 V at ff (`blocks/rx_term.sp`, its own runs of 2026-12-20). One dlev code is about 2 mV at the slicer input, over
a range of 0 to 492.7 / 529.4 / 445.2 mV at tt / ss / ff, and one trim code is 1.67 to 2.56 mV at the slicer input
over every corner (bench thresh and bench offset by hand on 2026-12-20, as `doc/review.md` records them under F2 and
R11).

### Logic (`rtl/rx_logic.sv`)

| Port | Direction | Clock | Function |
|---|---|---|---|
| clk2g | in | - | the lane's 2 GHz byte clock; the word clock clkw is clk2g / 4 |
| rst_n | in | asynchronous | lane logic reset, low active |
| d[7:0], e[7:0] | in | clk2g falling | the lane's bytes |
| cal, boost[3:0], dlev[7:0], trim_d0..trim_e1[7:0] | out | clkw | the lane's controls, each a flop output |
| pi_sel_i, pi_sel_q, pi_th[15:0] | out | clkw | the interpolator's controls, each a flop output |
| hclk | in | - | host clock, asynchronous to clkw, 100 MHz to 250 MHz (the access time is stated at 100 MHz; the flow closes timing at 250 MHz) |
| hrst_n | in | asynchronous | reset of the register port's handshake, low active; asserted with rst_n and with reg_req low |
| reg_req | in | hclk | toggled by the host to start an access |
| reg_we | in | hclk | 1 for a write, 0 for a read |
| reg_addr[5:0], reg_wdata[15:0] | in | hclk | address and write data, held until the access completes |
| reg_ack | out | hclk | equals reg_req again when the access is complete |
| reg_rdata[15:0] | out | hclk | read data, valid once reg_ack equals reg_req |

An access crosses into the word clock and back through two-flop synchronisers. At the lowest hclk of 100 MHz it
takes at most 36 ns, and the model and the training code count 40 ns for each (`T_ACCESS_NS` in `model/regmap.py`).

## Register map

Sixteen-bit registers on a six-bit address. Codes are unsigned unless named otherwise. The full description of each
field, the access rules and the refusals are in `doc/registers.md`; `model/regmap.py` holds the same map for the model
and generates `sw/dabrel_regs.h`.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | ID | RO | 0xDAB7 | identity |
| 0x01 | CTRL | RW | 0x0001 | run, prbs31, loop_en, dlev_en, checker_en |
| 0x02 | CMD | WO | - | 1 to 4 start that training step; 0 aborts a running step |
| 0x03 | STATUS | RO | 0 | busy, done, fail, cause, the step last run, locked |
| 0x04 | BOOST | RW | 8 | CTLE boost code [3:0] |
| 0x05 | DLEV | RW | 0 | error threshold code [7:0] |
| 0x06 to 0x09 | TRIM_D0, TRIM_D1, TRIM_E0, TRIM_E1 | RW | 0 | slicer trims [7:0], sign and magnitude |
| 0x0A | PI_CODE | RW | 0 | interpolator code [5:0] |
| 0x0B | CDR_INT | RW | 0 | loop integral, signed, 10 fractional bits (codes a word) |
| 0x0C | CDR_CFG | RW | 0x0048 | integral gain as a shift [3:0], the phase detector's bias during step 3 [7:4] |
| 0x0D to 0x10 | TO_STEP1 to TO_STEP4 | RW | 64, 96, 128, 64 | each step's time-out, in units of 16 word cycles |
| 0x11 | CAL_CFG | RW | 0x0408 | offset search: words a decision [7:0], settling words [15:8] |
| 0x12 | BOOST_CFG | RW | 0x1020 | boost search: words a window [7:0], settling words [15:8] |
| 0x13 | STEP2_CFG | RW | 0x1840 | step 2: least valid error samples [7:0] (x16), settling window [15:8] (x8 words) |
| 0x14 | PRBS_ERR | RO | 0 | the checker's bit errors, saturating |
| 0x15 | PRBS_RUN | RO | 0 | the current run of error-free words, saturating |
| 0x16, 0x17 | WTIME_LO, WTIME_HI | RO | 0 | word cycles since rst_n (a read of the low half latches the high half) |
| 0x18 | CAUSES | RO | 0 | the last cause of each step, a nibble each |
| 0x19 | STEP2_LIM | RW | 0x20F8 | step 2's settling limits: dlev span, dlev floor, integral span |
| 0x3F | ACC_ERR | RO, clears on read | 0 | last access error: none, no such register, read-only, out of range, busy |

A refused write changes nothing, so nothing already trained is lost.

## Training sequence

The C code in `sw/train.c` brings the lane up over the register port in the specification's order. It reads ID and
STATUS, and when a step is still busy (a training that hung, or one another host left running) it aborts it with a
write of 0 to CMD and checks that busy fell. It reads CTRL and, when run is clear, writes it back with run set and
the host's other bits kept, prbs31 among them. It writes the configuration the host asked for, a time-out that
the logic refuses against its step's old window once more after the windows. For each step it reads
that step's TO_STEPn, writes the step's number to CMD and polls STATUS every 16 word cycles until the step ends. Once
step 4 is done and locked, it reads CTRL and sets loop_en, dlev_en and checker_en, again keeping the host's bits, and
reads BOOST and STATUS for its result: the final boost code, boost_end and lost. Every write is checked, through
ACC_ERR for a register and through STATUS for CMD (the first poll must show that step busy or ended).
`rtl/train_seq.sv` is the sequencer behind CMD. A step's time-out counts only the word cycles in which CTRL.run is 1.

| Step | What it does | Ends done when | Time-out register (reset value) | Causes |
|---|---|---|---|---|
| 1 offset calibration | raises cal, forces dlev to 0 and holds its adaptation, holds the loop, and searches each slicer's trim from sign to least significant bit | all four trims are found (nine decisions, 108 word cycles at the defaults) | TO_STEP1 (64, 1,024 word cycles, 2.05 µs) | 2, 1 |
| 2 CDR lock with threshold adaptation | sets boost 8 and starts the loop and dlev adaptation, which stay on from here | over one settling window dlev and the loop's integral stay within the spans of STEP2_LIM, dlev stays at or above its floor, and enough valid error samples came in | TO_STEP2 (96, 1,536 word cycles, 3.07 µs) | 3, 4 |
| 3 boost search | biases the phase detector by CDR_CFG[7:4] and steps boost one code a window on the sign of the residual first post-cursor | that sign changes, or the search stands at code 0 or 15 with the sign unchanged (STATUS.boost_end) | TO_STEP3 (128, 2,048 word cycles, 4.10 µs) | 6 |
| 4 re-convergence | clears the PRBS checker's counts | 256 error-free words in a row (STATUS.locked) | TO_STEP4 (64, 1,024 word cycles, 2.05 µs) | 7 |

### The ends of the boost range

An end of the boost range is a state, not a failure. When the search would step past code 0 or 15 with the sign of
h1 unchanged, it stops there, step 3 ends done (cause 0) with STATUS.boost_end set, and training goes on to step 4,
which decides. BOOST tells which end it is.

- Code 0 is where a short cable lands: its eye is open but over-equalised at the middle code. On the 3 dB cable the
  C code locked at code 0 with boost_end reported. On the model with the logic reference it took 3.46 µs at tt and
  3.82 µs at ff, at +200 and -200 ppm alike, and on rx_logic 3.56 µs at tt (the cable's parameters from the reach
  work's commit 820eb59; by hand on 2026-12-21, 13:16 UTC on branch ccode at 1210788 and case
  short_cable_boost_end of tests/rtl/test_training.py at 13:23 UTC on commit 4044366).
- Code 15 is where a channel that no code opens lands. Step 4 then ends in its time-out (cause 7) with boost_end
  still set, since step 4 does not clear it.

boost_end clears when step 1, 2 or 3 starts and at rst_n.

### Give-up, abort and reset

A step that stays busy past its budget is given up. The budget is its TO_STEPn x 16 word cycles and a quarter, plus
16 polls, counted in the word cycles the C code waited, and the polls' register accesses add up to 40 ns each. The
C code then writes 0 to CMD and returns a hang. This happens when CTRL.run is cleared during a step, since the
step's own time-out then stands still.

An abort ends the step with cause 8 and leaves cal low, so the input is connected again. In step 1 it also leaves each
trim at its best code so far: its sign and the magnitude bits already decided, with the bit under test cleared. A
time-out leaves the lane the same way, and so does step 1 ending with cause 2. An abort at the edge where the step
would have ended by itself wins, so STATUS never shows cause 8 with locked set. The next training's commands are
taken, and it sets run again if the host left it clear.

A reset (rst_n) during a step clears STATUS. The C code sees its step gone with busy low and returns the reset error,
not a hang, and the next training starts from the reset values.

| Return | Name | Meaning | The lane after it |
|---|---|---|---|
| 0 | DABREL_OK | step 4 ended locked | trained, with the loop, dlev adaptation and the checker running |
| -1 | DABREL_E_BUS | a callback reported a failed access | as the last access left it |
| -2 | DABREL_E_ID | ID does not read 0xDAB7 | untouched |
| -3, -4, -5 | DABREL_E_RANGE, E_READONLY, E_NOREG | a write refused by the C code before the port | not written |
| -6 | DABREL_E_ACCESS | the logic refused a write (ACC_ERR in the result) | not changed by that write, no step started |
| -7 | DABREL_E_STEP | a step ended fail (step and cause in the result) | as the step left it, cal low |
| -8 | DABREL_E_HANG | a step stayed busy past its budget and was aborted | step ended with cause 8, cal low |
| -9 | DABREL_E_ARG | a null pointer or a bad argument | untouched |
| -10 | DABREL_E_RESET | rst_n during a step | at its reset values |

| Cause | Meaning |
|---|---|
| 0 | none |
| 1 | step 1 time-out |
| 2 | input not quiet: no trim code changes a slicer's decision, so something reaches the slicers while the input is isolated, or an offset lies beyond the trims' reach |
| 3 | step 2 time-out: the loop or dlev did not settle. A dead input also ends here when a data slicer decides 1s on it (a residual offset below zero, or noise) |
| 4 | step 2 time-out with too few valid error samples in its last window: a dead input on which both data slicers decide 0 |
| 5 | not used (an end of the boost range is STATUS.boost_end) |
| 6 | step 3 time-out |
| 7 | step 4 time-out: no run of 256 error-free words |
| 8 | the step was aborted by a write of 0 to CMD |

CAUSES keeps the last cause of each step. An all-zero or all-one word counts as errors in the checker, so a silent
input cannot pass step 4. The checks cost register accesses. Over the 32 lock runs of bench model's form on the
committed model parameters at tt, a bring-up takes 47 reads and 5 writes where it took 37 and 5, and the worst lock
time went from 2.792 to 3.032 µs (six of the ten reads come before the lock, 20 word cycles each; runs of
2026-12-21 ending 13:10 and 13:13 UTC, commits cff073f and 1988447). Bench model printed lock_us 2.888 / 2.888 /
2.960 µs at tt / ss / ff with the new code, 32 of 32 runs locked at each (signoff sim on commits 6ac6399 and 4bbe619). The training trace under the C code is
plotted below.

## Channel range

The C code brings the lane up on the project's cable model from 3 to 18 dB at 8 GHz with the bench transmitter
unchanged. Every member of the cable set has the same 25 mm board trace on each board, and only the cable's length
changes (`channel/README.md`, netlists written by `channel/fit.py --set`). The specification's rows use the
project's channel (`channel/channel.sp`, 15.3 dB). Bench reach brings the lane up 32 times on the shortest and the
longest member at each corner, 16 start phases at both signs of the frequency offset, and the rows `reach_lock_runs`
and `reach_lock_us` of the project's configuration hold it to the lock row's 5 µs over the range.

| cable | loss at 8 GHz | delay | cable length |
|---|---|---|---|
| cable03 | 3.00 dB | 1.263 ns | 0.223 m |
| cable07 | 7.00 dB | 5.898 ns | 1.322 m |
| cable11 | 11.00 dB | 10.536 ns | 2.422 m |
| cable15 | 15.00 dB | 15.172 ns | 3.522 m |
| cable18 | 18.00 dB | 18.650 ns | 4.347 m |
| cable_refl | 7.48 dB | 5.978 ns | cable07 with 40 ps of 40 Ohm line at each end of the cable |

Bench reach in the clean-clone CI run of commit 920d2bc (2026-12-21), 32 bring-ups a cable at each corner. Eye and
margin are the model's at the state trained at +200 ppm from phase 0; boost_end counts the bring-ups that ended step 3
at an end of the range.

| cable | corner | locked | worst lock | boost chosen | boost_end | eye | margin |
|---|---|---|---|---|---|---|---|
| cable03 | tt | 32 of 32 | 4.184 µs | 0 to 3 | 31 | 307.70 mV x 0.815 UI | 0.057 UI |
| cable03 | ss | 32 of 32 | 3.824 µs | 0 to 2 | 31 | 314.49 mV x 0.830 UI | 0.059 UI |
| cable03 | ff | 32 of 32 | 5.336 µs (over 5 µs) | 0 to 2 | 31 | 275.00 mV x 0.838 UI | 0.088 UI |
| cable18 | tt | 32 of 32 | 2.888 µs | 10 | 0 | 257.45 mV x 0.885 UI | 0.280 UI |
| cable18 | ss | 32 of 32 | 2.456 µs | 9 to 10 | 0 | 266.73 mV x 0.880 UI | 0.338 UI |
| cable18 | ff | 32 of 32 | 2.600 µs | 12 | 0 | 238.57 mV x 0.893 UI | 0.257 UI |

By hand on the model, the 7 dB cable and the cable with reflections locked 32 of 32 at tt, ss and ff (worst
3.464 µs; design notes, "Channel range").

On the 3 dB cable the boost search stops at code 0 with STATUS.boost_end set, and step 4 decides. At ff two of the
32 bring-ups there (at -200 ppm) slip a UI in step 2, where code 8 over-equalises the short cable, and lock after
5.336 µs. That is over the 5 µs the lock row allows, and it stays in the known limitations with three recorded
attempts. With other seeds a few bring-ups on that cable at ff do not lock at all (5 of 160). The lock point on the
short cable sits near the left edge of a lopsided eye, so the model's margin there is small, and the issue "The lock
point" carries it.

The transistor lane ran closed loop at both ends of the range from the state the model trained on each
(`make lane-ends`, recorded in `doc/lane_ends.md`).

| figure | ff, 3 dB cable | ss, 18 dB cable |
|---|---|---|
| run | commit 1fca69d, 2026-12-21 14:10 to 14:45 UTC | commit 8262b8e, 2026-12-21 15:05 to 15:50 UTC |
| PRBS7 errors in checked bits | 0 in 1016 | 0 in 1016 |
| eye at the slicer inputs | 277.55 mVppd x 0.960 UI | 256.53 mVppd x 0.868 UI |
| sampling margin, lane / model | 0.216 / 0.088 UI | 0.235 / 0.321 UI |
| sampling offset from the eye's centre | -0.193 UI | -0.124 UI |
| agreement, height / margin | 0.92 / 59.37 % | 3.66 / 36.80 % |
| e = 1 on the ones | 46.48 % | 43.55 % |
| code drift against the +200 ppm slope | -8.00 against -6.50 codes | -7.89 against -6.50 codes |

The model's margin at the ends of the range is far from the lane's (the specification's agreement row binds on the
project's channel only), and it stays in the known limitations.

## Electrical characteristics

The conditions are the specification's corners: tt (0.70 V, 25 °C), ss (0.665 V, 100 °C, resistors and capacitors
+15 %) and ff (0.735 V, 0 °C, -15 %), with the bench transmitter at +200 ppm from the bench clocks. A row that the
specification states at one corner, or at doubled wire loads (wire_scale 2), says so in its conditions. The status is
signoff's word for the row ("missed" is written "not met"). "On the schematic" means that the bench simulated the
hand-written netlists of the blocks, as it does for every block of this pre-layout design.

<!-- generated by tools/datasheet.py (part: electrical) from clean-clone CI run of commit 920d2bc (signoff run, 2026-12-21 15:13 to 16:13 UTC): do not edit -->
Every figure in this table is from the clean-clone CI run of commit 920d2bc (signoff run, 2026-12-21 15:13 to 16:13 UTC), as signoff wrote it to the run's spec/values.csv, and from the bench named in its line. Min and max are over the corners that the run measured the row at (the corner in brackets); typ is the figure at tt.

| Row | Quantity | Min | Typ (tt) | Max | Limit | Conditions | Status | Bench |
|---|---|---|---|---|---|---|---|---|
| channel_loss | Channel insertion loss at 8 GHz, pad to pad, the same at every corner | 15.296 (tt) | 15.296 | 15.296 (tt) | at least 15 dB | tt, ss, ff | met | bench channel |
| prbs | PRBS7 at 16 Gb/s through the 15 dB channel, bit errors at the 1:8 output (transistors) | 0 (tt) | 0 | 0 (tt) | at most 0 | tt, ss, ff | met on the schematic | bench lane |
| prbs_bits | Bits checked in that run: eight whole PRBS7 periods after settling | 1016 (tt) | 1016 | 1016 (tt) | at least 1016 | tt, ss, ff | met on the schematic | bench lane |
| first_light | PRBS7 bit errors at typical | 0 (tt) | 0 | 0 (tt) | at most 0 | tt only | met on the schematic | bench lane |
| first_light_bits | Bits checked at typical | 1016 (tt) | 1016 | 1016 (tt) | at least 1016 | tt only | met on the schematic | bench lane |
| eye_height | Eye height at the slicer inputs | 344.34 (ss) | not run at tt | 344.34 (ss) | at least 70 mVppd | ss only | met on the schematic | bench lane |
| eye_width | Eye width at the slicer inputs | 0.8682 (ss) | not run at tt | 0.8682 (ss) | at least 0.4 UI | ss only | met on the schematic | bench lane |
| ctle_peaking | CTLE gain at 8 GHz over DC, top boost code | 18.123 (ss) | not run at tt | 18.123 (ss) | at least 12 dB | ss only | met on the schematic | bench ctle |
| ctle_monotonic | Smallest rise of the 8 GHz-over-DC gain from one boost code to the next, over all 16 codes | 0.41582 (ff) | 0.73428 | 0.73428 (tt) | at least 0.1 dB | tt, ss, ff | met on the schematic | bench ctle |
| offset_trimmed | Slicer offset after trim at the middle boost code, worst slicer, boost code and sample; CTLE and slicer mismatch at vt_sigma | 2.148 (ss) | 2.469 | 2.583 (ff) | at most 8 mV | tt, ss, ff | met on the schematic | bench offset |
| offset_samples | Mismatch samples in that run, each with all four slicers | 100 (tt) | 100 | 100 (tt) | at least 100 | tt, ss, ff | met on the schematic | bench offset |
| pi_step | Largest interpolator step over all 64 codes and the wrap | 2.381 (tt) | 2.381 | 2.938 (ss) | at most 4 ps | tt, ss, ff | met on the schematic | bench pi |
| pi_monotonic | Smallest interpolator step over all 64 codes and the wrap (monotonic) | 1.132 (ff) | 1.675 | 1.675 (tt) | at least 0 ps | tt, ss, ff | met on the schematic | bench pi |
| pi_codes | Interpolator codes measured | 64 (tt) | 64 | 64 (tt) | at least 64 | tt, ss, ff | met on the schematic | bench pi |
| latency | Pad to registered 32-bit word, worst bit of the word: transistors to the 1:8 output plus counted RTL cycles | 2.7005 (ff) | 2.7132 | 2.7334 (ss) | at most 10 ns | tt, ss, ff | met on the schematic | bench latency |
| energy | Energy per bit from the lane's supply, bench clocks excluded | 0.2611 (tt) | 0.2611 | 0.2611 (tt) | at most 1 pJ/bit | tt only | met on the schematic | bench lane |
| lock_time | Reset release to locked and adapted under the C training code, +-freq_offset_ppm (model) | 2.888 (tt) | 2.888 | 2.96 (ff) | at most 5 us | tt, ss, ff | met on the schematic | bench model |
| lock_runs | Bring-up runs behind lock_time: both signs of the frequency offset, 16 start phases each | 32 (tt) | 32 | 32 (tt) | at least 32 | tt, ss, ff | met on the schematic | bench model |
| agree_height | Model against transistors: eye height | 2.39 (tt) | 2.39 | 3.86 (ss) | at most 20 % | tt, ss, ff | met on the schematic | bench lane |
| agree_margin | Model against transistors: sampling margin | 4.25 (tt) | 4.25 | 12.73 (ff) | at most 20 % | tt, ss, ff | met on the schematic | bench lane |
| rtl_failures | Failing RTL tests (cocotb around the model, C code through ctypes) | 0 (tt) | 0 | 0 (tt) | at most 0 | tt only | met | bench rtl |
| capture_setup | Worst setup slack of the logic, 2 GHz capture and 500 MHz word clock | 19.25 (tt) | 19.25 | 19.25 (tt) | at least 0 ps | tt only | met | bench flow |
| capture_hold | Worst hold slack of the logic | 6.84 (tt) | 6.84 | 6.84 (tt) | at least 0 ps | tt only | met | bench flow |
| flow_violations | Routing, DRC and electrical violations of the logic's flow | 0 (tt) | 0 | 0 (tt) | at most 0 | tt only | met | bench flow |
| offset_untrimmed (stretch) | Slicer offset before trim, worst slicer and sample | 102.23 (ss) | 104.26 | 104.72 (ff) | none (printed) | tt, ss, ff | measured on the schematic | bench offset |
| jtol (stretch) | Sinusoidal jitter tolerated at 4 MHz at an estimated 1e-12 (model; random jitter and noise stated) | 1.328 (tt) | 1.328 | 1.469 (ff) | at least 0.3 UIpp | tt, ss, ff | met on the schematic | bench model |
| eye_height_2x (stretch) | Eye height with doubled wire loads | 346.71 (ss) | not run at tt | 346.71 (ss) | at least 60 mVppd | ss only, wire_scale 2 | met on the schematic | bench lane |
| eye_width_2x (stretch) | Eye width with doubled wire loads | 0.8642 (ss) | not run at tt | 0.8642 (ss) | at least 0.4 UI | ss only, wire_scale 2 | met on the schematic | bench lane |
| pi_step_2x (stretch) | Largest interpolator step with doubled wire loads | 2.407 (tt) | 2.407 | 3.071 (ss) | at most 4 ps | tt, ss, ff, wire_scale 2 | met on the schematic | bench pi |
| latency_2x (stretch) | Latency with doubled wire loads | 2.7066 (ff) | 2.7229 | 2.7499 (ss) | at most 10 ns | tt, ss, ff, wire_scale 2 | met on the schematic | bench latency |
<!-- end of generated part -->

## Blocks

Each block of `blocks/` with its transistors, its budget (the architecture's block table, at tt), its power and its
key figures. The block interfaces (section "Blocks") give every figure with its run; the power inside the running
lane is in "Power per block at tt" below.

| Block | Transistors | Budget at tt | Power | Key figures, tt / ss / ff unless stated | Run |
|---|---|---|---|---|---|
| rx_term | 10 | 0.1 mW | 50 uW at tt | vcm 0.50 / 0.475 / 0.525 V; series gate 150 Ohm at tt; with cal = 1 the pad signal reaches the CTLE at -127 dB or less | own .ac and op of the front end, 2026-12-20 |
| ctle_stage (two) | 15 each | 1.2 mW each | 1.173 and 1.190 mW at tt | two stages from the pads: DC gain -7.99 / -7.51 / -8.40 dB at every code; 8 GHz over DC at code 0 -0.29 / -0.36 / -0.22 dB, at code 15 18.76 / 18.12 / 16.69 dB; smallest step 0.734 / 0.610 / 0.416 dB; the mid-band shelf on at codes 8 to 15 (3.3 to 3.7 dB at 300 MHz, tt) | bench ctle, commit 1e3b583, 2026-12-21 |
| gain_buf | 4 | 1.0 mW | 0.993 mW at tt | DC gain +4.8 dB at tt; output common mode 0.498 / 0.444 / 0.557 V; tail Vds 0.283 / 0.231 / 0.348 V | own op and DC sweep of the front end, 2026-12-20 |
| slicer (four) | 25 each | 0.2 mW each | 16.1 / 14.2 / 18.6 uW at 8 GHz | clk-to-q at 2 mV 28.3 / 38.5 / 22.3 ps (q rising); regeneration time constant 3.66 / 5.19 / 2.79 ps; aperture 4 / 6 / 4 ps | benches/slicer_char.sp through benches/crossed.py, 2026-12-20 |
| trim_dac (four) | 19 each | 0.05 mW each | 36.3 / 33.8 / 40.1 uW at code 0 | range on the trim pair +-263.2 / +-231.7 / +-275.6 mV; largest step 2.18 / 1.87 / 2.39 mV; monotonic; through the slicer against stiff ideal sources at most 3.6 / 1.9 / 3.1 mV apart | benches/trim_dac_char.sp and bench offset, commit 753bf15, 2026-12-21 |
| thresh_dac | 49 | 0.05 mW | 26.8 / 23.9 / 29.3 uW at code 48 | dlev through the error slicer at code 255 494.6 mV at tt; mean step 1.94 mV at tt; vmid 0.498 V at tt; monotonic | bench thresh at tt, commit 3bd419e, 2026-12-21 |
| pi | 127 | 3.5 mW | 0.528 / 0.460 / 0.603 mW | steps 1.675 to 2.381 / 1.668 to 2.938 / 1.132 to 2.767 ps, monotonic, 64 codes; 3.071 ps at ss with doubled wires; every pair at least 0.151 / 0.127 / 0.174 V of Vds and every tail 0.148 / 0.134 / 0.169 V | bench pi, commit c20ea8d, 2026-12-21 |
| div2 (two) | 34 each | 0.3 mW each | 20.3 uW (ck4) and 14.4 uW (clk2g) in the lane | static (a clocked keeper on each state node); ck to ck4 at the first stage 26.6 / 35.0 / 21.7 ps (42.6 ps at ss with doubled wires) | chain runs, commits 478c778 and 97a39f8, 2026-12-21 |
| deser_1to2 (twelve) | 32 each | 0.1 mW each | in the trees below | both outputs driven at all times (clocked keepers on the output latches); with clk2g stopped low 20.4 ns at ss, doubled wires, every output within 0.11 mV of its rail | chain run in tests/test_deser_chain.py, commit 120a36e, 2026-12-21 |
| retime_latch (two) | 4 each | none in the table | 1.0 and 0.7 uW in the lane | retimed even stream changes 8.5 to 10.8 / 10.2 to 13.7 / 7.2 to 9.1 ps after ckb rising | chain runs, 2026-12-21 |
| bias | 1 | 0.05 mW | 14 uW (20 uA at 0.70 V) | vbn 0.3985 / 0.4264 / 0.3741 V; from rest to within 1 % in 12.9 / 17.6 / 9.7 ns under the lane's mirror load | benches/bias_char.sp, commit 753bf15, 2026-12-21 |
| deser_1to8 (level, two) | 192 each | twelve deser_1to2 | 15.1 uW (d) and 11.0 uW (e) in the lane | 0 byte errors and no marginal bit at every corner and wire scale; first-stage margins setup / hold 46.3 / 55.3, 41.3 / 51.5, 49.3 / 56.9 ps (33.7 / 51.3 ps at ss with doubled wires) | chain runs, commits 478c778 and 97a39f8, 2026-12-21 |
| rx_lane (level) | 857 | 1.0 pJ/bit | 4,191.3 uW at tt (0.2620 pJ/bit) | pad to bytes; its figures are the electrical characteristics above | device count by benches/spice.py after the repairs; power by benches/power.py at tt on commit 3740516 |

## Power per block at tt

The lane's energy at tt is the row `energy` above, from the lane's one supply with the bench's clock sources left
out; at 16 Gb/s each 0.1 pJ/bit is 1.6 mW. The split by block is from `benches/power.py --corner tt` (2026-12-21
10:09 UTC, tree of commit 3740516 with the bench's default codes set to the CI run's trained state): the whole lane
on the project's channel with PRBS7 at 16 Gb/s, the interpolator held at code 52 and the transmitter at 0 ppm (no
loop), the model's trained codes at tt in the clean-clone CI run of commit 3740516 (boost 10, dlev 85, trims 0),
each leaf instance on its own supply source, averaged over 256 UI after the channel's delay and a 112 UI preamble,
with 0 errors at the 1:8 output.

| Block | Instances | Power at tt, uW | Share |
|---|---|---|---|
| ctle_stage | 2 | 2,361.6 (1,170.8 and 1,190.8) | 56.3 % |
| gain_buf | 1 | 991.5 | 23.7 % |
| pi (bench clock sources not counted) | 1 | 490.0 | 11.7 % |
| trim_dac | 4 | 145.3 (36.3 each) | 3.5 % |
| rx_term | 1 | 50.5 | 1.2 % |
| slicer | 4 | 49.2 (D0 11.5, D1 11.7, E0 12.9, E1 13.2) | 1.2 % |
| div2 | 2 | 34.6 (ck4 20.3, clk2g 14.4) | 0.8 % |
| thresh_dac | 1 | 26.9 | 0.6 % |
| deser_1to8 with retime_latch | 2 + 2 | 27.7 (d tree 15.1, e tree 11.0, latches 1.0 and 0.7) | 0.7 % |
| bias, with its 20 uA reference | 1 | 14.0 | 0.3 % |
| total from the lane's supply | | 4,191.3 | 0.2620 pJ/bit |

The keepers of the circuit repairs (design review T5) raised div2 from 28.0 to 34.6 uW and the trees with their
latches from 25.2 to 27.7 uW against the same bench on commit 18bca82; the other blocks' power did not move.

## Latency

The latency is counted, as the specification defines it, from the start of a word's worst bit at the pad to the
500 MHz edge that registers the word. The latency bench runs the lane's receive path in transistors to the logic's
capture edge and adds the RTL's counted cycles.

- Pad to the sampling instant is the time from the start of the bit's UI at the pad to the middle of its UI at the
  slicer inputs, where the CDR holds the sampling clock.
- Sampling instant to the byte's launch is the slicer's decision, the retiming latch and the 1:8 tree, up to the
  clk2g rising edge that launches the byte.
- Launch to the capture edge is the half 2 GHz cycle from that launch to the logic's capture on clk2g falling.
- The analog part is the worst byte's time from the pad to the capture edge; each part above is its own worst byte,
  so the parts need not add up to it exactly.
- The RTL part is the clk2g cycles from the capture edge to the clkw edge that registers the word: 3.5 for the
  word's first byte, which waits longest.
- The total is the analog part plus the RTL part.

<!-- generated by tools/datasheet.py (part: latency) from clean-clone CI run of commit 920d2bc (signoff run, 2026-12-21 15:13 to 16:13 UTC): do not edit -->
Every figure in this table is from the clean-clone CI run of commit 920d2bc (signoff run, 2026-12-21 15:13 to 16:13 UTC), as bench latency printed it in its log at each point.

| Figure | Name | Unit | tt | ss | ff | ff, wire_scale 2 | ss, wire_scale 2 | tt, wire_scale 2 |
|---|---|---|---|---|---|---|---|---|
| total, pad to registered word | total_ns | ns | 2.7132 | 2.7334 | 2.7005 | 2.7066 | 2.7499 | 2.7229 |
| analog, pad to the logic's capture edge | analog_ns | ns | 0.9632 | 0.9834 | 0.9505 | 0.9566 | 0.9999 | 0.9729 |
| pad to the sampling instant | pad_to_sample_ns | ns | 0.0364 | 0.0384 | 0.035 | 0.0349 | 0.0384 | 0.0364 |
| sampling instant to the byte's launch | sample_to_launch_ns | ns | 0.6794 | 0.6988 | 0.6677 | 0.6736 | 0.7151 | 0.689 |
| launch to the capture edge (clk2g falling) | launch_to_capture_ns | ns | 0.2477 | 0.2467 | 0.2482 | 0.2483 | 0.2466 | 0.2478 |
| RTL, capture edge to registering edge | rtl_cycles | clk2g cycles | 3.5 | 3.5 | 3.5 | 3.5 | 3.5 | 3.5 |
| RTL part | rtl_ns | ns | 1.75 | 1.75 | 1.75 | 1.75 | 1.75 | 1.75 |
| bytes checked, each decided right | bytes_checked |  | 13 | 13 | 13 | 13 | 13 | 13 |
<!-- end of generated part -->

## Doubled wire loads

The layout step on ASAP7 is every net's wire load doubled (wire_scale 2). The summary below is copied from
`doc/wire_loads.md`, whose runs are on commit 70bb665 (2026-12-20): `signoff sim` of benches lane, pi and latency at
tt, ss and ff and wire_scale 1 and 2 on a clean clone of that commit, and the deserialiser's chain runs
(`benches/deser_chain.py`) on the working tree of the same commit. x1 and x2 are wire_scale 1 and 2.

| Figure | tt x1 / x2 | ss x1 / x2 | ff x1 / x2 |
|---|---|---|---|
| eye at the slicer inputs, mVppd (1016 bits, 0 errors each) | 330.9 / 331.7 | 332.7 / 334.2 | 290.2 / 290.5 |
| eye width, UI | 0.900 / 0.900 | 0.884 / 0.884 | 0.908 / 0.908 |
| sampling margin, UI | 0.305 / 0.324 | 0.245 / 0.284 | 0.365 / 0.352 |
| interpolator largest step, ps | 2.592 / 2.548 | 2.810 / 3.049 | 2.673 / 2.640 |
| interpolator smallest step, ps | 1.710 / 1.680 | 1.654 / 1.570 | 1.205 / 1.209 |
| interpolator delay at code 0, ps | 68.48 / 72.15 | 88.60 / 95.03 | 53.36 / 55.61 |
| latency, pad to registered word, ns | 2.7041 / 2.7138 | 2.7228 / 2.7396 | 2.6934 / 2.6994 |
| energy, pJ/bit | 0.2610 / 0.2629 | 0.2346 / 0.2365 | 0.2869 / 0.2888 |
| deserialiser first stage, setup margin, ps | 42.1 / 37.8 | 35.8 / 28.2 | 45.7 / 43.6 |
| deserialiser first stage, hold margin, ps | 59.6 / 59.6 | 57.1 / 56.9 | 60.7 / 61.0 |
| model against transistors, eye height, % | 0.12 / 0.07 | 1.99 / 1.67 | 0.47 / 0.44 |
| model against transistors, sampling margin, % | 13.63 / 8.68 | 22.38 / 4.61 | 14.90 / 6.38 |

The figure that moves most is the deserialiser's first-stage setup margin at ss, by -7.6 ps (-21 %). The
interpolator's delay grows by 6.4 ps at ss, which the CDR absorbs. `doc/wire_loads.md` gives each block's share.

These runs predate the circuit repairs (2026-12-21). After them, the clean-clone CI run of commit b82f1ea ran the
doubled-wire rows again: at ss the eye is 347.0 mVppd x 0.864 UI with 0 errors in 1016 bits (346.7 x 0.868 at
wire_scale 1), the interpolator's largest step 3.071 ps (2.938) and the latency 2.750 ns (2.733). The chain run of
the repaired deserialiser at ss with doubled wires keeps a first-stage setup margin of 33.7 ps (block interfaces,
deser_1to8). The per-block report has not been made again.

## Logic

The logic's figures come from the kit's stock OpenROAD flow on `rx_logic` (bench flow, `flow/`): synthesis at the
slow Liberty corner, placement, clock tree, routing, and timing repaired and reported at the slow and fast corners
with the project's constraints (`flow/rx_logic.sdc`). The SDC names the 2 GHz capture clock (the 8:32 stage samples
on its falling edge), the 500 MHz word clock generated from it, and hclk at up to 250 MHz; the lane's bytes arrive
50.1 ps after clk2g rising at the latest (ss, doubled wire loads) and 9.0 ps at the earliest (ff), and a 5 % derate
applies. The word's first half-vote is a two-cycle path (doc/interfaces.md, "Logic timing"). Violations count
routing DRC, antenna, slew, capacitance and fanout violations and the endpoints that no constraint reaches.

Bench flow by hand (2026-12-21, RTL of commit 9ca84f2 with this flow and SDC, 25 minutes on six threads, 83
CPU-minutes): the routed design meets setup by 17.57 ps at the slow corner (121.39 ps at the fast) and hold by
2.81 ps at the fast corner (13.28 ps at the slow), with 0 routing DRC, antenna, slew, capacitance or fanout
violations and 0 of 924 endpoints untimed, in 11,007 standard cells and 1,281.7 um2. After the bring-up repairs of
the logic (the integral's rail, the checker that counts bit errors, the refusals), the clean-clone CI run of commit
920d2bc gave setup +19.25 ps and hold +6.84 ps with 0 violations and 0 of 926 endpoints untimed, in 11,532 cells
and 1,335.8 um2 (the table below).

<!-- generated by tools/datasheet.py (part: flow) from clean-clone CI run of commit 920d2bc (signoff run, 2026-12-21 15:13 to 16:13 UTC): do not edit -->
Every figure in this table is from the clean-clone CI run of commit 920d2bc (signoff run, 2026-12-21 15:13 to 16:13 UTC), as bench flow printed it in its log at each point.

| Figure | Name | Unit | tt |
|---|---|---|---|
| worst setup slack | setup_slack_ps | ps | 19.25 |
| worst hold slack | hold_slack_ps | ps | 6.84 |
| routing, DRC and electrical violations | violations |  | 0 |
| standard cells | cells |  | 11532 |
| cell area | area_um2 | um2 | 1335.8 |
<!-- end of generated part -->

## Plots

| Plot | What it shows | Run |
|---|---|---|
| [channel_loss.png](plots/channel_loss.png) | the channel's differential insertion loss, 0 to 20 GHz, against its RLGC fit target | `channel/plot.py` (ngspice .ac of `channel/channel.sp`), committed with first light, commit 7d8922e; the channel has not changed since |
| [eye_tt.png](plots/eye_tt.png), [eye_ss.png](plots/eye_ss.png), [eye_ff.png](plots/eye_ff.png) | the eye at the slicer inputs over 1016 bits, closed loop, and the interpolator code that the CDR drove | bench lane at tt, ss and ff in the clean-clone CI run of commit 3740516 (the lane has not changed since) |
| [eye_ss_2x.png](plots/eye_ss_2x.png) | the same at ss with doubled wire loads | bench lane at ss, wire_scale 2, `signoff sim` on commit 70bb665 (`doc/wire_loads.md`) |
| [bathtub_ss.png](plots/bathtub_ss.png) | the model's bathtub at ss, tt and ff: estimated BER against the sampling phase, with the phases the trained loop holds; noise 1.0 mV rms and random jitter 0.01 UI rms assumed. ss opens 0.759 UI at 1e-12 and keeps 0.158 UI of margin from the held phases (tt 0.786 and 0.217, ff 0.788 and 0.238) | `tools/plot_model.py`, 2026-12-21 10:31 UTC, tree of commit 3740516 (only benches/power.py's defaults changed locally) |
| [training_tt.png](plots/training_tt.png) | one bring-up under the C code on the model at tt, +200 ppm: codes, trims, the steps and the lock | `model/plot_training.py`, committed with 4535da6 (2026-12-20) |
| [training_rtl_tt.png](plots/training_rtl_tt.png) | one bring-up under the C code on the RTL (bench rtl's case bringup_tt, lane model at tt, +200 ppm), locked at word 1,495 | `make plots-rtl` (bench rtl with a trace, `tools/plot_training.py`), 2026-12-21 15:24 UTC, commit 920d2bc |
| [jtol_curve.png](plots/jtol_curve.png) | the model's tolerated sinusoidal jitter at an estimated 1e-12 against its frequency, 0.2 to 100 MHz, at tt, ss and ff, with the specification's 0.3 UIpp at 4 MHz: 1.52 / 1.42 / 1.38 UIpp at 4 MHz at tt / ss / ff; the least is 0.234 UIpp at 40 MHz at ss (0.406 at tt, 0.500 at ff at 20 MHz), at frequencies where the specification sets no figure | `tools/plot_model.py`, the same run |
| [pi_steps.png](plots/pi_steps.png) | the interpolator's step at each of the 64 codes and the wrap, at tt, ss and ff, against the 4 ps limit: largest 2.381 / 2.938 / 2.767 ps, smallest 1.675 / 1.668 / 1.132 ps | `tools/plot_pi_steps.py` from `signoff sim` of bench pi at tt, ss and ff, 2026-12-21 08:08 UTC, commit c20ea8d (the interpolator's headroom repair) |

## Known limitations

Each row of `signoff/pending` is something the specification asks for that is not met or not built yet, with its
reason. Sign-off prints them in every run; the lane is not signed off while any stands.

<!-- generated by tools/datasheet.py (part: limitations) from signoff/pending, with the clean-clone CI run of commit 920d2bc (signoff run, 2026-12-21 15:13 to 16:13 UTC): do not edit -->
The rows of signoff/pending at commit befa17b with local changes, read when this part was generated; each reason is the project's own.

| Key | Reason |
|---|---|
| `part/thresh_settle` | the threshold DAC's code step settles to one LSB in 166 ns at tt (about 31 ns a time constant; benches/thresh_dac_char.sp, 2026-12-20), about four dlev_adapt windows; the lane now simulates it in its loop: at ss on the project's channel dlev fell 77 to 71 and the DAC ended 3.28 LSB from its settled value at the last code (bench lane at ss, commit af4a3c4, 2026-12-21); the model still applies each dlev code at once, and the deck's settling run stops at ss and ff |
| `part/pi_walk_ss` | the model's interpolator walk (blockruns.pi_delays, 2 periods a code) at ss reads delays -1.91 to +1.45 ps and steps up to 0.90 ps off a 6-period walk (the interpolator settles slowly after a code change at ss; pi_delays by hand, ss, 2026-12-20): the model's code-to-phase table at ss carries that error; 3 periods a code halve it at 53 CPU-s; measured on the interpolator's gate-switched cells, not yet again on the steered cells of 19:00 UTC, which settle faster after a code change |
| `part/trim_centre` | the trim DAC's output pair is not symmetric about vmid as its interface says: it centres off vmid by -14.1 mV (ff hot at low supply, code 0) to +26.4 mV (ss cold, code 127) (benches/trim_dac_char.sp at tt / ss / ff and an operating-point deck at the crossings, commit 753bf15, 2026-12-21); the named fix, a cascode in each diode branch, was tried at 1, 2 and 4 fins and does not centre it (-12.8 to +20.5 mV at 4 fins), since the code-dependent part comes from the one-sided gate drive (design notes, "Trim DAC and bias start-up"); the offset rows measure the trim through the slicer at the DAC's real outputs and are met |
| `fault/R7` | design review R7 budgets the whole CI run at 200 CPU-minutes and a lane run at 1 CPU-s a UI: in the clean-clone CI run of commit 1f9ec87 (2026-12-21 16:25 to 17:26 UTC, machine shared with no other run) the benches that print cpu_s took 319.5 CPU-minutes and the whole .ci/run 358 CPU-minutes of user time in 61 minutes; the lane ran 1.46 / 1.43 / 1.51 CPU-s a UI at tt / ss / ff (1.33 at ss with doubled wires) with 857 transistors (1.39 / 1.34 / 1.47 in the run of commit 920d2bc an hour before, every figure the same, so the spread between runs is about 0.1 CPU-s a UI; 1.32 / 1.26 / 1.36 in that of commit b82f1ea, before dlev_adapt joined the lane's loop, which side by side on one tree at tt took 1.4 % more CPU for the same 10,501 time points: design notes, "The loop that sees phase"); bench flow took 97 CPU-minutes (73 in the run of b82f1ea), most of it in detailed routing, bench reach 13.5 CPU-minutes at three corners and bench rtl about 5.5 (41 cases); the review's quiet run of commit 18bca82 had 0.77 / 0.76 / 0.79 CPU-s a UI and 127 CPU-minutes; on a 2-core machine this CI would not fit 120 minutes |
| `fault/T4` | design review of the trained lane, T4 (the model does not know where the loop locks): not built yet; the issue "The lock point" carries it. With dlev_adapt in the lane's loop (review T9) agree_margin is met at every corner (4.25 / 12.18 / 12.73 % at tt / ss / ff in the clean-clone CI run of commit 920d2bc), but the lane still samples early of the eye's centre: sampling offset -0.144 / -0.166 / -0.105 UI and margin 0.245 / 0.208 / 0.276 UI at tt / ss / ff (bench lane, same run); -0.193 UI on the 3 dB cable at ff (doc/lane_ends.md) |
| `fault/T7` | design review of the trained lane, T7 (the cocotb bench reads stale model parameters): not built yet; the issue "The lock point" carries it |
| `fault/C1` | review of the change in the plan's section 10, C1 to C3 (the centred lock point: a trained vote bias inside step 4, idle words vote 0): not built yet; the issue "The lock point" carries it |
| `fault/C4` | review of the change, C4: the lock time taken over the cable range is built (bench reach, rows reach_lock_runs and reach_lock_us on the 3 dB and the 18 dB cable at tt, ss and ff; the miss at ff is its own row above); the centring's 400-word budget comes with the centring, which the issue "The lock point" carries (C5, code 0 flat, is built) |
| `dabrel:spec:reach_lock_us` | 5.336 us at ff on the 3 dB cable (bench reach, commit 410b261, 2026-12-21 14:49 UTC; limit 5; tt 4.184 and ss 3.824 met): 2 of 32 bring-ups (-200 ppm, start phases 8 and 15) slip a UI in step 2 (1,588 words) at boost 8, where the MM vote is up over only 3 codes below its lock point; three attempts in the design notes ("Lock time on the 3 dB cable at ff: the attempts": windows that end sooner, a faster integral, a halved proportional step in step 2 with step 3's bias 8), none kept; the best, 3b, locked 192 of 192 at ff (worst 4.184 us) but slows the project's channel and the 18 dB cable, moves boost codes and changes cdr_filter; the lock point on short cables is the issue "The lock point" (review T4) |
| `part/reach_seeds` | at ff on the 3 dB cable, 5 of 160 bring-ups with other seeds (the bench's seeds moved by 100 to 500) fail to lock (three step-2 and two step-4 time-outs, all at -200 ppm), while the bench's own seeds lock 32 of 32 (model bring-ups by hand on commit 9d0c67d, 2026-12-21); at tt and ss with seeds moved by 400 all 32 lock; same cause as reach_lock_us |
| `part/lane_ends_agreement` | the model's sampling margin against the transistors' at the ends of the cable range: 0.0877 against 0.2158 UI at ff on the 3 dB cable (59.37 %), 0.3214 against 0.2350 UI at ss on the 18 dB cable (36.80 %) (doc/lane_ends.md, make lane-ends, 2026-12-21); the agreement row's 20 % binds on the project's channel only; the lane samples 0.19 UI early on the 3 dB cable, which the issue "The lock point" (review T4) carries; not looked into further |
<!-- end of generated part -->

### The latest CI run and the last release run

The clean-clone CI run of commit 920d2bc (2026-12-21, 15:13 to 16:13 UTC, `.ci/run` with an empty HOME, 61 minutes
and 340 CPU-minutes of user time on this 8-core machine) exited 0 and ended SIGNOFF OPEN: 25 of 26 rows and 4 of 4
planted faults passed, with pytest's 64 tests and bench rtl's 41 cases passed. The one row not met is the project's
own `reach_lock_us` at ff (5.336 µs on the 3 dB cable), which stands in the pending list after three recorded
attempts. Every row of the specification was met. Its figures are this datasheet's electrical characteristics. The
clean-clone CI run of commit 1f9ec87 after it (2026-12-21, 16:25 to 17:26 UTC; a refactor of the block runs' CPU
count, the pulse-cursor reader and the tests' STATUS decoding) printed every figure again to the last digit and ended
the same way. The
pending rows in the table above with no colon in their key (unbuilt parts and the open findings of the reviews) are
not signoff's checks, so the verdict does not see them. They stand as limitations of this lane.

The release bars were last run on commit 2b4699e (`signoff run signoff/dabrel.toml --release`, 2026-12-21, 04:36 to
05:53 UTC), before the circuit repairs, on a machine shared with a CI run. It ended SIGNOFF FAIL with agree_margin at
22.38 % at ss, the flow's rows without a value (bench flow's 45-minute time-out, now 100 minutes), and the layout's
planted fault not judged for that reason. It has not been run again since the repairs.

## How to reproduce

Every figure here comes from the project's make targets, on a machine with ngspice 45 (d_cosim), Icarus Verilog, gcc,
the ASAP7 kit under `$PDK_ROOT` and `signoff`.

| Command | What it runs |
|---|---|
| `make test` | what CI runs: pytest, then `signoff run signoff/dabrel.toml`, which leaves the run in `build/signoff/dabrel` |
| `python3 tools/datasheet.py build/signoff/dabrel --run-label "CI run of commit ..."` | this datasheet's generated parts from that run |
| `make lane` | the whole transistor lane at tt, closed loop (about 25 CPU-minutes), with `doc/plots/eye_tt.png` |
| `make model CORNER=ss` | the block runs, the model and the C bring-ups at a corner |
| `make rtl` | the cocotb tests of the logic, with the C code through ctypes |
| `make ctle CORNER=ss` (also channel, pi, offset, latency, thresh) | one sign-off bench at one corner |
| `make plots` | the channel loss and the model's training trace |
| `make plots-model`, `make plots-pi`, `make plots-rtl` | the bathtub and jitter-tolerance curve, the interpolator's steps, the RTL's training trace |
| `make power CORNER=tt` | the power per block |
| `make flow` | the logic's OpenROAD flow (bench flow) by itself |
| `make wire-loads` | `doc/wire_loads.md` and the eye at ss with doubled wire loads (about 4 CPU-hours) |
