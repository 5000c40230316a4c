# Design notes

These notes record each design failure met in Dabrel's blocks, benches, model and logic, with its cause, its fix
and the run that shows it. Each section covers one block or subject, newest first: the circuit repairs of
2026-12-21, the sessions of 2026-12-20 (the issues "Logic, model and corners" and "Doubled wire loads"), then first
light.

## Front end (rx_term, ctle_stage, gain_buf, bench ctle)

### Circuit repairs, 2026-12-21

- **Code 0 peaked 4.98 dB, so short cables could not be brought up (design review of the trained lane, T3).** The
  fixed 1 kOhm + 500 fF shelf across Rs lifted 0.3 to 8 GHz by about 5 dB over two stages at every code (bench ctle,
  tt, commit 72e4bb4, and -0.3 dB in a scratch run of the bank without it). The shelf now has its own switch (32 fins
  mid-branch, its 2 x 500 Ohm cut to 420 Ohm to keep 1 kOhm), on with b3 only. Code 0 peaks -0.29 / -0.36 / -0.22 dB
  at tt / ss / ff, and codes 8 to 15 keep the shelf's 3.3 to 3.9 dB at 300 MHz (bench ctle, commit 25465b9).
- **A binary bank cannot give 1 dB steps at the bottom and 16 dB at ff at the top.** The boost is quadratic in C at
  first, then saturates towards 1 + gm*Rs/2, and it scales with Rs*C (1.32 times tt's at ss, 0.72 times at ff), so ff
  sets the top steps and ss the bottom ones. A search over four weights (scratch runs of the ctle chain, tt, ss, ff)
  found no bank with the shelf on b3 whose steps below 4 dB stay under 1.3 dB at tt with code 15 at 16 dB at ss and
  ff. A second bank for the upper half repeats each lower bit's branch at 1.5 times its weight behind two series
  switches (bk and b3), so its steps grow with the saturating boost. Cost six switches a stage, twelve in the lane.

  | bank | result | run |
  |---|---|---|
  | one bank, 22, 36, 81, 150 fF (the search's best) | first three steps 1.36, 1.18, 2.06 dB at tt, 1.99, 1.49, 2.35 dB at ss | scratch runs |
  | two banks, 75 fF in the b3 branch (26 and 56 fF below) | code 7 to 8 step 0.13 dB at ss | scratch run |
  | two banks, 85 fF in the b3 branch (kept) | code 7 to 8 step 1.20 dB at ss and 2.89 dB at ff (the largest anywhere). First three steps 0.73, 1.04, 1.12 dB at tt, 1.09, 1.37, 1.35 dB at ss. Code 15 16.69 dB at ff, 18.12 dB at ss. Every step at least 0.42 dB | - |

- **dc_spread_db could never show a spread.** ngspice read `compose dcg values $dc00 $dc01 ...` with `-7.99 -7.99` as
  one subtraction, so the vector held one value (peaking had the same hazard for negative codes), and a failed second
  analysis would have been read from the previous plot. Each value is now in parentheses, every plot is destroyed
  before each analysis, and the summary prints only when all 48 figures exist (checked by hand on copies of the deck
  with one analysis broken, 2026-12-21).
- **The behavioural view gave every code the same gain** (2.84 dB peaking for the old view, with ngspice's `sw`
  switches, old and new view alike). Its switches are now B-source conductances (1 S on, 1 nS off), giving -1.29 dB at
  code 0 and 20.19 dB at code 15 against the block's -0.29 and 18.76 dB (bench deck by hand, tt).
- **Switch size.** The first cut's 16 fins per 30 fF stays (330 Ohm on at tt, a 5 ps RC). There 12 fins gave
  0.45 dB less boost at ss, and 24 fins 0.45 dB more for 1.5 times the off-state drain capacitance. The upper-half
  bank's series switches are twice as wide for the same RC.
- **Linearity** (stage 1's fundamental at +-0.225 V differential at the pads, 1 GHz, over its small-signal gain,
  codes 0 / 15). Code 0 gained most, having lost the shelf. At ss, code 0, the low side's tail falls to 0.167 V over
  the swing (0.173 V before), 16 mV under its Vdsat at the peaks.

  | front end | ss | tt | ff | run |
  |---|---|---|---|---|
  | new bank | 0.975 / 0.932 | 0.990 / 0.963 | 0.990 / 0.971 | scratch decks /tmp/ctle/lin (rx_term, two stages, buffer, tran 2 ps to 4 ns, fourier over the last period), commit 1e3b583, 2026-12-21 |
  | old bank, Rs 550 Ohm | 0.944 / 0.923 | 0.970 / 0.958 | 0.975 / 0.968 | 2026-12-20 |
  | 384-fin pairs, Rs 500 Ohm | 0.936 / 0.915 | - | - | 2026-12-20 |
  | first cut | 0.945 / 0.928 | - | - | 2026-12-20 |

- **Checked in the lane.**

  | bench, corner | run | figures |
  |---|---|---|
  | model, ff | by hand, commit 126b691 (before, the same command on 72e4bb4) | 32 of 32 lock in 2.72 us, boost 11 (5), eye 309.6 mV x 0.910 UI (291.6 mV x 0.898 UI), jtol 1.375 UIpp (1.422) |
  | model, ss | by hand, commit 7e029bd | 32 of 32 in 2.65 us, boost 10, eye 357.6 mV x 0.878 UI, margin 0.189 UI, jtol 1.312 UIpp |
  | lane, tt | signoff sim, commit 1e3b583 | boost 10, 0 errors in 1016 bits, eye 342.7 mV x 0.896 UI (344.7 mV with doubled wires), 0.2605 pJ/bit, agree_height 2.88 %, agree_margin 6.81 %, 1.139 CPU-s a UI, 713 transistors (699 before) |
  | offset, ss | signoff sim, commit 1e3b583 | trimmed 2.707 mV worst of 100 samples |

### 2026-12-20

- **The CTLE's and the buffer's tails sat at the edge of saturation at ss (first-light review).** Own op of rx_term,
  two ctle_stage and gain_buf at ss gave tail Vds 0.201 / 0.190 / 0.192 V (stage 1, stage 2, buffer) against Vdsat
  0.183 V. Over a +-0.225 V swing at 1 GHz stage 1's low-side tail fell to 0.139 V, and to 0.126 V at a 0.25 V DC
  input. The 192-fin pairs at 4.4 uA/fin needed Vgs 0.27 V from a 0.475 V input common mode, and the 220 Ohm loads
  drop 0.215 V at ss (R +15 %, current nearly constant), so stage 2 and the buffer saw 0.46 V at their inputs. Tails
  at a quarter of the density (a local wide diode) were tried first. Between 0.15 and 0.2 V a mirror's current follows
  its output conductance, not its Vdsat, and at 0.15 V it kept 0.87 of its 0.3 V current against 0.83 at the lane's
  density (own mirror sweep, ss), too little for four extra devices a stage. The fix is 384-fin pairs in each stage
  (Vgs 0.23 V at tt) and 240 in the buffer (0.247 V), 200 Ohm stage loads, and tails cut to 88 and 74 fins for the
  power budgets, since the higher Vds raises a tail's current through the same output conductance. Tail Vds at ss is
  now 0.247 / 0.250 / 0.231 V, and stage 1's tail stays at or above 0.173 V over the swing.
- **A wider pair with the same Rs is less linear** (table above). The linear range is about I_tail x (Rs + 2/gm), and
  a larger gm shrinks 2/gm. Rs went to 550 Ohm. That lowers the DC gain (two stages -7.99 dB at tt, was -6.0) and
  raises the top code's peaking (21.54 dB tt, 20.15 dB ss, 19.99 dB ff, where ctle_peaking asks 12 dB at ss), and the
  buffer's larger pair gives back about 1 dB. Runs are scratch decks in /tmp/dabrel/frontend/exp and /eye and bench
  ctle at tt, ss, ff (benches/crossed.py tt|ss|ff deck benches/ctle.sp). PRBS7 eyes through the channel at the buffer
  output (scratch eye deck, four slicer loads):

  | corner | code 8 | code 15 |
  |---|---|---|
  | tt | 378 mV x 0.88 UI (first cut 402 mV x 0.90 UI) | 391 mV x 0.75 UI |
  | ss | 366 mV x 0.85 UI | 379 mV x 0.74 UI |
  | ff | 329 mV x 0.91 UI | - |

- **gain_buf fixed for the slicer's replica** (10:40 UTC, kept from 11:45 UTC on). RL stays 285 Ohm x res_scale a side
  and Rs 150 Ohm x res_scale. The tails mirror vbn (the bias leaf's 2-fin diode at 20 uA) at 37:1 (was 38:1). The
  wider pair's lower Vgs raises each tail's current by about 2.6 % through the mirror's output conductance, so 74 fins
  carry what 76 did. Output common mode 0.498 V tt, 0.444 V ss, 0.557 V ff, tail Vds 0.283 / 0.231 / 0.348 V (own op
  with 6 fF a side, also in the block interfaces, gain_buf).

### First light

- **Boost was capped by switch resistance.** With each capacitor switched to vss on its own (8 fins a unit) the top
  code peaked 4.3 dB a stage at tt, as the switches' 443 Ohm (12-fin nmos_lvt at Vgs = vdd, own op) sat in series with
  Cs and in parallel with the degeneration at 8 GHz. One switch between two capacitors a branch (Ron/2 each, half the
  switches), 16 fins a unit scaled 1:2:4:8, 192 input fins (gm/ID 14.8) and Rs 500 Ohm gave 8.8 dB a stage at tt and
  15.3 dB for two at ss.
- **The bias ties made a code-dependent shelf.** 20 kOhm / 2^k ties gave a 1.7 dB rise from 0.1 to 1 GHz at code 0,
  shrinking with the code. Each off branch put C + Rb in parallel with Rs/2 (250 Ohm), four of them 1.33 kOhm a side,
  so the 1 Hz DC gain stayed flat but the mid-band did not. 1 MOhm ties leave a shelf < 0.01 dB.
- **The shelf had been helping the eye.** With the ties fixed the PRBS7 eye at the buffer (tt, code 8) fell from 310
  to 278 mV, since a single zero near 1.4 GHz leaves the skin loss between 0.2 and 1 GHz as a long tail. A fixed
  1 kOhm + 500 fF branch across Rs (2.5 dB a stage, zero 212 MHz, pole 284 MHz, no DC path, no code dependence) gave
  402 mV / 0.90 UI at tt and 399 mV / 0.90 UI at ss. The behavioural ctle_stage did not model it at first light. The
  repairs of 2026-12-21 switch it with b3.
- **Stage 2's tail left saturation at ss.** With 235 Ohm loads stage 1's output sat at 0.446 V and stage 2's tail at
  Vds 0.175 V against Vdsat 0.183 V, 4 % short. 220 Ohm loads give 0.46 V and 0.19 V, with -2.95 dB DC gain a stage at
  tt.
- **Power was a hair over budget.** The tails carry 9.3 uA/fin at Vds 0.23 V, not 9.0, so 94-fin tails drew 1.744 mA
  a stage (1.22 mW) and 78-fin buffer tails 1.44 mA. 91 and 76 fins give 1.19 / 0.996 mW.
- **tmax = 0.5 ps aborts a transient through the channel and rx_term (tool).** `tran 0.5p T 0 0.5p` stopped at
  3.928 ns ("timestep too small", node vcal#branch / vb3#branch) with or without any device of rx_term, while R and C
  alone ran. tmax = 1 ps (as in benches/lane.py) or 0.25 ps runs through, and we keep 1 ps.
- **Control-language traps in benches/ctle.sp (tool).** `ac lin 2 f1 f2` gives one point (use `lin 3`). `$&{expr}` and
  `$&g[0]` do not substitute in echo or set (compute with `let`, then `$&name`). A vector cannot be named `gt`, an
  operator ("syntax error").
- **The first linearity run fed twice the amplitude (script bug).** A sine of amp/2 on one side and its negative on
  the other is amp peak differential. The DC sweep disagreed, and the bug was fixed before any figure was used.

### Sizing trials (rx_term, gain_buf)

rx_term, gain_buf, slicer, thresh_dac and rx_lane lost their headers and long comments on 2026-12-21 with no change to
any device, node or value. The alternatives those comments carried are this table and those under the slicer and the
threshold DAC.

| block, device | tried | result | kept | run |
|---|---|---|---|---|
| rx_term, series gates | 10 + 10 fins slvt | 720 Ohm at tt | 48 + 48 fins, 150 Ohm tt, 230 Ohm ss, pole near 48 GHz | own sweep, tt and ss, 2026-12-20 |
| gain_buf, input pair | 160 fins slvt | 0.19 V across the tail at ss | 240 fins, 0.23 V at ss, 0.28 V at tt | own op of the front end, 2026-12-20 |
| gain_buf, tails | 76 fins | 1.02 mW once the 240-fin pair had raised the tails' Vds | 74 fins, 0.993 mW at tt (1.0 mW budget) | the same op |

## Interpolator (pi, benches pi and pi_sweep)

### Circuit repairs (headroom), 2026-12-21

- **The mixer's pairs had no Vds left at ss and ff (design review T6).** Bench pi now prints the least Vds of every
  current-carrying pair device and every tail over each code's measured period. On commit 72e4bb4's interpolator it
  read -1 mV at ss and -16 mV at ff on a pair carrying one cell (codes 1, 15, 17, 31 and alike), and 86 / 58 mV on
  the full pair (ss, codes 0 / 8), the review's figures, so the review's codes were not the worst. The stack was the
  1 kOhm load (0.32 V at ss with the swing), the pair, a 2-fin switch (0.14 V at ss) and the tail, with the sources at
  0.27 V from vcm = (vdd + Vgs)/2. A one-cell pair runs at a sixteenth of the current, so in weak inversion its Vgs is
  about nVt ln 16 (0.1 V) lower and its source that much higher. The fix is 0.65 kOhm loads, vcm from an 11.5 /
  3.5 kOhm divider (vdd - 0.77 (vdd - Vgs)) putting the sources near 0.20 V, and 4-fin switches (0.06 V at ss). The
  saturated mixer swings 0.22 Vpp at ss (0.19 before), no device is added, and the count stays at 127. Trials (bench
  pi's probes on scratch copies, 2026-12-21 07:45 to 08:00 UTC):

  | load, divider, switch fins | ss pair / tail Vds, V | ff pair / tail Vds, V | largest step ss, ps |
  |---|---|---|---|
  | 1 kOhm, 7.5 / 7.5 k, 2 (before) | -0.001 / 0.125 | -0.016 / 0.199 | 2.810 |
  | 0.85 kOhm, 10.5 / 4.5 k, 4 | 0.044 / 0.144 | 0.079 / 0.188 | 2.852 |
  | 0.75 kOhm, 11 / 4 k, 4 | 0.084 / 0.139 | not run | 2.921 |
  | 0.7 kOhm, 11.5 / 3.5 k, 4 | 0.112 / 0.134 | 0.156 / 0.169 | 2.949 |
  | 0.65 kOhm, 11.5 / 3.5 k, 4 (kept) | 0.127 / 0.134 | 0.174 / 0.169 | 2.938 |

  Bench pi before (the new probes on 72e4bb4's blocks/pi.sp, by hand and by signoff sim at ss, 07:40 to 08:20 UTC)
  and after (`signoff sim ... pi --corner tt,ss,ff`, commit c20ea8d, /tmp/pi/new_all, 08:05 to 08:13 UTC):

  | figure | tt before / after | ss before / after | ff before / after |
  |---|---|---|---|
  | least pair Vds, V | -0.009 / 0.151 | -0.001 / 0.127 | -0.016 / 0.174 |
  | least tail Vds, V | 0.156 / 0.148 | 0.125 / 0.134 | 0.199 / 0.169 |
  | largest step, ps | 2.592 / 2.381 | 2.810 / 2.938 | 2.673 / 2.767 |
  | smallest step, ps | 1.710 / 1.675 | 1.654 / 1.668 | 1.205 / 1.132 |
  | largest step with doubled wires, ps | 2.548 / 2.407 | 3.049 / 3.071 | 2.640 / 2.687 |
  | duty error, % | 0.57 / 0.42 | 0.70 / 0.57 | 0.44 / 0.68 |
  | ck to ckb skew, ps | 0.70 / 0.31 | 0.94 / 0.67 | 0.60 / 0.33 |
  | power, mW | 0.530 / 0.528 | 0.444 / 0.460 | 0.608 / 0.603 |

- **The largest step moved from into the pure phase to out of it** (tt 15 -> 16 2.57 ps and 16 -> 17 1.87 ps before,
  1.72 and 2.30 ps after, ss 2.16 and 2.56 before, 1.80 and 2.75 after). The one-cell pair used to sit at no Vds and
  lost part of its unit's weight at code 15. Saturated, the first unit on a light pair weighs more than 1/16 (weak
  inversion), as in the note "Shared pairs bend the interpolation law".
- **Code changes after the repair.** Glitch deck at ss (a scratch deck after the note "A code change moved the next
  ck edge the wrong way", codes 42, 43, 42, 38, 46, 38, 47, 42, 31, 32, 31, 33, 31, 32 held 8 periods, eight update
  phases, /tmp/pi/g, 07:55 and 08:00 UTC). The figure is how far any ck edge lies outside the span of the old and the
  new settled delay. No ck pulse was lost, and the 4-fin switches' gate charge did not bring back the kick of 8 fins.

  | change | +-1 | 4 to 9 codes | +-1 where sel flips | +-2 across a flip | 32 -> 42 | 42 -> 31 |
  |---|---|---|---|---|---|---|
  | before / after, ps | 0.32 / 0.29 | 0.95 / 1.06 | 0.70 / 0.44 | 1.39 / 1.29 | 2.15 / 2.11 | 2.93 / 2.76 |

- **Crossings and the lane after the repair.** At the four crossings (benches/crossed.py with bench pi, commit
  c20ea8d, 08:20 to 08:30 UTC) the least pair / tail Vds are 0.159 / 0.118 V ss_cold, 0.118 / 0.161 V ff_hot_lowv,
  0.157 / 0.154 V rc_hi_ff and 0.136 / 0.147 V rc_lo_ss, the largest step 2.839 ps (ss_cold). The lane at ss
  (`signoff sim ... lane --corner ss`, commit 0939cc8, /tmp/pi/lane_ss, 08:14 to 08:57 UTC) makes 0 errors in 1016 at
  wire_scale 1 and 2, eye 333.1 mVppd x 0.884 UI (332.9 x 0.884 with doubled wires, 332.7 and 334.2 before).
  agree_margin read 4.42 %, and 17.75 % with doubled wires, where the CI runs read 22.38 % and 4.61 %. It moved both
  ways, so the repair is not shown to mend it.
- **Left open.** The tails still run at 0.13 V against a Vdsat near 0.18 V at ss, in their knee (T6 asks 0.1 V). A
  wider tail at a lower gate voltage would need its own bias from vbn.

### 2026-12-20

- **A code change moved the next ck edge the wrong way (found in the lane).** In the CI run of commit 4c63f9b (bench
  lane, ss) the first ck edge after 42 -> 43 came 4.9 ps early, about 0.08 UI of the ss margin. The lead's glitch deck
  (pi alone with its bias and 8 fF loads, codes 42, 43, 42, 38, 46, 38, 47 held 8 periods each, the change at eight
  phases, /tmp/dabrel/piglitch2) read 4.87 ps at ss for +-1 and lost a ck pulse on 8-code steps. Each cell switched
  two tails' gates between vbn and vss. On th 0 -> 1 one gate fell within 10 ps and the other rose 30 ps later, so the
  cell's 37 uA stopped for about 20 ps, and each change drew a gate's charge from vbn, moving all 16 tails. Both are
  common-mode steps into a converter that is single-ended a side. Now each cell has one tail, always at vbn, steered
  by two switches and an inverter whose trip point sits high (8 pmos fins on one rvt nmos fin), so the switches
  overlap both ways. 8-fin switches kicked the common mode by 20 mV (2.1 to 2.8 ps), 2-fin slvt did not, and 2+1 lvt
  fins in the inverter left a gap (46 -> 38 5.8 ps early). After the fix +-1 reads 0.12 / 0.22 / 0.14 ps at tt / ss
  / ff and 4 to 9 codes 1.00 / 0.95 / 1.56 ps, no pulse lost. Where sel flips, cells 0 and 15 take th through 20 kOhm
  into 2 fF (about 40 ps), so a unit does not enter a pair whose clock was just inverted and still settles. 31 <-> 32
  reads 0.38 / 0.75 / 0.35 ps (3.49 ps at ss undelayed, 3.03 ps with 80 ps). Not mended: after 4 codes or more the
  converter's AC coupling (Rfp, Ckp) recalls the old phase for about 100 ps (50 kOhm gave 0.33 ps at ff from 1.56),
  and +-2 across a flip reads 0.95 / 1.40 / 0.58 ps as the flipped clock settles through the input RC.
- **Bench pi and the model's walk cost too much CPU for CI (design review R7).** Bench pi took 356 to 381 CPU-s a run
  (CI run of commit 4c63f9b) and the model's walk (model/blockruns.py pi_delays) 125 to 176 CPU-s a corner, 337
  periods at a 0.5 ps cap that set every time point, 90 % in device evaluation. The 5 periods a code were needed.
  After a change the edge still moved up to 0.37 / 0.11 / 0.04 ps in the second / third / fourth period at tt and
  1.88 / 0.60 / 0.24 ps at ss, and neighbours held for different counts moved their step by the difference of their
  lags (0.27 ps at ss).
  - Bench pi keeps the schedule at a 2 ps cap (the lane's) with KLU, equal figures at 70 % of the CPU. Against the
    0.5 ps walk no step moved more than 0.036 / 0.020 / 0.054 ps at tt / ss / ff and every delay +0.1 to +0.3 ps, for
    72 to 83 CPU-s. Taking the lane's clocks (model/blockruns.py clock_sources) moved no step more than 0.045 ps.
  - The model's walk puts capacitors on ck and ckb for the four slicers, of the charge a slicer's clock pin draws up
    to vdd/2 (0.78 fF at tt, 0.67 fF at ss), with KLU and a 1.5 ps cap (2 ps scattered the ff steps by 0.13 ps). No
    step moved more than 0.067 ps, for 43 to 61 CPU-s.
  - Not fixed: at ss two periods a code do not settle. Against six a code the walk reads delays -1.91 to +1.45 ps and
    steps up to 0.90 ps off (3 a code, 4 at a flip, halve it at 53 CPU-s), and where the delay passes the change's
    phase one code is measured a period later than its neighbour (code 35 at ss, 0.69 ps).
- **Bench pi loads ck with 3 fF a slicer clock input, where the pin draws 0.78 fF up to vdd/2 (0.98 fF over the full
  swing) at tt** (_slicer_clock_load, 2026-12-20). Left so, since bench pi holds only pi and bias and its figures stay
  comparable. The model's walk takes the measured pins.
- **The interpolator cost half a lane's devices' worth of evaluation for a static job.** It had 235 transistors, 192
  in the 16 mixer cells (a th inverter, four gate switches, two tails and a pair of pairs a cell), all evaluated at
  every lane time step. One I pair and one Q pair are now shared by all cells, and two inverters supplied from vbn
  drive each cell's tail gates (gi = not th, gq = not gi), six devices a cell, 143 in all (bench pi prints `devices`).
  Bench pi's CPU at tt fell from 796 s to 453 s (machine loaded both times).
- **Shared pairs bend the interpolation law.** A shared pair's current moves with the code, and in weak inversion a
  unit's gm is larger than at full current, so the unit next to a pure phase weighs more than 1/16. With 64-fin pairs
  (the first cut's total gate area) the tt steps ran 1.38..3.24 ps, largest next to the pure phases (bench pi on
  scratch netlists in /tmp/dabrel/frontend/pi, tt), too much of the pair being in moderate inversion at full weight.
  192-fin pairs (3.1 uA/fin at full weight), their gate load taken out of Cg (16 -> 12 fF), give tt 1.73..2.81 ps and
  ss 1.34..3.18 ps, flatter mid-quadrant than the first cut's linear weights (1.18..2.31 tt, 0.78..2.57 ss). 128 fins
  gave 1.65..2.90 ps at tt but 3.60 ps at ss.
- **The last step into a pure phase is the largest** (15 -> 16 and alike, 2.81 ps at tt against 1.73 ps before it).
  Neutralisation caps for the pairs' Cgd (2.25 fF, kept, no device) moved it 0.05 ps only. They add 4.5 fF to each
  output, so the load caps went from 10 to 6 fF. The cause, found on 2026-12-21, was the one-cell pair at no Vds,
  which the headroom repair took out.
- **Crossed corners with doubled wire loads** (bench pi after design review R7's cut, 17:36 to 17:40 UTC). Steps are
  1.621..2.732 ps at ss_cold and 1.467..2.591 ps at ff_hot_lowv, monotonic, no miss. The worst stays at the locked ss
  corner, 1.218..3.653 ps against the 4 ps of pi_step_2x (duty within 2.43 %, skew 3.56 ps). Crossed corners (section
  "The interpolator with doubled wire loads") has the rows.

### First light

Runs are scratch runs in /tmp/dabrel/pi (sweep1.py over a quadrant, codes 0..16, one ngspice at a time) unless they
say bench pi (benches/pi_sweep.py, one transient walking the 64 codes).

- **Pass gates set the input RC.** The 2+2-fin polarity pass gates measured 2.7 to 4 kOhm over the swing (own op),
  more than the 2.5 kOhm ideal R behind them, so the input pole (about 60 ps, not the 13 ps intended) rested on device
  resistance that neither res_scale nor cap_scale moves. With 8+8 fins (0.7 to 1 kOhm) the ideal R carries the pole.
- **A single-pole input RC leans the interpolation law.** An RC-filtered square wave has a cusp at each edge and a
  concave ramp. Steps were 2.0-2.5 ps after a pure phase and 1.35 ps before the next (tt), and at ff (RC -15 %, cold
  devices, larger swing) the pairs saturated on the flat tops, 3.22 ps mid-quadrant and 0.97 ps at the end (sweep1 ff,
  one 4.7 kOhm section behind 8+8-fin pass gates). Two RC sections (2.4 kOhm / 8 fF, 2.4 kOhm / 4 fF into the Cc/Cg
  divider) give a near-sine, and the mixer output law (op - on crossing) became 1.6-2.2 ps a code at ss and tt. A
  10 fF load on the mixer output rounds the sum further without upsetting the weights, since it filters the sum.
- **Self-biased inverters (feedback resistor) shift the edge with the swing.** The CML-to-CMOS stage settles where its
  output's average equals its input's, so with an asymmetric inverter its bias moves with the amplitude, which dips
  about 30 % mid-quadrant. The converter's delay rose up to 5.8 ps there at ss, a ck law of 0.55-2.9 ps a code against
  the mixer's 1.6-2.2 ps (sweep1 ss). Both AC-coupled inputs are now biased from a replica inverter (input tied to
  output) through 5 kOhm, so the converter's input crossing is the mixer's own (xp's crossing moves 15.7 ps from code
  0 to 8, op - on 15.5 ps). A larger mixer load (600 -> 1000 Ohm, 4-fin pairs) raised the converter's swing at ss,
  for a ck law of 0.96-2.7 ps at ss and 1.4-2.4 ps at ff.
- **Slow bias nodes looked like duty error and drift.** With 8 kOhm input bias and 10 kOhm converter bias, ss still
  moved 0.4-0.6 ps a period after 2.5 ns and read 45 % duty. Rb 4 kOhm (104 ps with Cc + Cg) and 5 kOhm converter bias
  (100 ps) settle to 0.02 ps a period by 2 ns, ss duty 49.2 %.
- **Equal p/n fins skew ck against ckb.** With 16+16 fins in the last stage ck rose 1.5 ps after ckb fell (tt, ss).
  18 pmos fins give -0.5 ps tt, -0.9 ps ss, 0.0 ps ff (code 4, own runs).
- **Open point, not a failure of a row.** At ss the mixer swings only 0.07 Vpp a side at a pure phase and 0.05 Vpp
  mid-quadrant, and the converter's delay still grows as the swing dips, so the ss law leans from 2.57 ps mid-quadrant
  to 0.78 ps before each pure phase against the mixer's own 1.6-2.2 ps. More converter gain ahead of the first
  saturating inverter (or a CML post-amplifier) would flatten it.
- **Bench note.** One transient walking the 64 codes (5 periods each, the last measured) agrees with 64 per-code runs
  to 0.08 ps at tt (3 periods gave 0.32 ps, at the sel flips) and costs 4-6 CPU-min a corner instead of 18.

## Slicer (slicer, bench slicer_char)

- **Decision memory: the NAND latch's state loaded the StrongARM outputs (mended 2026-12-20).**
  benches/slicer_char.sp got 2 of 17 decisions wrong at ss, ff_hot_lowv and rc_lo_ss (+2 mV after a 1 decided 0).
  A memory sweep (scratch deck, data slicer with trp = trn = vmid, edge pairs of +-50 mV and then a in 0.25 mV steps,
  threshold after a 1 minus threshold after a 0) read 1.75 / 2.75 / 1.25 mV at tt / ss / ff, 0.75 ss_cold, 3.25
  ff_hot_lowv, 1.25 rc_hi_ff and 3.75 rc_lo_ss, symmetric about 0. The trim DAC of that hour added +0.6 mV at word 0
  at ss (100 C), which is how +2 mV after a 1 failed. Runs at ss found the cause.
  - Twice the precharge time (4 GHz clock) left the memory as it was (2.5 mV, 0.5 mV grid), so the internal and tail
    nodes do precharge.
  - The NAND inputs driven through ideal buffers of outn / outp (a fixed 0.35 fF in their place) gave 0. Buffering
    only the NAND's input PMOS gave -1.5 mV, only its NMOS +4.5 mV.
  - While both StrongARM outputs fall together (to about 0.31 V at ss, 10 to 25 ps after the edge), the input PMOS of
    the NAND whose output is high (source and drain at vdd) forms its whole channel and the other (drain at 0) part
    of it. The output that went low last time falls slower, and the decision leans to the other side. The NAND's
    NMOS and the Miller charge of the low latch output (which rises while both NAND inputs are low) lean the other
    way, less. At ss and +1 mV, outp - outn 10 ps after the edge was +0.41 mV after a 1 and +2.31 mV after a 0, and
    after a 1 it turned negative by 15 ps.

  We added a PMOS capacitor (1-fin rvt, source = drain) from each StrongARM output to the opposite latch output,
  which forms its channel in the state where the input PMOS's is short (2 devices, 25 a slicer, 8 more in the lane),
  and cut the latch's feedback PMOS from 3 to 1 fin (it only holds q, qb while outn, outp are high, and more fins load
  q and qb). The memory is now -0.25 to +0.75 mV at the seven conditions (runs below). Toggling decisions at 1 to
  2 mV are 0.6 to 2.8 ps slower, since the memory had helped every toggle. The ideal-buffer reference, with no
  memory, was slower still at ss (39.95 / 53.96 ps at 2 mV, 17:20 UTC).
- **The memory was first seen as 1 to 4 mV after a 1.** A scratch bench (edge pairs of +-50 mV, then +-a, data
  slicer with its DACs, 2026-12-20) found that after a 1, +a decides 0 for a = 1 mV at tt and ff and a = 2 mV at ss
  (4 mV decides right at every corner), and after a 0, -0.5 mV decides right at tt and ff. The first-light slicer (two
  pairs, the same bench at ss) failed 0.5 mV after a 1 and 1 mV after a 0, and decided 2 mV right. At ss both
  StrongARM outputs sit near 0.31 V for 20 ps after the edge and part by only a few mV, in the direction of the
  latch's last state. We suspected then, without proof, that the NAND SR latch loads outp and outn differently in
  its two states while both fall, and that the third pair (more current into the integrating nodes) deepens that
  common fall. The memory acts like a threshold that moves up after a 1 (as a small first-tap feedback would). It is
  far under the eye's 70 mV, but it widens the offset search's result by up to its size. The note above has the
  cause and the fix.
- **An ideal buffer between the StrongARM and the NAND removes the memory, but costs speed.** It gave 0 mV. We found
  no cheaper circuit that keeps the NAND's speed, so two dummy devices stay (scratch deck at ss, 2026-12-20).
- **The trim DAC starved the slicer's precharge (first-light review F3).** At ss, codes 112 to 127 left the slicer
  unable to decide over +-384 mV, and the step grew from 2.0 to 4.9 mV a code. The trim current was sunk from an
  integrating node in both clock phases, and the precharge devices carried it, so the node started low. Now no
  current reaches the slicer at all. The trim is a voltage on a trim pair.
- **A trim current injected only during evaluation is neither linear nor corner-stable.** Scratch runs of the
  first-light slicer with an ideal current sunk from xb while clk is high (threshold found by a bang-bang tracking
  loop on the input, the buffer's common mode of each corner, 2026-12-20) gave 5 to 9 mV a uA at tt, a slope that
  grows 1.3 to 4 times over the range and doubles from ff to ss. The signal pair's differential current compresses
  at large inputs (the inn device nears cut-off), while the trim current does not, so a step of at most 3 mV at ss
  up to +-200 mV leaves under +-90 mV at ff. We trim by a symmetric voltage on a third pair of the signal pair's
  size, whose compression matches the signal pair's (same bench).

  | trim | 2 / 5 / 10 / 20 / 30 uA, tt | ss | ff |
  |---|---|---|---|
  | current in evaluation, threshold, mV | 12.5 / 26.7 / 51.9 / 111 / 199 | 17.3 / 39.2 / 79.2 / 189 / 355 | 9.7 / 19.3 / 36.1 / 73 / 116 |

  | trim | trp - trn = 20 / 50 / 100 / 200 / 250 mV, tt | ss | ff |
  |---|---|---|---|
  | trim pair, threshold, mV | 19.4 / 49.4 / 99.3 / 199.2 / 249.0 | 19.5 / 49.0 / 98.9 / 198.6 / 248.5 | 19.5 / 49.5 / 99.5 / 199.4 / 249.3 |

- **A one-sided trim voltage compresses.** With thn = vcm - V and thp = vcm (the pair's common mode falling by V/2)
  the threshold was 18.5 / 43.4 / 75.4 / 94.3 / 102.3 / 104.7 mV for V = 20 / 50 / 100 / 150 / 200 / 250 mV at tt,
  the same within 10 % at ss and ff (same bench). The trim pair's overdrive falls with its common mode. The trim DAC
  therefore both sources into one side and sinks from the other, equal currents, so the common mode stays at vmid.
- **The NAND latch driven on its top devices had 51 mV of hysteresis (first light).** The top nmos's drain is the
  latch output, so the load it puts on the StrongARM output follows the latch state. The StrongARM outputs now drive
  the bottom nmos of each stack, whose source is at vss and whose drain is pulled to vss while the output is high.
  Own runs at tt for first light (commit 7d8922e). The memory dummies later removed the remaining 0.75 to 3.75 mV.

### Sizing trials

Own sweeps at tt unless the run says otherwise. Rows marked "memory" are the trials at ss against the decision
memory of 2026-12-20.

| device | tried | result | kept | run |
|---|---|---|---|---|
| clocked tail | 6 / 10 fins (two pairs), 12 / 14 fins (three pairs) | 41 / 38 ps clk-to-q at 2 mV, and 0.6 / 1.0 ps faster than 10 fins | 10 fins (the clock load) | own sweep, 2026-12-20 |
| signal pair | 2 fins | +3 ps clk-to-q at 2 mV | 4 fins, about 0.25 fF an input | sizing/tables/tt/gmid_summary.csv |
| regeneration | nmos 3 fins, pmos 3 fins | +0.5 ps, and the losing side fell slower | nmos 4, pmos 2 fins | sizing/tables/tt/delay.csv (tau 5.5 ps for 2 + 2 fins into 1 fF) |
| NAND input pmos / nmos | 1 / 2 and 2 / 3 fins, pmos alone at 1 fin | 53 and 43 ps clk-to-q into 1 fF (38 ps at 3 / 4), 19 ps slower at ss | 3 / 4 fins | own sweep at tt and ss, 2026-12-20 |
| NAND input pmos (memory) | 2 / 1 fins | memory 1.5 / -0.5 mV, and 1 fin cost 19 ps clk-to-q | 3 fins | ss |
| NAND input pmos rvt (memory) | 3 / 4 fins | memory 1.75 / 2.25 mV | - | ss |
| NAND nmos (memory) | 8 / 12 fins | memory 1.5 / -0.25 mV, and at 12 fins tau 6.9 ps, clk-to-q +13 ps | 4 fins | ss |
| NAND feedback pmos | 3 / 2 fins | clk-to-q at 2 mV, tt, 28.8 / 39.1 and 28.5 / 38.6 ps. At 2 fins 0.3 to 1.0 ps slower at 2 mV, q or qb short of 10 / 90 % at the half period on 11 of 19 edges at ss (4 at 1 fin), supply 15.22 / 14.38 / 20.00 uW at tt / ss / ff against 16.09 / 14.22 / 18.57 at 1 fin (0.9 uW less at tt) | 1 fin (28.3 / 38.0 ps) | benches/slicer_char.sp with the dummies, 18:24 to 18:29 UTC, 2026-12-20 |
| memory dummies | lvt 1 fin | over-compensated, -1.75 mV at ss | rvt 1 fin, -0.25 to +0.75 mV at the seven conditions | benches/slicer_char.sp, 17:40 to 17:54 UTC, 2026-12-20 |
| xa / xb precharge (memory) | none | memory beyond +-2.5 mV, 2 devices fewer | kept | ss |
| latch (memory) | 6 devices, without the outn / outp NMOS | clk-to-q +10 to +19 ps, more supply | - | ss |
| latch (first memory note) | inverters between the StrongARM and a NOR SR latch | memory under 0.5 mV after a 1 at tt (but 0.5 mV failed after a 0), 2 mV failed after a 0 at ss, q slower | NAND latch | scratch bench, 2026-12-20 |

### Ports (decided 2026-12-20 11:25 UTC, every instance line edited with the blocks)

| block | ports | change |
|---|---|---|
| slicer | `inp inn thp thn clk q qb trp trn vdd vss`, parameters `dvtp=0 dvtn=0 nth=4` | trp, trn are the gates of a trim pair (voltages), not current inputs into the integrating nodes. q = 1 when (inp - inn) > (nth/4)(thp - thn) + (trp - trn). They must be driven (by a trim_dac, or tied to vmid), since a floating trp/trn is a floating gate. nth is the threshold pair's fins, 4 for the data slicers (thp = thn = vmid) and 8 for the error slicers (dlev referred 2:1) |
| trim_dac | `t6 t5 t4 t3 t2 t1 t0 sgn vmid trp trn vbn vdd vss` | vmid added, the reference of its outputs. trp = vmid + Vt/2, trn = vmid - Vt/2 with Vt = Vtrim(code) for sgn = 0 (threshold up), the opposite for sgn = 1. No current reaches the slicer (F3). Since the rework of 16:50 UTC the outputs hang on resistors from vdd and vmid drives only the DAC's cascode gates |
| thresh_dac | `d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdd vss` | vbn added, for the replica of the gain buffer's output common mode that sets vmid |

A trim word settles to 0.5 mV at the slicer's clock edges within 108 ps (64 -> 63) to 608 ps (0 -> 64) at tt, 858 ps
at rc_hi_ff the longest (benches/trim_dac_char.sp, 2026-12-20, netlist of 16:50 UTC). The threshold ladder's output
is 400 kOhm into about 6 fF (about 2.5 ns). A bench that changes codes holds a new code for several clock periods, as
the logic waits `settle` words.

### For the model (tt / ss / ff)

From benches/slicer_char.sp through benches/crossed.py's header (2026-12-20 17:40 to 17:44 UTC, the slicer with its
memory dummies), data slicer with its trim DAC at code 0, 1 fF on q and qb, input about vmid. The model may take the
slicer as memoryless.

| figure | tt | ss | ff |
|---|---|---|---|
| clk-to-q at 50 mV, rising / falling q, ps (50 % clk to 50 % q) | 19.7 / 29.3 | 26.8 / 39.9 | 15.4 / 23.0 |
| at 10 mV | 23.8 / 33.5 | 32.5 / 45.7 | 18.6 / 26.2 |
| at 2 mV | 28.3 / 38.0 | 38.5 / 51.8 | 22.3 / 29.9 |
| at 1 mV | 30.2 / 39.9 | 41.0 / 54.2 | 24.2 / 31.7 |
| regeneration time constant (latch outputs' difference from 20 to 200 mV), ps | 3.66 | 5.19 | 2.79 |
| smallest input whose clk-to-q still ends by the half period (62.5 ps), from the 1 mV decisions and tau | about 2 uV | 0.2 mV | 0.02 uV |
| effective sampling instant (half the weight of a step before it) after the clock pin's 50 % crossing, ps | 1.7 | 3.7 | 1.7 |
| aperture 10 to 90 %, ps (2 ps grid) | 4 | 6 | 4 |
| decision memory, mV (after a 1 minus after a 0, 0.25 mV grid, 17:46 to 17:54 UTC) | 0.25 | 0.75 | -0.25 |

The memory reads 0.25 mV at ss_cold, 0 at ff_hot_lowv, -0.25 at rc_hi_ff and 0.75 at rc_lo_ss. The thresholds come
from benches/thresh.py (dlev through an error slicer per code, its printed table) and benches/trim_dac_char.sp (the
trim DAC's Vtrim per word, referred 1:1 by the slicer).

### Runs of the memory repair

benches/slicer_char.sp through benches/crossed.py's header on the tree of 17:40 UTC (trim DAC of 17:34, threshold DAC
of 16:50), 2026-12-20, before (the slicer of 12:57, 23 devices) and after (25 devices). The runs were made by a
scratch runner that writes benches/crossed.py's header and leaves (the slicer leaf swapped). rc_lo_ss repeated
through benches/crossed.py itself (18:31 UTC) gave the same figures to the last digit. cpu_s was 114 to 166 a run.

| figure, before -> after | tt | ss | ff | ss_cold | ff_hot_lowv | rc_hi_ff | rc_lo_ss |
|---|---|---|---|---|---|---|---|
| decision_errors (of 17) | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 |
| decision_memory_mv | 1.75 -> 0.25 | 2.75 -> 0.75 | 1.25 -> -0.25 | 0.75 -> 0.25 | 3.25 -> 0 | 1.25 -> -0.25 | 3.75 -> 0.75 |
| non-CMOS at the half period (of 19) | 0 -> 0 | 4 -> 4 | 0 -> 0 | 2 -> 2 | 0 -> 0 | 0 -> 0 | 0 -> 2 |
| clk-to-q at 2 mV rising, ps | 27.27 -> 28.29 | 36.72 -> 38.52 | 21.43 -> 22.34 | 35.71 -> 36.39 | 25.63 -> 27.49 | 22.17 -> 22.92 | 34.64 -> 36.82 |
| clk-to-q at 2 mV falling, ps | 37.45 -> 38.01 | 50.73 -> 51.75 | 29.31 -> 29.90 | 48.59 -> 48.75 | 35.24 -> 36.56 | 30.07 -> 30.49 | 48.61 -> 50.00 |
| clk-to-q at 1 mV rising, ps | 28.52 -> 30.22 | 38.15 -> 40.96 | 22.49 -> 24.17 | - | - | - | - |
| clk-to-q at 1 mV falling, ps | 38.70 -> 39.91 | 52.15 -> 54.20 | 30.37 -> 31.71 | - | - | - | - |
| regen_tau_ps (+3.4 to +3.6 %) | 3.531 -> 3.655 | 5.018 -> 5.187 | 2.696 -> 2.793 | 4.668 -> 4.828 | 3.550 -> 3.670 | 2.830 -> 2.929 | 4.717 -> 4.881 |
| aperture, ps (unchanged, and the sampling instant too) | 4 | 6 | 4 | 6 | 4 | 4 | 6 |
| kick_diff_mv | 0.706 -> 0.714 | 0.453 -> 0.462 | 0.987 -> 1.006 | - | - | - | - |
| kick_cm_mv | 6.23 -> 6.22 | 3.99 -> 3.99 | 9.63 -> 9.56 | - | - | - | - |
| clock, fF (unchanged) | 0.984 | 0.859 | 1.173 | - | - | - | - |
| slicer_supply_uw | 15.21 -> 16.09 | 14.40 -> 14.22 | 19.87 -> 18.57 | 12.88 -> 12.79 | 16.49 -> 16.81 | 20.04 -> 18.71 | 14.56 -> 13.93 |

In the 12:35 to 12:50 runs 2 of 17 decisions were wrong at ss, ff_hot_lowv and rc_lo_ss, with the earlier trim DAC's
+0.6 to +0.9 mV at word 0 when hot. The old slicer's threshold after a 1 sat at +1.875 mV at rc_lo_ss, 0.125 mV from
the +2 mV decision. At 50 and 10 mV clk-to-q moved within -0.9 to +0.5 ps (tt, ss, ff). The slower 1 and 2 mV toggles
are the memory's lost help. Every clk-to-q edge of the deck toggles q, and the old memory added half its size to
each. At ss 1 mV acted as 2.375 mV and now 1.375 mV, and tau x ln(2.375 / 1.375) = 2.8 ps, against +2.8 ps measured
rising and +2.05 falling.

## Threshold DAC (thresh_dac, benches thresh and thresh_dac_char)

### The 8-bit DAC (first-light review F2), 2026-12-20

dlev is eight bits (rx_lane dlev7..dlev0, DLEV [7:0], dlev_adapt, train_seq). The block interfaces record the
deviation from the architecture's dlev[5:0]. thresh_dac has two 8-bit R-2R ladders of 800 kOhm / 1.6 MOhm whose legs
have one device to each reference (49 transistors, against 61 for the 6-bit ladders of transmission gates), and
20 fF across vthp, vthn with 3 fF from each to vss. The block interfaces (thresh_dac) have its figures.

- **The ladders' own current made the 8-bit steps uneven (DNL +-0.6 LSB).** Scratch .op sweeps of all 256 codes
  gave steps of vthp - vthn from 0.47 to 1.85 mV at tt with R = 400 kOhm (LSB 1.14 mV, worst at the carries of codes
  208, 224, 240) and 0.39 to 1.66 mV at ff. With ideal references the same ladder gave DNL -0.14..0. In a
  voltage-mode R-2R every leg thrown changes the current drawn from the high tap by about span / 6R whatever its
  weight, and the replica's Rb turns that into a change of the span, about 256 Rb / 6R = 0.4 LSB a leg. With
  R = 800 kOhm the DNL is -0.30..+0.31 / -0.26..+0.26 / -0.31..+0.32 LSB at tt / ss / ff. Through the slicer the
  unevenness almost vanishes, since the same loading moves the pair's common mode, which the slicer refers back. DAC
  steps of 0.81 and 1.50 mV come out 1.50 and 1.55 mV at tt (benches/thresh.py).
- **One .op in 256 converged to a false point.** In the same sweep at ff, code 241 had the replica's taps 18 mV low
  and 15 uA more from the supply, with vbn unchanged. A transient from that point went straight back to the right one
  (vhp 0.686 V), and the same .op with a .nodeset of the taps found it. model/blockruns.dlev_levels now takes the taps
  from an .op at code 0 and starts every code's .op from them (.nodeset). That was not enough at ff_hot_lowv (code 7,
  vmid 10 mV low, the bench stopped on its guard, crossed run of 17:38). A code whose vmid still strays more than
  2 mV from code 0's is now taken from a 2 us transient that starts at its .op (vmid 0.4902 V there, run of 17:56),
  and one that strays after that stops the run.
- **12 fF across the pair left the ripple over one LSB at ff.** benches/thresh_dac_char.sp through
  benches/crossed.py (17:46 UTC, 12 fF across vthp, vthn and 3 fF to vss) read vthp - vthn 0.76 / 0.57 / 0.97 mV pp
  at tt / ss / ff, and 1.95 mV at the error slicer's input at ff against its 1.75 mV mean step. The kick grows at ff
  (common mode 17 mV pp there) and the LSB shrinks. With 20 fF it is 0.48 / 0.36 / 0.62 mV pp, and 0.97 / 0.72 /
  1.25 mV at the slicer input (18:01 to 18:12 UTC).
- **More decoupling slows the DAC to about 31 ns a time constant.** In the same deck at tt a code step 48 -> 255
  takes 166 ns to come within one LSB (118 ns with 12 fF).
  - dlev_adapt's one code a 4-word window runs about four windows ahead of the DAC, a dither of a few codes (about
    +-3 mV) that the model does not carry. STEP2_LIM's dlev span went from 4 codes of 8 mV to 8 codes of 2 mV.
  - A lane transient started from rest (uic) would reach its checked bits (8 ns) with vthp - vthn far from its value.
    benches/lane.py starts vthp and vthn at the DAC's .op for the run's code (blockruns.dlev_start, an .ic). On
    silicon the DAC has microseconds from power-up.
  - Checked on the DAC and the bias alone started as the lane starts (uic, supply ramped in 100 ps, code 150 at tt,
    scratch deck, 18:13 UTC, where the .op gives 171.4 mV). vthp - vthn read 22.8 / 53.3 / 138.4 mV at 8 / 16 / 60 ns
    without the .ic and 157.7 / 160.3 / 168.3 mV with it, as the bias's own start (vbn's 200 fF charged from 20 uA
    over about 5 ns) pulls the ladders while vmid is high. With vbn also started at its .op it read 170.1 / 170.4 /
    171.1 mV, a lane-wide start left to the lane bench's owner.
  - Not mended: the deck's own settling run from rest (uic, slicers unclocked) ran over 12 minutes and was dropped,
    and its code-step run stops at ss and ff ("timestep too small" at 91 ps, node ir, clocks and input stopped).
- **A per-code threshold table through the slicer costs four times the 6-bit one.** 256 slicers in each of 13
  transients would take about 1,300 CPU-s a corner. benches/thresh.py measures every eighth code, 255 and both codes
  of the DAC's six smallest and six largest steps (57 slicers), and estimates the rest through the slicer's transfer
  at each code's .op, for 197 to 250 CPU-s a corner against 300 to 331 for the 6-bit table. The estimate (vthp - vthn
  alone) overstates the steps' spread (1.09 to 2.48 mV at tt against 1.50 to 1.66 mV measured at the DAC's extreme
  steps), so the bench prints the measured smallest step and the estimate's largest.
- **The model's slicer-threshold block run.** The error-slicer copies lost their trim DACs (trim pair on vmid, as the
  trim DAC at code 0 leaves it), 484 devices in each of its 11 transients against 616. It takes the DAC's .op at every
  eighth code and 255 (34 .op runs, the ladder's DNL of 0.3 LSB left out) instead of 256 (32 CPU-s at tt). The run
  took 70.7 / 59.5 / 71.9 CPU-s at tt / ss / ff (model/params.py, 2026-12-20, machine shared by eight workers)
  against 70 to 110 before.

Runs of 2026-12-20, tt / ss / ff:

| run | figures |
|---|---|
| benches/thresh.py | dlev_max_mv 492.72 / 529.36 / 445.15, dlev_lsb_mv 1.932 / 2.076 / 1.746, dlev_lsb_min_mv 1.499 / 1.608 / 1.272, dlev_lsb_est_max_mv 2.475 / 2.655 / 2.212, dlev_lsb_main_max_mv 2.220 / 2.404 / 1.949, dlev_monotonic 1 / 1 / 1, dlev_offset_mv -0.925 / -1.650 / -0.608, vmid_v 0.4978 / 0.4472 / 0.5561, cpu_s 210.3 / 196.9 / 250.4 |
| benches/thresh_dac_char.sp at tt, Cdd 12 fF | dlev_dac_code48_mv 54.98, vmid_v 0.4980, dac_power_uw 26.85, ripple_vthp_mv 10.81, ripple_vthn_mv 10.21, ripple_vmid_mv 1.95, ripple_dlev_dac_mv 0.76, ripple_slicer_mv 1.52, dlev_dac_code255_mv 292.11, lsb_dac_mv 1.146, settle_ns 117.9, settle_half_ns 132.9 |
| the same with 20 fF, through benches/crossed.py | ripple_dlev_dac_mv 0.485 / 0.359 / 0.624, ripple_slicer_mv 0.970 / 0.718 / 1.247, dac_power_uw 26.85 / 23.91 / 29.33, settle_ns 165.6 at tt (ss and ff stopped, above) |
| benches/crossed.py, bench thresh | Crossed corners has the table, every crossing monotonic, 0 to 441.8 .. 544.4 mV |
| `python3 benches/lane.py --bench model --corner tt` (17:50 UTC) | lock_runs 32, lock_failures 0, lock_us 2.792, trained dlev 82 at boost 4, model_cpu_thresholds_s 57.8, cpu_s 185.7 (its model_dlev_lsb_mv and model_dlev_top_mv still read code 63, model/bench.py) |
| `python3 benches/rtl.py` | failures = 0 of 14, lock_us 2.69 / 2.69 / 2.57 at tt / ss / ff's model parameters, trained dlev 83 / 74 / 85 |

### The 6-bit DAC, 2026-12-20

- **dlev's 6 bits cannot give both the range and the LSB asked (closed by the 8-bit DAC).** F2 asks 0 to about
  500 mV at the slicer input with an LSB of at most 1 % of the main cursor (about 2.7 mV), that is 500 / 2.7 = 185
  codes, more than the 64 of dlev[5:0]. With the range (0.5 V) kept, the LSB was about 9 mV at the bottom of the
  range and about 6 mV at the top (the 2:1 referral compresses there). bench thresh at tt, ss and ff gave 7.0 to
  8.3 mV a step (runs below). We proposed and then made an 8-bit dlev (rx_lane ports dlev7..dlev0, DLEV [7:0],
  dlev_adapt 8 bits), two more legs in each ladder (8 devices each side), LSB about 2.3 mV at the bottom.
- **The 6-bit ladders of transmission-gate legs cost 61 transistors.** A leg needs one device to each reference, of
  the type that is well on at its voltage, so no transmission gates are needed. Eight bits now take 49 transistors.
- **A fraction of vdd missed the buffer's common mode by 27 to 30 mV at ss and ff.** In the first cut a 0.05 V
  difference between vmid and the slicers' input common mode moved the threshold's scale by about 20 %. vmid now
  comes from a replica of the gain buffer's half-circuit (thresh_dac_ref), within 3 mV of the buffer's own operating
  point at tt, ss and ff.
- **The threshold ladders moved their own references.** The .op of all 64 codes, with the first replica at 19 uA (Rb
  7.66 kOhm) and 200 / 400 kOhm ladders, gave steps of vthp - vthn from 2.45 to 6.75 mV at tt (mean 4.54 mV), with
  jumps at the ladder's major carries. Each ladder draws a code-dependent current (up to 2 % of the replica's) from
  the replica's taps, and the taps' resistance turns it into a code-dependent reference. With 400 / 800 kOhm ladders
  and the replica at 38 uA into Rb = 3.83 kOhm (a 4-fin tail, loads halved) the steps were 4.03 to 5.17 mV at tt,
  4.43 to 5.48 at ss and 3.54 to 4.60 at ff. The 8-bit DAC uses R = 800 kOhm (above).
- **The error slicers' kickback rippled the threshold ladder's outputs (closed by the 8-bit DAC).**
  benches/thresh_dac_char.sp at tt read 3.6 mV pp on vthp - vthn between clock edges (8.6 mV pp on vthp), about
  7 mV pp referred to the error slicers' inputs, and a 4.4 mV shift of its mean at code 63. The 8-fin threshold pairs
  kick a 400 kOhm ladder output held by only 5 fF. The fix then proposed was more decoupling on vthp and vthn (ideal
  capacitors cost no simulation time, and 20 fF would cut the ripple about four-fold and slow a code step to about
  8 ns, two dlev_adapt windows) or a lower ladder resistance with a stiffer replica.

| run, 6-bit DAC | figures |
|---|---|
| benches/thresh.py, tt / ss / ff | dlev_max_mv 487.95 / 524.22 / 440.79, dlev_lsb_mv 7.745 / 8.321 / 6.997, dlev_lsb_max_mv 9.351 / 9.977 / 8.251, dlev_lsb_min_mv 6.120 / 6.664 / 5.603, dlev_monotonic 1 / 1 / 1, vmid_v 0.4978 / 0.4471 / 0.5561, cpu_s 314.0 / 331.3 / 300.5 |
| benches/thresh_dac_char.sp at tt | dlev_dac_code12_mv 54.89, vmid_v 0.4983, dac_power_uw 26.86. Under two error and two data slicers at 8 GHz ripple_vthp_mv 8.61, ripple_vthn_mv 5.53, ripple_vmid_mv 2.08, ripple_dlev_dac_mv 3.58 (about 7 mV pp at the error slicers' inputs, 2:1), dlev_dac_code63_mv 283.94 (the .op gives 288.3, so the kickback moves the mean by 4.4 mV), settle_ns 9.99 (never within 2 mV, the ripple being wider) |

### Sizing trials

| device | tried | result | kept | run |
|---|---|---|---|---|
| legs | 32 fins | the same MSB step as 8 fins (0.14 LSB low, ideal references) | 8 fins | scratch sweeps at tt, 2026-12-20 |
| decoupling | 5 fF to vss alone, 12 fF across the pair | 3.6 mV pp at tt, 1.95 mV pp at the slicer input at ff (over its 1.75 mV LSB) | 20 fF across, 3 fF to vss, 1.25 mV pp at ff | benches/thresh_dac_char.sp at tt (5 fF), then through benches/crossed.py at 17:46 (12 fF) and 18:01 to 18:12 UTC (20 fF), 2026-12-20 |

## Trim DAC and bias start-up (trim_dac, bias, benches trim_dac_char, offset and bias_char)

### Circuit repairs, 2026-12-21

These answer the design review of the trained lane, T8 and the paragraph after T9. Bench offset's trim curve compares
a nominal slicer's threshold on the real trim DAC with that on ideal sources at the DAC's operating-point outputs, at
the anchor words (bisection step 0.5 mV). Runs are by hand or through signoff on 2026-12-21 as named.

- **The anchors' 4 to 12 mV were mostly the bench's ideal sources.** The real DAC sat 1.7 to 9.5 / 1.1 to 6.8 / 2.1
  to 11.6 mV beyond the ideal sources at tt / ss / ff (commit 72e4bb4, tt by hand 07:41 UTC, ss through signoff
  07:40, ff by hand 08:24). The ideal sources reached the trim gates through the control lines' 1 kOhm and 5 fF,
  which let in the slicer's kick of its trim gates at each edge and gave it back within the evaluation. On one data
  slicer at word 127, tt (scratch deck, inputs from ideal sources about vmid) the threshold was 284.6 mV behind
  1 Ohm, 285.0 mV on the real DAC, 283.1 mV behind 20 kOhm and 200 fF, and 279.3 mV behind 1 kOhm and 5 fF. The
  bench's ideal trim sources now reach the gates through 10 Ohm and 500 fF, the same 5 ps edge. The real DAC now
  differs by 0.8 to 3.6 / 0.4 to 1.9 / 0.1 to 3.1 mV (by hand, 07:56 UTC, on the leaves of 72e4bb4, and ss again
  through signoff on commit 753bf15 at 08:17, the same anchors).
- **The rest is the DAC's own, and the bench's correction holds for it.** 20 fF on each output in place of 3 fF (tt,
  the old bench, 07:43 UTC) moved the real DAC's anchors by 0.4 to 2.0 mV, about half the remaining difference,
  though trp - trn at the clock edge came within 1 mV of its operating point instead of 4 mV (word 127). A code step
  would settle about six times slower. We did not keep it, since the correction holds. The mismatch run adds the
  real DAC's difference at the word found. Mismatch runs with the real DACs on the trim gates (`--mismatch-trim dac
  --settle 8`, 20 samples, 949 / 674 / 741 CPU-s at tt / ss / ff) against the bench as it runs on the same samples
  found the same word on 60 / 70 / 59 of 80 slicers, whose trimmed thresholds agree with the corrected figure within
  0.84 / 0.52 / 0.99 mV. The worst trimmed offset was 2.50 / 2.00 / 3.00 mV against 2.43 / 2.09 / 2.55 mV. Elsewhere
  the real search ended one code nearer zero (49 of 50 such slicers), since the real DAC's trim is a little stronger
  than the sources' during the search, which the correction only adds after it. 3 ns of settling (`--settle 24`,
  10 samples, tt and ff) gave the same words as 1 ns on all 40 slicers at each.
- **The named centring fix, a cascode in each diode branch, does not centre the outputs.** We tried each diode as a
  low-voltage cascoded mirror (master's gate at the pair's drain, its drain under a cascode on vmid) with the output
  cascodes of the same size, at 1, 2 and 4 fins (operating points through benches/crossed.py's headers at the seven
  conditions, 08:06 UTC). 1 fin starved the master at ss (full scale 54 mV).

  | centre at code 0 / 127, mV | ss | ss_cold | ff_hot_lowv |
  |---|---|---|---|
  | cascoded diodes, 4 fins | -12.0 / +5.1 | +0.6 / +20.5 | -12.8 / -2.7 |
  | today's DAC | -8.6 / +5.4 | +11.0 / +26.4 | -14.1 / -3.1 |

  At code 0 the sinks' 10 uA passes three mirrors (vbn to Nref, Npd to the tails, the diodes to the sinks), whose
  errors against the buffer's 74-fin tail set the centre more than the sinks' drain voltage does. From code 0 to 127
  g1 rises by 0.17 V while g2 stays, so both of the pair's sources rise (0.12 and 0.02 V at tt), both tails lose
  current, and the centre rises by 10 to 16 mV. One tail with the degeneration split in two (18 devices) rose as
  much or more. A symmetric gate drive (g2 falling as g1 rises) would hold the sum but needs the bits' complements,
  seven inverters. Not made: the centre sets the slicer's trim gain (full scale referred at 1.06 to 1.10), which the
  offset bench measures through the slicer, and the step stays under 3 mV (2.56 mV at most, ff).
- **The lane's bias start was skipped by an initial condition.** benches/bias_char.sp now starts the bias leaf from
  rest under the lane's 572 mirror fins and the interpolator's 100 fF. vbn is within 1 % after 12.9 / 17.6 / 9.7 ns
  at tt / ss / ff and within 1 mV after 22.5 ns at ss, the slowest of the seven conditions (08:03 UTC). The lane
  bench keeps its `.ic`. The block interfaces (bias) state the reference's 25 ns before reset and why the lane may
  start biased.

### Rework to resistor loads and a steered pair, 2026-12-20 evening

Design review R11 asks a range of +-5 sigma of the total offset at ff and a step of at most 3 mV at the slicer
input, within the 0.05 mW budget, and R7 counts transistors. Runs are scratch .op sweeps in /tmp/dabrel/trim/scratch
over tt, ss, ff and the four crossings unless a bench is named. Newest first.

- **A diode master for the pair's tails moved the outputs' centre with the corner.** With Npd as a plain diode the
  centre (trp + trn)/2 sat -23 to +12 mV from vmid at code 0 over the seven conditions. The tails' Vsd (0.23 to
  0.30 V) and the diode's Vsg (0.20 to 0.27 V) move opposite ways over the corners, and ASAP7's short copies follow
  their drain voltage by several % per 0.1 V. Npr (gate g2, the pair's size) now holds the master's drain where the
  tails' drains sit at code 0, giving -11 to +11 mV.
- **Standing sinks beside an injecting pair put the centre 28 to 94 mV above vmid.** The first resistor-loaded cut
  (the PMOS pair injecting into the sinks' nodes, 2-fin vbn sinks) had the range at 133 to 221 mV over the seven
  conditions. Each output's current was the difference of two mirror currents (20 - 15 uA), which multiplies their
  errors by four, and the sinks' output conductance (a 1-fin vbn mirror carries 7.07 / 9.05 / 10.0 uA at 0.1 / 0.2 /
  0.4 V, tt) took part of the pair's signal as their drains moved. The pair now feeds two diodes whose 1:1 copies are
  the whole sinks, under cascodes on vmid.
- **The source-and-sink trim DAC could not reach +-5 sigma at ff, and drew 55 uW there (R11, budget).** It reached
  +-167.7 mV at ff (benches/trim_dac_char.sp) and +-155 mV through the slicer (bench offset's trim curve at ff, 12:47
  UTC, where 164.6 mV on the trim pair gave 155.9 mV), against +-182 mV (5 x 36.3 mV, the untrimmed sigma at tt,
  35.5 mV at ss), and drew 55.4 uW at code 127 at ff. The PMOS copy that sourced the trim current into the higher
  output had 0.05 to 0.09 V of Vsd at the top codes at ff (vmid 0.556 V plus 84 mV under vdd 0.735 V), so it
  compressed and the outputs' centre fell with the code, and three copies of the trim current flowed at full scale.
  A larger current or resistor only moves trp closer to vdd. An NMOS differential pair straight into the outputs does
  not fit either, since the lower output reaches 0.33 V at ss_cold (vmid 0.445 V) and a vbn tail alone wants 0.2 V.
  Now no current is sourced into an output. Each output hangs on 20 kOhm from vdd and is pulled down by an NMOS
  sink, and a degenerated PMOS pair, steered by a resistor DAC on the bits, moves current from one sink to the other
  at a constant sum. The centre stays at the load drop (the gain buffer's, scaled, 10 uA into 21 kOhm, as vmid's
  replica). It has 19 devices (33 before) and draws 36 uW at tt at every code. Four trim DACs went from 132 to 76
  transistors, 56 fewer in every lane run (R7).
- **Results.** benches/trim_dac_char.sp through benches/crossed.py (2026-12-20 16:56 to 17:31 UTC, repeated on
  2026-12-21 with the same figures, table in the block interfaces, trim_dac) gives a range of +-263.2 / +-231.7 /
  +-275.6 mV at tt / ss / ff on the trim pair, +-203.3 (rc_lo_ss) to +-313.5 mV (rc_hi_ff) over the crossings, 12 %
  over +-5 sigma (182 mV) at the lowest. The largest step is 2.59 mV, monotonic everywhere, for 30.8 to 40.1 uW.
- **The range spreads by 1.54 between rc_lo_ss and rc_hi_ff.** The pair's gain is RL / (Rs + 2/gm), and 2/gm, about a
  third of the sum, does not follow res_scale. The range stays over 182 mV and the step under 3 mV.
- The range through the slicer, the centre's drift and the kickback ripple, open here, are settled or recorded in the
  circuit repairs of 2026-12-21 above.

### Earlier cuts, 2026-12-20

- **Subthreshold mirror copies made the first trim code too large and the top codes too small.** The .op of all 256
  words (scratch sweeps) of the first cut (no cascodes, 4-fin PMOS copies, one 4-fin sink diode) gave 3.1 mV at code
  1 at tt against a mean of 1.9 mV over codes 1 to 64, and 190 mV at 127. With the array's cascode added the sink
  still carried 1.6 to 1.7 times the source at code 1, the difference flowing into vmid. Copies in weak inversion
  whose drains sit 0.1 to 0.4 V from their diodes' suffer drain-induced barrier lowering. We added a cascode on the
  unit array, a 16-fin PMOS diode and copies, and a stacked 8-fin sink diode with a copy cascoded by its upper gate.
  Code 1 then gave 2.32 / 2.53 / 2.12 mV (tt / ss / ff) and full scale 178.9 / 183.6 / 164.8 mV, monotonic
  (benches/trim_dac_char.sp at tt, the same sweep as a scratch deck at ss and ff).
- **Runs of the earlier cut, benches/trim_dac_char.sp.**

  | corner | figures |
  |---|---|
  | tt | trim_code1_mv 2.32, trim_max_mv 178.95, trim_min_mv -178.95, trim_step_max_mv 2.32, trim_monotonic 1, trim_supply_uw_0 8.58, trim_supply_uw_127 49.36, settle 233 / 108 / 483 / 733 ps, ripple_trim_mv 3.04, decision_errors_384mv_code127 0 |
  | ss | trim_code1_mv 2.53, trim_max_mv 181.49, trim_step_min_mv 0.71, trim_monotonic 1, settle 358 / 233 / 608 / 858 ps, ripple 2.62 mV, decision_errors_384mv_code127 0 |
  | ff | trim_code1_mv 2.13, trim_max_mv 167.66, trim_monotonic 1, supply 9.2 / 55.4 uW (code 0 / 127, over the 0.05 mW budget at full scale), settle 233 / 108 / 483 / 608 ps, ripple 3.56 mV, decision_errors_384mv_code127 0 |

### Bias (bias, bench bias_char), 2026-12-20

- **bias_char's settling measure failed on its first run.** The new start-up figure (vbn within 1 mV of its final
  value after iref steps from 0 to 20 uA) read the operating point's vbn through a vector of the `op` plot, which the
  transient plot cannot see ("no such vector as 'dv'"). Then a 5 ns window ended before vbn settled ("out of
  interval"), since from no reference the diode and the 200 fF on vbn slew at 20 uA, about 0.1 V/ns. The final value
  is now carried as a control-language variable, and the window is 20 ns. Start-up takes 10.1 ns at tt and 8.0 to
  13.1 ns at the crossings (benches/crossed.py, 2026-12-20 12:35 UTC). In the lane the mirror gates and the
  interpolator's 100 fF add to what vbn slews, so a run from rest needs a longer idle time.

## Deserialiser, divider and latency (deser_1to2, deser_1to8, div2, retime_latch, benches deser_chain and latency)

### Circuit repairs, 2026-12-21

Runs are `benches/deser_chain.py` (the chain run) by hand, 2026-12-21, on the commits named. The figures before are
the same bench on commit 72e4bb4.

- **T5: dynamic nodes left the lane, and the divider had no keeper.** The second-stage deser_1to2 drove q4 to q7
  (d4..d7, e4..e7) from latch E's node, which floated from clk2g falling, the logic's capture edge, and q0 to q3 from
  an inverter on latch C's floating node. div2 was dynamic where the plan says static CMOS. With the clocks stopped
  (ck low, clk2g low, 20.4 ns at ss, doubled wires, a held byte of six 1s) the blocks before this change left q7 at
  73.77 mV and q5 at 17.61 mV below vdd, q7 past the limit of 66.5 mV (chain run with the clock stop on commit
  72e4bb4's blocks, 09:08 UTC). The dynamic divider held (0.02 mV). We added a clocked keeper (tristate inverter,
  1 fin) on latch C's node from q0, and on q1 from a 1-fin inverter of q1, both on while ck is low. In div2 a clocked
  keeper holds m (from mr, ckin high) and s and sb (cross-coupled, ckin low). With the fix every output and every
  divider output ended within 0.11 mV of its rail and no bit changed (ss, wire_scale 2, tests/test_deser_chain.py on
  commit 120a36e). A stop with clk2g high is outside the keepers' reach, yet the byte held for 20.15 ns at ss (Dabrel
  block interfaces, deser_1to2).
- **The first clock stops held a byte of one level.** The data stopped with the checked bits, so the byte held in the
  stop had eight equal bits, and the blocks before the keepers passed too (all within 1.7 mV, holding 0s). PRBS7 now
  runs on past the stop's request, and the bench prints how many outputs held a 1 and fails a byte of one level.
- **Weak keepers would have fought the latches.** A 1-fin keeper of the slowest device the kit has (sram) against a
  1-fin lvt latch stack left the node at 0.264 V of 0.665 V pulling low and at 0.165 V pulling high (DC contention,
  scratch deck, ss, 100 C), and against the 2-fin stacks at 0.118 V and 0.450 V. A keeper weak enough needs two
  devices in series, as many as a clocked one, so the keepers are clocked and never fight.
- **The first keepers put up to 79 mV on the node they hold.** With the clock device next to the node, as in the
  latches, the keeper's inner node, left at the other rail, shared its charge with the node as the keeper turned on.
  q7 rose 48 mV 20 ps after clk2g falling, and the held c nodes moved by up to 79 mV (droop_mv 79.4 against 22.8
  before, ss, wire_scale 2, commit 034e637). In every keeper the clock device now sits at the rail and the data device
  at the node, and droop_mv is 22.1 (ss, wire_scale 2, commit 478c778).
- **The chain run loaded the e tree's clocks from a stale count and checked the wrong outputs.** It put 12 gate fins
  on each ck4 phase and 24 on each clk2g phase, a count from before latches A and D went to 2 fins (16 and 32), and it
  took q1, q3, q5, q7 for latch E's outputs (they are q4 to q7). The bench now counts the fins from deser_1to2's
  netlist (20 and 40 with the keepers) and reads q4 to q7.
- **The clock stop's latch did not set in its first run (bench bug only).** The bench-only latch that stops ck
  charged 1 fF with 10 uA during a 12.5 ps window and reached only 0.155 V. With 1 mA it sets within a few ps.
- **Cost and timing of the keepers.** They add 10 transistors to each deser_1to2 and 12 to each div2, 144 in the lane
  (deser_1to8 132 to 192, div2 22 to 34, trees, retiming latches and dividers 316 to 460). They sit in every
  deser_1to2, the first stage's too, because a cell for the second stage alone would be a new leaf. It would save 40
  transistors. Their clock load slows the divider by 4 to 6 ps, which moves the first stage's sampling instant later
  and evens its margins (ss, wire_scale 2, setup 28.2 to 33.7 ps, hold 56.9 to 51.3 ps). The outputs change 5 to
  14 ps later against clk2g falling (setup 206.3 to 192.7 ps).

  | run | before | after |
  |---|---|---|
  | bench latency at ss, ns (signoff sim, blocks of commit 97a39f8, 08:31 UTC, against the release run of commit 2b4699e) | 2.7228, 2.7396 with doubled wires | 2.7317, 2.7486 with doubled wires |
  | bench lane at ss (signoff sim, blocks of commit 97a39f8, 08:33 to 08:56 UTC) | 699 transistors, 1.11 CPU-s a UI (CI run of commit 5fdc85c) | all 1016 bits right at wire_scale 1 and 2, eye 332.88 mVppd and 0.8842 UI (333.40 mVppd with doubled wires), 843 transistors, 1.133 CPU-s a UI (1.062 with doubled wires) on the shared machine |

### 2026-12-20

Runs are `benches/deser_chain.py` (the chain run) and `benches/latency.py` (bench latency) by hand in a scratch run
folder on that session's tree. Newest first.

- **The R3 test's sampling phase fell on the data's transitions in CI.** In the CI runs of commits 429bbdb and
  3421a09 the four forced states gave four byte boundaries (3, 6, 1, 4) and every e byte equalled its d byte, but
  every state read 10 to 12 d errors in 40 bits (code 58). By hand at about 17:20 UTC, before the interpolator's and
  slicer's changes, it read code 22 and 0 errors. As far as we found, the test takes its phase from the
  peak-distortion best phase of the no-channel pulse at boost 0, which is a doublet there (pre-cursor -11.3 mV
  against a 15.1 mV main cursor, opening 0.8 mV, scratch run, tt). Its best phase sat 12 ps into the UI, on the
  transitions the transient shows at the slicer inputs (10 to 16 ps), while the interpolator's delay at code 58
  matched its walk within 0.3 ps. Not mended: the test is a listed miss (xfail, pending row fault/R3). A phase taken
  from the transient's own transitions, or the project's channel in the run, are the ways left open.
- **The latency bench stopped at ff after the bench's sources and the leaves changed.** In the CI run of commit
  429bbdb bench latency at ff stopped at 6.2 ns with "timestep too small ... trouble with node iref" (2 ps cap), while
  the same bench at ff with doubled wires, and at tt and ss, ran. With the bias started at its operating point (as
  the lane bench does) it stopped at 7.07 ns at the same node, with or without KLU (by hand, ff, 20:00-20:05 UTC). The
  cause was not found. The node is the bias diode's own, a few fF behind 2 kOhm from vbn, and the leaves on vbn
  changed that day (the interpolator's tails now sit on vbn for good, the slicer took two dummies). At ff the bench
  runs at a 1 ps cap, and its first run went through (by hand, ff, 20:05-20:08 UTC). tt and ss keep 2 ps.
- **R3: the divider chain's four states, forced by switches (m and s alone were not enough).** The R3 test
  (`tests/test_divider_states.py`) holds the chain from t = 0 with bench-only `sw` switches (100 ohm) from each div2's
  state nodes to a rail and opens them at 5.47 ns, mid-way through a low half of ck, 1.3 ns after the interpolator's
  clocks reach full swing (4.16 ns at tt). The product netlist is unchanged. The first cut held only m and s, and
  forced states 00 and 01 then both opened their bytes on sent bit 7 (tt, by hand). sb was left to the clocked slave,
  which copies m, so while held sb = s and the first div2's q and qb (ck4, ck4b) were both low. The second div2 then
  sat with one side of both C2MOS halves open and lost its forced state at the release. We hold sb = not s as well,
  and set m as the master leaves it in that half period, m = not s for the first div2 (ck low) and for the second m =
  not s when its clock ck4 is held low and m = s when held high. Pytest at tt, one run at a time, gave byte
  boundaries 3, 7, 1 and 5 for the four states, with 5 bytes compared in each run. No e byte differed from its d byte
  and there were no d bit errors. Each release came 31 ps from a ck edge, and clk2g made no edge in the nanosecond
  before it. CPU was 149 to 185 s a run and 711 s for the whole test. This replaces two earlier ways:
  - Forcing m and s by `.ic` from rest (first light) opened all four runs' bytes on the same sent bit (tt, 2026-12-20,
    boundary 3 with the supply ramp, 7 with the supply up at t = 0), so the test failed its own check that four
    boundaries were seen. From rest the interpolator's outputs take about a nanosecond to start (its AC coupling and
    self-biased converter settle), both div2 clock inputs sit low meanwhile, and with both clocks low the C2MOS master
    and slave are both open on their pmos side, so the chain settles into the same state whatever it was given. The
    forced-state runs' other findings held (every e byte equal to its d byte, no d bit error, once the preamble was 96
    UI).
  - Starting the transmitter 0, 2, 4 and 6 UI later (one clock period a step, the same sampling phase) came next
    (pytest at tt, 2026-12-20, after the dynamic divider chain and the retiming latches). Every e byte equalled its d
    byte and no d bit was wrong in all four runs, but shifts 0 and 2 both opened their bytes on sent bit 7 (then 5
    and 3), three of four states. The dynamic divider chain does not start in the same state in every run from rest,
    so a 2-UI shift of the data need not move the byte boundary.
- **Latency (bench latency, rows latency and latency_2x).** Runs by hand (`benches/latency.py --corner C --wire-scale
  W`), netlist_sha1 ea3de2a77d3e (ff wire_scale 1 e96c294951c4, differing only in header comments). All checked bytes
  were right (8 to 13 a run). rtl/rx_capture.sv counted in Icarus gives 3.5 clk2g cycles (1.75 ns) from byte 0's
  capture to the clkw edge that registers its word. Figures in ns, worst byte, referred to the eye's centre. Doubled
  wire loads add 9 to 15 ps. The ff rows take two runs because the first one samples 25 to 28 ps early.

  | corner | wire_scale | total_ns | analog (pad to capture) | pad to sample | sample to launch | launch to capture | capture setup | cpu_s |
  |---|---|---|---|---|---|---|---|---|
  | tt | 1 | 2.7060 | 0.9560 | 0.0383 | 0.6715 | 0.2463 | 215 ps | 114 |
  | tt | 2 | 2.7152 | 0.9652 | 0.0384 | 0.6809 | 0.2466 | 204 ps | 112 |
  | ss | 1 | 2.7186 | 0.9686 | 0.0403 | 0.6886 | 0.2405 | 195 ps | 112 |
  | ss | 2 | 2.7340 | 0.9840 | 0.0404 | 0.7041 | 0.2396 | 174 ps | 108 |
  | ff | 1 | 2.6942 | 0.9442 | 0.0356 | 0.6613 | 0.2478 | 227 ps | 303 (two runs) |
  | ff | 2 | 2.7008 | 0.9508 | 0.0355 | 0.6677 | 0.2478 | 225 ps | 250 (two runs) |

- **Bench latency's own failures.** Each was found and checked in the run named.

  | what failed | cause | fix | run |
  |---|---|---|---|
  | at ff the first checked bytes were wrong (clocks from 3.2 ns, bytes captured at 3.2 to 4.2 ns wrong while the front end settled, right from 4.73 ns on), and with the code and the transmitter's start fixed the sampling edges sat 25.7 ps (0.41 UI) before the eye's centre at ff but 4.8 ps after it at ss | the checked window began at the divider's third edge, not after the lane had settled, and the phase was not chosen | bytes count only after 5 ns. A run whose edges sit more than a quarter UI from the centre (or that decides a byte wrong) is repeated with the transmitter moved by the measured offset, as the CDR would move the clocks, and only that run counts | latency, ff, wire_scale 1 and 2 |
  | bytes were named by their capture times, round((capture - start) / UI) - lag, and at ss correct bytes were counted wrong (2 of 6) | the clocks still drift by 2 to 3 ps a byte while the interpolator settles, and the rounding slipped by one bit after a few bytes | consecutive captures hold consecutive bytes (byte k starts at base + 8k), one base for the run, the latency limited to (0, 64 UI) so that PRBS7's 127-UI period cannot alias it | latency, ss, the same raw file analysed again |
  | at ss every "checked" byte was read before the tree carried data (4 of 4 wrong, the bytes after 8.2 ns right) | 64 UI of PRBS7 before 48 checked bits were sized on the tt run (first clk2g falling edge at 4.50 ns), while at ss the clocks first toggle at 6.6 ns and the first clk2g falling edge comes at 7.77 ns, a settling time fixed for one corner as in F6 | the run lasts 11.5 ns at every corner and checks every byte captured from the divider chain's third clk2g falling edge on (at least four) | latency, ss, before and after |
  | the 1 ps step cap cost 380 CPU-s at tt (224 UI) | - | a 2 ps cap, for 160 CPU-s. The figures moved by a few ps (total_ns 2.7012 against 2.7050 at tt, pad-to-slicer 7.9 against 6.1 ps), far below the 10 ns row | latency, tt, both caps (the 1 ps run with a longer preamble) |

- **The first stage's sampling latches settled too slowly at ss with doubled wires.** The chain run gave every byte
  right, but a held node of the first-stage cell on din1 sat 176 mV (then, with `ld` fixed, `a` 158 mV) from vdd/2,
  against 300 mV and more everywhere else. `la` and `ld` at 1 fin (two in series) drive 2 and 4 gate fins plus doubled
  wire, and the odd slicer's latest decisions (50 ps after ckb at ss, doubled wires, +-5 mV inputs) leave them about
  50 ps, while a 1-fin stack needs about 60 ps for the whole swing there. `la` and `ld` went to 2 fins (no added
  transistors). Chain run, ss, wire_scale 2, held_from_trip_mv 176 -> 158 -> 313.
- **The chain run's first margins read 0.1 ps and the dynamic nodes' droop 166 mV at tt, both bench errors.** The
  first-stage edges were the mean of the n-th ck4 and n-th ck4b crossings, and ck4b had one crossing more from the
  start-up, so each "edge" sat half a period off. The droop was read up to 1 ps before the opening edge's 50 % point,
  when the node already follows its input (the clock edges last about 10 ps). Each ck4 crossing is now paired with
  the nearest ck4b crossing, and a held level is read from 30 ps after the closing edge (past its clock feedthrough)
  to 10 ps before the opening edge. Chain run, tt, the same raw file analysed again.
- **F1, retiming by delay (first-light review), fixed by logic.** The first-light tree sampled both slicer streams on
  one ck4b edge whose place was set by nine inverters in each div2 output. At ss the even stream's hold margin was
  2.8 ps, and at ss with doubled wires the stage took the next even bit. Now the even slicers' complement passes a
  latch transparent while ck is low (`retime_latch`, a new leaf), so both streams of a tree change after ckb rises.
  The divider chain toggles on ck rising (rx_lane `Xdv4 ck ckb ...`), and the first stage samples on each ck4 edge,
  a divider delay after ck rising, inside the streams' common window. Every delay in the window (retiming latch, odd
  slicer, divider, sampling latch) tracks the corner and the wire load, and no delay chain is left. Chain run (two
  slicers, the retiming latch, the divider chain, one deser_1to8, ideal ck/ckb, PRBS7 at +-5, +-35 and +-300 mV a
  bit, netlist_sha1 94210ecc9c59, that is with the slicer's trim pair of 11:24 UTC), 24 bytes a run, 0 errors
  everywhere. First-stage margins after the sampling latch's own setup and hold, ps:

  | corner | wire_scale | setup | hold | ck -> ck4 | odd stream after ckb | retimed even after ckb | held level from vdd/2 (min) | droop (max) |
  |---|---|---|---|---|---|---|---|---|
  | tt | 1 | 41.9 | 59.6 | 22.3 | 15.5-28.9 | 8.5-10.7 | 326 mV | 10.5 mV |
  | tt | 2 | 37.5 | 59.6 | 27.0 | 18.4-33.9 | 10.2-13.3 | 338 mV | 9.6 mV |
  | ss | 1 | 35.7 | 57.1 | 29.4 | 20.5-39.0 | 10.1-13.6 | 306 mV | 22.1 mV |
  | ss | 2 | 28.0 | 56.9 | 37.0 | 25.1-47.3 | 12.6-18.0 | 314 mV | 22.8 mV |
  | ff | 1 | 45.5 | 60.7 | 18.0 | 12.5-23.0 | 7.2-9.0 | 346 mV | 7.2 mV |
  | ff | 2 | 43.4 | 61.0 | 21.0 | 14.3-26.1 | 8.5-10.6 | 359 mV | 6.5 mV |

  The second stage's window is 128-132 ps (setup) and 96-111 ps (hold), and the outputs come 206-231 / 259-269 ps
  against clk2g falling. The setup side is the tighter at ss (the odd slicer's slow decisions at a few mV). A slower
  divider would even the two out, but we keep 28 ps (0.45 UI) as it stands.
- **Cost (R7).** The trees, retiming latches and divider chain became dynamic C2MOS, with no keepers and no local
  clock buffers (each cell takes both phases from the divider's complementary outputs). deser_1to2 went 58 -> 22,
  deser_1to8 348 -> 132, div2 62 -> 22, retime_latch 4. In the lane two trees and two retiming latches take 272 (first
  light 696, 39 %) and the dividers 44 (124), 316 in all against 820. A dynamic node holds at most 250 ps (second
  stage at 2 GHz), and the leakiest corner (ss, 100 C) moves a held level at most 23 mV (table above). A third of 696
  (232) was not reached. A 1:4 per stream on ck4 and clk2g (four samplers gated by clk2g's level inside ck4's low
  phases, which clk2g never crosses, one ungated latch on ck4 high, two intermediate and four output latches) would
  take about 116 transistors a tree with the polarity fixes, about 232 for both, for a new leaf and two more inputs a
  tree (each stream's complement). We did not take it, since its gated samplers put three devices in series a side and
  slow the sampling latches that set the tightest margin (setup 28.0 ps at ss with doubled wires), to save only about
  40 transistors of the lane. The keepers of 2026-12-21 (above) came later.

### First light

Runs are the chain bench (tb, PRBS7, slicer delay 35 ps, start state 00) unless they say otherwise.

- **Stage-1 sampling fell on din1's change (first cut, tt).** The chain bench gave 12 bit errors in 8 bytes, all in
  the odd UIs (din1). Every ck4 edge, and so every stage-1 sampling instant, follows the div2 input edge by the
  divider's delay. With a three-inverter output buffer that was ckb + 24 ps (+ about 10 ps in the deser_1to2 clock
  buffer), which is where din1 changes (ckb + 35 ps). Both streams are sampled at one instant (a deser_1to2 samples on
  both ck4 edges, which all follow the same input edge), so the instant must sit half-way between din1's change
  (ckb + t_slicer) and din0's change (ckb + 62.5 ps + t_slicer). The div2 output chain's stage count sets the
  insertion delay (next notes).
- **Centring took a second step.** With seven inverters the pass window was -10.7 to 41.3 ps at tt (one error at
  45 ps). The first estimate put the latches' sampling instant about 12 ps after the ck pin (the ck -> cb -> ci
  buffer), while measured, din must be stable from about 7 ps before to 5 ps after the pin's edge. We added four more
  minimum inverters in each div2 output chain (+20 ps).
- **Byte order depends on which clock edge the first div2 follows.** Sampling both streams at one instant pairs din0's
  UI 2j with din1's UI 2j+1 only if the instant lies after din1's change and before din0's next change, that is when
  ck4 follows ckb. With div2 #1 clocked from ck the margins are the same but each pair is (din1 UI 2j-1, din0 UI 2j),
  and every byte starts with a din1 bit, against the interface (q0 from din0). rx_lane wired the first div2 as ckin =
  ckb, ckinb = ck (documented in blocks/deser_1to8.sp).
- **Divider phase for the deserialisers (lane).** The lane first clocked its first div2 from ck, and the
  deserialiser's first stage then sampled din0 17 ps before it changed. The first div2 went to toggle on ckb rising
  (`Xdv4 ckb ck ...` in rx_lane.sp), which puts ck4's edges half-way between the two slicer streams' changes. This
  was superseded by the first-light review's F1. With the even slicers retimed, the first div2 toggles on ck rising
  again (`Xdv4 ck ckb ...`), which puts the first stage's sampling mid-way through the retimed streams' window.
- **Centred at tt, the window left the slicer behind at ss and ff.** With eleven inverters the pass window of the
  slicer delay was 10.1 to 60.6 ps at tt but 40.7 to 85.1 ps at ss and about -5 to 46.4 ps at ff (bisection on each
  stream's delay). The sampling instant must sit about t_slicer + T/4 after the slicer's clock. T/4 = 31.25 ps is
  fixed, but the divider chain that makes it is all gate delay and moves +28 / -15 ps over the corners, while the
  slicer's own 19 to 38 ps (slicer header, tt) moves only a fraction of that. Eight inverters gave tt -8.1 to 40.8 ps
  (too little room for the slicer's 38 ps at tt and the 45 ps test point) and ss about 13 to 56.9 ps. Nine (kept)
  gave tt 0.4 to 50.7, ss 25.6 to 70.6 and ff -15.1 to 38.5 ps. Left open then: at ss the lower edge (25.6 ps) is
  close to what the slicer's fastest decisions may take there, and a chain that is not all gate delay (a replica of
  the slicer's clock-to-q path, say) would track better. F1 (above) later removed the delay chain.
- **Doubled wire loads move the sampling instant by about 21 ps (tt).** With wire_scale = 2 the chain bench still
  gave 0 errors at a 35 ps slicer delay (state 00, 16 bytes), but ckb -> ck4b grew from 57.0..58.9 to 78.1..80.7 ps,
  because the minimum-size delay inverters are loaded mostly by wire. Not fixed in the first cut: the pass window at
  tt moves up by about as much (estimated about 21 to 72 ps, not scanned). Fewer, larger stages with a fixed load
  would be less wire-sensitive.

## Offset bench (bench offset)

Failures met building `benches/offset.py`, all on 2026-12-20, in scratch runs in /tmp/dabrel/offset unless named.
"Old leaves" are the slicer and trim DAC of 10:23 UTC (trim current into the integrating nodes in both clock phases),
"new leaves" those of 11:25 UTC (a trim pair in the slicer, a static voltage trim DAC, F3). For design review R7
(bench cost, 16:35 to 18:50 UTC, /tmp/dabrel/offset/r2 and r3) "snapshot leaves" are the leaves of 16:40 UTC, frozen,
and "live leaves" the tree of 17:34 UTC (eight-bit threshold DAC, trim DAC and slicer in rework). CPU seconds are the
bench's `cpu_s` on a shared machine, where one deck's CPU time moved up to 30 % between hours.

- **The bench stopped at ss on a slicer still regenerating.** On the slicer with the mended memory (18:34 UTC) bench
  offset at ss read 5 decisions with q at 0.51 to 0.60 V and qb under 0.04 V and exited non-zero (by hand, 18:58
  UTC). With the holding pmos at 2 or 3 fins it still met 2 and 3 (one at q 0.354 V, qb 0.264 V), so the count
  follows the search, not the size. The search brings the input within a fraction of a millivolt of the threshold
  with no noise, and at ss (tau 5 ps) such a decision is unfinished at the read, early in precharge, while the lane
  takes q only at the next clock edge (retiming latch at ck rising, the odd slicers' first stage on ck4 after it). A
  slicer not at CMOS levels is now read again 25 ps later, 10 ps before the next rising edge, one still not at CMOS
  levels fails the bench, and `late_reads` is printed. By hand at ss on commit b2b8709 (19:15-19:25 UTC) late_reads =
  4, no undecided slicer, trimmed 2.707 mV, untrimmed 102.38 mV, trim range +248.3 / -248.7 mV, LSB 1.67 to 2.26 mV,
  595 CPU-s.
- **R7: the bench cost 983 / 1063 / 1417 CPU-s at tt / ss / ff in CI, three to five times its five CPU-minutes.**
  Device evaluation dominates, 10 us per BSIM-CMG device and Newton iteration, about 44 time points and 3.5 to 4
  iterations a 125 ps cycle, with the points set by truncation error, not the 4 ps cap (one sample free-running at
  tt, 706 points in 16 cycles at 4 ps, 659 at 8 ps with chgtol 1e-16). That runs over 100 samples of 123 devices and
  about 28 cycles. Two DC runs started from nothing, the .op of 256 trim DACs (44 CPU-s at tt, gmin stepping) and the
  chain's 16 .op runs (67 CPU-s). At ff the 4 ps step stopped the first run, and every later run went at 2.25 ps.
  Six changes:
  1. The CTLE chain's offset is DC and comes from its .op, as R7 planned. In the trim-curve and mismatch transients
     each sample's slicers hang on its own gain buffer and bias leaf, the buffer's inputs held at the second stage's
     .op outputs (97 devices a sample, not 123). 10 samples at tt gave the same 40 trims, 3 thresholds one 0.5 mV
     bisection step apart.
  2. A step ends at its first counted 0, whose decision is then 0 whatever follows (tests/test_offset_search.py
     checks it against the two-decision rule for every sequence).
  3. One sample a deck, since a deck lasts as long as its slowest slicer (22 to 24 cycles on average against 26 to 28
     for ten samples).
  4. The DC runs are sweeps, the trim DAC's 256 words in Gray order with ramped bits (0.7 to 2 CPU-s) and the chain's
     16 codes (16 CPU-s, the same Voc as 16 .op runs within 0.003 uV, 100 samples at tt).
  5. The trim curve's anchors are bracketed outward from the DAC's own output at the word (10 decisions, 0.03 mV
     bracket at tt), not by 12 bisection steps on +-512 mV.
  6. Each clock's first rising edge takes 40 ps, and that cycle's decisions are not read (next note).

  | snapshot leaves, tt, the same seeds, 100 samples | old bench (17:01 UTC) | new bench (18:06 UTC) |
  |---|---|---|
  | cpu_s (trim curve, mismatch with the chain .op, leakage) | 1085.7 (111, 852, 60) | 569.0 (58, 457, 48) |
  | offset_trimmed, mV (residual sigma at code 8) | 2.000 (0.815) | 1.938 (0.770) |
  | offset_untrimmed, mV (sigma) | 106.45 (36.26) | 106.65 (36.28) |
  | trim_lsb_max / trim_lsb_min, mV | 2.301 / 0.941 | 2.314 / 0.937 |
  | range, mV | +176.50 / -178.00 | +176.30 / -178.21 |
  | trim_zero_words, mV | 1.250 | 1.401 |
  | leakage at the slicer inputs, mVpp | 0.2549 | 0.4413 |

  Of 400 trims 393 matched and 7 were a code apart (0x80 old against 0x81 new on two, and so on). On the same word the
  bracket middles agree within 0.56 mV (327 of 393 equal). 3 of 4 leakage trims matched, and the leakage moves that
  much between runs (0.40, 0.25, 0.39 and 0.44 mVpp in four runs of one deck), being the difference of two runs whose
  slicers sit on their thresholds. Not met: the mismatch run's floor is about 100 samples x 22 cycles x 0.19 CPU-s at
  tt, over 400 CPU-s before the trim curve and leakage, since the five CPU-minutes assumed one decision a step and no
  threshold measurement after the search. Final runs by hand on the tree of 18:34 UTC (slicer of 18:34, trim DAC of
  17:34, threshold DAC of 18:12, /tmp/dabrel/offset/final), still about twice the five CPU-minutes:

  | corner | cpu_s (trim curve, mismatch, leakage) | note |
  |---|---|---|
  | tt (18:48 UTC) | 663.3 (76, 443, 141) | the idle leakage run stopped at 8.26 ns at 4 ps and was made again at 3 ps |
  | ff (18:36) | 640.0 (83, 500 at 3 ps, 51) | - |
  | ss (18:58) | 513.0 (64, 396, 49) | exits non-zero, 5 decisions of the mismatch run (and one of the trim curve's) leaving q at 0.51 to 0.60 V with qb under 0.04 V, short of 90 % of 0.665 V (the slicer's slow q at ss, its header's "q or qb short of 10 / 90 %"), 2 on the slicer of 18:31. The first note above mends it |

- **The first clock edge from the operating point stops the transient at ff.** At a 4 or 3 ps cap the stepped runs at
  ff ended in "timestep too small" 8 to 10 ps into the first ck edge (node iref0 or sp0), and at tt at a 6 and an 8 ps
  cap (first ck and ckb edges). Delayed to 562 ps it failed there, and with 40 ps edges it ran, so the cause is the
  first evaluation from the .op state. A pwl in series with each clock's pulse makes only the first rising edge
  40 ps, and that cycle is not read (one sample free-running at ff, 16 cycles at 4 ps). Not fully fixed: at ff the
  trim-curve deck still stopped at 216 ps and a mismatch deck at 396 ps on later edges at 4 ps (live leaves, 17:45
  UTC), so those run at 3 ps and the retry's step is kept per kind of deck. method=gear (maxord 2) did not help at ff,
  nor gear, rshunt, reltol or trtol at 8 ps at tt.
- **The transient resolves a trim to about one code.** Against the 4 ps cap (10 samples at tt, snapshot leaves), 2 ps
  moved 11 of 40 trims by a code, 3 ps 5 of 40 and 4.5 ps 19 of 40 (all up by one signed code), and bracket middles up
  to 2.2 mV. The worst residual stayed 2.0 to 2.5 mV. A noise-free slicer within its decision memory of its threshold
  follows the integration error, so "the same trims" between bench versions means within a code on a few slicers,
  and the figure (worst residual against 8 mV) does not move.
- **The threshold DAC's .op ended on vmid = -44617 V at ff** (eight-bit thresh_dac of 16:50 UTC, default solver, gmin
  stepping "completed"), and the trim DAC sweep failed. KLU (or a nodeset) gives 0.5561 V, and the default solver's
  values at tt and ss within 0.03 uV. The bench uses KLU there and stops when vmid, vthp or vthn is outside the rails.
- **One binary .dc sweep of the trim words stopped, and was 0.24 mV loose.** With several bits thrown at once it
  stopped in gmin stepping at word 234 (snapshot leaves) once vmid moved by 27 nV, and on the live leaves it differed
  from the .op of 256 DACs by up to 0.24 mV at words 240, 160, 80, the default reltol (1e-3) being that loose. Gray
  order with each changing bit ramped over quarter steps, and reltol 1e-5 in that deck, agree with the 256-DAC .op
  within 5 uV (live leaves, tt) and 0.45 uV (snapshot leaves).
- **One decision a search step is not the logic's decision (R7's plan).** On the old leaves sample 0's slicer D0 at tt
  ended its search at word 21 with -2.5 mV left, while held at each word its threshold is -2.81 (word 20), -2.19
  (21), -0.69 (22) and +2.56 mV (24), so the decision at word 22 right after word 20 said 0 where the settled slicer
  says 1. Held near its threshold its decisions alternate cycle to cycle (18 of about 80 steps tied). On the new
  leaves (ideal trim sources), three samples, one decision a step changed 4 of 12 search results by a code and a fixed
  word's threshold up to 2.3 mV. A noise-free slicer near its threshold has a period-2 cycle (its decision memory),
  and on the old leaves the trim DAC's nodes also took about two cycles to settle and carried the last decision into
  the next (F3). The logic waits `settle` words and takes the majority over `words` words, a tie deciding 0. The
  bench counts a step as 1 only if its two counted decisions are 1 (`--count 2`), after `--settle` discarded ones. On
  the new leaves settle 0, 1 and 3 gave the same 12 words and trimmed thresholds, one fixed-word threshold moving
  0.375 mV between settle 0 and 1 (exp2, 11:48 UTC). The old leaves needed settle 1 (settle 1 and 3 within 0.125 mV,
  exp_settle, 11:05 UTC). The bench runs settle 0, count 2, two cycles a step.
- **The trim DAC settles in up to a nanosecond, not a clock cycle.** New leaves at tt, one DAC through 0 -> 14 -> 15
  -> 64 -> 63 had trp - trn within 0.1 mV after 230 to 410 ps, and still 0.9 to 19.9 mV off 125 ps after the change
  (dac_settle.py). The bench's six-change sequence gives 979 ps worst (full-scale sign change). The logic waits 4
  words (8 ns), so the lane is unaffected, but a bench stepping every cycle or two decides on an unsettled trim. The
  DAC is static, so the mismatch run drives the trim gates with ideal sources at the DAC's .op outputs per word. Run 2
  measures its anchors on the real DAC (held at its word from the operating point) and on the ideal sources and prints
  the difference, and trim_settle_ps.
- **Larger steps and metastable starts stop the transient.** A step cap of 5 ps or more (4 ps before this fix) ended
  in "timestep too small" at a slicer clock edge (node ir0, xa or ns). From the operating point a slicer with its
  clock high sits balanced in evaluation, and every NAND latch at q = qb, and both resolve in the first picoseconds.
  Both clocks now start low (ckb's first rising edge half a period after ck's), `.ic` sets every NAND latch at q = 1,
  and the cap is 4 ps. On two samples at tt (old leaves) 2, 3 and 4 ps gave the same words and thresholds within one
  0.25 mV bisection step.
- **At ff the 4 ps step stops the transient too** (run 2, 12:29 UTC, first ck edge, node iref0). A stepped run the
  solver stops is made again from its start at three quarters of the step (4, 3, then 2.25 ps), the retry is printed,
  and later runs start from the step that ran. At ff (12:47 UTC) 4 and 3 ps stopped and 2.25 ps ran the trim curve
  (183 CPU-s against 119 at tt).
- **ngspice's `stop when time > t` fires at every later time point** (shared library, `resume` then advances one step
  at a time). We issue `delete all` and a new `stop when` before every `resume`.
- **The first leakage figure was the slicers' own kickback.** The run read 2.29 mVpp at the slicer inputs with the
  transmitter sending and 2.14 mVpp with nothing sent, the four slicers' kickback into the buffer's outputs. Idle and
  sending on one deck, the searches still ended a code apart on three of four slicers (old leaves), as a slicer near
  its threshold follows any sub-millivolt disturbance. The leakage is now the difference of the two runs while both
  hold trim 0 (data at the pads, search not begun), at the CTLE input (rx_term's outputs) and the slicer inputs, with
  the trims found printed side by side.
- **The old leaves at tt fail R11 (the F3 record).** Run 2 on them (100-sample bench, 11:18 UTC, stopped after run 2
  when the new leaves landed) gave thresholds of -255.5 mV at sign 1, magnitude 120, and +239.4 mV at sign 0. Steps
  reach 8.9 mV a code at the top (26 steps above 3 mV, from magnitude 97 up), and the anchors at magnitudes 112 and
  127 could not be bracketed within +-512 mV, the slicer no longer deciding there, as F3 found at ss.
- **Cost, and a deck too large for the solver.** Device evaluation is nearly all of it, 9.6 us per device and Newton
  iteration, about 4 iterations and 50 points a cycle at a 4 ps cap. With ideal trim sources one sample (front end and
  four slicers, 123 devices) costs about 0.24 CPU-s a cycle at tt alone. All 100 samples in one deck did not finish
  the mismatch run in 21 CPU-minutes (tt, 12:05 to 12:26 UTC, stopped) against about 13 expected, the cost growing
  faster than the device count. Decks of ten samples (`--chunk`) took 736 CPU-s for 100 at tt (by hand, 12:30 UTC,
  the whole bench 951 CPU-s with trim curve 119 s and leakage 53 s), still three times the five CPU-minutes a corner
  that the plan gave (its estimate took one decision a step, and the search alone is nine steps of two cycles for
  400 slicers).
## Lane bench (benches/lane.py)

### The loop that sees phase, 2026-12-21

The lane bench's co-simulated logic now runs dlev_adapt with the phase detector, loop filter and decoder
(rtl/cdr_cosim.sv), from the model's trained dlev, and its dlev drives the threshold DAC's code pins through
dac_bridges of their own (20 ps edges), so the DAC's settling is in the loop. The bench prints the share of e = 1 on
the checked ones, dlev's codes, the interpolator code's drift against the drift +200 ppm needs and d_cosim's "behind
vtime" count. A run whose share leaves 10 to 90 % is void and exits non-zero.

| what failed | cause | fix | run |
|---|---|---|---|
| the lane's loop could run blind (review T9): with dlev held at the model's code, the error slicers read alike on every one when the model's main cursor and the transistors' differ | cdr_cosim had no dlev_adapt | dlev_adapt in cdr_cosim, dlev on the DAC's pins, the e share printed and a void run failed | bench lane at ss, 2026-12-21 13:26 to 13:59 UTC on commit af4a3c4 (/tmp/loop/ss): e share 33.20 %, dlev 77 to 71 |
| a 127-bit run by hand printed 87 errors in 76 bits with the eye open (371 mV x 0.86 UI) | the alignment extended the sent bits with np.resize, which restarts the sequence at the run's length (318 bits here, not a multiple of 127), so every shift past it was scored against the wrong bits and the best one landed 64 bits off | the sent PRBS7 is continued period by period (commit 4c80f28) | `benches/lane.py --corner tt --start bench --checked 127`, 13:10 to 13:22 UTC on commit af4a3c4: the same waveform re-aligned gives 0 errors in 127 bits; the ss runs above re-aligned give their 0 in 1016 again |
| the threshold DAC trails dlev in the lane | dlev_adapt steps one code every four words (8 ns) while the DAC's decoupling settles in about 31 ns a time constant | none yet (part/thresh_settle): the DAC ended 3.28 LSB behind dlev's last code at ss (2.85 with doubled wires) | bench lane at ss above |

The same ss run against the clean-clone CI run of commit b82f1ea (bench lane, ss and ss with doubled wire loads).
Every row that was met is met.

| figure | CI b82f1ea, ss | this run, ss | CI b82f1ea, ss x2 | this run, ss x2 |
|---|---|---|---|---|
| PRBS7 errors in checked bits | 0 in 1016 | 0 in 1016 | 0 in 1016 | 0 in 1016 |
| eye at the slicer inputs | 346.66 mV x 0.8682 UI | 347.83 mV x 0.8682 UI | 347.00 mV x 0.8642 UI | 347.18 mV x 0.8642 UI |
| sampling offset, margin (UI) | -0.1751, 0.1867 | -0.1760, 0.1909 | -0.1597, 0.1990 | -0.1644, 0.1868 |
| agreement height, margin (%) | 3.16, 15.44 | 2.81, 12.88 | 3.24, 16.89 | 3.19, 24.52 (no row at x2) |
| e share on the ones (%) | 29.10 (dlev held at 77) | 33.20 | 36.91 (dlev held at 76) | 34.96 |
| dlev first, last, span over the checked bits | 77 held | 77, 71, 7 | 76 held | 76, 72, 5 |
| code drift, needed (codes) | not printed (span 10) | -8.21, -6.50 | not printed (span 8) | -7.08, -6.50 |
| d_cosim "behind vtime" lines | 7 | 10 | 6 | 7 |
| time points of the lane transient | 38,366 | 38,379 | 38,362 | 38,372 |
| CPU-s, CPU-s a UI (1,223 UI) | 1538.6, 1.258 | 1892.1, 1.547 | 1347.0, 1.101 | 1832.4, 1.498 |

The lane's transistor count is unchanged (857). The transient took the same number of time points, so the added
bridges and logic cost no steps; the CPU rose 23 % and 36 % while the machine carried about seven busy threads (an
OpenROAD flow on four), and the model stage's unchanged block runs rose 9 % in the same run (210.1 against 192.0
CPU-s). Side by side on the same machine at the same time, one deck of 334 UI (`benches/lane.py --corner tt --start
bench --checked 127`, 14:52 to 15:04 UTC, the tree of commit cff073f against that of d788e02) took 547.8 and 555.4
CPU-s (+1.4 %, the DAC's levels after the run included) with the same 10,501 time points, so the loop with dlev_adapt
costs about 1 %. The old bench printed 87 errors in 76 bits for that run (the alignment above) and an e share of
0.00 % unflagged; the new one printed 0 errors in 127 bits and called the run void. With doubled wires the agreement
of margins reads 24.52 %, over the 20 % of the row at x1, but no row is evaluated there.

The lane at both ends of the cable range (`tools/lane_ends.py`, the cables of the reach work at commit 29fdad3, 1016
checked bits at +200 ppm, the model's trained state on the same cable):

| what failed | cause | fix | run |
|---|---|---|---|
| ff on the 3 dB cable stopped before its lane: the model stage's bring-up from phase 0 failed in step 3 with cause 5, and 1 of 32 C bring-ups locked | the boost search ended the training at code 0 (review T3) | the logic's and the C code's repairs merged (branches logic at a5e3cb4 and ccode at f486a05): code 0 is a state, step 4 decides | 13:59 to 14:04 UTC on commit 4c80f28; again 14:10 to 14:45 UTC on commit 1fca69d: 32 of 32 lock (5.336 us worst), boost 0, the lane 0 errors in 1016 bits |
| the model's sampling margin is far below the transistors' at both ends: 0.0877 against 0.2158 UI at ff on the 3 dB cable (59.37 %), 0.2106 against 0.3537 UI at ss on the 18 dB cable (40.47 %) | not looked into; the agreement rows hold on the project's channel only | none (pending) | the two runs of `doc/lane_ends.md` |

Both ends kept the loop valid: e share 46.48 % (ff, 3 dB, dlev 71 to 75) and 52.34 % (ss, 18 dB, dlev 57 to 59),
code drift -8.00 and -6.25 codes against the -6.50 that +200 ppm needs.

### Circuit repairs, 2026-12-21

| what failed | cause | fix | run |
|---|---|---|---|
| the lane printed 85 transistors for the interpolator (127) | the device count took an X line's last word as its cell, and the interpolator's instance lines now carry inline comments | one counter in benches/spice.py drops the comment after " $"; bench pi counts through it too (it had its own copy, mended separately) | bench lane in the clean-clone CI run of commit 3740516 printed 857, and bench pi 127 at tt on commit 414e9e9 |
| a lane run failed in a run folder with capitals | ngspice lowercases the d_cosim model line, so the vvp's absolute path no longer existed | the vvp is named relative to the run folder, ngspice's working directory | bench lane at ss in /tmp/Lead/lane_ss, 2026-12-21 09:25 UTC: 0 errors in 1016 bits |
| power per block showed the e tree at 0.01 uW | benches/power.py's default codes were the model's state before the CTLE's new codes (boost 4, dlev 82); at boost 4 the main cursor no longer reached dlev, so every e was 0 | the defaults follow bench model at tt in the CI run of commit 3740516 (boost 10, dlev 85) | benches/power.py at tt, 2026-12-21 10:09 UTC: e tree 11.0 uW |

### 2026-12-20

- **The lane's sources set most of its time points (R7, second solver study).** The decks were the lane decks of the
  CI run of commit 4c63f9b cut to 12 to 25 ns, one ngspice each (/tmp/dabrel/r7, 16:30-17:20 UTC, machine loaded).
  At tt the 2 ps cap took 47.7 time points a UI where the cap alone asks 32. Every PULSE clock corner (four clocks,
  eight corners a period) and every PWL corner of the transmitter (two a UI) is a breakpoint that forces a point and
  cuts the steps after it. With the clocks written as B-sources of time (vdd/2 (1 + tanh(a sin(2 pi f t))), the same
  10-90 % edge) and the transmitter as a B-source pwl() of time (the same waveform), 192 UI from rest took 203 CPU-s
  against 266 (-24 %, 31.5 points a UI). Against the same smooth deck at a 1 ps cap (interpolator code held at 22, tt,
  16 ns) it gave the same d decisions, ck edges within 0.36 ps, slicer inputs at the ck edges within 1.8 mV and supply
  charge within 0.07 %. The smooth clocks against the PULSE clocks (both 2 ps) put ck edges within 0.54 ps and slicer
  inputs within 1.3 mV (the interpolator's input RC turns either into a near-sine). A 3 ps cap took another 22 % off
  at tt but stopped with "timestep too small" at ff at a ck edge (1.76 ns), with or without the logic's co-simulation
  in the deck, with gmin, abstol/vntol, itl4, rshunt or maxord 2 changed, and with trap. 2.5 ps stopped too. We kept
  B-sources and 2 ps at every corner.
- **At ff the 2 ps cap stopped the start from rest.** The bias leaf's 200 fF filter charges on 20 uA, so vbn took over
  6 ns to settle (0.338 V at 5.8 ns against 0.374 V at its .op, ff). The front end's tails were starved meanwhile and
  the slicers met their first clocks with inputs near vdd. The lane run now starts vbn and iref at the bias leaf's
  .op (`blockruns.bias_vbn`, an `.ic`). With it the ff lane runs at 2 ps. `benches/lane.py --corner ff` by hand on
  commit a08d07d with these changes (17:09-17:35 UTC) gave 0 errors in 1016 bits, eye 289 mV x 0.91 UI, agree
  0.98 % / 1.31 % and 1751 CPU-s (1.43 CPU-s a UI all in, block runs 392 s), against 3288 CPU-s at 1 ps in the CI run
  of commit 4c63f9b.
- **The lane at ff ran to its end, and sign-off still took no figure from it.** In the CI run of commit 4c63f9b the ff
  lane stopped at 2.98 ns with the 2 ps step cap ("Timestep too small"), was made again at 1 ps and decided all 1016
  bits (eye 288 mV x 0.91 UI, 3288 CPU-s). The bench printed the first attempt's stop, and sign-off voids a run whose
  output holds that line, so prbs, prbs_bits and the agreement rows had no ff value. The bench's own retry after a
  known stop at ff was the cause. The ff corner now runs at 1 ps from the start (`TMAX_BY_CORNER`), and a stop met at
  any other corner still shows in the output and voids the run.
- **The planted front-end fault no longer applied.** `tests/faults/rx_term_gate_phase.patch` failed its hunk in the
  same CI run, since the header lines above the series gates had been rewritten after the patch was made. We made the
  patch again against the present rx_term.sp.
- **The R3 test stopped on a deck it shared.** In the CI run of commit 4c63f9b the R3 test stopped before its
  transients with "incomplete or empty netlist" in pad_cm.log. Its four runs side by side each wrote and ran the same
  helper deck (the pads' common mode, pad_cm.sp) in one folder, and one ngspice read it while another wrote it. Each
  run now has a folder of its own. The R3 test's divider states are under the deserialiser.
- **The model bench stopped with an error when no bring-up locked.** With the planted fault
  `tests/faults/rx_term_gate_phase.patch` the model stage printed lock_runs = 0 and then stopped with exit 1 (no
  lock_us to print), which a sign-off run counts as a crash, not as a caught fault. That case now raises NoLock.
  Bench model ends normally with lock_runs = 0 and no lock_us (the row lock_time fails on its missing figure), while
  bench lane, which has no trained state to start from, still stops.

The runs below were made by hand in /tmp/dabrel/lane (one ngspice at a time, one thread) on the tree of 2026-12-20,
unless they name a signoff run. The co-simulation bridge's failures met here are under the logic.

- **Solver options for the lane transient (R7).** One deck, four solver settings (tt, the lane of the tree at 10:58
  with 1,358 transistors, 256 UI from rest, the transmitter on the pads at +200 ppm, boost 0, dlev code 20, the
  interpolator code held at 16 by a stand-in of the logic through d_cosim so that the XSPICE bridges are in the deck,
  /tmp/dabrel/lane/study.py and compare.py). The reference is gear with the default sparse solver, a 1 ps step cap and
  trtol 1, since ngspice lowers trtol to 1 whenever XSPICE devices are present ("Reducing trtol to 1 for xspice 'A'
  devices").

  | setting | CPU-s | CPU-s a UI | time points | decisions (96 checked, d and e) | slicer input, max / at the ck edges | ck edges | clk2g edges | supply charge |
  |---|---|---|---|---|---|---|---|---|
  | gear, 1 ps, trtol 1 (reference) | 742 | 2.90 | 20,139 | all right | - | - | - | - |
  | gear, klu, 2 ps, trtol 1 | 689 (loop running) | 2.69 | 12,082 | all right | (loop ran, not comparable) | | | |
  | gear, klu, 2 ps, xtrtol 7 | 430 | 1.68 | 12,063 | same as reference | 4.3 / 1.3 mV | 0.32 ps | 0.63 ps | 0.04 % |
  | gear, klu, 3 ps, xtrtol 7 (kept) | 348 | 1.36 | 9,594 | same as reference | 8.8 / 2.4 mV | 0.65 ps | 1.26 ps | 0.08 % |

  The step cap alone saves little while trtol is 1, since the local truncation error keeps the step near 1.3 ps. The
  option `xtrtol=7` restores ngspice's default truncation tolerance with the XSPICE devices in the deck, and the 3 ps
  cap then takes a third fewer points. We kept `.options method=gear klu xtrtol=7` and a 3 ps cap. It may move the
  eye at the slicer inputs by up to 9 mV (2 % of a 375 mV eye) and the sampling phase by 0.65 ps (a third of an
  interpolator step). A first comparison with the loop running was not usable. The loop's trajectory depends on the
  first words' votes, so two solvers that agree on every bit still sampled 2 ps apart, and their slicer inputs (the
  slicers' kickback) differed by up to 196 mV at single instants. The comparison above holds the code.
- **A 3 ps step cap stopped the lane at a ck edge once the slicers had their threshold and trim pairs.** The first
  closed-loop run at tt (tree of 11:35, 867 transistors, `--start bench --checked 254`) ended at 6.003 ns with
  "Timestep too small ... cause unrecorded" on a ck rising edge (and "singular matrix" at xsd0's internal node at the
  start, from rest). The same deck with a 2 ps cap ran past that point (to 6.6 ns, 171 CPU-s). The StrongARM's
  regeneration at a clock edge needs steps under 3 ps (the offset bench met the same at 4 to 5 ps), and the solver
  study had been made on the slicers before that change. The lane bench keeps a 2 ps cap (klu, xtrtol 7), which the
  study showed equal to the reference.
- **The lane now takes 5.3 ns from rest to its first clk2g edge.** In that run ck first switched at 3.67 ns and clk2g
  at 5.30 ns (3.41 and 3.32 ns on the tree of 10:58), since the interpolator's AC coupling and the new divider chain
  start late. The loop's reset falls after the channel's delay plus 24 UI (5.9 ns on the project's channel), and the
  checked bits reach the pads after 7.5 ns of transmitter time plus the channel, so the settling preamble still
  covers the start. A channel of much less delay would leave the loop released before the first bytes.
- **The transistor margin and the model's margin first measured different things.** The lane bench first printed
  the margin of the mean sampling phase over the checked bits, while the model states the smallest margin over the
  phases its loop holds (its dither included). At ss (`benches/lane.py --corner ss --checked 127`, 12:37-12:50) the
  mean phase gave 0.4223 UI against the model's 0.3255 (22.9 %), while the CDR's own dither there was 0.150 UIpp.
  `margin_ui` is now the smallest distance of any ck or ckb edge (plus the slicer's aperture) in the checked window to
  the nearer eye edge, as the model's, and the mean phase's margin is printed beside it (`margin_mean_phase_ui`).
  Recomputed from the same runs' waveforms it reads tt 0.3305 UI (model 0.3707, 12.2 %) and ss 0.3568 UI (model
  0.3255, 8.8 %).
- **At ff the 2 ps cap stopped the lane in its start from rest.** `benches/lane.py --corner ff --checked 127`
  (12:50-12:59) stopped at 2.982 ns with "Timestep too small" after "singular matrix" warnings at iref (the supply
  ramping from 0) and at the interpolator's xpi.on. The same deck with a 1 ps cap ran to 6 ns (165 CPU-s,
  /tmp/dabrel/lane/repff). At ff the start-up edges are sharper than the 2 ps cap's Newton steps can follow. A lane
  transient that stops with "Timestep too small" is made again once with the study's reference cap, 1 ps, and the run
  prints `lane_retry = 1` and `tmax_ps`. The whole ff run with it had not been made then.

### First light

- **The whole lane has no operating point that ngspice finds.** `benches/lane.py` first started the transient from
  the operating point, and dynamic gmin, true gmin and source stepping and the transient op all failed at tt (every
  node NaN). Bisection (front end, interpolator, dividers, slicers, trim DACs and deserialisers added group by group,
  each op on its own) showed each group's op converging, and the failure coming with the deserialisers together with
  the slicers and the threshold DAC. `.nodeset` and `.ic` on the deserialisers' latch nodes, the slicer outputs, the
  clocks and the divider states did not cure it. Dozens of static latches with clocked keepers and the divider's
  toggle loop are held by clocks that are not at rails at the operating point (the interpolator's output stage is
  AC-coupled, so at rest it sits at its trip point). The lane transient starts from rest (`uic`). The supply rises in
  100 ps, the divider chain starts from its own zero state (or from `.ic`, in the R3 test), and the transmitter's EMFs
  sit at the pads' own common mode (an `.op` of rx_term) so that the board's 100 nF coupling capacitors start
  uncharged. The idle period and the 112-bit preamble cover the start-up (the channel's delay alone is 3.4 ns). The
  .ac run that chooses the boost keeps only the front end and its four slicers, and the interpolator delay run keeps
  only the interpolator and its loads, so both still start from an operating point.
- **The behavioural lane was too stiff to run.** The first closing of the lane on behavioural views (ideal
  track-and-holds as `sw` switches, tanh decisions with gains of 1e4) took 2 CPU-minutes a nanosecond and then stopped
  at 7 ns with "timestep too small" (node `xlane.xbuf.bop#branch`), at tt. Ideal switches and near-discontinuous
  sources force ngspice's step to femtoseconds at every clock edge. No fix beyond method gear (which carried it from
  5 ns to 7 ns). The behavioural views stay as port-equal stand-ins for the model's checks, and first light went to
  the transistor leaves, which run at about 1.4 CPU-s a UI.
- **The interpolator-delay run stops the lane bench at ss.** In the CI run of commit 7d8922e the lane bench at ss (and
  ss with doubled wires) stopped before its lane run with "measure tck0 out of interval". The run measures the 19th ck
  edge after the operating point, and at ss the interpolator's AC-coupled output had not made 19 edges in the
  21 periods simulated, a measure tied to an edge count from the operating point. The fix noted then, not yet made
  at the time, was to measure the first ck edge after a fixed settling time. The ss rows were pending with this
  reason.

## Model, block runs and training code (model/, sw/, bench model), 2026-12-20

Runs are hand runs in /tmp/dabrel/model at tt of the functions in model/blockruns.py unless they say otherwise.

- **R6's margin was read on another boost code's eye, and training under R6's jitter can time out.** With the loop
  delay in the model, the model stage at tt printed r6_margin_ui_min = 0.0151 (lane bench by hand on the tree of
  17:59 UTC). R6's run trained under 0.3 UIpp of 4 MHz jitter and its boost search ended at code 9, while its margin
  was read on the eye of the handoff run's code 4 (0.0575 UI on code 9's own eye). At ss the lane bench then stopped
  in its model stage ("the bring-up with sinusoidal jitter did not lock", 19:04 UTC). Trained under the jitter, step 2
  timed out on seeds 1, 4 and 5 of 1 to 5 (model/params/ss.json), since the loop's integral follows the jitter's
  frequency deviation (about +-240 ppm peak at 0.3 UIpp, 4 MHz) and its span passes step 2's limit
  (STEP2_LIM[15:8] x 4 = 128 LSB). R6's run now trains without the jitter, takes it up for half an SJ period and is
  measured over two (as jtol is), on its own boost code's eye. That gives code pp 14.4 and margin 0.322 UI at ss, and
  12.8 and 0.355 UI at tt (model/params/ss.json and the tt block runs of 18:19 UTC). The count of bring-ups that lock
  under the jitter is printed (`r6_trained_under_sj`). Not mended: training under that jitter (step 2's integral
  span).
- **The model stage stopped on a channel of twice the delay (F6).** `benches/lane.py --corner tt --channel
  tests/cases/channel_long.sp` (16:28 UTC) stopped in `front_end_check` with "the symbol's window runs into the PRBS
  part". The check's PRBS part started at a fixed 5 ns, while on a 6.7 ns channel the lone symbol peaks at the slicers
  after about 6.8 ns. The PRBS part now starts 10 UI after the lone symbol's peak (at 5 ns or later). The same run
  then went through with 0 errors in 1016 bits (the review table, F6).
- **The model's loop ran two words faster than the transistors'.** At ss the transistor lane's sampling phase
  wandered 0.275 UI pp over the checked bits (CI run of commit 4c63f9b) where the model's held 0.16 UI. The first part
  of the cause is the logic reference, which changed the code for the word right after the one it had consumed. In
  the lane word k's bits reach the logic's word register 2.7 ns after the word's first bit (bench latency), and
  cdr_filter and pi_decode register the code a word edge later, so the code reaches the clocks about 75 UI after word
  k's first bit. `LaneModel(loop_delay_ui=...)` applies each code that many UI into the next word (44,
  model/bench.py's LOOP_DELAY_UI). On model/params/ss.json (bring-up at +200 ppm, phase 0) the margin went 0.3254 ->
  0.3110 UI, the phase pp 0.160 -> 0.188 UI and the detrended code pp 5.0 -> 6.1, and at tt the margin 0.3707 ->
  0.3596 UI. The second part is in the interpolator (the note "A code change moved the next ck edge the wrong way").
- **The front end compresses a full-swing symbol, so the .ac pulse alone overstates the eye.** F7's check (a lone
  symbol through channel and front end by transient, code 8) first gave a 231 mV peak against 281.5 mV from the .ac
  pulse, a 50 mV miss. At a tenth of the swing the two agree within 0.5 mV over all cursors (281.0 against 281.5 mV
  main, -43.8 both for h1). The .ac pulse and its new DC bin (F7's fix, a 15.6 MHz grid and the DC bin from a 1 MHz
  point, past the board's 16 kHz coupling corner) are therefore right, and the difference is the front end's
  large-signal compression. Superposition assumes a linear front end, while with 0.8 Vppd into the channel the CTLE
  chain and buffer compress the peaks by some 18 %. The check runs at a tenth of the swing (F7's row in the review),
  and the same transient sends a full-swing PRBS7 burst whose samples fit a compression v = V_c tanh(v_lin / V_c)
  that the model applies at the slicer input (printed: model_compress_v and the rms error with and without it).
- **The interpolator delay walk cost 6 CPU-minutes.** One transient walking 64 codes (held 2 periods, 4 at the
  polarity flips, 0.5 ps step) with four slicers on ck/ckb was stopped after more than 6 CPU-minutes at tt, and eight
  codes took 108 CPU-s (3.6 CPU-s a period). The slicer loads sat with balanced inputs (metastable every cycle, though
  this did not change the delays), and the step was 0.5 ps. We use a 1 ps step (the delays moved by at most 0.06 ps
  against 0.5 ps, eight codes) and hold each code 1.5 periods (3 at the flips), with the edges measured in the window
  from 55 ps after the change to the next change. That window is longer than a period, so it holds a ck and a ckb edge
  of that code alone, wherever the delay puts them (at most 0.18 ps from the 2-period hold, eight codes). The slicers
  decide a 50 mV input, with their operating point taken balanced, since an unbalanced StrongARM on a clock at its
  trip point has no operating point that ngspice finds ("timestep too small" in the transient op).
- **The faster interpolator walk read false steps at ss.** With each code held 1.5 periods and measured from 55 ps
  after the change, the ss model stage printed steps from -4.2 to +8.3 ps, alternating code by code over quadrants 0
  and 2 (walk of 20 Dec 12:13, new pi.sp), where tt and ff read 0.7 to 3.9 ps. The measurement was at fault, not the
  interpolator. At ss a code change settles over well above 55 ps (codes 0 to 8 held 3 periods gave 2.0 to 2.9 ps
  steps, monotonic, and held 1.5 gave 87.6, 91.1, 91.9, 88.4, 96.7 ps), and with a 1.5-period hold every other code's
  last edge fell early in its window. The walk now holds 2 periods (3 at the polarity flips) and measures from 120 ps
  after the change (the window is still longer than a period, so it holds one ck and one ckb edge). Codes 0 to 8 at
  ss are then within 0.75 ps of the 3-period hold and monotonic, for 27 % more periods (142 for the 64 codes).
- **The first slicer-threshold search read a wrong trim curve.** A bisection on a DC input, one decision on the first
  clock edge after the operating point, gave a non-monotonic curve (code 8 +17.1 mV, code 16 +10.1 mV) and 6.6 mV at
  code 0. The first decision after the operating point is not settled, since the trim DAC's inner nodes and the
  slicer's precharge start from the .op. Deciding on the third clock edge gives -0.8 mV at code 0, +39.8 / -39.8 mV at
  +-32, +88 / -93 mV at +-64 and +246 / -280 mV at +-127.
- **ngspice's notes split a figure line.** The threshold DAC's .op per code echoed `dlev_code_N vp vn vm`, and one of
  64 lines came out as `dlev_code_Note: Starting dynamic gmin stepping` (stderr, unbuffered, merged into the piped
  stdout in the middle of the line), so the parse stopped. Every block-run deck now appends its figures to its own
  file (`echo ... >> name.fig`), and the parse reads that file.
- **The block runs cost 6.5 to 7 CPU-minutes a corner, against about 3 asked.** Measured at tt on the loaded machine
  (eight workers on eight cores, 20 Dec): .ac over 16 codes 22 CPU-s, the front-end transient 38, the interpolator
  walk 208, the slicer thresholds 98 to 117 (11 bisection steps of 11 slicer copies, each with its trim DAC), the
  slicer's aperture and regeneration 22, and the DAC ladder 5. Every interpolator period costs about 1.5 CPU-s here
  (235 devices plus four slicers at a 1 ps step), and the walk needs 112 periods for 64 codes. A 2 ps step saved only
  23 % and moved every delay by +0.2 ps, so we did not take it. Not fixed: the model bench stays over its CPU share
  (listed in the report's pending rows). Capacitor loads for the slicer clocks (a quarter of the devices) and fewer
  trim codes are the cheaper ways left open.
- **The slicer leaves changed under the block runs (slicer, trim_dac, thresh_dac).** The error slicers now refer the
  threshold pair 2:1 (nth = 8), the trim DAC drives a trim pair around vmid (new port vmid), and the threshold DAC
  takes vbn (its vmid is a replica of the buffer's common mode). A single dlev ratio fitted through zero no longer
  holds, since the 2:1 referral compresses at the top codes (150.6, 284.2, 396.7, 490.4 mV at codes 16, 32, 48, 63,
  tt, against a ladder that is linear), and at +-0.35 V the bisection could not bracket code 48. dlev is now measured
  through an error slicer (nth = 8) at codes 16, 32, 48 and 63 over +-0.6 V and the referral is interpolated per code.
  The trim curve is taken at 0, +-32, +-64, +-127 (tt: -0.6, +-55.7, +102.5 / -100.2, +-174 mV).
- **The pad-to-slicer delay came out negative.** Taken first as the lone symbol's peak at the slicers less its peak at
  the pads it read -8 ps, and as the same for the rising edges at half the peak -2.9 ps (tt, code 8). The CTLE's zero
  leads the phase below a few GHz (group delay -22 ps at 1 GHz, -14 ps at 2 GHz, +5 ps at 4 GHz, +21 ps at 8 GHz, from
  the same run's spectra), so an equalised pulse's peak and edges move earlier than the front end's delay. The printed
  figure is now the front end's group delay at 8 GHz from the lone symbol's spectra at the pads and at the slicer
  inputs. The model never needed it for its timing, since its symbol response runs from the transmitter's EMF to the
  slicer inputs and so holds the channel, pad and front-end delays (R4).
- **The planted isolation fault stopped the block runs instead of failing the lock row.** With
  tests/faults/rx_term_gate_phase.patch applied (series gates on the wrong phase of cal) the .ac symbol response
  stopped at a check that H(1 MHz) stays within 5 degrees ("turned by -90.0 deg", tt), since the faulty front end
  couples only through the open gates' capacitance. A sanity check written for the healthy front end made a designer's
  fault look like a bench failure. The DC bin is now Re H(1 MHz) (for the healthy lane the channel's delay turns it by
  about 1.2 degrees, 0.03 % from |H|), and the largest phase over the codes is printed (model_dc_phase_deg). Rerun
  (model stage at tt on a patched copy, 20 Dec): every one of the 32 bring-ups fails, in step 1 with cause 2 (input
  not quiet, as with cal high the gates now pass the neighbour's data) or in step 2 with cause 4 (too few valid error
  samples, the input being dead outside cal), lock_runs = 0, and the bench stops because lock_us cannot be computed.

### Training code that recovers, 2026-12-21

The C code now reads, modifies and writes CTRL, checks every write, takes each step's budget from TO_STEPn, aborts a
step it gives up on or finds left running, and tells a reset from a hang (review T1). Its cases are
tests/test_training_model.py on the model and tests/rtl/test_training.py on rx_logic. The lock runs below are bench
model's 32 bring-ups a corner (16 start phases, both signs of 200 ppm, seeded offsets) on the committed model
parameters, by hand on branch ccode.

| Corner | Reads and writes, commit cff073f | Reads and writes, commit 6ac6399 | Worst lock_us, cff073f | Worst lock_us, 6ac6399 |
|---|---|---|---|---|
| tt | 37, 5 | 47, 5 | 2.792 | 3.032 |
| ss | 33 to 44, 5 | 47 to 49, 5 | 3.296 | 3.176 |
| ff | 36, 5 | 45 to 46, 5 | 2.720 | 2.960 |

Six of the ten added reads come before the lock (STATUS and CTRL at the start, TO_STEPn before each step), 0.24 µs at
20 word cycles each, and four after it. CTRL is written at the start only when run is clear. At ss the worst run is
shorter than before because the added reads move every poll, and its median is 3.032 µs as at tt. Bench model
itself (signoff sim, 2026-12-21 13:18 to 13:33 UTC, trees of commits 6ac6399 and 4bbe619, which share the model and
the C code) printed lock_us 2.888 / 2.888 / 2.960 µs with 32 of 32 runs locked at tt / ss / ff, against 2.792 µs worst
(ff) in the clean-clone CI run of commit b82f1ea.

- **A budget in waited words runs long in model time.** The C code counts against a step's budget only the word
  cycles it waited, and each poll's handshake adds up to 20 more. On rx_logic a give-up in step 1 at the defaults
  came 3,015 words after CMD 1 for a budget of 1,536 waited words and 97 polls (case run_cleared_step1, tt, commit
  1988447). We keep the count, since charging 40 ns an access would give up before the step's own time-out when
  hclk is faster than 100 MHz. The allowance past the time-out and its quarter is now 16 polls instead of 64.
- **The first "input not quiet" case passed step 1.** We sent the transmitter's data through an isolation that does
  not isolate (the cal response replaced by code 8's symbol response at 1, 2 and 4 times, seeds 1 to 8, tt, by hand
  on commit 1988447). Only 1 of the 24 runs ended step 1 with cause 2. Inside the trims' 0.285 V reach the search
  settles on the data's median instead of the offset, and beyond it the majority of a decision's samples is a coin
  toss. With such trims 10 of the 24 runs then failed in step 3 or 4 and 13 locked. Cause 2 therefore catches only a disturbance
  beyond the trims' reach, and keeping a neighbour's data out stays the isolation's job (R1). The case now puts
  0.40 V on every slicer while cal is high.
- **Giving 12 dB back does not make a cable that reaches code 0.** With lanes.less_loss at 12 dB (the 15.3 dB
  channel brought to about 3 dB by a first-order shelf) the search stopped at code 1, where h1 changed sign. At 8 and
  10 dB it reached code 0 (tt, by hand on commit 1988447). The shelf is not a cable, so the cases use 10 dB until the
  reach work's 3 dB cable parameters are in the tree. On those (its commit 820eb59, copied in for one run) the
  training reached code 0 with boost_end at tt and ff on the model and at tt on rx_logic.
- **A second training's lock time was read from the first training's lock.** The model's host took the first
  STATUS read with locked as the lock, and the new code's first read of a second training still sees the last
  training's locked bit. The lock is now the first such read after the last CMD 4 (model/train.py,
  tests/rtl/ccode.py).
- **Two test files of one name stopped pytest.** The model's cases were first tests/test_training.py beside the
  cocotb file tests/rtl/test_training.py, and pytest, which imports tests/rtl's modules while collecting, refused the
  second module of that name (a clean clone of main at 15:00 UTC). The model's file is now
  tests/test_training_model.py.

## Logic and flow (rtl/, tests/rtl/, flow/, benches rtl and flow)

### Bring-up repairs (logic), 2026-12-21

The repairs of findings T1, T2 and T3 (the logic's part) and the smaller points, against the register map's
contract for the issue "Bring-up on every cable". Cases are cocotb on rx_logic in Icarus (tests/rtl/test_logic.py),
each compared word by word with the reference. The short cable's cases ran on model/params/ff_cable03.json from the
cable set of the same issue.

| what failed | cause | fix | run |
|---|---|---|---|
| the checker case counted 2 for one planted bit error in PRBS7 with the new checker | the case's PRBS7 pattern repeats every 127 words, so the flipped bit came round again within the 200 words the case waited | the case plants each error once, at an absolute bit position | `checker_prbs7_prbs31`, commit 66f1d19: 1, then 2 after a second error at bit 30 of a word, in PRBS7 and PRBS31 |
| an all-zero word planted in the checker case added 12, not 32 | the cocotb wrapper's 32-bit words sit two bytes off the logic's words, so one zero lane word became two half-zero logic words | the case sends two zero words, so that one logic word is all zero | the same case: +65 (PRBS7) and +101 (PRBS31) |
| Yosys reported conflicting drivers on offset_cal's loop variable; Icarus had run it without a word | the new combinational block (the search step before the best-code select) and the clocked block shared one `integer` | each block has its own loop variable | Yosys 0.69 `read_slang` and `synth`, commit 4f350cc: no warning |
| `hclk_async`'s random writes would now be refused | a random TO_STEP1 or TO_STEP2 below a random window is a setting that can never succeed (ACC_ERR 3) | the case draws the time-outs from the range that holds every window, and restores windows before time-outs | `hclk_async`, 200 write / read-backs, 0 wrong |
| `unopenable_channel` expected cause 5 | review T3: an end of the boost range is now STATUS.boost_end on a done step 3, and step 4 decides | the case expects step 4's time-out (cause 7) with boost_end set and BOOST 15, CAUSES 0x7000 | bench rtl |

- **The integral's bound.** The integral settles at -384 to -390 LSB at +200 ppm and +384 to +390 at -200 ppm (the
  review's -348 to -356 was over a shorter run), and swings to at most 436 LSB under 0.3 UIpp at 4 MHz applied after
  lock, 536 under 1.375 UIpp. CDR_INT_LIM stays 768, which keeps 1.76 times the measured need at 0.3 UIpp. With the
  bound in place (commit 4f350cc) the same runs give the same integral to the LSB ("Dabrel register map and training
  interface", section "Loop integral").
- **The saturation costs the word-to-code path nothing.** The rail check compares the integral register with the
  bound less the step, beside the adder, and selects the rail or the sum; since 768 is below one code, the phase
  path only sees the rail where its step is clamped anyway.
- **PRBS_ERR counted 2 or 3 a bit error.** The self-synchronising checker re-seeded its prediction from every
  received word, so an error came back in the next word's prediction. It now follows its own sequence while a word
  has at most 8 errors and re-seeds above that. The planted fault `checker_flat_words` still applies and is caught
  (`silent_input` and `checker_prbs7_prbs31` fail with it).
- **Step 1's time-out cannot be reached any more.** Step 1 always runs nine decisions, and a TO_STEP1 shorter than
  them is now refused, so the trims' best-code rule is shown by aborts (`abort_each_step`), not by a time-out.
- **Step 2 at ff on the 3 dB cable** (code 8, some 15 dB over-equalised) ends done after 768 words with dlev 107,
  the integral at -368, e = 1 on 75.21 % of the ones and the vote up in 31.6 %, down in 43.5 % and zero in 24.9 % of
  its words (`step2_ff_short_cable`, commit 9ee34a9). Step 3 then walks to code 0, stops there with boost_end, and
  training ends locked 3.41 us after reset release, at the STATUS read that saw step 4 end (`boost_end_short_cable`).
- **Synthesis.** Yosys 0.69 (`read_slang -U SYNTHESIS`, `synth -flatten`) on commit 29c5fb8 gives 8,694 generic
  cells against 8,010 at commit cff073f (+684, 8.5 %) and 846 flops against 844 (boost_end, lost). Mapped by ABC to
  the kit's slow RVT Liberty (no sizing), 8,059 cells against 7,782 (+277, 3.6 %). Most of the increase is the
  refusals' compares in regs and the checker's re-seed select.
- **The refusals' compares stayed off the loop's input paths.** The write strobes into the logic (PI_CODE, CDR_INT,
  CMD and the codes) had come from the register file's error code, whose cone now holds the time-out pairs'
  multiply-and-compare. Each strobe now repeats its own register's checks, which gives the same result, so the port
  to loop paths (the SDC's 3.2 ns crossing) carry only a 16-bit compare as before. The flow has not been run on this
  RTL.

### Timing and flow, 2026-12-21

Runs are the flow by hand (`benches/flow.py --folder ...`, 6 threads) on the RTL of commit 9ca84f2, and the helpers'
Yosys and OpenSTA estimates on the kit's slow Liberty (RVT, no sizing or wires).

| run | what changed | setup slack, slow | hold slack, fast | violations | CPU-min |
|---|---|---|---|---|---|
| trial at the review | the RTL of commit 18bca82, unsized | -1,700 ps (a 3.67 ns path) | - | - | - |
| flow, RTL of 18bca82 | stock adder map | -1,371 ps after the clock tree (stopped in repair) | - | - | - |
| flow, new RTL | adder map, no reset removal exception | -388 ps after the tree (train_seq) | - | - | stopped |
| flow, new RTL | no adder map, 40 % utilisation, 5 ps setup margin | -17.86 ps | 11.47 ps | 0 | 91 |
| flow, new RTL (kept) | 25 % utilisation, 40 ps setup margin | +17.57 ps | +2.81 ps | 0 | 83 |

- **The word-to-code path did not fit the word cycle.** The word register, 32-pair popcounts, the vote, three 16 to
  18-bit adders and the decoder took 3.67 ns against 2 ns (trial synthesis at the review). A 2 GHz sum per byte does
  not fit either, since one byte's sum alone took 580 to 620 ps against 500. Keeping R6's word count, the first
  half-word's vote is summed in the two clk2g cycles after byte 1's capture and held, and the second half joins it and
  the bias in one carry-save tree in the word cycle. cdr_filter computes the up, down and hold states in parallel and
  selects last, and pi_decode decodes the three candidates. The unsized estimate went from -1615 to +167 ps for
  pi_decode and from -1487 to +177 ps for cdr_filter. The behaviour is the same cycle for cycle. Side-by-side Icarus
  runs against commit 18bca82 (900,000 clk2g cycles of rx_logic, 1,800,000 of cdr_cosim, random data, resets and
  register accesses) gave 0 mismatches, Yosys equiv_induct proves cdr_filter and pi_decode equivalent, and bench rtl
  gives failures = 0 of 14 (Dabrel block interfaces, "Logic timing").
- **The kit's adder map made every adder a ripple.** With the platform's ADDER_MAP_FILE the unsized estimate still
  missed in boost_search (-434 ps), train_seq (-519) and dlev_adapt (-269), and the flow's repair after the clock tree
  stalled at -388 ps. flow/config.mk leaves adders to Yosys and ABC (all three +231 to +395 ps unsized).
- **Hold repair ground on the reset net.** After the tree, hold repair worked through hundreds of iterations on
  removal checks from rst_n (-356 ps), because the port's release was timed against clk2g at the port while the flops
  see the tree's latency. The release comes from the product's reset synchroniser, whose place in the clock tree sets
  its removal margin, so the SDC now times recovery only and says so.
- **The register port's crossing was timed as one word cycle including the host's delay.** reg_addr to pi_th missed
  its 2 ns crossing budget because the port's 1.2 ns input delay counted in it. The host holds the request's fields
  from its toggle to the acknowledge, so the SDC gives them the host's delay plus a word cycle (3.2 ns).
- **Setup failed after routing by 17.86 ps** (extracted parasitics against the global route's estimate). A 40 ps setup
  margin for the repairs and 25 % utilisation let the routed design meet both corners (table).
- **Detailed routing dominates the flow's cost.** It took 54 of 83 CPU-minutes, with 2,095 violations after the first
  pass and 0 after the fourth. Lower utilisation cut the first pass's violations from 2,493 only. The constraint check
  after the floorplan (flow/floorplan_checks.tcl) stops a flow whose constraints leave endpoints untimed, so the
  layout's planted fault costs 98 CPU-s, not a second routing.

### The co-simulation top and ngspice's d_cosim, 2026-12-20

The logic's entries come from a small d_cosim deck (`rtl/cdr_cosim.sv` through Icarus `ivlng`, a clock, a reset and
a toggling data byte from `adc_bridge`s, a scratch run folder). The lane bench's come from its port-mapping deck
(tt, /tmp/dabrel/lane) and an Icarus testbench of benches/lane_cosim.sv with the RTL.

| what failed | cause | fix | run |
|---|---|---|---|
| cdr_cosim came out of reset at the right code (32), then gave unknown outputs on every pin. A monitor inside the Icarus model showed `cin[39:32]` arriving as `00xxzz0z` while bits 31:0 were right, so init_int[15:8] was unknown and the integral and code went unknown at the first word | ngspice 45's Icarus bridge passes only the low 32 bits of a port | cdr_cosim keeps the contract's 40-bit `cin` and takes the initial integral from a parameter under Icarus (`iverilog -Pcdr_cosim.INIT_INT_BY_PARAM=1 -Pcdr_cosim.INIT_INT=<value>`). The same deck then ran clean (code 28 at 39 ns from 32, controls decoding that code). Verilator (`ngspice vlnggen`) passed all 40 bits in the same deck | logic's d_cosim deck |
| the same limit in the lane bench. Each of the 40 nodes of cin[39:0] stepped in turn: nodes 1 to 8 of the instance's list reached cin[7:0] and nodes 9 to 32 cin[31:8], both in reverse order, and cin[39:32] stayed x/z whatever the nodes did. With ports of at most 32 bits every node reached its bit, each port MSB first in the list, in the ports' order | the bridge packs a port in 32-bit words and mishandles the word above the first | the bench compiles the logic's top inside its own wrapper (benches/lane_cosim.sv) whose ports are at most 16 bits wide, with the constant inputs (initial code and integral, the time at which the loop's reset falls) as parameters set at compile time. The contract's ports of the logic's top are unchanged | lane bench's port-mapping deck, tt |
| the first deck gave nonsense codes | d_cosim lists each vector MSB first, so the first node of the input list is `cin[39]` and the first output node `cout[23]` | list the nodes from the top bit down | logic's d_cosim deck |
| under Verilator the controls stayed at 0 during reset | an asynchronous reset already asserted at time 0 has no edge, and Verilator does not run the reset branch until one comes | in a Verilator deck, start rst low and raise it after the first time step | logic's d_cosim deck |
| the wrapper held rst high from time 0, the loop's flops never saw a reset edge and pi_code stayed x | the logic's asynchronous reset needs an edge | rst rises at 1 ps and falls at the release time | Icarus testbench of the wrapper and the RTL |
| every output of the Verilog appeared 1 ns after the Verilog set it | d_cosim, like the XSPICE gates and bridges, defaults to a 1 ns delay (known traps) | the bench gives d_cosim, every adc_bridge and dac_bridge 1 ps (the dac_bridge's 10 ps edges are the logic's drive into the interpolator's controls) | lane bench's port-mapping deck |

### RTL, 2026-12-20

- **The loop filter made two-code steps.** The first cocotb run of the CDR path (`tests/rtl/test_cdr_path.py`,
  stand-in lane at +200 ppm) locked with zero errors, but the code moved by two codes in some word cycles. The
  integral (0.2 code a word at 200 ppm) rides on the one-code proportional step, so the phase moved 1.2 codes and its
  integer part could move by two, while the capture's clock-uncertainty budget assumes one code (architecture,
  section 3). The phase step (proportional plus integral) is clamped to one code. The integral then settles a little
  beyond the frequency (-290 LSB against -205 in that run), since the clamped steps and the vote's ties shift the
  balance, and the loop tracks with zero errors.
- **The register handshake lost an access after reset.** The first cocotb bring-up (tests/rtl/test_logic.py on the
  bench's stand-in lane) never started step 1. The host's CMD 1 write came back acknowledged, STATUS stayed 0, and the
  reference (which took the write) and the RTL parted from word 3 on. The first cut re-aligned the handshake for three
  word edges after rst_n (so that a lane reset with reg_req high could not replay the last access) by copying the
  request into the acknowledge without serving it, and the host's first access fell inside those edges. The
  handshake's flops on both sides now reset with hrst_n (the host's reset, asserted with reg_req low), not with rst_n,
  so a lane reset neither loses nor replays an access. The same run then matched the reference at every word (1,526
  words, 0 mismatches).
- **Planted fault of the logic.** `tests/faults/checker_flat_words.patch` makes the PRBS checker check an all-zero
  word like any other (the second review's case 2 without its rule). Bench rtl on a patched copy (model lane) gave
  failures = 2 of 14, cases silent_input (the RTL's checker count parted from the reference at word 1,729, where the
  dead input's all-zero words began to count) and train_twice (at word 1,233). On the clean tree the same bench gave
  failures = 0 of 14.

### Cases on the model: what the bench's channels had to be (2026-12-20, tests/rtl on model/params/tt.json)

- **The unopenable channel could be opened.** Built as the project's channel with a further first-order low-pass
  (12 dB at 8 GHz), it ended step 3 at code 15 with cause 5, and then step 4 locked, so code 15 still opened it. With
  16.5 dB the same. With 17 dB the search stopped at code 7 and step 4 timed out. With a skin-effect loss the eye
  stayed open up to 24 dB, and at 30 dB the loop could not lock at code 8 in two of three seeds (step 2, cause 3, the
  integral running away, +1,256 LSB and rising over 1,300 words), once the lane's two word cycles of latency were in
  the loop. A loss that the CTLE cannot follow closes the eye only where the phase detector's own gain is gone too,
  so "no code opens it" and "the loop locks at code 8" hardly overlap for loss alone. The case's channel is now the
  project's channel with an echo one UI late, 1.5 times the main cursor. No CTLE code cancels a first post-cursor
  larger than the main cursor, and the loop still locks on it. Step 3 then ends with cause 5 at code 15 and step 4
  with cause 7, in every seed and loop latency tried (0, 2, 3 words, seeds 1 to 5). A channel beyond the loop's reach
  at code 8 ends in step 2 with cause 3. The training code could retry step 2 at code 15 before it gives up (not
  done).
- **model/train.py's bring-up had no loop latency.** It feeds the lane's word to the reference in the same word cycle,
  while in the RTL (and in the lane) a code takes two word cycles to come back as captured decisions. The closed-eye
  case above locked without that latency and not with it. No fix in the logic. The model's bring-up should carry the
  lane's latency (reported to the model's owner).
- **Code 8 over-equalises the project's channel.** At tt the boost search ends at code 4 on the project's channel,
  since the first window at code 8 reads h1 negative (in model/params/tt.json of 11:38 the symbol response at code 8
  has h1 = -80 mV one UI after its 311 mV peak, and code 4 +3 mV after 215 mV). At ss it ends at 3 and at ff at 5
  (bench rtl). Not a logic failure, and reported to the front end's owner.
- **Without the vote bias the low-loss channel's search stops by chance.** With the vote bias (CDR_CFG 0x48) the
  low-loss channel's search ends low (code 1 or 2 in the runs of 2026-12-20). Trained again with the bias at 0
  (CDR_CFG 0x08) it ended at code 9 with a failed bring-up in one run and at code 6 in the next (bench rtl, case
  low_loss_channel). Without the bias the search stops where the dither of h1's sign happens to stop it (the second
  review's case 1).

## Channel (channel/, bench channel), first light

- **Lumped rungs lost 6 dB too much at 20 GHz.** The ladder's rung resistances, solved on the continuous excess X(f)
  of the line and then spread over 24 sections (one rung a section, in turn), gave 15.65 dB at 8 GHz instead of 15.30
  and 6.4 dB too much at 20 GHz. The highest rungs put up to 0.6 Np a section into four sections each, and their
  low-frequency inductance stretched those sections to about 7 ps, so lumping, not the model, set the loss above
  10 GHz. `channel/fit.py` refines the resistances (and the T line's delay) on the netlisted ladder itself, lumping
  and coupling capacitors included, against the model's S21 in magnitude and phase. The netlist is now within 0.13 dB
  of the model from 50 MHz to 20 GHz.
- **A short ladder with only series skin and only shunt dielectric loss is mismatched.** Compressing the line's loss
  into 48 ps of ladder makes R comparable to wL and G to wC, with S11 about -17 dB and 0.2 to 1.6 dB of loss error
  that no fit can remove. Each skin rung (Rk || Lk) in series gets its dual G-C branch in shunt (Z0^2/Rk with
  Lk/Z0^2), so Z = Z0^2 Y holds and the image impedance stays 50 ohm at every frequency. The DC resistance stays
  series only, so the channel has no DC path to ground at the receiver's common mode.
- **ngspice 45's `meas ac ... find vdb(a, b)` fails** ("failed!", vector left empty). We use `let sdd21_db =
  db(v(rxp) - v(rxn))`, then `meas ac ... find sdd21_db at=8e9`. `-vdb(expr)` in `let` also fails ("bad v()
  syntax"), so we use `db()`.
- **An `.ac lin` sweep from 0 Hz made the 8 GHz measure fail.** The coupling capacitors give S21 = 0 at DC, and db()
  of it fails the whole `let` ("argument out of range for db"), leaving no vector to measure. The bench sweeps from
  100 MHz in 100 MHz steps (8 GHz is a grid point).

## Doubled wire loads (the layout step), 2026-12-20 evening

The report "Doubled wire loads: how the eye, the interpolator step and the latency move" has every figure at
wire_scale 1 and 2 and the per-group reruns (generated by `tools/wire_loads_report.py` from `make wire-loads`, runs on
commit 70bb665).

- **Sixteen nets of the threshold DAC carried no wire load.** The new test `tests/test_wire_loads.py` reads every leaf
  and level in blocks/ and lists each subcircuit net with no capacitor to a rail that carries
  `wire_cap*wire_scale*cap_scale`. It listed sp0..sp7 and sn0..sn7 of thresh_dac, the nodes that join each leg
  subcircuit to its R-2R ladder (each subcircuit loaded its own nets, and the level that joins them did not). The
  ladders and legs became subcircuits in the 8-bit rework and their joining nets were not given loads. We added
  sixteen wire-load capacitors in thresh_dac, and the list is now empty, with no exception. The lane's row figures at
  wire_scale 1 in the runs on commit 70bb665 equal those of the CI run of commit 3421a09 (0.15 fF on nodes behind
  1.6 MOhm legs that change only with the code). benches/thresh_dac_char.sp at tt after the change (through
  benches/crossed.py, 22:59 UTC) gives the header's figures again, 0.48 mV pp ripple of vthp - vthn, settling to one
  LSB in 165.6 ns, 26.8 uW (ss and ff not rerun).
- **No stretch row at doubled wire loads misses, so we made no design iteration.** At ss with doubled wire loads the
  lane's eye is 334.2 mVppd x 0.884 UI (limit 60 mVppd, 0.40 UI), the interpolator's largest step 3.049 ps (limit 4)
  and the latency 2.740 ns (limit 10), with 0 errors in 1016 bits at tt, ss and ff (signoff sim, commit 70bb665).
- **What moves, and from which nets.** benches/wire_blame.py at ss runs a block bench with one group's wire loads
  doubled at a time. The groups' movements add to within 0.03 ps of the whole for the interpolator, and within 0.7 ps
  for the chain run.
  - The interpolator's delay at code 0 grows 6.43 ps at ss (3.67 tt, 2.25 ff) and its largest step 0.239 ps. The
    output buffers' nine nets (xp/xn after the AC coupling, y1..y3 between the inverters up to ck) give 5.45 ps and
    0.162 ps of it. Their gates are small (4 to 8 fins a side), so 0.15 fF more is a large fraction of each node. The
    CDR absorbs the delay (the latency is referred to the sampling instant and moves 0.8 ps with the interpolator's
    wires doubled), and the step is within its limit. Not changed.
  - The divider chain matters most for the deserialiser and the latency. ck to the first stage's ck4 edge grows
    7.6 ps at ss (7.1 of it from div2's own nets) and the latency 16.8 ps (14.8 from div2). Each div2 is minimum-size
    C2MOS loaded mostly by its wires. First light already saw ckb to ck4b grow by about 21 ps at tt in the chain's
    first cut, with its delay inverters, and the chain has none now.
  - The first stage's setup margin falls 7.6 ps at ss (35.8 to 28.2 ps, the most of any judged figure in relative
    terms, -21 %). deser_1to2's own nets take 7.0 ps (its latches are slower), the slicers' nets 5.5 ps (their outputs
    settle later) and the nets between blocks 2.0 ps, while div2's later ck4 gives 7.0 ps back. The hold margin does
    not move (56.9 ps). The 28.2 ps are left beyond the latch's own setup time (the margin is net of it), and every
    byte was right at every corner and scale.
  - The eye and energy barely move (eye +0.2 to +0.4 %, energy +0.7 % at tt, 0.2629 pJ/bit). The model's
    sampling-margin agreement is 8.68 / 4.61 / 6.38 % at x2 against 13.63 / 22.38 / 14.90 % at x1. The closed loop's
    trajectory differs from run to run (the doubled wire loads report), and this is not a finding about the wires.

## Crossed corners, 2026-12-20

Nothing of rx_term, ctle_stage, gain_buf, pi or bias missed at the four crossings (ss cold, ff hot at the low
supply, R and C +15 % with ff devices at 0.735 V and 0 C, R and C -15 % with ss devices at 0.665 V and 100 C).
Crossed corners has the table. The interpolator's worst step of all seven conditions is at the locked ss corner
(3.18 ps), not at a crossing (2.89 ps at rc_hi_ff).

## agree_margin: the attempts

The row agree_margin (model against transistors on the sampling margin, at most 20 %) has been missed at ss in every
CI run since the closed-loop lane. The runs are deterministic, so the miss is systematic (design review of the trained
lane, T4 and T8).

| attempt | change | ss (tt, ff) | run |
|---|---|---|---|
| before | - | 41.92 % | CI run of commit 4c63f9b |
| 1 | the model applies each code 44 UI into the next word, the lane's loop delay | 15.46 % by hand, 22.38 % in CI (13.63, 14.90) | bench lane by hand on the tree of 19:05 UTC, 2026-12-20, and the CI run of commit 429bbdb |
| 2 | the interpolator's cells steer an always-on tail, so the first edge after a code change no longer jumps 4.9 ps | 22.38 % (13.63, 14.90) | CI runs of commits 429bbdb, 633c5ff and 18bca82 |
| 3 | the slicer's aperture measured on the interpolator's own edges with the lane's loads, at about 0.17 ps, per clock phase, in the model and the lane bench | 6.83 % (20.69, 11.53) | bench lane by hand at tt, ss and ff on commit 89ed6f5 with `doc/attempts/agree_margin_aperture.patch`, 2026-12-21 |

Attempt 1 is the note "The model's loop ran two words faster than the transistors'" (Model, block runs and training
code), attempt 2 the note "A code change moved the next ck edge the wrong way" (Interpolator).

- **Attempt 3: the aperture came from an ideal ramp on a 2 ps grid.** The model and the lane bench took the slicer's
  effective sampling instant from a block run on an ideal 15 ps clock ramp (3.00 / 3.00 / 1.00 ps at tt / ss / ff),
  and 1 ps of it moves the ss figure from 14.8 to 30.8 % (design review T4). The ramp run also read each step at its
  start, 0.5 ps early. The change clocks D0 on ck and D1 on ckb from the interpolator's own edges with the lane's
  loads and brackets the instant from the pin's vdd/2 crossing, giving 2.646 / 2.591 ps at tt, 4.062 / 4.068 at ss and
  1.867 / 1.790 at ff (ck / ckb), with a resolution of 0.15 to 0.18 ps, repeat runs within 0.16 ps and 145 CPU-s a
  corner. The lane's ss margin rose from 0.2452 to 0.3021 UI and the row moved to 20.69 / 6.83 / 11.53 %, met at ss
  and ff and missed at tt, where it had been met. The lock rows were unchanged (3.296 us worst, 32 of 32), and jtol at
  ss went 1.500 -> 1.469 UIpp.
- **What is left.** The figure compares two minima over dithering loops. Retraining the model with the aperture
  0.25 ps off moves its margin by up to 0.027 UI, and at ss the lane's start one code away moved its margin by
  0.040 UI at the same aperture, so each side moves 7 to 12 % below the aperture's resolution. The change is kept as a
  patch, not in the design. It did not pass through CI in this session, it costs about 3 CPU-minutes a model stage,
  and it moves tt from met to missed. The issue "The lock point" carries the rest (the phase detector's curves, the
  model's margin over seeds).

- **After the circuit repairs, 2026-12-21.** The row is met at every corner in the clean-clone CI run of commit
  3740516: 3.12 / 15.44 / 13.03 % at tt / ss / ff. The repairs (the CTLE's new codes, the interpolator's headroom, the
  keepers) were made for findings T3, T5 and T6, not for this row, and the aperture patch is not applied. Both
  margins fell: at ss the lane keeps 0.187 UI (0.245 before) and samples 0.175 UI early of the eye's centre, with the
  model trained at boost 10 (4 before). So the row is met while the lock point still sits off centre, which the
  issue "The lock point" (T4, C1 to C3) carries.

## Channel range (channel/, bench reach), 2026-12-21

We built the cable set that the plan's section 10 asks for and the bench `reach` that brings the lane up on its
shortest and longest members. The set is the project's own cable model (channel/fit.py) with one board trace of
25.0 mm a board for every member and the cable's length solved for 3, 7, 11, 15 and 18 dB at 8 GHz, plus the 7 dB
member with a 40 ps, 40 ohm connector at each end of its cable (`cable_refl.sp`). Today's traces (162.4 mm a board)
lose about 14 dB alone, so they could not serve the short members. The table and the connector's choice are in the
channel's README.

| netlist | cable | loss at 8 GHz | delay | pulse main / h1 with the TX tap, into 50 ohm |
|---|---|---|---|---|
| cable03 | 223.0 mm | 2.999 dB | 1.263 ns | 284.0 / −36.1 mV |
| cable07 | 1322.2 mm | 6.999 dB | 5.898 ns | 214.6 / −2.0 mV |
| cable11 | 2422.1 mm | 10.998 dB | 10.536 ns | 159.0 / 19.7 mV |
| cable15 | 3521.8 mm | 14.997 dB | 15.172 ns | 117.0 / 30.6 mV |
| cable18 | 4346.6 mm | 17.996 dB | 18.650 ns | 93.1 / 33.9 mV |
| cable_refl | 1322.2 mm | 7.483 dB | 5.978 ns | 208.4 / 2.9 mV |

Losses are ngspice's `.ac` and the cursors its transient (`tests/test_channel.py`, 2026-12-21, commit 29fdad3).

- **fit.py no longer writes channel.sp to the last digit.** Rebuilding it gives 0.3775076 ohm for rung 0 where the
  committed file has 0.3775078 (8 lines, the 30 MHz rung, which the fit barely constrains); the same happens with
  the script as it was before this work, on the pinned numpy 2.4.6 and scipy 1.17.1. We kept the committed
  `channel.sp`, since the specification's rows were measured on it, and the set is written by `fit.py --set`,
  which never touches it.
- **The short cable's pulse meets its FFT with less room.** On cable03 the transient and the FFT of S21 differ by
  0.389 % of the peak at the 1 ps step (limit 0.5 %), against 0.033 % on channel.sp: more of the edge passes the
  short cable and the step's own error shows (0.215 % at 0.5 ps). The test keeps the lane's 1 ps step. The set's
  part of `tests/test_channel.py` costs about 32 CPU-s.
- **The front end's transient through the long cable costs 323 to 433 CPU-s.** `front_end_check` runs 41 ns at
  1 ps through cable18, most of it the cable's 18.65 ns delay (323 CPU-s at ss and 433 at ff in model/params.py,
  against 56 to 64 on cable03). Bench reach therefore reruns only the .ac pulses for the long cable
  (`blockruns.run_channel(..., front_end=False)`) and keeps the front end's own figures from the short cable, where
  the swing is largest. At ss the long cable's own transient gives compress_v 0.270 V against 0.275 V from the short
  one (model/params/ss_cable18.json and ss_cable03.json). The pad-to-slicer delay, which the model carries but does
  not use, reads 9.7 ps through cable18, 13.8 ps through cable03 and 25.2 ps in the committed ss.json, so that
  figure is not the front end's alone; we left it as it is.
- **Bench reach costs 299 to 334 CPU-s a corner, over the 200 to 240 asked.** The block runs on the first cable alone
  take 229 to 263 CPU-s (tt, ss, ff), the second cable's .ac 26 to 39 and the 66 bring-ups about 40. Only the block
  runs' own cost can bring it down (design review R7; the note "The block runs cost 6.5 to 7 CPU-minutes a corner").
- **Bench reach before and after the bring-up repairs.** Before them (branch reach alone) the 3 dB cable failed in
  step 3 with cause 5 in 27, 32 and 31 of 32 bring-ups at ss, tt and ff, as design review T3 found on a 7 dB cable.
  With the logic's and the C code's repairs merged (branches logic and ccode into reach, commit 78a96aa) every
  bring-up locks on both cables at every corner, and 31 of 32 on the 3 dB cable end step 3 at code 0 with
  boost_end set (the other at code 2 or 3, where h1's sign changed). The table gives the bench's figures; eye and
  margin are the model's at the state trained at +200 ppm from phase 0.

| corner | run | cable | lock runs | lock µs worst / median | boost (locked runs) | boost_end runs | eye mV x UI | margin UI | cpu_s |
|---|---|---|---|---|---|---|---|---|---|
| ss | 040ac69, 13:16 UTC | cable03 | 4 (27 cause 5, 1 cause 7) | 4.376 / 3.656 | 0 to 4 (failed runs included) | 0 | 313.31 x 0.915 | 0.0415 | 322.0 |
| ss | 040ac69, 13:16 UTC | cable18 | 32 | 2.216 / 2.216 | 9, 10 | 0 | 266.73 x 0.880 | 0.3334 | |
| tt | 2c76c73, 13:24 UTC | cable03 | 0 (32 cause 5) | none | none | 0 | no trained state | none | 298.9 |
| tt | 2c76c73, 13:24 UTC | cable18 | 32 | 2.648 / 2.216 | 10 | 0 | 257.45 x 0.885 | 0.2853 | |
| ff | 543e60e, 13:29 UTC | cable03 | 1 (31 cause 5) | 4.592 / 4.592 | 4 | 0 | no trained state | none | 334.0 |
| ff | 543e60e, 13:29 UTC | cable18 | 32 | 2.360 / 2.360 | 11, 12 | 0 | 238.57 x 0.8925 | 0.2653 | |
| ss | 78a96aa, 14:02 UTC | cable03 | 32 | 3.824 / 3.464 | 0 to 2 | 31 | 314.49 x 0.830 | 0.0593 | 323.6 |
| ss | 78a96aa, 14:02 UTC | cable18 | 32 | 2.456 / 2.456 | 9, 10 | 0 | 266.73 x 0.880 | 0.3377 | |
| tt | 78a96aa, 14:03 UTC | cable03 | 32 | 4.184 / 3.464 | 0 to 3 | 31 | 307.70 x 0.815 | 0.0570 | 326.2 |
| tt | 78a96aa, 14:03 UTC | cable18 | 32 | 2.888 / 2.456 | 10 | 0 | 257.45 x 0.885 | 0.2802 | |
| ff | 78a96aa, 14:09 UTC | cable03 | 32 | **5.336** / 3.824 | 0 to 2 | 31 | 275.00 x 0.8375 | 0.0877 | 342.9 |
| ff | 78a96aa, 14:09 UTC | cable18 | 32 | 2.600 / 2.600 | 12 | 0 | 238.57 x 0.8925 | 0.2567 | |

  Runs: `signoff sim signoff/dabrel.toml reach --corner C --out /tmp/reach/...` on the commits named, 2026-12-21.
- **reach_lock_us is missed at ff on the 3 dB cable (5.336 µs, attempt 1).** Two of 32 bring-ups pass 5 µs (-200 ppm,
  phases 8 and 15: 5.336 and 5.120 µs); the next is 4.184. In both, step 2 takes 1,588 word cycles where the
  others take 832, and step 3 then takes 508 (down to code 0) and 400 (to code 2) (design review C4). A trace of phase 8 shows
  why step 2 is slow: at code 8 the 3 dB cable is over-equalised (h1 −142 mV against a main cursor of 387 mV at ff),
  and the interpolator's code runs through all 64 codes again and again while the integral wanders between −84 and
  +244 LSB, until it settles (by hand on model/params/ff_cable03.json, merged tree). Not fixed here: step 2 at a
  flatter code on a short cable, or a shorter step 3, belongs to the training's owners. The row is pending.
- **On the 3 dB cable the loop holds the largest vertical opening, near the eye's left edge.** The trained state's
  margin is 0.057 to 0.088 UI against 0.26 to 0.34 UI on the 18 dB cable. At tt it samples from 0.80 to 1.00 UI
  (the largest vertical opening is at 0.91 UI) while the eye at zero threshold spans 0.73 to 1.55 UI: the
  over-equalised pulse (h1 −22.8 mV at code 0, 195 mV main cursor) makes the eye lopsided, and the code dithers over
  0.2 UI at +200 ppm (by hand on model/params/tt_cable03.json, merged tree). The issue "The lock point" (design
  review T4) carries it.
- **The 7 dB cable and the one with connectors lock everywhere.** By hand on the model (the reach bench's bring-ups
  and trained eye on model/params.py's parameters for cable07 and cable_refl at each corner, merged tree, 14:12
  UTC): 32 of 32 at every corner, worst 3.464 µs, boost 0 or 1. Eye and margin, cable07 / cable_refl: tt 242.67 mV
  x 0.868 UI, 0.280 UI / 227.68 x 0.860, 0.234; ss 246.55 x 0.880, 0.284 / 230.40 x 0.865, 0.243; ff 218.02 x
  0.858, 0.239 / 213.30 x 0.833, 0.221. The connectors cost 15 mV and 0.02 to 0.05 UI of margin. Before the
  repairs cable07 at ff locked 23 of 32 (9 cause 5).

### Lock time on the 3 dB cable at ff: the attempts, 2026-12-21

reach_lock_us is still missed at ff: 5.336 µs on cable03, the same runs as at commit 78a96aa (bench reach at ff,
commit 9d0c67d, 14:31 UTC, and commit 410b261, 14:49 UTC). We found the cause, made three attempts in the model and
kept none of them, so the row stays pending. Every figure below that names no bench is 32 model bring-ups as bench
reach runs them (16 start phases x +-200 ppm, the bench's seeds and offsets) on the committed
model/params/<corner>_<channel>.json, with model/logic_ref.py changed at run time only, on the model, logic
reference and C code of commit 9d0c67d (unchanged to 410b261), 2026-12-21 14:25 to 14:53 UTC. "Seeds + 100" moves
every run's noise and offset seeds by 100.

**The cause.** At boost 8 the 3 dB cable's eye is ruled by h1 (−140 mV against 386 mV, the ones near 183 mV at the
error slicer after the front end's compression), so every error sample of a 1 votes the same way and the
Mueller-Muller vote is saturated. Swept open loop (ppm 0, dlev adapting, ff_cable03.json), the vote is up only at
codes 8 to 10 of each 32 (0.42 to 0.49 UI) and down everywhere else. The lock point is stable (at code 10 to 11),
but its lower side is a cliff three codes away: a code that falls below code 8 is voted down through a whole UI,
32 words at one code a word, which costs the integral 128 LSB or more. At −200 ppm the loop needs +390 LSB, and the
integral builds it at about 0.5 LSB a word, because the up step is clamped to one code while the integral is
positive. Until then the proportional votes carry the offset and the code dithers on the lower, narrow side, with
the loop's 2.4 words of delay against a 3-code target. At +200 ppm the lag is on the upper side, where 28 codes vote
it back. Phases 8 and 15 are where this draw of noise and start phase first crosses the cliff. With seeds + 100,
no run slips (worst 4.184 µs).

In the slow run (−200 ppm, phase 8) dlev settles 400 words into step 2, and from then on every window fails on the
integral's span, never on dlev or the valid samples:

| window (words of step 2) | dlev span, floor (codes) | integral span (limit 128 LSB) | valid samples (at least 1024) | why it failed |
|---|---|---|---|---|
| 0 to 191 | 47, 0 | 48 | 3,080 | dlev still rising |
| 192 to 383 | 47, 48 | 120 | 3,082 | dlev still rising |
| 384 to 575 | 10, 96 | 124 | 3,079 | dlev span |
| 576 to 767 | 7, 101 | 248 | 3,072 | two slips (codes 57 to 8, 21 to 60) |
| 768 to 959 | 5, 101 | 164 | 3,078 | the integral's ramp back |
| 960 to 1151 | 4, 102 | 132 | 3,076 | the ramp |
| 1152 to 1343 | 7, 104 | 140 | 3,081 | a slip (codes 39 to 10) |
| 1344 to 1535 | 4, 103 | 100 | 3,081 | passed |

| attempt | what changed | why | ff cable03 | elsewhere | kept |
|---|---|---|---|---|---|
| 1a | step 2's window restarts at the word where it can no longer pass (dlev span, floor or integral span already out) | same criteria, ends sooner | 30 of 32, worst 4.112 µs of those | one run ended step 2 with cause 4, judged on a restarted window that was short; one stopped step 3 at code 3 and timed out in step 4 | no |
| 1b | step 3's window ends once its sign can no longer change (its sum above 32 times the words left) | same decisions, ends sooner | 32, worst 5.264 µs | saves 36 words of step 3 | no |
| 2a | the integral's gain doubled in step 2 (ki 7) | build the +390 LSB sooner | 29 of 32, worst 5.336 µs | three step-2 time-outs (cause 3) | no |
| 2b | ki 7 in every step (a CDR_CFG setting) | the same | 32, worst 5.056 µs | | no |
| 3a | the proportional step halved in step 2 | a dither inside the 3-code target | 31 of 32, worst 3.824 µs; step 2 at most 832 words | tt 31 of 32; seeds + 100, 31 of 32: step 3 stops at code 4 and step 4 times out | no |
| 3b | 3a with step 3's vote bias 8 (reset CDR_CFG 0x88) | keep the search off code 4 | 32, worst 3.824 µs; seeds + 100 to 500, 32 each, worst 4.184 µs | tt and ss cable03 32, 3.824 / 3.464 µs; channel.sp ss 3.896 µs against 3.176, cable18 ff 3.032 against 2.600 | no |
| 3c | step 3's vote bias also in step 2 | hold the loop off the cliff | 32, worst 4.616 µs (seeds + 100 also) | cable03 tt and ss 4.616 µs (ss was 3.824); channel.sp 0.36 µs slower at each corner and one ss run at boost 9; cable18 ff 3.392 against 2.600 | no |

- **Tracking better exposes step 3 on this cable.** With the slips gone (3a, and its variants with ki 7 in step 2,
  the integral doubled when step 3 starts, or the vote on every other word), one run in 32 stops step 3 at code 3
  or 4, where h1 at the loop's lock point is near zero, and step 4 then sees errors every 50 to 100 words. Today's
  runs walk to code 0 partly because the loop lags on the side where h1 reads negative. The sampling point on the
  short cable is the issue "The lock point" (design review T4), and it bounds what step 2 alone can fix.
- **The bench's seeds are a fortunate draw at ff.** Today's design on ff_cable03.json with the seeds moved by 100
  to 500 (five more sets of 32) locked 32, 32, 30, 29 and 32. The five failures are all at −200 ppm: three step-2
  time-outs (cause 3, the integral left at −768 to +176 LSB by repeated slips) and two step-4 time-outs after step
  3 stopped at code 4 or, once, walked up to 11. Two more runs took 5.336 and 4.616 µs. Attempt 3b locked all 192
  runs, the bench's seeds included (worst 4.184 µs), and at tt and ss with seeds + 400 both designs locked 32
  (worst 3.824 µs). So reach_lock_runs holds at ff only for the bench's draw.
- **Attempt 3b's cost elsewhere, part by part.** The halved step alone gives 3.752 µs on channel.sp at ss (one step
  2 of 1,012 words, against 3.176) and 3.032 µs on cable18 at ff (against 2.600). Bias 8 alone keeps those lock
  times but moves the chosen codes (channel.sp at ss 3 where today's runs choose 3 or 4, cable18 at ff 11 or 12
  where they choose 12). The halved step changes the word-to-code path (cdr_filter), and neither the trained eye
  nor the transistor lane has been run on 3b, so it is a candidate for the lead, not a kept design.
- **Bench reach now prints the slowest run's word cycles** before step 1 and in each step
  (`reach_cable03_slowest_step2_words` and so on). At ff, commit 410b261: −200 ppm, phase 8, 100, 184, 1,588, 508
  and 288 words.
