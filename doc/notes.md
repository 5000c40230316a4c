# Design notes: each failure met, its cause and its fix

Newest first within each block. Figures name the run that gave them (deck or bench, corner).

The sections dated 2026-12-20 are the sessions' of that day (the issues "Logic, model and corners" and "Doubled wire
loads"); the sections after them are first light's.

## Circuit repairs (boost codes, static outputs, interpolator headroom, trims and bias), 2026-12-21

### Front end (ctle_stage, bench ctle)

- **Code 0 peaked 4.98 dB, so short cables could not be brought up (design review of the trained lane, T3).**
  Cause: the fixed 1 kOhm + 500 fF shelf across Rs lifted 0.3 to 8 GHz by about 5 dB over two stages at every code
  (bench ctle, tt, commit 72e4bb4: 4.98 dB at code 0; a scratch run of the same bank with no shelf gave -0.3 dB). Fix: the shelf
  gets its own switch (32 fins in the middle of the branch, its 2 x 500 Ohm cut to 420 Ohm to keep 1 kOhm) and is on
  with b3 only. Code 0 now peaks -0.29 / -0.36 / -0.22 dB at tt / ss / ff, and codes 8 to 15 keep the shelf's
  3.3 to 3.9 dB at 300 MHz (bench ctle, commit 25465b9).
- **A binary bank cannot give 1 dB steps at the bottom and 16 dB at ff at the top.** The boost over the bank's
  capacitance is flat at first (quadratic in C), then saturates towards 1 + gm*Rs/2, and it scales with Rs*C over
  the corners (1.32 times tt's at ss, 0.72 times at ff), so ff sets the top and ss the bottom steps. A search over
  four weights on curves of boost against capacitance (scratch runs of the ctle chain, tt, ss, ff) found no bank
  with the shelf on b3 whose steps below 4 dB stay under 1.3 dB at tt with code 15 at 16 dB at ss and ff; the best,
  22, 36, 81 and 150 fF, gave 1.36, 1.18 and 2.06 dB at tt and 1.99, 1.49 and 2.35 dB at ss for the first three
  steps. Fix: a second bank for the upper half, each lower bit's branch again at 1.5 times its weight behind two
  series switches (bk and b3), so that the upper half's steps grow with the saturating boost. First three steps
  now 0.73, 1.04, 1.12 dB at tt and 1.09, 1.37, 1.35 dB at ss; code 15 16.69 dB at ff and 18.12 dB at ss; every
  step at least 0.42 dB. Cost: six switches a stage, twelve in the lane. With 75 fF in the b3 branch (26 and
  56 fF below it) the step from code 7 to 8 was 0.13 dB at ss (scratch run); 85 fF gives 1.20 dB at ss and 2.89 dB
  at ff, the largest step anywhere.
- **dc_spread_db could never show a spread.** Cause: the bench made its vector of DC gains with `compose dcg
  values $dc00 $dc01 ...`, and ngspice reads `-7.99 -7.99` as one subtraction, so the vector held one value and the
  spread was 0 whatever the gains were (peaking had the same hazard for negative codes). A failed second analysis
  would also have been read from the previous plot. Fix: each value in parentheses, every plot destroyed before
  each analysis, and the summary printed only when all 48 figures exist (checked by hand on copies of the deck with
  one analysis broken, 2026-12-21).
- **The behavioural view gave every code the same gain.** In the ctle bench both the old and the new view with
  ngspice's `sw` switches printed one peaking for all sixteen codes (2.84 dB for the old view). Fix: the switches
  are B-source conductances (1 S on, 1 nS off); the view then gives -1.29 dB at code 0 and 20.19 dB at code 15
  against the block's -0.29 and 18.76 dB (tt, hand run of the bench deck on the behavioural view).
- **Checked in the lane.** Bench model at ff (by hand, commit 126b691): 32 of 32 bring-ups lock in 2.72 us, the
  logic trains boost 11 (5 before), model eye 309.6 mV x 0.910 UI (291.6 mV x 0.898 UI before, same command on
  commit 72e4bb4), jtol 1.375 UIpp (1.422). Bench model at ss (by hand, commit 7e029bd): 32 of 32 in 2.65 us, boost
  10, eye 357.6 mV x 0.878 UI, margin 0.189 UI, jtol 1.312 UIpp. Bench lane at tt (signoff sim, commit 1e3b583):
  boost 10, 0 errors in 1016 bits, eye 342.7 mV x 0.896 UI (344.7 mV with doubled wires), energy 0.2605 pJ/bit,
  agree_height 2.88 %, agree_margin 6.81 %, 1.139 CPU-s a UI with 713 transistors (699 before). Bench offset at ss
  (signoff sim, commit 1e3b583): trimmed 2.707 mV worst over 100 samples.
- **Switch size per branch.** 16 fins per 30 fF (330 Ohm on at tt, a 5 ps RC) kept from the first cut; there 12
  fins gave 0.45 dB less boost at ss and 24 fins 0.45 dB more for 1.5 times the off-state drain capacitance. The
  series switches of the upper-half bank are twice as wide for the same RC.
- **Linearity with the new bank.** Stage 1's fundamental at +-0.225 V differential at the pads, 1 GHz, against its
  small-signal gain at 1 GHz, codes 0 / 15: 0.975 / 0.932 at ss (0.944 / 0.923 with the old bank), 0.990 / 0.963
  at tt, 0.990 / 0.971 at ff. Code 0 gained most, since it no longer has the shelf. The low side's tail falls to
  0.167 V over the swing at ss, code 0 (0.173 V before), 16 mV under its Vdsat at the peaks. Scratch decks
  /tmp/ctle/lin (rx_term, two stages and the buffer, tran 2 ps to 4 ns, fourier over the last period), commit
  1e3b583, 2026-12-21.

### Deserialiser outputs and divider (deser_1to2, div2, chain run)

Runs: `benches/deser_chain.py` by hand, 2026-12-21, commits named in each note; the figures before are the same
bench on commit 72e4bb4.

- **T5: dynamic nodes left the lane, and the divider had no keeper.** The second-stage deser_1to2 drove q4 to q7
  (d4..d7, e4..e7) from latch E's node, which floated from clk2g falling, the logic's capture edge, and q0 to q3 from
  an inverter on latch C's floating node. div2 was dynamic where the plan says static CMOS. With the clocks stopped
  (ck low, clk2g low, 20.4 ns at ss, doubled wires, a held byte of six 1s) the blocks before this change left q7 at
  73.77 mV and q5 at 17.61 mV below vdd, q7 past the limit of 66.5 mV (chain run with the clock stop on commit
  72e4bb4's blocks, 09:08 UTC); the dynamic divider held (0.02 mV). Fix: a clocked keeper (tristate inverter,
  1 fin) on latch C's node from q0, and on q1 from a 1-fin inverter of q1, both on while ck is low; in div2 a clocked
  keeper on m (from mr, ckin high) and on s and sb (cross-coupled, ckin low). With the fix every output and every divider output ended within
  0.11 mV of its rail and no bit changed (ss, wire_scale 2, tests/test_deser_chain.py on commit 120a36e).
- **The first clock stops held a byte of one level.** The data stopped with the checked bits, so the byte held in
  the stop had eight equal bits, and the blocks before the keepers passed too (all within 1.7 mV: they held 0s). Fix:
  PRBS7 runs on past the stop's request, the bench prints how many outputs held a 1 and fails a byte of one level.
- **Weak keepers would have fought the latches.** A 1-fin keeper of the slowest device the kit has (sram) against a
  1-fin lvt latch stack left the node at 0.264 V of 0.665 V pulling low and at 0.165 V pulling high (DC contention,
  scratch deck, ss, 100 C); against the 2-fin stacks 0.118 V and 0.450 V. A keeper weak enough needs two devices in
  series, as many as a clocked one, so the keepers are clocked and never fight.
- **The first keepers put up to 79 mV on the node they hold.** With the clock device next to the node, as in the
  latches, the keeper's inner node, left at the other rail, shared its charge with the node as the keeper turned on:
  q7 rose 48 mV 20 ps after clk2g falling, the logic's capture edge, and the held c nodes moved by up to 79 mV
  (droop_mv 79.4 against 22.8 before; ss, wire_scale 2, commit 034e637). Fix: in every keeper the clock device sits
  at the rail and the data device at the node. droop_mv 22.1 (ss, wire_scale 2, commit 478c778).
- **The chain run loaded the e tree's clocks from a stale count and checked the wrong outputs.** It put 12 gate
  fins on each ck4 phase and 24 on each clk2g phase, a count from before latches A and D went to 2 fins (16 and 32),
  and it took q1, q3, q5, q7 for latch E's outputs (they are q4 to q7). Fix: the bench counts the fins from
  deser_1to2's netlist (20 and 40 with the keepers) and reads q4 to q7.
- **The clock stop's latch did not set in its first run.** The bench-only latch that stops ck charged 1 fF with
  10 uA during a 12.5 ps window and reached only 0.155 V; with 1 mA it sets within a few ps (bench bug only).
- **Cost and timing.** The keepers add 10 transistors to each deser_1to2 and 12 to each div2: 144 in the lane
  (deser_1to8 132 to 192, div2 22 to 34; trees, retiming latches and dividers 316 to 460). They sit in every
  deser_1to2, the first stage's too, because a cell for the second stage alone would be a new leaf: it would save 40
  transistors. Their clock load slows the divider by 4 to 6 ps, which moves the first stage's sampling instant later
  and evens its margins (ss, wire_scale 2: setup 28.2 to 33.7 ps, hold 56.9 to 51.3 ps); the outputs change 5 to
  14 ps later against clk2g falling (setup 206.3 to 192.7 ps). Bench latency at ss gives 2.7317 ns, 2.7486 ns with
  doubled wires (signoff sim, blocks of commit 97a39f8, 08:31 UTC), against 2.7228 and 2.7396 ns in the release run
  of commit 2b4699e. The lane at ss (signoff sim, bench lane, blocks of commit 97a39f8, 08:33 to 08:56 UTC) decided
  all 1016 bits right at wire_scale 1 and 2, eye 332.88 mVppd and 0.8842 UI (333.40 mVppd with doubled wires),
  with 843 transistors against 699 and 1.133 CPU-s a UI (1.062 with doubled wires) on the shared machine, against
  1.11 at ss in the CI run of commit 5fdc85c. A stop with clk2g high is outside the keepers' reach, yet the byte
  held for 20.15 ns at ss (Dabrel block interfaces, deser_1to2).

### Interpolator headroom (pi, bench pi)

- **The mixer's pairs had no Vds left at ss and ff (design review T6).** Bench pi now prints the least Vds of every
  pair device that carries current and of every tail, over the measured period of each of the 64 codes. On the
  interpolator of commit 72e4bb4 it read a pair at -1 mV at ss and -16 mV at ff, at the codes where a pair carries one
  cell (1, 15, 17, 31 and alike), and the full pair at 86 / 58 mV (ss, codes 0 / 8), the review's figures.
  Cause: the stack from vdd was the 1 kOhm load (0.32 V at ss with the swing), the pair, a 2-fin switch (0.14 V at
  ss) and the tail, and vcm = (vdd + Vgs)/2 put the pairs' sources at 0.27 V. The review's codes were not the worst.
  A pair carrying one cell of 16 runs at a sixteenth of the current, so in weak inversion its Vgs is about
  nVt ln 16 (0.1 V) lower and its source stands that much above the full pair's. Fix: loads of 0.65 kOhm, vcm
  from an 11.5 / 3.5 kOhm divider (vdd - 0.77 (vdd - Vgs)) so that the sources sit near 0.20 V, and 4-fin switches
  (0.06 V at ss) so that the tail keeps what the sources lost. The swing did not fall: with its pairs saturated
  the mixer gives 0.22 Vpp at ss (0.19 before), and the loads' lower drop costs no device. Tried (bench pi's
  probes on scratch copies, 2026-12-21 07:45 to 08:00 UTC):

  | load, divider, switch fins | ss pair / tail Vds, V | ff pair / tail Vds, V | largest step ss, ps |
  |---|---|---|---|
  | 1 kOhm, 7.5 / 7.5 k, 2 (before) | -0.001 / 0.125 | -0.016 / 0.199 | 2.810 |
  | 0.85 kOhm, 10.5 / 4.5 k, 4 | 0.044 / 0.144 | 0.079 / 0.188 | 2.852 |
  | 0.75 kOhm, 11 / 4 k, 4 | 0.084 / 0.139 | not run | 2.921 |
  | 0.7 kOhm, 11.5 / 3.5 k, 4 | 0.112 / 0.134 | 0.156 / 0.169 | 2.949 |
  | 0.65 kOhm, 11.5 / 3.5 k, 4 (kept) | 0.127 / 0.134 | 0.174 / 0.169 | 2.938 |

  Bench pi before and after (before: bench pi with the new probes on 72e4bb4's blocks/pi.sp, by hand and by signoff
  sim at ss, 07:40 to 08:20 UTC; after: `signoff sim ... pi --corner tt,ss,ff` on commit c20ea8d, /tmp/pi/new_all,
  08:05 to 08:13 UTC):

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

  The transistor count stays at 127. At tt the largest step moved from the step into a pure phase to the step out
  of it (15 -> 16 2.57 ps and 16 -> 17 1.87 ps before, 1.72 and 2.30 ps after; at ss 2.16 and 2.56 before, 1.80 and
  2.75 after). The one-cell pair used to sit at no Vds, which lost part of its unit's weight at code 15. Saturated,
  the first unit on a light pair weighs more than 1/16 (weak inversion), as the note "Shared pairs bend the
  interpolation law" has it.
  Code changes, glitch deck at ss (a scratch deck after the note "A code change moved the next ck edge the wrong
  way", codes 42, 43, 42, 38, 46, 38, 47, 42, 31, 32, 31, 33, 31, 32 held 8 periods, eight update phases; figure:
  how far any ck edge lies outside the span of the old and the new settled delay), before / after: +-1 changes
  0.32 / 0.29 ps, 4 to 9 codes 0.95 / 1.06 ps, +-1 where sel flips 0.70 / 0.44 ps, +-2 across a flip 1.39 / 1.29 ps,
  the deck's jumps of 10 and 11 codes (32 -> 42, 42 -> 31) 2.15 / 2.11 and 2.93 / 2.76 ps, no ck pulse lost
  (/tmp/pi/g, 07:55 and 08:00 UTC). The 4-fin switches' gate charge did not bring back the kick that 8 fins gave.
  At the four crossings (benches/crossed.py with bench pi on commit c20ea8d, 08:20 to 08:30 UTC) the least pair /
  tail Vds are 0.159 / 0.118 V at ss_cold, 0.118 / 0.161 V at ff_hot_lowv, 0.157 / 0.154 V at rc_hi_ff and
  0.136 / 0.147 V at rc_lo_ss, the largest step 2.839 ps (ss_cold).
  The lane at ss (`signoff sim ... lane --corner ss` on commit 0939cc8, /tmp/pi/lane_ss, 08:14 to 08:57 UTC) decides
  every bit, 0 errors in 1016 at wire_scale 1 and 2, eye 333.1 mVppd x 0.884 UI (332.9 x 0.884 with doubled wires;
  332.7 and 334.2 before). agree_margin read 4.42 % and 17.75 % with doubled wires, where the CI runs read 22.38 %
  and 4.61 %. It moved both ways, so the repair is not shown to mend it.
  Left open: the tails still run at 0.13 V against a Vdsat near 0.18 V at ss, in the knee of their curve (T6 asks
  0.1 V). A wider tail at a lower gate voltage would need its own bias from vbn.

### Trim DAC and bias start-up (trim_dac, bias)

Design review of the trained lane, T8 and the paragraph after T9. Bench offset's trim curve compares a nominal
slicer's threshold on the real trim DAC with that on ideal sources at the DAC's operating-point outputs, at the
anchor words (bisection step 0.5 mV). Runs by hand or through signoff on 2026-12-21 as named.

- **The anchors' 4 to 12 mV were mostly the bench's ideal sources.** Seen: the real DAC sat 1.7 to 9.5 / 1.1 to
  6.8 / 2.1 to 11.6 mV beyond the ideal sources at tt / ss / ff (commit 72e4bb4: tt by hand 07:41 UTC, ss through
  signoff 07:40, ff by hand 08:24). Cause: the ideal sources reached the trim gates through the control lines'
  1 kOhm and 5 fF, which let in the slicer's kick of its trim gates at each edge and gave it back within the
  evaluation. On one data slicer at word 127, tt (scratch deck, inputs from ideal sources about vmid) the threshold
  was 284.6 mV behind 1 Ohm, 285.0 mV on the real DAC, 283.1 mV behind 20 kOhm and 200 fF, and 279.3 mV behind
  1 kOhm and 5 fF. Fix (bench): the ideal trim sources reach the gates through 10 Ohm and 500 fF, the same 5 ps
  edge. The real DAC now differs by 0.8 to 3.6 / 0.4 to 1.9 / 0.1 to 3.1 mV (by hand, 07:56 UTC, on the
  leaves of 72e4bb4; ss again through signoff on commit 753bf15 at 08:17, the same anchors).
- **The rest is the DAC's own, and the bench's correction holds for it.** 20 fF on each output in place of 3 fF
  (tt, the old bench, 07:43 UTC) moved the real DAC's anchors by 0.4 to 2.0 mV, about half the remaining
  difference, though trp - trn at the clock edge came within 1 mV of its operating point instead of 4 mV (word
  127); a code step would settle about six times slower. Not kept, since the correction below holds.
  The mismatch run adds the real DAC's difference at the word found. Mismatch runs with the real DACs on the trim
  gates (`--mismatch-trim dac --settle 8`, 20 samples, 949 / 674 / 741 CPU-s at tt / ss / ff) against the bench
  as it runs on the same samples: the same word on 60 / 70 / 59 of 80 slicers, whose trimmed thresholds agree with
  the corrected figure within 0.84 / 0.52 / 0.99 mV; the worst trimmed offset 2.50 / 2.00 / 3.00 mV against 2.43 /
  2.09 / 2.55 mV. Elsewhere the real search ended one code nearer zero (49 of 50 such slicers): the real DAC's trim
  is a little stronger than the sources' during the search, which the correction only adds after it. 3 ns of
  settling (`--settle 24`, 10 samples, tt and ff) gave the same words as 1 ns on all 40 slicers at each.
- **The named centring fix, a cascode in each diode branch, does not centre the outputs.** Tried (operating
  points through benches/crossed.py's headers at the seven conditions, 08:06 UTC): each diode as a low-voltage
  cascoded mirror (master's gate at the pair's drain, its drain under a cascode on vmid) with the output cascodes
  of the same size, 1, 2 and 4 fins. At 4 fins the centre at code 0 / 127 was -12.0 / +5.1 mV (ss), +0.6 / +20.5
  (ss_cold), -12.8 / -2.7 (ff_hot_lowv), against -8.6 / +5.4, +11.0 / +26.4, -14.1 / -3.1 today; 1 fin starved the
  master at ss (full scale 54 mV). Causes: at code 0 the sinks' 10 uA passes three mirrors (vbn to Nref, Npd to the
  tails, the diodes to the sinks), whose errors against the buffer's 74-fin tail set the centre more than the
  sinks' drain voltage does; from code 0 to 127 g1 rises by 0.17 V while g2 stays, so both of the pair's sources
  rise (0.12 and 0.02 V at tt), both tails lose current, and the centre rises by 10 to 16 mV. One tail with the
  degeneration split in two (18 devices) rose as much or more. A symmetric gate drive (g2 falling as g1 rises)
  would hold the sum but needs the bits' complements, seven inverters. Not made: the centre sets the slicer's trim
  gain (full scale referred at 1.06 to 1.10), which the offset bench measures through the slicer, and the step
  stays under 3 mV (2.56 mV at most, ff).
- **The lane's bias start was skipped by an initial condition.** benches/bias_char.sp now starts the bias leaf
  from rest under the lane's 572 mirror fins and the interpolator's 100 fF: vbn is within 1 % after 12.9 / 17.6 /
  9.7 ns at tt / ss / ff and within 1 mV after 22.5 ns at ss, the slowest of the seven conditions (08:03 UTC). The
  lane bench keeps its `.ic`: the block interfaces (bias) state the reference's 25 ns before reset and why the
  lane may start biased.

### Other blocks moved to the house style

rx_term, gain_buf, slicer, thresh_dac and rx_lane lost their headers and long comments on 2026-12-21, with no
change to any device, node or value. What each block does and its figures are now in the block interfaces (section
"Blocks"), and the reason beside each device is one line. The alternatives that those comments carried are kept
here, as sizing trials in a table and as short notes for the failures.

| block, device | tried | result | kept | run |
|---|---|---|---|---|
| rx_term, series gates | 10 + 10 fins slvt | 720 Ohm at tt | 48 + 48 fins: 150 Ohm tt, 230 Ohm ss, pole near 48 GHz | own sweep, tt and ss, 2026-12-20 |
| gain_buf, input pair | 160 fins slvt | 0.19 V across the tail at ss | 240 fins: 0.23 V at ss, 0.28 V at tt | own op of the front end, 2026-12-20 |
| gain_buf, tails | 76 fins | 1.02 mW once the 240-fin pair had raised the tails' Vds | 74 fins: 0.993 mW at tt (1.0 mW budget) | the same op |
| slicer, clocked tail | 6 / 10 fins (two pairs); 12 / 14 fins (three pairs) | 41 / 38 ps clk-to-q at 2 mV; 0.6 / 1.0 ps faster than 10 fins | 10 fins (the clock load) | own sweep at tt, 2026-12-20 |
| slicer, signal pair | 2 fins | +3 ps clk-to-q at 2 mV | 4 fins, about 0.25 fF an input | own sweep at tt; sizing/tables/tt/gmid_summary.csv |
| slicer, regeneration | nmos 3 fins; pmos 3 fins | +0.5 ps; the losing side fell slower | nmos 4, pmos 2 fins | own sweep at tt; sizing/tables/tt/delay.csv (tau 5.5 ps for 2 + 2 fins into 1 fF) |
| slicer, NAND input pmos / nmos | 1 / 2 and 2 / 3 fins; pmos alone at 1 fin | 53 and 43 ps clk-to-q into 1 fF (38 ps at 3 / 4); 19 ps slower at ss | 3 / 4 fins | own sweep at tt and ss, 2026-12-20 |
| slicer, NAND feedback pmos | 3 / 2 fins | clk-to-q at 2 mV, tt, 28.8 / 39.1 and 28.5 / 38.6 ps; at 2 fins 11 of 19 edges short at ss (4 at 1 fin), 0.9 uW less at tt | 1 fin (28.3 / 38.0 ps) | benches/slicer_char.sp, 18:24 to 18:29 UTC, 2026-12-20 |
| slicer, memory dummies | lvt 1 fin | over-compensated, -1.75 mV at ss | rvt 1 fin: -0.25 to +0.75 mV at the seven conditions | benches/slicer_char.sp, 17:40 to 17:54 UTC, 2026-12-20 |
| thresh_dac, legs | 32 fins | the same MSB step as 8 fins (0.14 LSB low, ideal references) | 8 fins | scratch sweeps at tt, 2026-12-20 |
| thresh_dac, decoupling | 5 fF to vss alone; 12 fF across the pair | 3.6 mV pp at tt; 1.95 mV pp at the slicer input at ff, over its 1.75 mV LSB | 20 fF across, 3 fF to vss: 1.25 mV pp at ff | benches/thresh_dac_char.sp at tt (5 fF), then through benches/crossed.py at 17:46 (12 fF) and 18:01 to 18:12 UTC (20 fF), 2026-12-20 |

- **The NAND latch driven on its top devices had 51 mV of hysteresis (slicer, first light).** The top nmos's drain
  is the latch output, so the load it puts on the StrongARM output follows the latch state. Fix: the StrongARM
  outputs drive the bottom nmos of each stack, whose source is at vss and whose drain is pulled to vss while the
  output is high. Own runs at tt for first light (commit 7d8922e). The memory dummies later removed the remaining
  0.75 to 3.75 mV (the decision-memory note under the slicer, below).
- **An ideal buffer between the StrongARM and the NAND removes the memory, but costs speed.** It gave 0 mV. No
  cheaper circuit that keeps the NAND's speed was found, so two dummy devices stay. Scratch deck at ss, 2026-12-20.
- **Six dlev bits gave 7.0 to 8.3 mV a step (thresh_dac, F2).** The range of about 0.5 V needs 185 codes of 2.7 mV.
  Fix: eight bits. bench thresh at tt, ss and ff, 2026-12-20.
- **The 6-bit ladders of transmission-gate legs cost 61 transistors (thresh_dac).** A leg needs one device to each
  reference, of the type that is well on at its voltage, so no transmission gates are needed. Fix: 49 transistors
  for eight bits.
- **A fraction of vdd missed the buffer's common mode by 27 to 30 mV at ss and ff (thresh_dac).** A 0.05 V
  difference between vmid and the slicers' input common mode moved the threshold's scale by about 20 % in the first
  cut. Fix: the replica of the gain buffer's half-circuit (thresh_dac_ref), within 3 mV of the buffer's own
  operating point at tt, ss and ff.
- **The replica at 19 uA (Rb 7.66 kOhm) made steps of 2.4 to 6.8 mV (thresh_dac).** The ladders' code-dependent
  current moved the taps. Fix: 38 uA into Rb = 3.83 kOhm, and R = 800 kOhm in the ladders (the 8-bit DAC's notes
  below).

## The logic's timing and flow (rtl/, flow/, bench flow), 2026-12-21

Runs named here are the flow by hand (`benches/flow.py --folder ...`, 6 threads) on the RTL of commit 9ca84f2, and
the helpers' Yosys and OpenSTA estimates on the kit's slow Liberty (RVT, no sizing or wires).

| run | what changed | setup slack, slow | hold slack, fast | violations | CPU-min |
|---|---|---|---|---|---|
| trial at the review | the RTL of commit 18bca82, unsized | -1,700 ps (a 3.67 ns path) | - | - | - |
| flow, RTL of 18bca82 | stock adder map | -1,371 ps after the clock tree (stopped in repair) | - | - | - |
| flow, new RTL | adder map, no reset removal exception | -388 ps after the tree (train_seq) | - | - | stopped |
| flow, new RTL | no adder map, 40 % utilisation, 5 ps setup margin | -17.86 ps | 11.47 ps | 0 | 91 |
| flow, new RTL (kept) | 25 % utilisation, 40 ps setup margin | +17.57 ps | +2.81 ps | 0 | 83 |

- **The word-to-code path did not fit the word cycle.** The word register, 32-pair popcounts, the vote, three 16 to
  18-bit adders and the decoder took 3.67 ns against 2 ns (trial synthesis at the review). A 2 GHz sum per byte does
  not fit either: one byte's sum alone took 580 to 620 ps against 500. Fix, keeping R6's word count: the first
  half-word's vote is summed in the two clk2g cycles after byte 1's capture and held; the second half joins it and
  the bias in one carry-save tree in the word cycle; cdr_filter computes the up, down and hold states in parallel
  and selects last, and pi_decode decodes the three candidates. Unsized estimate: pi_decode -1615 -> +167 ps,
  cdr_filter -1487 -> +177 ps. The behaviour is the same cycle for cycle: side-by-side Icarus runs against commit
  18bca82 (900,000 clk2g cycles of rx_logic, 1,800,000 of cdr_cosim, random data, resets and register accesses) gave
  0 mismatches, cdr_filter and pi_decode are proven equivalent by Yosys equiv_induct, and bench rtl gives
  failures = 0 of 14 (doc/interfaces.md, "Logic timing").
- **The kit's adder map made every adder a ripple.** With the platform's ADDER_MAP_FILE the unsized estimate still
  missed in boost_search (-434 ps), train_seq (-519) and dlev_adapt (-269), and the flow's repair after the clock
  tree stalled at -388 ps. Fix: flow/config.mk leaves adders to Yosys and ABC (all three +231 to +395 ps unsized).
- **Hold repair ground on the reset net.** After the tree, hold repair worked through hundreds of iterations on
  removal checks from rst_n (-356 ps), because the port's release was timed against clk2g at the port while the
  flops see the tree's latency. The release comes from the product's reset synchroniser, whose place in the clock
  tree sets its removal margin; the SDC now times recovery only and says so.
- **The register port's crossing was timed as one word cycle including the host's delay.** reg_addr to pi_th missed
  its 2 ns crossing budget because the port's 1.2 ns input delay counted in it. The host holds the request's fields
  from its toggle to the acknowledge, so their budget is the host's delay plus a word cycle (3.2 ns) in the SDC.
- **Setup failed after routing by 17.86 ps** (extracted parasitics against the global route's estimate). Fix: a 40 ps
  setup margin for the repairs and 25 % utilisation; the routed design then met both corners (table).
- **Detailed routing dominates the flow's cost**: 54 of 83 CPU-minutes, 2,095 violations after the first pass and 0
  after the fourth. Lower utilisation cut the first pass's violations from 2,493 only. The constraint check after
  the floorplan (flow/floorplan_checks.tcl) stops a flow whose constraints leave endpoints untimed, so the layout's
  planted fault costs 98 CPU-s, not a second routing.

## agree_margin: the attempts

The row agree_margin (model against transistors on the sampling margin, at most 20 %) has been missed at ss in every
CI run since the closed-loop lane: the runs are deterministic, so the miss is systematic (design review of the
trained lane, T4 and T8).

| attempt | change | ss (tt, ff) | run |
|---|---|---|---|
| before | - | 41.92 % | CI run of commit 4c63f9b |
| 1 | the model applies each code 44 UI into the next word, the lane's loop delay | 15.46 % by hand, 22.38 % in CI (13.63, 14.90) | bench lane by hand on the tree of 19:05 UTC, 2026-12-20; CI run of commit 429bbdb |
| 2 | the interpolator's cells steer an always-on tail, so the first edge after a code change no longer jumps 4.9 ps | 22.38 % (13.63, 14.90) | CI runs of commits 429bbdb, 633c5ff and 18bca82 |
| 3 | the slicer's aperture measured on the interpolator's own edges with the lane's loads, at about 0.17 ps, per clock phase, in the model and the lane bench | 6.83 % (20.69, 11.53) | bench lane by hand at tt, ss and ff on commit 89ed6f5 with `doc/attempts/agree_margin_aperture.patch`, 2026-12-21 |

Attempt 1 is the note "The model's loop ran two words faster than the transistors'" (Model, block runs and training
code), attempt 2 the note "A code change moved the next ck edge the wrong way" (Interpolator).

- **Attempt 3: the aperture came from an ideal ramp on a 2 ps grid.** The model and the lane bench took the slicer's
  effective sampling instant from a block run on an ideal 15 ps clock ramp (3.00 / 3.00 / 1.00 ps at tt / ss / ff),
  and 1 ps of it moves the ss figure from 14.8 to 30.8 % (design review T4). The ramp run also read each step at its
  start, 0.5 ps early. The change clocks D0 on ck and D1 on ckb from the interpolator's own edges with the lane's
  loads and brackets the instant from the pin's vdd/2 crossing: 2.646 / 2.591 ps at tt, 4.062 / 4.068 at ss, 1.867 /
  1.790 at ff (ck / ckb), resolution 0.15 to 0.18 ps, repeat runs within 0.16 ps, 145 CPU-s a corner. The lane's ss
  margin rose from 0.2452 to 0.3021 UI and the row moved to 20.69 / 6.83 / 11.53 %: met at ss and ff, missed at tt,
  where it had been met. Lock rows unchanged (3.296 us worst, 32 of 32), jtol at ss 1.500 -> 1.469 UIpp. What is
  left: the figure compares two minima over dithering loops. Retraining the model with the aperture 0.25 ps off
  moves its margin by up to 0.027 UI, and at ss the lane's start one code away moved its margin by 0.040 UI at the
  same aperture, so each side moves 7 to 12 % below the aperture's resolution. The change is kept as a patch, not in
  the design: it did not pass through CI in this session, it costs about 3 CPU-minutes a model stage, and it moves
  tt from met to missed. The issue "The lock point" carries the rest (the phase detector's curves, the model's
  margin over seeds).

## Doubled wire loads (the layout step), 2026-12-20 evening

The report with every figure at wire_scale 1 and 2 and the per-group reruns is `doc/wire_loads.md` (generated by
`tools/wire_loads_report.py` from `make wire-loads`; runs on commit 70bb665).

- **Sixteen nets of the threshold DAC carried no wire load.** The new test `tests/test_wire_loads.py` reads every
  leaf and level in blocks/ and lists each subcircuit net with no capacitor to a rail that carries
  `wire_cap*wire_scale*cap_scale`: it listed sp0..sp7 and sn0..sn7 of thresh_dac, the nodes that join each leg
  subcircuit to its R-2R ladder (each subcircuit loaded its own nets; the level that joins them did not). Cause:
  the ladders and legs became subcircuits in the 8-bit rework and their joining nets were not given loads. Fix:
  sixteen wire-load capacitors in thresh_dac; the list is now empty, with no exception. The lane's row figures at
  wire_scale 1 in the runs on commit 70bb665 equal those of the CI run of commit 3421a09 (0.15 fF on nodes behind
  1.6 MOhm legs that change only with the code), and benches/thresh_dac_char.sp at tt after the change (through
  benches/crossed.py, 22:59 UTC) gives the header's figures again: 0.48 mV pp ripple of vthp - vthn, settling to
  one LSB in 165.6 ns, 26.8 uW (ss and ff not rerun).
- **No stretch row at doubled wire loads misses, so no design iteration was made.** At ss with doubled wire loads
  the lane's eye is 334.2 mVppd x 0.884 UI (limit 60 mVppd, 0.40 UI), the interpolator's largest step 3.049 ps
  (limit 4), the latency 2.740 ns (limit 10); 0 errors in 1016 bits at tt, ss and ff (signoff sim, commit 70bb665).
- **What moves, and from which nets** (benches/wire_blame.py at ss: a block bench with one group's wire loads
  doubled at a time; the groups' movements add to within 0.03 ps of the whole for the interpolator, and within
  0.7 ps for the chain run):
  - The interpolator's delay at code 0 grows 6.43 ps at ss (3.67 tt, 2.25 ff), its largest step 0.239 ps: the
    output buffers' nine nets (xp/xn after the AC coupling, y1..y3 between the inverters up to ck) give 5.45 ps
    and 0.162 ps of it. Their gates are small (4 to 8 fins a side), so 0.15 fF more is a large fraction of each
    node. The CDR absorbs the delay (the latency is referred to the sampling instant and moves 0.8 ps with the
    interpolator's wires doubled); the step is within its limit. Not changed.
  - The divider chain is the block that matters most for the deserialiser and the latency: ck to the first
    stage's ck4 edge grows 7.6 ps at ss (7.1 of it from div2's own nets), the latency 16.8 ps (14.8 from div2).
    Each div2 is minimum-size C2MOS loaded mostly by its wires (a note of first light below already saw ckb to
    ck4b grow by about 21 ps at tt in the chain's first cut, with its delay inverters; the chain has none now).
  - The first stage's setup margin falls 7.6 ps at ss (35.8 to 28.2 ps, the most of any judged figure in
    relative terms, -21 %): deser_1to2's own nets take 7.0 ps (its latches are slower), the slicers' nets 5.5 ps
    (their outputs settle later), the nets between blocks 2.0 ps, while div2's later ck4 gives 7.0 ps back. The
    hold margin does not move (56.9 ps). The 28.2 ps are left beyond the latch's own setup time (the margin is
    net of it), and every byte was right at every corner and scale.
  - The eye and energy barely move (eye +0.2 to +0.4 %, energy +0.7 % at tt: 0.2629 pJ/bit). The model's
    sampling-margin agreement is 8.68 / 4.61 / 6.38 % at x2 against 13.63 / 22.38 / 14.90 % at x1: the closed
    loop's trajectory differs from run to run (doc/wire_loads.md), and this is not a finding about the wires.

## Logic (rtl/, tests/rtl/, bench rtl), 2026-12-20

### The co-simulation top and ngspice's d_cosim (2026-12-20)

- **Seen:** `rtl/cdr_cosim.sv` in a small d_cosim deck (Icarus through `ivlng`, a clock, a reset and a toggling data
  byte from `adc_bridge`s; a scratch run folder) came out of reset at the right code (32) and then
  gave unknown outputs on every pin. A monitor written from inside the Icarus model showed `cin[39:32]` arriving as
  `00xxzz0z` while bits 31:0 were right: init_int[15:8] unknown, so the integral and the code went unknown at the
  first word.
  **Cause:** ngspice 45's Icarus bridge passes only the low 32 bits of a port. **Fix:** `cdr_cosim` keeps the
  contract's 40-bit `cin`, and takes the initial integral from a parameter under Icarus
  (`iverilog -Pcdr_cosim.INIT_INT_BY_PARAM=1 -Pcdr_cosim.INIT_INT=<value>`); with it the same deck ran clean (code
  28 at 39 ns from 32, controls decoding that code). Verilator (`ngspice vlnggen`) passed all 40 bits in the same
  deck.
- **Seen:** the first deck gave nonsense codes. **Cause:** d_cosim lists each vector MSB first: the first node of the
  input list is `cin[39]`, the first output node `cout[23]`. **Fix:** list the nodes from the top bit down.
- **Seen:** under Verilator the controls stayed at 0 during reset. **Cause:** an asynchronous reset already asserted
  at time 0 has no edge, and Verilator does not run the reset branch until one comes. **Fix:** in a Verilator deck,
  start rst low and raise it after the first time step.

### Loop filter: two-code steps (2026-12-20)

- **Seen:** the first cocotb run of the CDR path (`tests/rtl/test_cdr_path.py`, stand-in lane at +200 ppm) locked
  with zero errors but the code moved by two codes in some word cycles.
  **Cause:** the integral (0.2 code a word at 200 ppm) rides on the one-code proportional step, so the phase moved
  1.2 codes and its integer part could move by two; the capture's clock-uncertainty budget assumes one code
  (architecture, section 3). **Fix:** the phase step (proportional plus integral) is clamped to one code.
  The integral then settles a little beyond the frequency (-290 LSB against -205 in that run), since the clamped
  steps and the vote's ties shift the balance; the loop tracks with zero errors.

### Register handshake: an access lost after reset (2026-12-20)

- **Seen:** the first cocotb bring-up (tests/rtl/test_logic.py on the bench's stand-in lane) never started step 1:
  the host's CMD 1 write came back acknowledged, STATUS stayed 0, and the reference (which took the write) and the
  RTL parted from word 3 on.
  **Cause:** the first cut re-aligned the handshake for three word edges after rst_n (so that a lane reset with
  reg_req high could not replay the last access) by copying the request into the acknowledge without serving it;
  the host's first access fell inside those edges and was acknowledged unserved. **Fix:** the handshake's flops on
  both sides reset with hrst_n (the host's reset, asserted with reg_req low), not with rst_n; a lane reset neither
  loses nor replays an access. The same run then matched the reference at every word (1,526 words, 0 mismatches).

### Planted fault of the logic

`tests/faults/checker_flat_words.patch` makes the PRBS checker check an all-zero word like any other (the second
review's case 2 without its rule). Bench rtl on a patched copy (model lane, 2026-12-20): failures = 2 of 14, cases
silent_input (the RTL's checker count parted from the reference at word 1,729, where the dead input's all-zero words
began to count) and train_twice (at word 1,233); on the clean tree the same bench gave failures = 0 of 14.

### Cases on the model: what the bench's channels had to be (2026-12-20, tests/rtl on model/params/tt.json)

- **Seen:** the unopenable-channel case built as the project's channel with a further first-order low-pass
  (12 dB at 8 GHz) ended step 3 at code 15 with cause 5, and then step 4 locked: code 15 still opened it. With 16.5
  dB the same; with 17 dB the search stopped at code 7 and step 4 timed out; with a skin-effect loss the eye stayed
  open up to 24 dB, and at 30 dB the loop could not lock at code 8 in two of three seeds (step 2, cause 3: the
  integral ran away, +1,256 LSB and rising over 1,300 words), once the lane's two word cycles of latency were in
  the loop. **Cause:** a loss that the CTLE cannot follow closes the eye only where the phase detector's own gain is
  gone too, so "no code opens it" and "the loop locks at code 8" hardly overlap for loss alone. **Fix (of the
  case):** the unopenable channel is the project's channel with an echo one UI late, 1.5 times the main cursor: no
  CTLE code cancels a first post-cursor larger than the main cursor, and the loop still locks on it. Step 3 then ends
  with cause 5 at code 15 and step 4 with cause 7, in every seed and loop latency tried (0, 2, 3 words; seeds 1 to 5).
  A channel beyond the loop's reach at code 8 ends in step 2 with cause 3; the training code could retry step 2 at
  code 15 before it gives up (not done).
- **Seen:** model/train.py's bring-up feeds the lane's word to the reference in the same word cycle, while in the
  RTL (and in the lane) a code takes two word cycles to come back as captured decisions; the closed-eye case above
  locked without that latency and not with it. **Fix:** none in the logic; the model's bring-up should carry the
  lane's latency (reported to the model's owner).
- **Seen:** at tt the boost search ends at code 4 on the project's channel (the first window at code 8 reads h1
  negative; in model/params/tt.json of 11:38 the symbol response at code 8 has h1 = -80 mV one UI after its 311 mV
  peak, code 4 +3 mV after 215 mV); at ss it ends at 3, at ff at 5 (bench rtl, 2026-12-20): code 8 over-equalises
  the project's channel. Not a logic failure; reported to the front end's owner.
- With the vote bias (CDR_CFG 0x48) the low-loss channel's search ends low (code 1 or 2 in the runs of
  2026-12-20); trained again with the bias at 0 (CDR_CFG 0x08) it ended at code 9 with a failed bring-up in one run
  and at code 6 in the next (bench rtl, case low_loss_channel): without the bias the search stops where the
  dither of h1's sign happens to stop it (the second review's case 1).

## Model, block runs and training code (model/, sw/, bench model), 2026-12-20

Runs named here are hand runs in /tmp/dabrel/model at tt (2026-12-20) of the functions in model/blockruns.py,
unless they say otherwise.

- **R6's margin was read on another boost code's eye, and training under R6's jitter can time out.** With the loop
  delay in the model, the model stage at tt printed r6_margin_ui_min = 0.0151 (lane bench by hand on the tree of
  17:59 UTC, 2026-12-20). Cause: R6's run trained under 0.3 UIpp of 4 MHz jitter and its boost search ended at code
  9, while its margin was read on the eye of the handoff run's code 4 (on code 9's own eye: 0.0575 UI). At ss the
  lane bench then stopped in its model stage ("the bring-up with sinusoidal jitter did not lock", 19:04 UTC): trained
  under the jitter, step 2 timed out on seeds 1, 4 and 5 of 1 to 5 (model/params/ss.json): the loop's integral
  follows the jitter's frequency deviation (about +-240 ppm peak at 0.3 UIpp, 4 MHz) and its span passes step 2's
  limit (STEP2_LIM[15:8] x 4 = 128 LSB). Fix: R6's run trains without the jitter, takes it up for half an SJ period
  and is measured over two (as jtol is), on its own boost code's eye: at ss code pp 14.4, margin 0.322 UI; at tt 12.8
  and 0.355 UI (model/params/ss.json and the tt block runs of 18:19 UTC). The count of bring-ups that lock under
  the jitter is printed (`r6_trained_under_sj`); not mended: training under that jitter (step 2's integral span).
- **The model stage stopped on a channel of twice the delay (F6).** `benches/lane.py --corner tt --channel
  tests/cases/channel_long.sp` (2026-12-20, 16:28 UTC) stopped in `front_end_check`: "the symbol's window runs into
  the PRBS part". Cause: the check's PRBS part started at a fixed 5 ns, while on a 6.7 ns channel the lone symbol
  peaks at the slicers after about 6.8 ns. Fix: the PRBS part starts 10 UI after the lone symbol's peak (at 5 ns or
  later). The same run then went through: 0 errors in 1016 bits (doc/review.md, F6).
- **The model's loop ran two words faster than the transistors'.** At ss the transistor lane's sampling phase
  wandered 0.275 UI pp over the checked bits (CI run of commit 4c63f9b) where the model's held 0.16 UI. Cause, part
  one: the logic reference changed the code for the word right after the one it had consumed, while in the lane
  word k's bits reach the logic's word register 2.7 ns after the word's first bit (bench latency) and cdr_filter and
  pi_decode register the code a word edge later: the code reaches the clocks about 75 UI after word k's first bit.
  Fix: `LaneModel(loop_delay_ui=...)` applies each code that many UI into the next word (44, model/bench.py's
  LOOP_DELAY_UI). On model/params/ss.json (bring-up at +200 ppm, phase 0): margin 0.3254 -> 0.3110 UI, phase pp
  0.160 -> 0.188 UI, detrended code pp 5.0 -> 6.1; tt 0.3707 -> 0.3596 UI. Part two is in the interpolator (its
  section: the first edge after a code change).
- **The front end compresses a full-swing symbol; the .ac pulse alone overstates the eye.** F7's check (a lone
  symbol through channel and front end by transient, code 8) first gave a 231 mV peak against 281.5 mV from the
  .ac pulse, a 50 mV miss. At a tenth of the swing the two agree within 0.5 mV over all cursors (281.0 against
  281.5 mV main, -43.8 both for h1), so the .ac pulse and its new DC bin (F7's fix: a 15.6 MHz grid and the DC bin
  from a 1 MHz point, past the board's 16 kHz coupling corner) are right, and the difference is the front end's
  large-signal compression. Cause: superposition assumes a linear front end; with 0.8 Vppd into the channel the
  CTLE chain and buffer compress the peaks by some 18 %. Fix: the check runs at a tenth of the swing (F7's row in
  the review), and the same transient sends a full-swing PRBS7 burst whose samples fit a compression
  v = V_c tanh(v_lin / V_c) that the model applies at the slicer input (printed: model_compress_v and the rms error
  with and without it).
- **The interpolator delay walk cost 6 CPU-minutes.** One transient walking 64 codes (held 2 periods, 4 at the
  polarity flips, 0.5 ps step) with four slicers on ck/ckb was stopped after more than 6 CPU-minutes at tt; eight
  codes took 108 CPU-s (3.6 CPU-s a period). Causes: the slicer loads sat with balanced inputs (metastable every
  cycle, though this did not change the delays) and the 0.5 ps step. Fix: 1 ps step (the delays moved by at most
  0.06 ps against 0.5 ps, eight codes), and each code held 1.5 periods (3 at the flips) with the edges measured in
  the window from 55 ps after the change to the next change: that window is longer than a period, so it holds a ck
  and a ckb edge of that code alone, wherever the delay puts them (at most 0.18 ps from the 2-period hold, eight
  codes). The slicers decide a 50 mV input, with their operating point taken balanced (an unbalanced StrongARM on a
  clock at its trip point has no operating point that ngspice finds: "timestep too small" in the transient op).
- **The first slicer-threshold search read a wrong trim curve.** A bisection on a DC input, one decision on the
  first clock edge after the operating point, gave a non-monotonic curve (code 8: +17.1 mV, code 16: +10.1 mV) and
  6.6 mV at code 0. Cause: the first decision after the operating point is not settled (the trim DAC's inner
  nodes and the slicer's precharge start from the .op). Fix: the decision on the third clock edge: -0.8 mV at
  code 0, +39.8 / -39.8 mV at +-32, +88 / -93 mV at +-64, +246 / -280 mV at +-127.
- **ngspice's notes split a figure line.** The threshold DAC's .op per code echoed `dlev_code_N vp vn vm`; one of
  64 lines came out as `dlev_code_Note: Starting dynamic gmin stepping` (stderr, unbuffered, merged into the piped
  stdout in the middle of the line), and the parse stopped. Fix: every block-run deck appends its figures to its own
  file (`echo ... >> name.fig`) and the parse reads that file.
- **The block runs cost 6.5 to 7 CPU-minutes a corner, against about 3 asked.** Measured at tt on the loaded
  machine (eight workers on eight cores, 20 Dec): .ac over 16 codes 22 CPU-s, the front-end transient 38, the
  interpolator walk 208, the slicer thresholds 98 to 117 (11 bisection steps of 11 slicer copies, each with its
  trim DAC), the slicer's aperture and regeneration 22, the DAC ladder 5. Cause: every interpolator period costs
  about 1.5 CPU-s here (235 devices plus four slicers at a 1 ps step) and the walk needs 112 periods for 64 codes;
  a 2 ps step saved only 23 % and moved every delay by +0.2 ps, so it was not taken. Not fixed: the model bench
  stays over its CPU share (listed in the report's pending rows); cheaper ways left open are capacitor loads for
  the slicer clocks (a quarter of the devices) and fewer trim codes.
- **The slicer leaves changed under the block runs (slicer, trim_dac, thresh_dac).** The error slicers now refer
  the threshold pair 2:1 (nth = 8), the trim DAC drives a trim pair around vmid (new port vmid) and the threshold
  DAC takes vbn (its vmid is a replica of the buffer's common mode). A single dlev ratio fitted through zero no
  longer holds (the 2:1 referral compresses at the top codes: 150.6, 284.2, 396.7, 490.4 mV at codes 16, 32, 48,
  63, tt, against a ladder that is linear), and at +-0.35 V the bisection could not bracket code 48. Fix: dlev is
  measured through an error slicer (nth = 8) at codes 16, 32, 48 and 63 over +-0.6 V and the referral is
  interpolated per code; the trim curve at 0, +-32, +-64, +-127 (tt: -0.6, +-55.7, +102.5 / -100.2, +-174 mV).
- **The pad-to-slicer delay came out negative.** Taken first as the lone symbol's peak at the slicers less its peak
  at the pads (-8 ps), then as the same for the rising edges at half the peak (-2.9 ps), tt, code 8. Cause: the
  CTLE's zero leads the phase below a few GHz (group delay -22 ps at 1 GHz, -14 ps at 2 GHz, +5 ps at 4 GHz,
  +21 ps at 8 GHz, from the same run's spectra), so an equalised pulse's peak and edges move earlier than the
  front end's delay. Fix: the printed figure is the front end's group delay at 8 GHz from the lone symbol's spectra
  at the pads and at the slicer inputs. The model never needed it for its timing: its symbol response runs from the
  transmitter's EMF to the slicer inputs, so channel, pad and front end delays are all in it (R4).
- **The planted isolation fault stopped the block runs instead of failing the lock row.** With
  tests/faults/rx_term_gate_phase.patch applied (series gates on the wrong phase of cal) the .ac symbol response
  stopped at a check that H(1 MHz) stays within 5 degrees ("turned by -90.0 deg", tt): the faulty front end
  couples only through the open gates' capacitance. Cause: a sanity check written for the healthy front end made a
  designer's fault look like a bench failure. Fix: the DC bin is Re H(1 MHz) (for the healthy lane the channel's
  delay turns it by about 1.2 degrees, 0.03 % from |H|) and the largest phase over the codes is printed
  (model_dc_phase_deg). Rerun (model stage at tt on a patched copy, 20 Dec): every one of the 32 bring-ups fails,
  in step 1 with cause 2 (input not quiet: with cal high the gates now pass the neighbour's data) or in step 2 with
  cause 4 (too few valid error samples: the input is dead outside cal), lock_runs = 0, and the bench stops because
  lock_us cannot be computed.
- **The faster interpolator walk read false steps at ss.** With each code held 1.5 periods and measured from 55 ps
  after the change, the ss model stage printed steps from -4.2 to +8.3 ps, alternating code by code over quadrants
  0 and 2 (walk of 20 Dec 12:13, new pi.sp), where tt and ff read 0.7 to 3.9 ps. Cause: the measurement, not the
  interpolator: at ss a code change settles over well above 55 ps (codes 0 to 8 held 3 periods: 2.0 to 2.9 ps steps,
  monotonic; held 1.5: 87.6, 91.1, 91.9, 88.4, 96.7 ps), and with a 1.5-period hold every other code's last edge
  fell early in its window. Fix: hold 2 periods (3 at the polarity flips) and measure from 120 ps after the change
  (the window is still longer than a period, so it holds one ck and one ckb edge): codes 0 to 8 at ss then within
  0.75 ps of the 3-period hold, monotonic, for 27 % more periods (142 for the 64 codes).

## Lane bench (benches/lane.py, benches/lane_cosim.sv), 2026-12-20

- **The lane's sources set most of its time points (R7, second solver study).** Decks: the lane decks of the CI run
  of commit 4c63f9b cut to 12 to 25 ns, one ngspice each (/tmp/dabrel/r7, 2026-12-20 16:30-17:20 UTC, machine
  loaded). At tt the 2 ps cap took 47.7 time points a UI where the cap alone asks 32: every PULSE clock corner (four
  clocks, eight corners a period) and every PWL corner of the transmitter (two a UI) is a breakpoint that forces a
  point and cuts the steps after it. With the clocks written as B-sources of time (vdd/2 (1 + tanh(a sin(2 pi f t))),
  the same 10-90 % edge) and the transmitter as a B-source pwl() of time (the same waveform), 192 UI from rest took
  203 CPU-s against 266 (-24 %, 31.5 points a UI). Accuracy, interpolator code held at 22 (tt, 16 ns), against the
  same smooth deck at a 1 ps cap: the same d decisions, ck edges within 0.36 ps, slicer inputs at the ck edges
  within 1.8 mV, supply charge within 0.07 %; the smooth clocks against the PULSE clocks (both 2 ps): ck edges within
  0.54 ps, slicer inputs within 1.3 mV (the interpolator's input RC turns either into a near-sine). A 3 ps cap took
  another 22 % off at tt but stopped with "timestep too small" at ff at a ck edge (1.76 ns), with or without the
  logic's co-simulation in the deck, with gmin, abstol/vntol, itl4, rshunt or maxord 2 changed, and with trap; 2.5 ps
  stopped too. Kept: B-sources, 2 ps at every corner.
- **At ff the 2 ps cap stopped the start from rest.** The bias leaf's 200 fF filter charges on 20 uA: vbn took over
  6 ns to settle (0.338 V at 5.8 ns against 0.374 V at its .op, ff), the front end's tails were starved meanwhile
  and the slicers met their first clocks with inputs near vdd. Fix (bench): the lane run starts vbn and iref at the
  bias leaf's .op (`blockruns.bias_vbn`, an `.ic`). With it the ff lane runs at 2 ps: `benches/lane.py --corner ff`
  by hand on commit a08d07d with these changes (2026-12-20, 17:09-17:35 UTC): 0 errors in 1016 bits, eye 289 mV x
  0.91 UI, agree 0.98 % / 1.31 %, 1751 CPU-s (1.43 CPU-s a UI all in; block runs 392 s) against 3288 CPU-s at 1 ps
  in the CI run of commit 4c63f9b.
- **The lane at ff ran to its end, and sign-off still took no figure from it.** In the CI run of commit 4c63f9b the
  ff lane stopped at 2.98 ns with the 2 ps step cap ("Timestep too small"), was made again at 1 ps and decided all
  1016 bits (eye 288 mV x 0.91 UI, 3288 CPU-s); the bench printed the first attempt's stop, and sign-off voids a
  run whose output holds that line, so prbs, prbs_bits and the agreement rows had no ff value. Cause: a retry that
  the bench made after a known stop at ff. Fix: the ff corner runs at 1 ps from the start (`TMAX_BY_CORNER`); a stop
  met at any other corner still shows in the output and voids the run.
- **The planted front-end fault no longer applied.** `tests/faults/rx_term_gate_phase.patch` failed its hunk in the
  same CI run (the header lines above the series gates had been rewritten after the patch was made). Fix: the patch
  made again against the present rx_term.sp.
- **The R3 test stopped on a deck it shared.** In the CI run of commit 4c63f9b the R3 test stopped before its
  transients with "incomplete or empty netlist" in pad_cm.log: its four runs side by side each wrote and ran the
  same helper deck (the pads' common mode, pad_cm.sp) in one folder, and one ngspice read it while another wrote
  it. Fix: each run has a folder of its own.
- **The R3 test reached three of the four divider states.** `tests/test_divider_states.py` (pytest at tt,
  2026-12-20, after the dynamic divider chain and the retiming latches) shifted the transmitter's start by 0, 2, 4
  and 6 UI: every e byte equalled its d byte and no d bit was wrong in all four runs, but shifts 0 and 2 both opened
  their bytes on sent bit 7 (then 5 and 3). Cause: the dynamic divider chain does not start in the same state in
  every run from rest, so a 2-UI shift of the data need not move the byte boundary. Mended later the same day: the
  test holds the chain's state through bench-only switches until the clocks run (deserialiser section, newest
  note); all four states shown.
- **The model bench stopped with an error when no bring-up locked.** With the planted fault
  `tests/faults/rx_term_gate_phase.patch` the model stage printed lock_runs = 0 and then stopped with exit 1 (no
  lock_us to print), which a sign-off run counts as a crash, not as a caught fault. Fix: that case raises NoLock;
  bench model ends normally with lock_runs = 0 and no lock_us (the row lock_time fails on its missing figure), while
  bench lane, which has no trained state to start from, still stops.

Runs named here were made by hand in /tmp/dabrel/lane (one ngspice at a time, one thread) on the tree of
2026-12-20, unless they name a signoff run.

- **The Icarus bridge drops the top bits of a port wider than 32 bits.** The logic's co-simulation top takes one
  40-bit input vector (cin[39:0]). Driven through ngspice 45's d_cosim with Icarus (`simulation="ivlng"`), each of
  its 40 nodes stepped in turn (port-mapping deck, tt, 2026-12-20): nodes 1 to 8 of the instance's list reached
  cin[7:0] and nodes 9 to 32 cin[31:8], both in reverse order, and cin[39:32] stayed x/z whatever the nodes did.
  With ports of at most 32 bits every node reached its bit, each port MSB first in the list, in the ports' order.
  Cause: the bridge packs a port in 32-bit words and mishandles the word above the first. Fix: the bench
  compiles the logic's top inside a wrapper of its own (benches/lane_cosim.sv) whose ports are at most 16 bits
  wide, with the constant inputs (initial code and integral, the time at which the loop's reset falls) as
  parameters set at compile time; the contract's ports of the logic's top are unchanged.
- **The logic's asynchronous reset needs an edge.** The wrapper first held rst high from time 0: the loop's
  flops never saw a reset edge and pi_code stayed x (an Icarus testbench of the wrapper and the RTL). Fix: rst
  rises at 1 ps and falls at the release time.
- **A bridged output arrives a nanosecond late unless d_cosim is given a delay.** In the port-mapping deck every
  output of the Verilog appeared 1 ns after the Verilog set it. d_cosim, like the XSPICE gates and bridges,
  defaults to a 1 ns delay (known traps); the bench gives d_cosim, every adc_bridge and dac_bridge 1 ps (the
  dac_bridge's 10 ps edges are the logic's drive into the interpolator's controls).
- **Solver options for the lane transient (R7).** One deck, four solver settings (tt, 2026-12-20, the lane of the
  tree at 10:58 with 1,358 transistors: 256 UI from rest, the transmitter on the pads at +200 ppm, boost 0, dlev
  code 20, the interpolator code held at 16 by a stand-in of the logic through d_cosim so that the XSPICE bridges
  are in the deck; /tmp/dabrel/lane/study.py and compare.py, one ngspice at a time). Reference: gear with the
  default sparse solver, a 1 ps step cap and trtol 1 (ngspice lowers trtol to 1 whenever XSPICE devices are
  present: "Reducing trtol to 1 for xspice 'A' devices").

  | setting | CPU-s | CPU-s a UI | time points | decisions (96 checked, d and e) | slicer input, max / at the ck edges | ck edges | clk2g edges | supply charge |
  |---|---|---|---|---|---|---|---|---|
  | gear, 1 ps, trtol 1 (reference) | 742 | 2.90 | 20,139 | all right | - | - | - | - |
  | gear, klu, 2 ps, trtol 1 | 689 (loop running) | 2.69 | 12,082 | all right | (loop ran: not comparable) | | | |
  | gear, klu, 2 ps, xtrtol 7 | 430 | 1.68 | 12,063 | same as reference | 4.3 / 1.3 mV | 0.32 ps | 0.63 ps | 0.04 % |
  | gear, klu, 3 ps, xtrtol 7 (kept) | 348 | 1.36 | 9,594 | same as reference | 8.8 / 2.4 mV | 0.65 ps | 1.26 ps | 0.08 % |

  The step cap alone saves little while trtol is 1 (the local truncation error keeps the step near 1.3 ps); the
  option `xtrtol=7` restores ngspice's default truncation tolerance with the XSPICE devices in the deck, and the
  3 ps cap then takes a third fewer points. Kept: `.options method=gear klu xtrtol=7` and a 3 ps cap. What it costs
  in accuracy: the eye at the slicer inputs may move by up to 9 mV (2 % of a 375 mV eye), the sampling phase by
  0.65 ps (a third of an interpolator step). A first comparison with the loop running was not usable: the loop's
  trajectory depends on the first words' votes, so two solvers that agree on every bit still sampled 2 ps apart
  and their slicer inputs (the slicers' kickback) differed by up to 196 mV at single instants; the comparison
  above holds the code.
- **A 3 ps step cap stopped the lane at a ck edge once the slicers had their threshold and trim pairs.** The first
  closed-loop run at tt (tree of 11:35, 867 transistors, `--start bench --checked 254`) ended at 6.003 ns with
  "Timestep too small ... cause unrecorded" on a ck rising edge (and "singular matrix" at xsd0's internal node at
  the start, from rest). The same deck with a 2 ps cap ran past that point (to 6.6 ns, 171 CPU-s). Cause: the
  StrongARM's regeneration at a clock edge needs steps under 3 ps (the offset bench met the same at 4 to 5 ps);
  the solver study had been made on the slicers before that change. Fix: the lane bench keeps a 2 ps cap (klu,
  xtrtol 7), which the study showed equal to the reference.
- **The lane now takes 5.3 ns from rest to its first clk2g edge.** In that run ck first switched at 3.67 ns and
  clk2g at 5.30 ns (3.41 and 3.32 ns on the tree of 10:58): the interpolator's AC coupling and the new divider
  chain start late. The loop's reset falls after the channel's delay plus 24 UI (5.9 ns on the project's channel),
  and the checked bits reach the pads after 7.5 ns of transmitter time plus the channel, so the settling preamble
  still covers the start; a channel of much less delay would leave the loop released before the first bytes.
- **The transistor margin and the model's margin first measured different things.** The lane bench first printed
  the margin of the mean sampling phase over the checked bits; the model states the smallest margin over the
  phases its loop holds (its dither included). At ss (`benches/lane.py --corner ss --checked 127`, 12:37-12:50)
  the mean phase gave 0.4223 UI against the model's 0.3255 (22.9 %), while the CDR's own dither there was
  0.150 UIpp. Fix: `margin_ui` is now the smallest distance of any ck or ckb edge (plus the slicer's aperture)
  in the checked window to the nearer eye edge, as the model's; the mean phase's margin is printed beside it
  (`margin_mean_phase_ui`). Recomputed from the same runs' waveforms: tt 0.3305 UI (model 0.3707, 12.2 %), ss
  0.3568 UI (model 0.3255, 8.8 %).
- **At ff the 2 ps cap stopped the lane in its start from rest.** `benches/lane.py --corner ff --checked 127`
  (12:50-12:59) stopped at 2.982 ns with "Timestep too small" after "singular matrix" warnings at iref (the
  supply ramping from 0) and at the interpolator's xpi.on. The same deck with a 1 ps cap ran to 6 ns (165 CPU-s,
  /tmp/dabrel/lane/repff). Cause: at ff the start-up edges are sharper than the 2 ps cap's Newton steps can follow.
  Fix (bench): a lane transient that stops with "Timestep too small" is made again once with the study's
  reference cap, 1 ps, and the run prints `lane_retry = 1` and `tmax_ps`. The whole ff run with it has not been
  made yet.

## Deserialiser, divider chain and latency (deser_1to2, deser_1to8, div2, retime_latch; benches deser_chain, latency), 2026-12-20

Newest first. Runs: `benches/deser_chain.py` (chain run) and `benches/latency.py` (bench latency), by hand in a
scratch run folder, 2026-12-20, on this session's tree.

- **The R3 test's sampling phase fell on the data's transitions in CI.** In the CI runs of commits 429bbdb and
  3421a09 the four forced states gave four byte boundaries (3, 6, 1, 4) and every e byte equalled its d byte, but
  every state read 10 to 12 d errors in 40 bits (code 58; by hand at about 17:20 UTC, before the interpolator's and
  slicer's changes, code 22 and 0 errors). Cause, as far as found: the test takes its phase from the peak-distortion
  best phase of the no-channel pulse at boost 0, which is a doublet there (pre-cursor -11.3 mV against a 15.1 mV
  main cursor, opening 0.8 mV; scratch run, tt): its best phase sat 12 ps into the UI, on the transitions the
  transient shows at the slicer inputs (10 to 16 ps), while the interpolator's delay at code 58 matched its walk
  within 0.3 ps. Not mended: the test is a listed miss (xfail; signoff/pending fault/R3); a phase taken from the
  transient's own transitions, or the project's channel in the run, are the ways left open.
- **The latency bench stopped at ff after the bench's sources and the leaves changed.** In the CI run of commit
  429bbdb bench latency at ff stopped at 6.2 ns with "timestep too small ... trouble with node iref" (2 ps cap; the
  same bench at ff with doubled wires, and at tt and ss, ran). With the bias started at its operating point (as the
  lane bench does) it stopped at 7.07 ns at the same node, with or without KLU (by hand, ff, 20:00-20:05 UTC). Cause
  not found: the node is the bias diode's own, a few fF behind 2 kOhm from vbn, and the leaves on vbn changed that
  day (the interpolator's tails now sit on vbn for good, the slicer took two dummies). Fix: at ff the bench runs at
  a 1 ps cap (its first run went through: by hand, ff, 20:05-20:08 UTC); tt and ss keep 2 ps.
- **R3: the divider chain's four states, forced by switches; m and s alone were not enough.** The R3 test
  (`tests/test_divider_states.py`) now holds the chain from t = 0 with bench-only `sw` switches (100 ohm) from each
  div2's state nodes to a rail, and opens them at 5.47 ns. That is mid-way through a low half of ck, 1.3 ns after the
  interpolator's clocks reach full swing (4.16 ns at tt). The product netlist is unchanged. First cut: only m and s
  were held. Forced states 00 and 01 then both opened their bytes on sent bit 7 (tt, by hand, 2026-12-20). Cause: sb
  was left to the clocked slave, which copies m, so while held sb = s and the first div2's q and qb (ck4, ck4b) were
  both low. The second div2 then sat with one side of both C2MOS halves open, and it lost its forced state at the
  release. Fix: hold sb = not s as well, and set m as the master leaves it in that half period. For the first div2
  that is m = not s (ck low). For the second it is m = not s when its clock ck4 is held low and m = s when held high.
  Run: pytest at tt, 2026-12-20, one run at a time. The four states gave byte boundaries 3, 7, 1 and 5, with
  5 bytes compared in each run. No e byte differed from its d byte and there were no d bit errors. Each release came
  31 ps from a ck edge, and clk2g made no edge in the nanosecond before it. CPU: 149 to 185 s a run, 711 s for the
  whole test. This replaces the 0/2/4/6-UI shifted starts, which showed 3 of 4 states (Lane bench section).

- **Latency (bench latency, rows latency and latency_2x), 2026-12-20, runs by hand (`benches/latency.py --corner C
  --wire-scale W`), netlist_sha1 ea3de2a77d3e (ff wire_scale 1: e96c294951c4, differing only in header comments).**
  All checked bytes right (8 to 13 a run); rtl/rx_capture.sv counted in Icarus: 3.5 clk2g cycles (1.75 ns) from
  byte 0's capture to the clkw edge that registers its word. Figures in ns, worst byte, referred to the eye's centre:

  | corner | wire_scale | total_ns | analog (pad to capture) | pad to sample | sample to launch | launch to capture | capture setup | cpu_s |
  |---|---|---|---|---|---|---|---|---|
  | tt | 1 | 2.7060 | 0.9560 | 0.0383 | 0.6715 | 0.2463 | 215 ps | 114 |
  | tt | 2 | 2.7152 | 0.9652 | 0.0384 | 0.6809 | 0.2466 | 204 ps | 112 |
  | ss | 1 | 2.7186 | 0.9686 | 0.0403 | 0.6886 | 0.2405 | 195 ps | 112 |
  | ss | 2 | 2.7340 | 0.9840 | 0.0404 | 0.7041 | 0.2396 | 174 ps | 108 |
  | ff | 1 | 2.6942 | 0.9442 | 0.0356 | 0.6613 | 0.2478 | 227 ps | 303 (two runs) |
  | ff | 2 | 2.7008 | 0.9508 | 0.0355 | 0.6677 | 0.2478 | 225 ps | 250 (two runs) |

  Doubled wire loads add 9 to 15 ps. The ff rows take two runs because the first one samples 25 to 28 ps early.
- **The latency bench at ff: its first checked bytes wrong, and its sampling phase left to chance.** At ff the
  interpolator's clocks run from 3.2 ns, and the bytes captured at 3.2 to 4.2 ns were wrong while the front end
  was still settling from rest (right from 4.73 ns on); and with the interpolator code and the transmitter's start
  fixed, the sampling edges sat 25.7 ps (0.41 UI) before the eye's centre at ff but 4.8 ps after it at ss. Cause:
  the checked window began at the divider's third edge, not after the lane had settled; the phase was not chosen.
  Fix: bytes count only after 5 ns; a run whose edges sit more than a quarter UI from the centre (or that decides a
  byte wrong) is repeated with the transmitter moved by the measured offset, as the CDR would move the clocks, and
  only that run counts. Run: latency, ff, wire_scale 1 and 2.
- **The latency bench named its bytes by their capture times.** Each byte's first bit was taken as
  round((capture - start) / UI) - lag; at ss the clocks still drift by 2 to 3 ps a byte while the interpolator
  settles, the rounding slipped by one bit after a few bytes, and correct bytes were counted wrong (2 of 6). Fix:
  consecutive captures hold consecutive bytes (byte k starts at base + 8k), one base for the run, the latency
  limited to (0, 64 UI) so that PRBS7's 127-UI period cannot alias it. Run: latency, ss, the same raw file analysed
  again.
- **The latency bench at ss checked bytes from before its clocks ran.** The first version sent 64 UI of PRBS7 before
  its 48 checked bits, sized on the tt run (first clk2g falling edge at 4.50 ns); at ss the interpolator's clocks
  first toggle at 6.6 ns and the first clk2g falling edge comes at 7.77 ns, so every "checked" byte was read before
  the tree carried data (4 of 4 wrong; the bytes after 8.2 ns were right). Cause: a settling time fixed for one
  corner, the same mistake as F6. Fix: the run lasts 11.5 ns at every corner and checks every byte captured from the
  divider chain's third clk2g falling edge on (at least four), wherever that falls. Run: latency, ss, before and after.
- **A 2 ps step cap in the latency bench.** The 1 ps cap cost 380 CPU-s at tt (224 UI); with 2 ps the figures moved
  by a few ps (total_ns 2.7012 against 2.7050 at tt, pad-to-slicer 7.9 against 6.1 ps), far below the 10 ns row, for
  160 CPU-s. Run: latency, tt, both caps (the 1 ps run with a longer preamble).
- **The first stage's sampling latches settled too slowly at ss with doubled wires.** The chain run gave every byte
  right, but a held node of the first-stage cell on din1 sat 176 mV (then, with `ld` fixed, `a` 158 mV) from vdd/2,
  against 300 mV and more everywhere else. Cause: `la` and `ld` at 1 fin (two in series) drive 2 and 4 gate fins plus
  doubled wire, and the odd slicer's latest decisions (50 ps after ckb at ss, doubled wires, +-5 mV inputs) leave
  them about 50 ps; a 1-fin stack needs about 60 ps for the whole swing there. Fix: `la` and `ld` at 2 fins (no
  added transistors). Run: chain run, ss, wire_scale 2: held_from_trip_mv 176 -> 158 -> 313.
- **The chain run's first margins read 0.1 ps and the dynamic nodes' droop 166 mV at tt, both bench errors.** The
  first-stage edges were the mean of the n-th ck4 and n-th ck4b crossings, and ck4b had one crossing more from the
  start-up, so each "edge" sat half a period off; and the droop was read up to 1 ps before the opening edge's 50 %
  point, when the node already follows its input (the clock edges last about 10 ps). Fix: each ck4 crossing is paired
  with the nearest ck4b crossing; a held level is read from 30 ps after the closing edge (past its clock
  feedthrough) to 10 ps before the opening edge. Run: chain run, tt, the same raw file analysed again.
- **F1, retiming by delay (first-light review): fixed by logic.** The first-light tree sampled both slicer streams
  on one ck4b edge whose place was set by nine inverters in each div2 output; at ss the even stream's hold margin
  was 2.8 ps, and at ss with doubled wires the stage took the next even bit. Now the even slicers' complement
  passes a latch transparent while ck is low (`retime_latch`, a new leaf), so both streams of a tree change after
  ckb rises; the divider chain toggles on ck rising (rx_lane: `Xdv4 ck ckb ...`), and the first stage samples on
  each ck4 edge, a divider delay after ck rising, inside the streams' common window. Every delay in the window
  (retiming latch, odd slicer, divider, sampling latch) tracks the corner and the wire load; no delay chain is left.
  Chain run (two slicers, the retiming latch, the divider chain, one deser_1to8, ideal ck/ckb, PRBS7 at +-5, +-35
  and +-300 mV per bit; netlist_sha1 94210ecc9c59, i.e. with the slicer's trim pair of 11:24 UTC), 24 bytes a run,
  0 errors everywhere; first-stage margins after the sampling latch's own setup and hold (ps):

  | corner | wire_scale | setup | hold | ck -> ck4 | odd stream after ckb | retimed even after ckb | held level from vdd/2 (min) | droop (max) |
  |---|---|---|---|---|---|---|---|---|
  | tt | 1 | 41.9 | 59.6 | 22.3 | 15.5-28.9 | 8.5-10.7 | 326 mV | 10.5 mV |
  | tt | 2 | 37.5 | 59.6 | 27.0 | 18.4-33.9 | 10.2-13.3 | 338 mV | 9.6 mV |
  | ss | 1 | 35.7 | 57.1 | 29.4 | 20.5-39.0 | 10.1-13.6 | 306 mV | 22.1 mV |
  | ss | 2 | 28.0 | 56.9 | 37.0 | 25.1-47.3 | 12.6-18.0 | 314 mV | 22.8 mV |
  | ff | 1 | 45.5 | 60.7 | 18.0 | 12.5-23.0 | 7.2-9.0 | 346 mV | 7.2 mV |
  | ff | 2 | 43.4 | 61.0 | 21.0 | 14.3-26.1 | 8.5-10.6 | 359 mV | 6.5 mV |

  The second stage's window is 128-132 ps (setup) and 96-111 ps (hold), the outputs against clk2g falling
  206-231 / 259-269 ps. The setup side is the tighter at ss (the odd slicer's slow decisions at a few mV); a slower
  divider would even the two out, but 28 ps (0.45 UI) is kept as it stands.
- **Cost (R7).** The trees, the retiming latches and the divider chain are dynamic C2MOS (no keepers, no local
  clock buffers: every cell takes both clock phases from the divider's complementary outputs). Counts: deser_1to2
  58 -> 22, deser_1to8 348 -> 132, div2 62 -> 22, retime_latch 4; in the lane: two trees and two retiming latches
  272 (first light: 696, i.e. 39 %), dividers 44 (124); 316 in all against 820. A dynamic node holds for at most
  250 ps (second stage at 2 GHz); the leakiest corner (ss, 100 C) moves a held level by at most 23 mV (table above).
  Not reached: a third of 696 (232). The next cut would be a 1:4 per stream on ck4 and clk2g (four samplers gated
  by clk2g's level inside ck4's low phases, which clk2g never crosses, one ungated latch on ck4 high, two
  intermediate and four output latches): about 116 transistors a tree with the polarity fixes, i.e. about 232 for
  both, at the price of a new leaf and two more inputs per tree (each stream's complement). It was not taken: its
  gated samplers put three devices in series on each side, which slows the sampling latches that already set the
  tightest margin (setup 28.0 ps at ss with doubled wires), and it would save only about 40 transistors of the lane.

## Slicer, threshold DAC and trim DAC (slicer, thresh_dac, trim_dac; bench thresh), 2026-12-20

### 8-bit threshold DAC (first-light review F2), 2026-12-20

dlev is eight bits (rx_lane dlev7..dlev0, DLEV [7:0], dlev_adapt, train_seq; doc/interfaces.md records the
deviation from the architecture's dlev[5:0]). thresh_dac: two 8-bit R-2R ladders of 800 kOhm / 1.6 MOhm whose legs
have one device to each reference (49 transistors, against 61 for the 6-bit ladders of transmission gates); 20 fF
across vthp, vthn and 3 fF from each to vss. Figures in the block interfaces (thresh_dac); runs below.

- **The ladders' own current made the 8-bit steps uneven (DNL +-0.6 LSB).** Seen (scratch .op sweeps of all 256
  codes, 2026-12-20): R = 400 kOhm gave steps of vthp - vthn from 0.47 to 1.85 mV at tt (LSB 1.14 mV, worst at the
  carries of codes 208, 224, 240), 0.39 to 1.66 mV at ff; with ideal references the same ladder gave DNL
  -0.14..0. Cause: in a voltage-mode R-2R every leg thrown changes the current drawn from the high tap by about
  span / 6R whatever its weight, and the replica's Rb turns that into a change of the span: about 256 Rb / 6R =
  0.4 LSB a leg. Fix: R = 800 kOhm: DNL -0.30..+0.31 / -0.26..+0.26 / -0.31..+0.32 LSB at tt / ss / ff. Through the
  slicer the unevenness almost vanishes (the same loading moves the pair's common mode, which the slicer refers
  back): DAC steps of 0.81 and 1.50 mV come out 1.50 and 1.55 mV at tt (benches/thresh.py).
- **One .op in 256 converged to a false point.** Seen (the same sweep at ff, code 241): the replica's taps 18 mV
  low and 15 uA more from the supply, with vbn unchanged; a transient from that point went straight back to the
  right one (vhp 0.686 V), and the same .op with a .nodeset of the taps found it. Fix: model/blockruns.dlev_levels
  takes the taps from an .op at code 0 and starts every code's .op from them (.nodeset). That was not enough at
  ff_hot_lowv (code 7: vmid 10 mV low; the bench stopped on its guard, crossed run of 17:38): a code whose vmid
  still strays more than 2 mV from code 0's is now taken from a 2 us transient that starts at its .op (vmid 0.4902
  V there, run of 17:56); one that strays after that stops the run.
- **12 fF across the pair left the ripple over one LSB at ff.** Seen (benches/thresh_dac_char.sp through
  benches/crossed.py, 17:46 UTC; 12 fF across vthp, vthn and 3 fF to vss): vthp - vthn 0.76 / 0.57 / 0.97 mV pp at
  tt / ss / ff, 1.95 mV at the error slicer's input at ff against its 1.75 mV mean step. Cause: the kick grows at ff
  (common mode 17 mV pp there) and the LSB shrinks. Fix: 20 fF: 0.48 / 0.36 / 0.62 mV pp, 0.97 / 0.72 / 1.25 mV at
  the slicer input (18:01 to 18:12 UTC).
- **More decoupling slows the DAC to about 31 ns a time constant.** Seen (the same deck at tt): a code step
  48 -> 255 takes 166 ns to come within one LSB (118 ns with 12 fF). Consequences: dlev_adapt's one code a 4-word
  window runs about four windows ahead of the DAC (a dither of a few codes, about +-3 mV, which the model does not
  carry: STEP2_LIM's dlev span went from 4 codes of 8 mV to 8 codes of 2 mV); and a lane transient started from
  rest (uic) would reach its checked bits (8 ns) with vthp - vthn far from its value. Fix for the bench:
  benches/lane.py starts vthp and vthn at the DAC's .op for the run's code (blockruns.dlev_start, an .ic); on
  silicon the DAC has microseconds from power-up. Checked on the DAC and the bias alone started as the lane starts
  (uic, supply ramped in 100 ps, code 150 at tt, scratch deck, 18:13 UTC; the .op gives 171.4 mV): vthp - vthn
  22.8 / 53.3 / 138.4 mV at 8 / 16 / 60 ns without the .ic, 157.7 / 160.3 / 168.3 mV with it (the bias's own start,
  vbn's 200 fF charged from 20 uA over about 5 ns, pulls the ladders while vmid is high), 170.1 / 170.4 / 171.1 mV
  with vbn also started at its .op (a lane-wide start, left to the lane bench's owner). The deck's own settling
  run from rest (uic, slicers unclocked)
  ran over 12 minutes and was dropped; its code-step run stops at ss and ff ("timestep too small" at 91 ps, node
  ir, clocks and input stopped), not mended.
- **A per-code threshold table through the slicer costs four times the 6-bit one.** 256 slicers in each of 13
  transients would take about 1,300 CPU-s a corner. Fix: benches/thresh.py measures every eighth code, 255 and both
  codes of the DAC's six smallest and six largest steps (57 slicers), and estimates the rest through the slicer's
  transfer at each code's .op: 197 to 250 CPU-s a corner against 300 to 331 for the 6-bit table. The estimate
  (vthp - vthn alone) overstates the steps' spread (1.09 to 2.48 mV at tt against 1.50 to 1.66 mV measured at the
  DAC's extreme steps), so the bench prints the measured smallest step and the estimate's largest.
- **The model's slicer-threshold block run.** The error-slicer copies lost their trim DACs (trim pair on vmid, as
  the trim DAC at code 0 leaves it): 484 devices in each of its 11 transients against 616; the DAC's .op at every
  eighth code and 255 (34 .op runs, the ladder's DNL of 0.3 LSB left out) instead of 256 (32 CPU-s at tt). The run
  took 70.7 / 59.5 / 71.9 CPU-s at tt / ss / ff (model/params.py, 2026-12-20, machine shared by eight workers)
  against 70 to 110 before.
- Runs (2026-12-20): benches/thresh.py --corner tt / ss / ff: dlev_max_mv 492.72 / 529.36 / 445.15, dlev_lsb_mv
  1.932 / 2.076 / 1.746, dlev_lsb_min_mv 1.499 / 1.608 / 1.272, dlev_lsb_est_max_mv 2.475 / 2.655 / 2.212,
  dlev_lsb_main_max_mv 2.220 / 2.404 / 1.949, dlev_monotonic 1 / 1 / 1, dlev_offset_mv -0.925 / -1.650 / -0.608,
  vmid_v 0.4978 / 0.4472 / 0.5561, cpu_s 210.3 / 196.9 / 250.4. benches/thresh_dac_char.sp at tt:
  dlev_dac_code48_mv 54.98, vmid_v 0.4980, dac_power_uw 26.85, ripple_vthp_mv 10.81, ripple_vthn_mv 10.21,
  ripple_vmid_mv 1.95, ripple_dlev_dac_mv 0.76, ripple_slicer_mv 1.52, dlev_dac_code255_mv 292.11, lsb_dac_mv
  1.146, settle_ns 117.9, settle_half_ns 132.9 (Cdd 12 fF); with 20 fF (through benches/crossed.py at tt / ss /
  ff) ripple_dlev_dac_mv 0.485 / 0.359 / 0.624, ripple_slicer_mv 0.970 / 0.718 / 1.247, dac_power_uw 26.85 /
  23.91 / 29.33, settle_ns 165.6 at tt (ss, ff: the run stopped, above). Crossed corners (benches/crossed.py,
  bench thresh): doc/crossed_corners.md, every crossing monotonic, 0 to 441.8 .. 544.4 mV. python3
  benches/lane.py --bench model --corner tt (17:50 UTC): lock_runs 32, lock_failures 0, lock_us 2.792, trained
  dlev 82 at boost 4, model_cpu_thresholds_s 57.8, cpu_s 185.7 (its model_dlev_lsb_mv and model_dlev_top_mv still
  read code 63: model/bench.py). python3 benches/rtl.py: failures = 0 of 14 (lock_us 2.69 / 2.69 /
  2.57 at tt / ss / ff's model parameters; trained dlev 83 / 74 / 85).

### Ports (decided 2026-12-20 11:25 UTC; every instance line in the repository was edited with the blocks)

- `slicer inp inn thp thn clk q qb trp trn vdd vss`, parameters `dvtp=0 dvtn=0 nth=4`. The port list is
  unchanged, but `trp`, `trn` are now the gates of a trim pair (voltages), not current inputs into the integrating
  nodes: q = 1 when (inp - inn) > (nth/4)(thp - thn) + (trp - trn). They must be driven (by a trim_dac, or tied to
  vmid); a floating trp/trn is a floating gate. `nth` is the threshold pair's fins: 4 for the data slicers
  (thp = thn = vmid), 8 for the error slicers (dlev referred 2:1).
- `trim_dac t6 t5 t4 t3 t2 t1 t0 sgn vmid trp trn vbn vdd vss`: one port added (`vmid`, the reference of its
  outputs). trp = vmid + Vt/2, trn = vmid - Vt/2 with Vt = Vtrim(code) for sgn = 0 (threshold up), the opposite for
  sgn = 1. No current reaches the slicer at all (F3). Since the rework of 16:50 UTC (trim DAC rework, below) the
  outputs hang on resistors from vdd and vmid drives only the DAC's cascode gates.
- `thresh_dac d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdd vss`: `vbn` added, for the replica of the gain buffer's
  output common mode that sets vmid.
- Settling, for benches that change codes: a trim word settles to 0.5 mV at the slicer's clock edges within 108
  ps (64 -> 63) to 608 ps (0 -> 64) at tt, 858 ps at rc_hi_ff the longest (benches/trim_dac_char.sp, 2026-12-20,
  netlist of 16:50 UTC). The threshold ladder's output is 400 kOhm into about 6 fF (about 2.5 ns). Hold a new code for
  several clock periods (the logic waits `settle` words).

### Trim DAC rework: resistor loads, a steered pair, 19 devices (trim_dac, bench trim_dac_char), 2026-12-20 evening

Design review R11 (range +-5 sigma of the total offset at ff, step at most 3 mV at the slicer input), the 0.05 mW
budget and R7 (the lane's cost follows its transistor count). Failures met, newest first; runs are scratch .op
sweeps in /tmp/dabrel/trim/scratch over tt, ss, ff and the four crossings unless a bench is named.

- **A diode master for the pair's tails moved the outputs' centre with the corner.** Seen: with Npd as a plain
  diode the centre (trp + trn)/2 sat -23 to +12 mV from vmid at code 0 over the seven conditions. Cause: the tails'
  Vsd (0.23 to 0.30 V) and the diode's Vsg (0.20 to 0.27 V) move opposite ways over the corners, and ASAP7's short
  copies follow their drain voltage by several % per 0.1 V. Fix: Npr (gate g2, the pair's size) holds the master's
  drain where the tails' drains sit at code 0: -11 to +11 mV.
- **Standing sinks beside an injecting pair put the centre 28 to 94 mV above vmid.** Seen (first resistor-loaded
  cut: the PMOS pair injecting into the sinks' nodes, 2-fin vbn sinks, 2026-12-20): centre 28 to 94 mV above vmid
  and the range 133 to 221 mV over the seven conditions. Cause: each output's current was the difference of two
  mirror currents (20 - 15 uA), which multiplies their errors by four, and the sinks' output conductance (a 1-fin
  vbn mirror carries 7.07 / 9.05 / 10.0 uA at 0.1 / 0.2 / 0.4 V, tt) took part of the pair's signal as their drains
  moved. Fix: the pair feeds two diodes whose 1:1 copies are the whole sinks, under cascodes on vmid.
- **The source-and-sink trim DAC could not reach +-5 sigma at ff, and drew 55 uW there (R11, budget).** Seen:
  +-167.7 mV at ff (benches/trim_dac_char.sp) and +-155 mV through the slicer (bench offset's trim curve at ff,
  12:47 UTC: 164.6 mV on the trim pair gave 155.9 mV), against +-182 mV (5 x 36.3 mV, the untrimmed sigma at tt;
  35.5 mV at ss); 55.4 uW at code 127 at ff. Cause: the PMOS copy that sourced the trim current into the higher
  output had 0.05 to 0.09 V of Vsd at the top codes at ff (vmid 0.556 V plus 84 mV under vdd 0.735 V), so it
  compressed and the outputs' centre fell with the code; three copies of the trim current flowed at full scale.
  A larger current or resistor only moves trp closer to vdd. An NMOS differential pair straight into the outputs
  does not fit either: the lower output reaches 0.33 V at ss_cold (vmid 0.445 V), and a vbn tail alone wants 0.2 V.
  Fix: no current is sourced into an output. Each output hangs on 20 kOhm from vdd and is pulled down by an NMOS
  sink; a degenerated PMOS pair, steered by a resistor DAC on the bits, moves current from one sink to the other
  at a constant sum, so the centre stays at the load drop (the gain buffer's, scaled: 10 uA into 21 kOhm, as
  vmid's replica). 19 devices (33 before), 36 uW at tt at every code. Results and what stays open: below.
- **Cost (R7).** 33 -> 19 transistors a trim DAC: four trim DACs 132 -> 76, 56 fewer in every lane run.
- **Results** (benches/trim_dac_char.sp through benches/crossed.py, 2026-12-20 16:56 to 17:31 UTC, repeated on
  2026-12-21 with the same figures; table in the block interfaces, trim_dac): range +-263.2 / +-231.7 / +-275.6 mV
  at tt / ss / ff on the trim pair, +-203.3 (rc_lo_ss) to +-313.5 mV (rc_hi_ff) over the crossings, 12 % over
  +-5 sigma (182 mV) at the lowest; largest step 2.59 mV, monotonic everywhere; 30.8 to 40.1 uW.
- **The range spreads by 1.54 between rc_lo_ss and rc_hi_ff.** The pair's gain is RL / (Rs + 2/gm), and 2/gm, about
  a third of the sum, does not follow res_scale. The range stays over 182 mV and the step under 3 mV.
- The range through the slicer, the centre's drift and the kickback ripple, open here, are settled or recorded in
  "Trim DAC and bias start-up" under the circuit repairs of 2026-12-21.

### Design failures and fixes

- **Decision memory: the NAND latch's state loaded the StrongARM outputs (mended 2026-12-20).** Seen:
  benches/slicer_char.sp got 2 of 17 decisions wrong at ss, ff_hot_lowv and rc_lo_ss (+2 mV after a 1 decided 0).
  Memory sweep (scratch deck, data slicer with trp = trn = vmid; edge pairs +-50 mV then a in 0.25 mV steps;
  threshold after a 1 minus threshold after a 0; 2026-12-20): 1.75 / 2.75 / 1.25 mV at tt / ss / ff, 0.75 ss_cold,
  3.25 ff_hot_lowv, 1.25 rc_hi_ff, 3.75 rc_lo_ss, symmetric about 0; the trim DAC of that hour added +0.6 mV at
  word 0 at ss (100 C), which is how +2 mV after a 1 failed. Cause, by runs at ss: twice the precharge time (4 GHz
  clock) left the memory as it was (2.5 mV, 0.5 mV grid), so the internal and tail nodes do precharge; the NAND
  inputs driven through ideal buffers of outn / outp (a fixed 0.35 fF in their place) gave 0; buffering only the
  NAND's input PMOS gave -1.5 mV, only its NMOS +4.5 mV. While both StrongARM outputs fall together (to about 0.31
  V at ss, 10 to 25 ps after the edge), the input PMOS of the NAND whose output is high (source and drain at vdd)
  forms its whole channel, the other (drain at 0) part of it, so the output that went low last time falls slower
  and the decision leans to the other side; the NAND's NMOS and the Miller charge of the low latch output (which
  rises while both NAND inputs are low) lean the other way, less. Waveforms (ss, +1 mV): 10 ps after the edge
  outp - outn was +0.41 mV after a 1 and +2.31 mV after a 0, and after a 1 it turned negative by 15 ps. Fix: a
  PMOS capacitor (1-fin rvt, source = drain) from each StrongARM output to the opposite latch output, which forms
  its channel in the state where the input PMOS's is short (2 devices, 25 a slicer, 8 more in the lane), and the
  latch's feedback PMOS 3 -> 1 fin (it only holds q, qb while outn, outp are high; more fins load q and qb). At 2
  fins (same dummies; 18:24 to 18:29 UTC) the supply stayed at 15.22 / 14.38 / 20.00 uW (tt / ss / ff) against
  16.09 / 14.22 / 18.57 at 1 fin, but clk-to-q at 2 mV was 0.3 to 1.0 ps slower and q or qb missed 10 / 90 % at
  the half period on 11 of 19 edges at ss (4 at 1 fin): 1 fin kept.
  Tried at ss and not kept: input PMOS at 2 / 1 fins (memory 1.5 / -0.5 mV; 1 fin cost 19 ps clk-to-q), input
  PMOS rvt at 3 / 4 fins (1.75 / 2.25 mV), the NAND's NMOS at 8 / 12 fins (1.5 / -0.25 mV; 12 fins: tau 6.9 ps,
  clk-to-q +13 ps), a 1-fin lvt dummy (-1.75 mV), no xa / xb precharge (memory beyond +-2.5 mV, 2 devices fewer), a
  6-device latch without the outn / outp NMOS (clk-to-q +10 to +19 ps, more supply). Result: see the runs of this
  revision; the memory is -0.25 to +0.75 mV at the seven conditions. Toggling decisions at 1 to 2 mV are now 0.6
  to 2.8 ps slower: the memory had helped every toggle (the ideal-buffer reference, with no memory, was slower
  still at ss: 39.95 / 53.96 ps at 2 mV, 17:20 UTC).
- **The trim DAC starved the slicer's precharge (F3, first-light review).** Seen at first light: at ss, codes 112
  to 127 left the slicer unable to decide over +-384 mV and the step grew from 2.0 to 4.9 mV a code. Cause: the
  trim current was sunk from an integrating node in both clock phases; the precharge devices carried it, so the
  node started low. Fix: no current reaches the slicer at all; the trim is a voltage on a trim pair (below).
- **A trim current injected only during evaluation is neither linear nor corner-stable.** Seen (scratch runs of
  the first-light slicer with an ideal current sunk from xb while clk is high, threshold found by a bang-bang
  tracking loop on the input, buffer common mode of each corner, 2026-12-20): threshold against current at tt
  12.5 / 26.7 / 51.9 / 111 / 199 mV at 2 / 5 / 10 / 20 / 30 uA (5 to 9 mV per uA), at ss 17.3 / 39.2 / 79.2 / 189 /
  355 mV, at ff 9.7 / 19.3 / 36.1 / 73 / 116 mV: the slope grows 1.3 to 4 times over the range and doubles from ff
  to ss. Cause: the signal pair's differential current compresses at large inputs (the inn device nears cut-off),
  while the trim current does not; a step of at most 3 mV at ss up to +-200 mV then leaves under +-90 mV at ff.
  Fix: trim by a symmetric voltage on a third pair of the signal pair's size, whose compression matches the
  signal pair's: threshold against trp - trn = 20 / 50 / 100 / 200 / 250 mV gave 19.4 / 49.4 / 99.3 / 199.2 /
  249.0 mV at tt, 19.5 / 49.0 / 98.9 / 198.6 / 248.5 at ss, 19.5 / 49.5 / 99.5 / 199.4 / 249.3 at ff (same bench).
- **A one-sided trim voltage compresses.** Seen (same bench): with thn = vcm - V and thp = vcm (the pair's common
  mode falling by V/2) the threshold was 18.5 / 43.4 / 75.4 / 94.3 / 102.3 / 104.7 mV for V = 20 / 50 / 100 / 150 /
  200 / 250 mV at tt (the same within 10 % at ss and ff). Cause: the trim pair's overdrive falls with its common
  mode. Fix: the trim DAC both sources into one side and sinks from the other, equal currents, so the common mode
  stays at vmid.
- **Subthreshold mirror copies made the first trim code too large and the top codes too small.** Seen (.op of
  all 256 words, scratch sweeps, 2026-12-20): the first cut (no cascodes, 4-fin PMOS copies, one 4-fin sink diode)
  gave 3.1 mV at code 1 at tt against a mean of 1.9 mV over codes 1 to 64, and 190 mV at 127; with the array's
  cascode added the sink still carried 1.6 to 1.7 times the source at code 1, the difference flowing into vmid.
  Cause: drain-induced barrier lowering of copies in weak inversion whose drains sit 0.1 to 0.4 V from their
  diodes'. Fix: a cascode on the unit array, 16-fin PMOS diode and copies, a stacked 8-fin sink diode with a copy
  cascoded by its upper gate; now code 1 gives 2.32 / 2.53 / 2.12 mV (tt / ss / ff), full scale 178.9 / 183.6 /
  164.8 mV, monotonic (benches/trim_dac_char.sp at tt; the same sweep as a scratch deck at ss and ff).
- **The threshold ladders moved their own references.** Seen (.op of all 64 codes, first replica at 19 uA with
  200 / 400 kOhm ladders, 2026-12-20): steps of vthp - vthn from 2.45 to 6.75 mV at tt (mean 4.54 mV), the jumps at
  the ladder's major carries. Cause: each ladder draws a code-dependent current (up to 2 % of the replica's) from
  the replica's taps, and the taps' resistance turns it into a code-dependent reference. Fix: ladders of 400 / 800
  kOhm and the replica at 38 uA (a 4-fin tail, loads halved): steps 4.03 to 5.17 mV at tt, 4.43 to 5.48 at ss,
  3.54 to 4.60 at ff.
- **dlev's 6 bits cannot give both the range and the LSB asked (closed: the 8-bit DAC above).** F2 asks 0 to about 500 mV at the slicer
  input with an LSB of at most 1 % of the main cursor (about 2.7 mV): 500 / 2.7 = 185 codes, more than the 64 of
  dlev[5:0] (rx_lane's ports and the register map keep 6 bits). With the range (0.5 V) kept, the LSB is about
  9 mV at the bottom of the range and about 6 mV at the top (the 2:1 referral compresses there). Fix proposed: an
  8-bit dlev (rx_lane ports dlev7..dlev0, DLEV [7:0], dlev_adapt 8 bits): two more legs in each ladder
  (8 devices each side), LSB about 2.3 mV at the bottom.
- **Decision memory of 1 to 4 mV after a 1 (mended: the first note of this list).** Seen (scratch bench: on edge
  pairs, first +-50 mV, then +-a; data slicer with its DACs, 2026-12-20): after a 1, +a decides 0 for a = 1 mV
  at tt and ff and for a = 2 mV at ss (4 mV decides right at every corner); after a 0, -0.5 mV decides right at
  tt and ff. The first-light slicer
  (two pairs, same bench at ss) failed 0.5 mV after a 1 and 1 mV after a 0, and decided 2 mV right. Waveforms at
  ss: for 20 ps after the edge both StrongARM outputs sit near 0.31 V and part by only a few mV, in the direction
  of the latch's last state; likely cause, not proven: the NAND SR latch loads outp and outn differently in its two
  states while both outputs are falling together, and the third pair (more current into the integrating nodes)
  makes that common fall deeper. Tried: inverters between the StrongARM and a NOR SR latch: at tt the memory fell
  under 0.5 mV after a 1 (but 0.5 mV failed after a 0), at ss 2 mV failed after a 0 instead, and q was slower; not
  kept. The memory acts like a threshold that moves up after a 1 (as a small first-tap feedback would); it is far
  under the eye's 70 mV, but it widens the offset search's result by up to its size. (The cause and the fix are in
  the first note of this list.)

### For the model (slicer figures at tt / ss / ff)

From benches/slicer_char.sp through benches/crossed.py's header (tt / ss / ff, 2026-12-20 17:40 to 17:44 UTC, the
slicer with its memory dummies); data slicer with its trim DAC at code 0, 1 fF on q and qb, input about vmid:
- clk-to-q, 50 % clk to 50 % q, rising / falling q (ps): 50 mV 19.7 / 29.3, 26.8 / 39.9, 15.4 / 23.0; 10 mV
  23.8 / 33.5, 32.5 / 45.7, 18.6 / 26.2; 2 mV 28.3 / 38.0, 38.5 / 51.8, 22.3 / 29.9; 1 mV 30.2 / 39.9,
  41.0 / 54.2, 24.2 / 31.7.
- regeneration time constant (latch outputs' difference from 20 to 200 mV): 3.66 / 5.19 / 2.79 ps.
- smallest input whose clk-to-q still ends by the half period (62.5 ps), from the 1 mV decisions and tau:
  about 2 uV / 0.2 mV / 0.02 uV.
- effective sampling instant (half the weight of a step before it): 1.7 / 3.7 / 1.7 ps after the clock pin's
  50 % crossing; aperture 10 to 90 %: 4 / 6 / 4 ps (2 ps grid).
- decision memory (threshold after a 1 minus after a 0, 0.25 mV grid): 0.25 / 0.75 / -0.25 mV; 0.25 ss_cold,
  0 ff_hot_lowv, -0.25 rc_hi_ff, 0.75 rc_lo_ss (17:46 to 17:54 UTC). The model may take the slicer as memoryless.
- thresholds: dlev through an error slicer per code from benches/thresh.py (its printed table); the trim DAC's
  Vtrim per word from benches/trim_dac_char.sp, referred 1:1 by the slicer.

### Runs of this revision

- benches/thresh.py --corner tt / ss / ff (2026-12-20): dlev_max_mv 487.95 / 524.22 / 440.79, dlev_lsb_mv 7.745 /
  8.321 / 6.997, dlev_lsb_max_mv 9.351 / 9.977 / 8.251, dlev_lsb_min_mv 6.120 / 6.664 / 5.603, dlev_monotonic 1 / 1 /
  1, vmid_v 0.4978 / 0.4471 / 0.5561, cpu_s 314.0 / 331.3 / 300.5.
- benches/slicer_char.sp through benches/crossed.py's header, the tree of 17:40 UTC (trim DAC of 17:34, threshold
  DAC of 16:50), 2026-12-20; before (the slicer of 12:57, 23 devices) -> after (25 devices), tt / ss / ff /
  ss_cold / ff_hot_lowv / rc_hi_ff / rc_lo_ss:
  decision_errors 0 -> 0 at all seven (of 17; 2 of 17 at ss, ff_hot_lowv, rc_lo_ss in the 12:35 to 12:50 runs,
  with the earlier trim DAC's +0.6 to +0.9 mV at word 0 when hot); decision_memory_mv 1.75 / 2.75 / 1.25 / 0.75 /
  3.25 / 1.25 / 3.75 -> 0.25 / 0.75 / -0.25 / 0.25 / 0 / -0.25 / 0.75 (the old slicer's threshold after a 1 sat
  at +1.875 mV at rc_lo_ss, 0.125 mV from the +2 mV decision); non-CMOS at the half period 0 / 4 / 0 / 2 / 0 / 0 /
  0 -> 0 / 4 / 0 / 2 / 0 / 0 / 2 (of 19); clk-to-q at 2 mV rising 27.27 / 36.72 / 21.43 / 35.71 / 25.63 / 22.17 /
  34.64 -> 28.29 / 38.52 / 22.34 / 36.39 / 27.49 / 22.92 / 36.82 ps, falling 37.45 / 50.73 / 29.31 / 48.59 / 35.24 /
  30.07 / 48.61 -> 38.01 / 51.75 / 29.90 / 48.75 / 36.56 / 30.49 / 50.00 ps; at 1 mV rising 28.52 / 38.15 / 22.49
  -> 30.22 / 40.96 / 24.17, falling 38.70 / 52.15 / 30.37 -> 39.91 / 54.20 / 31.71 ps (tt / ss / ff); at 50 and
  10 mV within -0.9 to +0.5 ps (tt, ss, ff); regen_tau_ps 3.531 / 5.018 / 2.696 / 4.668 / 3.550 / 2.830 / 4.717 ->
  3.655 / 5.187 / 2.793 / 4.828 / 3.670 / 2.929 / 4.881 (+3.4 to +3.6 %); aperture 4 / 6 / 4 / 6 / 4 / 4 / 6 ps and
  sampling instant unchanged; kick_diff_mv 0.706 / 0.453 / 0.987 -> 0.714 / 0.462 / 1.006, kick_cm_mv 6.23 / 3.99 /
  9.63 -> 6.22 / 3.99 / 9.56; clock 0.984 / 0.859 / 1.173 fF unchanged; slicer_supply_uw 15.21 / 14.40 / 19.87 /
  12.88 / 16.49 / 20.04 / 14.56 -> 16.09 / 14.22 / 18.57 / 12.79 / 16.81 / 18.71 / 13.93; cpu_s 114 to 166 a run.
  The slower 1 and 2 mV toggles are the memory's lost help: every clk-to-q edge of the deck toggles q, and the old
  memory added half its size to each (at ss 1 mV acted as 2.375 mV, now 1.375: tau x ln(2.375 / 1.375) = 2.8 ps,
  measured +2.8 ps rising, +2.05 falling). The runs were made by a scratch runner that writes benches/crossed.py's
  header and leaves (the slicer leaf swapped); rc_lo_ss repeated through benches/crossed.py itself (18:31 UTC) gave
  the same figures to the last digit.
- benches/trim_dac_char.sp at tt: trim_code1_mv 2.32, trim_max_mv 178.95, trim_min_mv -178.95, trim_step_max_mv
  2.32, trim_monotonic 1, trim_supply_uw_0 8.58, trim_supply_uw_127 49.36, settle 233 / 108 / 483 / 733 ps,
  ripple_trim_mv 3.04, decision_errors_384mv_code127 0; at ss: trim_code1_mv 2.53, trim_max_mv 181.49,
  trim_step_min_mv 0.71, trim_monotonic 1, settle 358 / 233 / 608 / 858 ps, ripple 2.62 mV,
  decision_errors_384mv_code127 0; at ff: trim_code1_mv 2.13, trim_max_mv 167.66, trim_monotonic 1, supply 9.2 /
  55.4 uW (code 0 / 127: over the 0.05 mW budget at full scale), settle 233 / 108 / 483 / 608 ps, ripple 3.56 mV,
  decision_errors_384mv_code127 0.
- benches/thresh_dac_char.sp at tt: dlev_dac_code12_mv 54.89, vmid_v 0.4983, dac_power_uw 26.86; under two error
  and two data slicers at 8 GHz ripple_vthp_mv 8.61, ripple_vthn_mv 5.53, ripple_vmid_mv 2.08, ripple_dlev_dac_mv
  3.58 (about 7 mV pp at the error slicers' inputs, 2:1), dlev_dac_code63_mv 283.94 (the .op gives 288.3: the
  kickback moves the mean by 4.4 mV), settle_ns 9.99 (never within 2 mV: the ripple is wider). See the failure
  below.
- **The error slicers' kickback ripples the threshold ladder's outputs (closed: the 8-bit DAC above).** Seen (benches/thresh_dac_char.sp
  at tt, 2026-12-20): 3.6 mV pp on vthp - vthn between clock edges (8.6 mV pp on vthp), about 7 mV pp referred to
  the error slicers' inputs, and a 4.4 mV shift of its mean at code 63. Cause: 8-fin threshold pairs kick a 400
  kOhm ladder output held by only 5 fF. Fix not yet made: more decoupling on vthp and vthn (ideal capacitors cost no
  simulation time; 20 fF would cut the ripple about four-fold and slow a code step to about 8 ns, two dlev_adapt
  windows) or a lower ladder resistance with a stiffer replica; to be rerun with benches/thresh_dac_char.sp and
  benches/thresh.py.

## Offset bench (bench offset), 2026-12-20

Failures met building `benches/offset.py` (bench `offset`), each with its cause and fix. Runs are scratch runs in
/tmp/dabrel/offset unless named otherwise, all on 2026-12-20, on the leaves in the tree at the time given; "old
leaves" are the slicer and trim DAC of 10:23 UTC (trim current into the slicer's integrating nodes in both clock
phases), "new leaves" those of 11:25 UTC (a trim pair in the slicer, a static voltage trim DAC, F3).

Design review R7 (bench cost), 2026-12-20 16:35 to 18:50 UTC, scratch runs in /tmp/dabrel/offset/r2 and r3.
"Snapshot leaves" are the leaves of 16:40 UTC, frozen for the comparison; "live leaves" the tree of 17:34 UTC
(eight-bit threshold DAC, the trim DAC and slicer then being reworked). CPU seconds are the bench's own `cpu_s` on
this machine, shared with other runs (the same deck's CPU time moved by up to 30 % between hours).

- **The offset bench stopped at ss on a slicer still regenerating.** On the slicer with the mended decision memory
  (18:34 UTC), bench offset at ss exited non-zero: 5 decisions read with q at 0.51 to 0.60 V and qb under 0.04 V
  (bench offset by hand, ss, 18:58 UTC); with the holding pmos at 2 or 3 fins it still met 2 and 3 such reads (one at
  q 0.354 V, qb 0.264 V), so the count follows the search, not the size. Cause: the search steps the slicer's input
  to within a fraction of a millivolt of its threshold, with no noise in a transient, and at ss (regeneration tau
  5 ps) such a decision is not complete at the bench's read, early in precharge; the lane takes q only at the next
  clock edge (the retiming latch holds at ck rising, the odd slicers' first deserialiser stage samples on ck4 after
  it). Fix: a slicer not at CMOS levels at the first read is read again 25 ps later, 10 ps before the next rising
  edge; one still not at CMOS levels then fails the bench as before, and the count is printed (`late_reads`). Run:
  bench offset by hand, ss, commit b2b8709 with this change (19:15-19:25 UTC): late_reads = 4, no undecided slicer,
  trimmed 2.707 mV, untrimmed 102.38 mV, trim range +248.3 / -248.7 mV, LSB 1.67 to 2.26 mV, 595 CPU-s.
- **R7: the bench cost 983 / 1063 / 1417 CPU-s at tt / ss / ff in CI, three to five times its five CPU-minutes.**
  Cause: device evaluation, 10 us per BSIM-CMG device and Newton iteration at about 44 time points and 3.5 to 4
  iterations a 125 ps clock cycle; the time points are set by the truncation error, not by the 4 ps cap (one sample
  free-running at tt: 706 points in 16 cycles at a 4 ps cap, 659 at an 8 ps cap with chgtol 1e-16). That times 100
  samples of 123 devices and about 28 cycles; and two DC runs that each started from nothing: the .op of 256 trim
  DACs (44 CPU-s at tt, gmin stepping) and the chain's 16 separate .op runs (67 CPU-s). At ff the 4 ps step stopped
  the first run, and every later run went at 2.25 ps. Fix (bench): (1) the CTLE chain's offset is DC and comes from
  its .op, as R7 planned: in the trim-curve and mismatch transients each sample's slicers hang on its own gain
  buffer and bias leaf, the buffer's inputs held at the second CTLE stage's .op outputs (97 devices a sample, not
  123); 10 samples at tt: the same 40 trims, 3 thresholds moved by one 0.5 mV bisection step. (2) A step ends at
  its first counted 0 (the step's decision is then 0 whatever follows; tests/test_offset_search.py checks the rule
  against the two-decision one for every sequence). (3) One sample a deck: a deck lasts as long as its slowest
  slicer, 22 to 24 cycles on average against 26 to 28 for ten samples. (4) The DC runs are sweeps: the trim DAC's
  256 words in Gray order with ramped bits (0.7 to 2 CPU-s), the chain's 16 codes (16 CPU-s, the same Voc as 16
  .op runs within 0.003 uV, 100 samples at tt). (5) The trim curve's anchors are bracketed outward from the DAC's
  own output at the word (10 decisions, 0.03 mV bracket at tt) instead of 12 bisection steps on +-512 mV.
  (6) Each clock's first rising edge takes 40 ps and its cycle's decisions are not read (next note).
  Comparison, snapshot leaves at tt, the same seeds, 100 samples: old bench 1085.7 CPU-s (trim curve 111,
  mismatch 852 with the chain .op, leakage 60; 17:01 UTC) against 569.0 (58, 457, 48; 18:06 UTC). Trims found: 393
  of 400 the same, 7 one code apart (the old found 0x80 where the new found 0x81 on two, and so on); on the same
  word the trimmed thresholds' bracket middles agree within 0.56 mV (327 of 393 equal). offset_trimmed 2.000 ->
  1.938 mV (residual sigma 0.815 -> 0.770 mV at code 8), offset_untrimmed 106.45 -> 106.65 mV (sigma 36.26 ->
  36.28), trim_lsb_max 2.301 -> 2.314 mV, trim_lsb_min 0.941 -> 0.937, range +176.50 / -178.00 -> +176.30 / -178.21,
  trim_zero_words 1.250 -> 1.401 mV; leakage 0.2549 -> 0.4413 mVpp at the slicer inputs, 3 of 4 leakage trims equal
  in both (the leakage figure moves from run to run by that much: 0.40, 0.25, 0.39 and 0.44 mVpp in four runs of
  the same deck; it is the difference of two runs whose slicers sit on their thresholds). Not met: the mismatch
  run's floor is about 100 samples x 22 cycles x 0.19 CPU-s a sample and cycle at tt, over 400 CPU-s, before the
  trim curve and the leakage run; the five CPU-minutes assumed one decision a step and no threshold measurement
  after the search. Final runs by hand on the tree of 18:34 UTC (slicer of 18:34, trim DAC of 17:34, threshold DAC
  of 18:12), /tmp/dabrel/offset/final: tt (18:48 UTC) cpu_s 663.3 (trim curve 76, mismatch 443, leakage 141, the
  idle leakage run stopped at 8.26 ns at 4 ps and was made again at 3 ps); ff (18:36) 640.0 (83, 500 at 3 ps, 51);
  ss (18:58) 513.0 (64, 396, 49), but the bench exits non-zero there: 5 decisions of the mismatch run (and one of
  the trim curve's) left q at 0.51 to 0.60 V with qb under 0.04 V at the read, short of 90 % of 0.665 V (the
  slicer's slow q at ss, its header's "q or qb short of 10 / 90 %"; the run on the slicer of 18:31 had 2). Against
  the CI run's 983 / 1063 / 1417 CPU-s, still about twice the five CPU-minutes.
- **The first clock edge from the operating point stops the transient at ff.** With a 4 or 3 ps cap the stepped
  runs at ff ended in "timestep too small" 8 to 10 ps into the first ck edge (node iref0 or sp0); at tt the same
  happened at a 6 and an 8 ps cap (first ck and ckb edges); with the edge delayed to 562 ps it failed there, with
  40 ps edges it ran: it is the first evaluation from the .op state, not the time. Fix: a pwl in series with each
  clock's pulse makes only the first rising edge 40 ps, and the first cycle's decisions are not read (one sample
  free-running at ff: 16 cycles at 4 ps). Not fully fixed: at ff the trim-curve deck still stopped at 216 ps and a
  mismatch deck at 396 ps on later edges at 4 ps (live leaves, 17:45 UTC), so those run at 3 ps; the retry's step
  is now kept per kind of deck. method=gear (maxord 2) did not help at ff, nor gear, rshunt, reltol or trtol at 8 ps
  at tt.
- **The transient resolves a trim to about one code.** 10 samples at tt (snapshot leaves), against the 4 ps cap:
  2 ps moved 11 of 40 trims by one code, 3 ps 5 of 40, 4.5 ps 19 of 40 (all up by one signed code), and bracket
  middles by up to 2.2 mV; the worst residual stayed 2.0 to 2.5 mV. A slicer without noise that sits within its
  decision memory of its threshold follows the integration error. So "the same trims" between two versions of the
  bench means within a code on a few slicers, as above; the figure (worst residual against 8 mV) does not move.
- **The threshold DAC's .op ended on vmid = -44617 V at ff** (eight-bit thresh_dac of 16:50 UTC, default solver,
  gmin stepping reported "completed"), and the trim DAC sweep then failed. KLU (or a nodeset) gives 0.5561 V, and the
  same as the default solver at tt and ss within 0.03 uV. Fix (bench): KLU for that .op, and the bench stops when
  vmid, vthp or vthn is not between the rails.
- **The trim DAC's words in one binary .dc sweep: stops, and 0.24 mV loose.** The first sweep (words in binary
  order, several bits thrown at once) stopped in gmin stepping at word 234 on the snapshot leaves once vmid moved by
  27 nV, and on the live leaves it differed from the .op of 256 DACs by up to 0.24 mV at words 240, 160, 80: at the
  default reltol (1e-3) the DC solution is only that exact. Fix: Gray order with each changing bit ramped over the
  quarter steps between words, and reltol 1e-5 in that deck: the sweep and the 256-DAC .op then agree within 5 uV
  (live leaves, tt) and 0.45 uV (snapshot leaves).

- **One decision a search step is not the logic's decision (R7's plan).** The plan took one slicer decision a search
  step, a transient having no noise. Old leaves, sample 0's slicer D0 at tt: the search ended at word 21 with
  -2.5 mV left, while the same slicer held at each word has its threshold at -2.81 (word 20), -2.19 (21), -0.69 (22)
  and +2.56 mV (24): the decision taken at word 22 right after word 20 said 0 where the settled slicer says 1.
  Held at one word near its threshold, the slicer's decisions alternate from cycle to cycle (18 of about 80 steps
  tied). New leaves (ideal trim sources, below), three samples: one decision a step changed 4 of 12 search results
  by a code and a fixed word's threshold by up to 2.3 mV. Cause: a noise-free slicer near its threshold has a
  period-2 cycle (its decision memory), so a single decision depends on the one before; with the old leaves the
  trim DAC's nodes also needed about two cycles to settle after a code change and carried the last decision into
  the next (F3). The logic waits `settle` words after each change and takes the majority over `words` words, a tie
  deciding 0. Fix (bench): a step's decision is 1 only if its two counted decisions are both 1 (`--count 2`; a
  tie decides 0, as in the logic), after `--settle` discarded ones. New leaves: settle 0, 1 and 3 gave the same 12
  search words and trimmed thresholds; one fixed-word threshold moved by 0.375 mV between settle 0 and 1 (exp2,
  11:48 UTC). Old leaves needed settle 1 as well (settle 1 and 3 agreed within 0.125 mV; exp_settle, 11:05 UTC).
  The bench runs settle 0, count 2: two clock cycles a step.
- **The trim DAC settles in up to a nanosecond, not in a clock cycle.** New leaves at tt, one DAC through word
  changes 0 -> 14 -> 15 -> 64 -> 63: trp - trn was within 0.1 mV after 230 to 410 ps, and 125 ps after the change it
  was still 0.9 to 19.9 mV off (dac_settle.py); the bench's six-change sequence gives 979 ps worst (full-scale sign
  change). The logic waits 4 words (8 ns) after each trim change, so the lane is not affected, but a bench taking a
  step every cycle or two on the real DAC decides on an unsettled trim. Fix (bench): the DAC is static, so its
  settled outputs at every word come from its .op, and the mismatch run drives each slicer's trim gates with ideal
  sources at those voltages; run 2 measures its anchors with the real DAC (held at its word from the operating
  point) and with the ideal sources and prints the difference; the settling time is printed (trim_settle_ps).
- **Larger time steps and metastable starts stop the transient.** A maximum step of 5 ps or more (and 4 ps before
  the next fix) ended in "timestep too small" at a slicer clock edge (node named ir0, xa or ns); from the operating
  point a slicer whose clock is high sits balanced in evaluation, and every NAND latch balanced at q = qb, and both
  resolve in the first picoseconds. Fix: both clocks start low (ckb's first rising edge half a period after ck's),
  `.ic` puts every NAND latch at q = 1, and the maximum step is 4 ps. Checked on two samples at tt (old leaves):
  2, 3 and 4 ps gave the same trim words and thresholds within one 0.25 mV bisection step.
- **At ff the 4 ps step stops the transient too.** Run 2 at ff (12:29 UTC) ended at the first ck edge with
  "timestep too small" (node iref0). Fix: a stepped run that the solver stops is made again from its start at
  three quarters of the step (4, 3, then 2.25 ps), the retry printed, and the bench's later runs start from the step
  that ran. At ff (12:47 UTC) 4 and 3 ps both stopped and 2.25 ps ran the trim curve (183 CPU-s against 119 at tt).
- **ngspice's `stop when time > t` fires at every later time point** (shared library: `resume` advanced one step
  at a time). Fix: `delete all` and a new `stop when` before every `resume`.
- **The first leakage figure was the slicers' own kickback.** The first leakage run printed 2.29 mVpp at the
  slicer inputs while the transmitter sent; the quiet run showed 2.14 mVpp with nothing sent: the four slicers'
  kickback into the buffer's outputs. With the transmitter idle and sending on the same deck, the searches still
  ended a code apart on three of four slicers (old leaves): near its threshold a slicer follows any disturbance of a
  fraction of a millivolt. Fix: the leakage is the difference of the two runs while both still hold trim 0 (data at
  the pads, search not begun), at the CTLE input (rx_term's outputs) and at the slicer inputs; the trims found are
  printed side by side.
- **Old leaves at tt fail R11 (the F3 record).** Run 2 on the old leaves (100-sample bench, 11:18 UTC, stopped after
  run 2 when the new leaves landed): thresholds -255.5 mV at sign 1, magnitude 120, and +239.4 mV at sign 0; steps
  grow to 8.9 mV a code at the top magnitudes (26 steps above 3 mV, from magnitude 97 up), and the anchors at
  magnitudes 112 and 127 could not be bracketed within +-512 mV: the slicer stops deciding there, as F3 found at ss.
- **Cost, and a deck too large for the solver.** Device evaluation is nearly all of the stepped transient's time:
  9.6 us per device and Newton iteration, about 4 iterations and 50 time points a clock cycle at a 4 ps maximum
  step. With ideal trim sources one sample (front end and four slicers, 123 devices) costs about 0.24 CPU-s a clock
  cycle at tt when it runs alone. All 100 samples in one deck did not finish the mismatch run in 21 CPU-minutes
  (tt, 12:05 to 12:26 UTC; stopped), against about 13 expected from one sample: the cost grows faster than the
  device count. Fix: the mismatch run steps its samples in decks of ten (`--chunk`): 100 samples then took 736
  CPU-s at tt (bench offset by hand, tt, 12:30 UTC; the whole bench 951 CPU-s: trim curve 119 s, leakage 53 s).
  That is still three times the five CPU-minutes a corner that the plan gave the bench (its estimate took one
  decision a step, and the search alone is nine steps of two clock cycles for 400 slicers).

## Front end, interpolator and bias after first light (ctle_stage, gain_buf, rx_term, pi, bias), 2026-12-20

**Fixed for the slicer's replica (written 2026-12-20 10:40 UTC, kept fixed from 11:45 UTC on):** gain_buf keeps its
load, RL = 285 Ohm x res_scale per side; its tails change from 76 to 74 fins of nmos_lvt per side, mirrored from vbn
(the bias leaf's 2-fin diode at 20 uA), i.e. a tail ratio of 37:1 to the diode (was 38:1); its input pair goes from
160 to 240 fins of nmos_slvt (lower Vgs: more tail headroom, which raises each tail's current by about 2.6 % through
the mirror's output conductance, so the 74 fins carry what 76 carried before); Rs stays 150 Ohm x res_scale. Output
common mode (own op, rx_term -> two ctle_stage -> gain_buf with 6 fF per side, 2026-12-20): 0.498 V tt, 0.444 V ss,
0.557 V ff; tail Vds 0.283 / 0.231 / 0.348 V. The figures per corner also stand in the block interfaces (gain_buf).

### Front end (rx_term, ctle_stage, gain_buf, bench ctle)

- **The CTLE's and the buffer's tails sat at the edge of saturation at ss.** Seen (first-light review; own op of
  rx_term -> two ctle_stage -> gain_buf at ss, 2026-12-20): tail Vds 0.201 / 0.190 / 0.192 V (stage 1, stage 2,
  buffer) against a tail Vdsat of 0.183 V; over a +-0.225 V swing at 1 GHz stage 1's low-side tail fell to 0.139 V,
  and to 0.126 V at a 0.25 V DC input. Cause: 192-fin input pairs at 4.4 uA/fin need Vgs 0.27 V, taken from a
  0.475 V input common mode, and 220 Ohm loads drop 0.215 V at ss (R +15 %, current nearly constant), so stage 2
  and the buffer saw 0.46 V at their inputs. Tried first: tails at a quarter of the current density (a local wide
  diode) -- a mirror's current between 0.15 and 0.2 V of Vds is set by its output conductance, not its Vdsat: at
  0.15 V it kept 0.87 of its 0.3 V current against 0.83 at the lane's density (own mirror sweep, ss), too little
  for four extra devices a stage. Fix: wider input pairs at a lower density (384 fins in each stage, Vgs 0.23 V at
  tt; 240 in the buffer, 0.247 V), 200 Ohm stage loads, tails cut to 88 and 74 fins to stay inside the power
  budgets (the higher Vds raises a tail's current through that same output conductance). Tail Vds at ss now 0.247 /
  0.250 / 0.231 V; stage 1's tail stays at or above 0.173 V over the +-0.225 V swing.
- **A wider pair with the same Rs is less linear, not more.** With 384-fin pairs and Rs still 500 Ohm, stage 1's
  fundamental at +-0.225 V and 1 GHz fell to 0.936 / 0.915 of its small-signal gain at ss (codes 0 / 15; first cut
  0.945 / 0.928). Cause: the pair's linear range is about I_tail x (Rs + 2/gm); a larger gm shrinks 2/gm and steers
  more of the tail at the same input. Fix: Rs 550 Ohm: 0.944 / 0.923 at ss, 0.970 / 0.958 at tt, 0.975 / 0.968 at
  ff. It also lowers the DC gain (two stages -7.99 dB at tt, was -6.0) and raises the top code's peaking (21.54 dB
  at tt, 20.15 dB at ss, 19.99 dB at ff; ctle_peaking asks 12 dB at ss); the buffer's larger pair gives back
  about 1 dB. PRBS7 through the channel at the buffer output (own runs, scratch eye deck with four slicer loads,
  2026-12-20), eye height x width: tt code 8 378 mV x 0.88 UI (first cut 402 mV x 0.90 UI), code 15 391 mV x
  0.75 UI; ss code 8 366 mV x 0.85 UI, code 15 379 mV x 0.74 UI; ff code 8 329 mV x 0.91 UI. Runs: scratch decks
  in /tmp/dabrel/frontend/exp and /eye, and bench ctle at tt, ss and ff (benches/crossed.py tt|ss|ff deck
  benches/ctle.sp), 2026-12-20.

### Interpolator (pi, bench pi)

- **A code change moved the next ck edge the wrong way (found in the lane).** In the CI run of commit 4c63f9b
  (bench lane, ss) the first ck edge after 42 -> 43 came 4.9 ps early, about 0.08 UI of the sampling margin at ss.
  Glitch deck (the lead's: the pi alone with its bias and 8 fF loads, codes 42, 43, 42, 38, 46, 38, 47 each held 8
  periods, the change at eight phases; figure: how far a ck edge lies outside the span of the old and the new
  settled delay; /tmp/dabrel/piglitch2, 2026-12-20): gate-switched cells 4.87 ps at ss for +-1, and a ck pulse lost
  on 8-code steps. Cause: each cell switched two tails' gates between vbn and vss. On th 0 -> 1 one gate fell
  within 10 ps and the other rose 30 ps later, so the cell's 37 uA stopped for about 20 ps, and each change drew a
  gate's charge from vbn, moving all 16 tails. Both are common-mode current steps, and the converter is
  single-ended per side. Fix: one tail per cell, always at vbn, steered by two switches and one inverter whose trip
  point sits high (8 pmos fins on one rvt nmos fin), so the switches overlap in both directions. 8-fin switches
  kicked the common mode by 20 mV with their gate charge (2.1 to 2.8 ps), 2-fin slvt did not; 2+1 lvt fins in the
  inverter left a gap (46 -> 38 5.8 ps early). After, +-1 changes 0.12 / 0.22 / 0.14 ps at tt / ss / ff, 4 to 9
  codes 1.00 / 0.95 / 1.56 ps, no pulse lost. Where sel flips, cells 0 and 15 take th through 20 kOhm into 2 fF
  (about 40 ps), so that a unit does not enter a pair whose clock was just inverted and still settles: 31 <-> 32
  0.38 / 0.75 / 0.35 ps (3.49 ps at ss undelayed, 3.03 ps with 80 ps). Not mended: after 4 codes or more the
  converter's AC coupling (Rfp, Ckp) recalls the old phase for about 100 ps (50 kOhm gave 0.33 ps at ff from
  1.56), and +-2 changes across a flip read 0.95 / 1.40 / 0.58 ps, the flipped clock settling through the input RC.
- **Bench pi and the model's interpolator walk cost too much CPU for CI (design review R7).** Bench pi took 356 to
  381 CPU-s a run (CI run of commit 4c63f9b), the model's walk (model/blockruns.py pi_delays) 125 to 176 CPU-s a
  corner. Cause: 337 periods at a 0.5 ps step cap, every time point set by the cap, 90 % of the time in device
  evaluation. The 5 periods a code were not waste: after a change the edge still moved by up to 0.37 / 0.11 /
  0.04 ps in the second / third / fourth period at tt and 1.88 / 0.60 / 0.24 ps at ss, and holding neighbours for
  different counts moved their step by the difference of their lags (0.27 ps at ss). Fix, bench pi: the same
  schedule at a 2 ps cap (the lane's) with KLU (equal figures at 70 % of the CPU). Against the 0.5 ps walk no step
  moved by more than 0.036 / 0.020 / 0.054 ps at tt / ss / ff and every delay by +0.1 to +0.3 ps; CPU 72 to 83 s.
  The bench's clocks became the lane's (model/blockruns.py clock_sources), which moved no step by more than
  0.045 ps. Fix, model walk: the four slicers on ck and ckb became capacitors of the charge a slicer's clock pin
  draws up to vdd/2 (0.78 fF at tt, 0.67 fF at ss), then KLU and a 1.5 ps cap (2 ps scattered the ff steps by
  0.13 ps): no step moved by more than 0.067 ps, CPU 43 to 61 s. Not fixed: at ss two periods a code do not
  settle. Against six periods a code the walk reads delays -1.91 to +1.45 ps and steps up to 0.90 ps off (3
  periods a code, 4 at a flip, halve it at 53 CPU-s), and one code a walk is measured a period later than its
  neighbour where the delay passes the change's phase (code 35 at ss: 0.69 ps).
- **Bench pi loads ck with 3 fF a slicer clock input; the slicer's pin draws 0.78 fF up to vdd/2 (0.98 fF over the
  full swing) at tt** (_slicer_clock_load, 2026-12-20). Not changed: bench pi has only pi and bias among its cells,
  and its figures stay comparable with the runs before; the model's walk takes the measured pins.
- **The interpolator cost half a lane's devices' worth of evaluation for a static job.** 235 transistors, 192 of
  them in the 16 mixer cells (a th inverter, four gate switches, two tails and a pair of pairs per cell), every one
  evaluated at every time step of a lane transient. Fix: one I pair and one Q pair shared by all cells, and each
  cell's tail gates driven by two inverters supplied from vbn (gi = not th, gq = not gi): six devices a cell, 143 in
  all (bench pi prints `devices`). Bench pi's own CPU at tt fell from 796 s to 453 s (both with the machine loaded,
  2026-12-20).
- **Shared pairs bend the interpolation law.** A shared pair's current moves with the code, and at low density
  (weak inversion) a unit's gm is larger than at full current, so the unit next to a pure phase weighs more than
  1/16. With 64-fin pairs (the first cut's total gate area) the steps at tt ran 1.38..3.24 ps, largest next to the
  pure phases (bench pi via scratch netlists in /tmp/dabrel/frontend/pi, tt, 2026-12-20). Cause: too much of the
  pair in moderate inversion at full weight. Fix: 192-fin pairs (3.1 uA/fin at full weight), whose gate load is
  taken out of Cg (16 -> 12 fF): tt 1.73..2.81 ps, ss 1.34..3.18 ps, flatter than the first cut's linear weights
  (1.18..2.31 tt, 0.78..2.57 ss) in the middle of a quadrant. 128 fins gave 1.65..2.90 ps at tt but 3.60 ps at ss.
- **The last step into a pure phase is the largest.** In every quadrant the step into the pure phase (codes
  15 -> 16 and alike: 2.81 ps at tt against 1.73 ps for the step before) stood out. Neutralisation caps for the
  pairs' Cgd (2.25 fF, kept, no device) moved it by 0.05 ps only. Cause, found on 2026-12-21: the pair carrying
  one cell had no Vds and lost part of its weight. The headroom repair took it out (Interpolator headroom).
  The load caps went from 10 to 6 fF when the neutralisation caps came, as those add 4.5 fF to each output.

### Bias (bias, bench bias_char)

- **bias_char's settling measure failed on its first run.** The new start-up figure (vbn within 1 mV of its final
  value after iref steps from 0 to 20 uA) read the operating point's vbn through a vector of the `op` plot, which
  the transient plot cannot see ("no such vector as 'dv'"), and then a 5 ns window that ended before vbn settled
  ("out of interval"): from no reference the diode and the 200 fF on vbn slew at 20 uA, about 0.1 V/ns. Fix: the
  final value is carried as a control-language variable, and the window is 20 ns. Start-up 10.1 ns at tt, 8.0 to
  13.1 ns at the crossings (benches/crossed.py, 2026-12-20 12:35 UTC). In the lane the mirror gates and the
  interpolator's 100 fF add to what vbn slews, so a run from rest needs an idle time longer than that.

### Crossed corners

- The interpolator with doubled wire loads (bench pi after design review R7's cut, 2026-12-20 17:36 to 17:40 UTC):
  steps 1.621..2.732 ps at ss_cold and 1.467..2.591 ps at ff_hot_lowv, monotonic, no miss; with doubled wires the
  worst stays at the locked ss corner, 1.218..3.653 ps (against the 4 ps of pi_step_2x; duty within 2.43 %, skew
  3.56 ps). Crossed corners (the interpolator with doubled wire loads) has the rows.
- Nothing of rx_term, ctle_stage, gain_buf, pi or bias missed at the four crossings (ss cold, ff hot at the low
  supply, R and C +15 % with ff devices at 0.735 V and 0 C, R and C -15 % with ss devices at 0.665 V and 100 C);
  doc/crossed_corners.md has the table. The interpolator's worst step of all seven conditions is at the locked ss
  corner (3.18 ps), not at a crossing (2.89 ps at rc_hi_ff).

## Lane (levels and lane bench)

- **The whole lane has no operating point that ngspice finds.** `benches/lane.py` first started the transient from
  the operating point: dynamic gmin, true gmin and source stepping and the transient op all failed (every node
  NaN), at tt. Bisection (front end, interpolator, dividers, slicers, trim DACs, deserialisers added group by
  group, each op on its own) showed each group's op converging, and the failure coming with the deserialisers
  together with the slicers and the threshold DAC; `.nodeset` and `.ic` on the deserialisers' latch nodes, the
  slicer outputs, the clocks and the divider states did not cure it. Cause: dozens of static latches with clocked
  keepers and the divider's toggle loop, held by clocks that are not at rails at the operating point (the
  interpolator's output stage is AC-coupled, so at rest it sits at its trip point). Fix: the lane transient starts
  from rest (`uic`): the supply rises in 100 ps, the divider chain starts from its own zero state (or from `.ic`,
  in the R3 test), and the transmitter's EMFs sit at the pads' own common mode (an `.op` of rx_term) so that the
  board's 100 nF coupling capacitors start uncharged. The idle period and the 112-bit preamble cover the start-up
  (the channel's delay alone is 3.4 ns). The .ac run that chooses the boost keeps only the front end and its four
  slicers, and the interpolator delay run keeps only the interpolator and its loads, so both still start from an
  operating point.
- **The behavioural lane was too stiff to run.** The first closing of the lane on behavioural views (ideal
  track-and-holds as `sw` switches, tanh decisions with gains of 1e4) took 2 CPU-minutes a nanosecond and then
  stopped at 7 ns with "timestep too small" (node `xlane.xbuf.bop#branch`), at tt. Cause: ideal switches and
  near-discontinuous sources force ngspice's step to femtoseconds at every clock edge. Fix: none yet beyond method
  gear (which carried it from 5 ns to 7 ns); the behavioural views stay as port-equal stand-ins for the model's
  checks, and first light went to the transistor leaves, which run at about 1.4 CPU-s a UI.
- **The interpolator-delay run stops the lane bench at ss.** In the CI run of commit 7d8922e the lane bench at ss
  (and ss with doubled wires) stopped before its lane run with "measure tck0 out of interval": the run measures the
  19th ck edge after the operating point, and at ss the interpolator's AC-coupled output had not made 19 edges in
  the 21 periods simulated. Cause: a measure tied to an edge count from the operating point. Fix (not yet made):
  measure the first ck edge after a fixed settling time. The ss rows are pending with this reason.
- **R3's divider states could not be forced by `.ic`.** The first R3 test forced the two div2 state nodes (m, s)
  by `.ic` into each of the four states and started the lane from rest: all four runs opened their bytes on the
  same sent bit (tt, 2026-12-20: boundary 3 with the supply ramp, 7 with the supply up at t = 0), so the forcing
  did not reach the chain's states, and the test failed its own check that four boundaries were seen. Cause: from
  rest the interpolator's outputs take about a nanosecond to start (its AC coupling and self-biased converter
  settle), both div2 clock inputs sit low meanwhile, and with both clocks low the C2MOS master and slave are both
  open on their pmos side, so the chain settles into the same state whatever it was given. Fix: the test reaches
  the four states of the chain against the data by starting the transmitter 0, 2, 4 and 6 UI later (one clock
  period a step, same sampling phase), with the chain starting the same way each time; the forced-state runs'
  other findings held (every e byte equal to its d byte, no d bit error, once the preamble was 96 UI).
- **Divider phase for the deserialisers.** The lane first clocked its first div2 from ck; the deserialiser's first
  stage then sampled din0 17 ps before it changed. Fix (from the deserialiser's design): the first div2 toggles on
  ckb rising (`Xdv4 ckb ck ...` in rx_lane.sp), which puts ck4's edges half-way between the two slicer streams'
  changes. Superseded by the first-light review's F1: with the even slicers retimed, the first div2 toggles on ck
  rising again (`Xdv4 ck ckb ...`), which puts the first stage's sampling mid-way through the retimed streams' window.

## Channel

- **Lumped rungs lost 6 dB too much at 20 GHz.** The ladder's rung resistances, solved on the continuous excess
  X(f) of the line and then spread over 24 sections (one rung a section, in turn), gave 15.65 dB at 8 GHz instead of
  15.30 and 6.4 dB too much at 20 GHz. Cause: the highest rungs put up to 0.6 Np a section into four sections each,
  and their low-frequency inductance stretched those sections to about 7 ps, so lumping, not the model, set the
  loss above 10 GHz. Fix: `channel/fit.py` refines the resistances (and the T line's delay) on the netlisted ladder
  itself, lumping and coupling capacitors included, against the model's S21 in magnitude and phase; the netlist is
  now within 0.13 dB of the model from 50 MHz to 20 GHz.
- **A short ladder with only series skin and only shunt dielectric loss is mismatched.** Compressing the line's
  loss into 48 ps of ladder makes R comparable to wL and G to wC: S11 about -17 dB and 0.2 to 1.6 dB of loss error,
  with no fit able to remove the reflection. Fix: each skin rung (Rk || Lk) in series gets its dual G-C branch in
  shunt (Z0^2/Rk with Lk/Z0^2), so Z = Z0^2 Y holds and the image impedance stays 50 ohm at every frequency; the
  DC resistance stays series only, so the channel has no DC path to ground at the receiver's common mode.
- **ngspice 45: `meas ac ... find vdb(a, b)` fails** ("failed!", vector left empty). Fix: `let sdd21_db =
  db(v(rxp) - v(rxn))`, then `meas ac ... find sdd21_db at=8e9`. Also `-vdb(expr)` in `let` fails ("bad v()
  syntax"): use `db()`.
- **An `.ac lin` sweep from 0 Hz made the 8 GHz measure fail**: the coupling capacitors give S21 = 0 at DC and db()
  of it fails the whole `let` ("argument out of range for db"), leaving no vector to measure. Fix: the bench sweeps from 100 MHz in 100 MHz steps (8 GHz is a grid point).

## Front end (rx_term, ctle_stage, gain_buf, bench ctle)

- **Boost capped by switch resistance (ctle_stage).** First cut: each capacitor to vss through its own switch,
  8 fins per unit. Peaking at the top code stopped at 4.3 dB per stage at tt, well below 1 + gm*Rs/2. Cause: the
  switches' on-resistance (12-fin nmos_lvt at Vgs = vdd: 443 Ohm, own op run) sat in series with Cs and stayed in
  parallel with the degeneration at 8 GHz. Fix: one switch in the middle of two capacitors per branch (each half
  sees Ron/2, half the switches), 16 fins per unit scaled 1:2:4:8 with the capacitor, more input fins (192, gm/ID
  14.8) and Rs 500 Ohm: 8.8 dB per stage at tt, 15.3 dB for two at ss.
- **Code-dependent shelf from the bias ties (ctle_stage).** The switch nodes were tied to vss through 20 kOhm / 2^k.
  The AC plot per code showed a 1.7 dB rise from 0.1 to 1 GHz at code 0, shrinking as codes rose. Cause: each off
  branch put C + Rb from a source to vss, in parallel with Rs/2 (250 Ohm); four branches made 1.33 kOhm per side.
  It left the 1 Hz DC gain code-independent but the mid-band gain was not. Fix: 1 MOhm ties (shelf < 0.01 dB).
- **The shelf had been helping the eye.** With the ties fixed, the PRBS7 eye at the buffer (tt, code 8) fell from
  310 to 278 mV. Cause: the channel's skin-effect loss between 0.2 and 1 GHz is left as a long tail by a single
  zero near 1.4 GHz. Fix: a deliberate, fixed 1 kOhm + 500 fF branch across Rs in each stage (2.5 dB shelf per
  stage, zero 212 MHz, pole 284 MHz; no DC, no code dependence): eye 402 mV / 0.90 UI at tt, 399 mV / 0.90 UI at ss.
  The behavioural ctle_stage does not model this shelf yet.
- **Stage-2 tail out of saturation at ss (ctle_stage).** With 235 Ohm loads the stage-1 output (stage-2 input)
  common mode at ss was 0.446 V and stage 2's tail sat at Vds 0.175 V against Vdsat 0.183 V, losing 4 % of its
  current. Fix: 220 Ohm loads (0.46 V at ss, tail Vds 0.19 V); DC gain -2.95 dB per stage at tt.
- **Power a hair over budget.** 94-fin tails gave 1.744 mA per stage (1.22 mW) and 78-fin buffer tails 1.44 mA;
  the tails carry 9.3 uA/fin at Vds 0.23 V, not the 9.0 first assumed. Fix: 91 and 76 fins (1.19 / 0.996 mW).
- **Tool: transient through channel + rx_term aborts with tmax = 0.5 ps.** `tran 0.5p T 0 0.5p` stopped at
  3.928 ns with "timestep too small" (node named vcal#branch / vb3#branch), with or without any device of rx_term
  removed; R and C alone ran. tmax = 1 ps (as benches/lane.py uses) or 0.25 ps runs to the end. Keep tmax 1 ps.
- **Tool: ngspice control-language traps met writing benches/ctle.sp.** `ac lin 2 f1 f2` gives one point (use
  `lin 3`); `$&{expr}` and `$&g[0]` do not substitute in echo/set (compute with `let` first, then `$&name`); a
  vector cannot be named `gt` (it is an operator: "syntax error").
- **A measurement script bug, not a design one.** My first linearity run fed twice the intended amplitude (a sine of
  amp/2 on one side and its negative on the other is amp peak differential); caught because the DC sweep
  disagreed. Fixed before any figure was used.

## Interpolator (pi, bench pi_sweep)


Runs named here are scratch runs in /tmp/dabrel/pi (sweep1.py over a quadrant, codes 0..16, one ngspice at a
time) unless they say bench pi (benches/pi_sweep.py: one transient walking the 64 codes).

- **Pass gates set the input RC.** The first cut's 2+2-fin polarity pass gates measured 2.7 to 4 kOhm over the
  swing (own op), more than the 2.5 kOhm ideal R behind them, so the input pole (about 60 ps, not the 13 ps
  intended) rested on device resistance that neither res_scale nor cap_scale moves. Fix: 8+8 fins (0.7 to
  1 kOhm), the ideal R carries the pole.
- **A single-pole input RC leans the interpolation law.** An RC-filtered square wave has a cusp at each source
  edge and a concave ramp: steps were 2.0-2.5 ps just after a pure phase and 1.35 ps before the next (tt), and at
  ff (RC -15 %, cold devices, larger swing) the pairs saturated on the flat tops: 3.22 ps mid-quadrant, 0.97 ps
  at the end (sweep1 ff: one 4.7 kOhm section behind 8+8-fin pass gates). Fix: two RC sections (2.4 kOhm / 8 fF, 2.4 kOhm / 4 fF
  into the Cc/Cg divider) give a near-sine; the mixer output law (op - on crossing) became 1.6-2.2 ps per code at
  ss and tt. A load cap on the mixer output (10 fF) rounds the sum further; it filters the sum, so it cannot
  upset the weights.
- **Self-biased inverters (feedback resistor) shift the edge with the swing.** The CML-to-CMOS stage settles where
  its output's average equals its input's; with an asymmetric inverter the bias point moves with the amplitude,
  which dips about 30 % at mid-quadrant, so the converter's delay rose by up to 5.8 ps at mid-quadrant at ss: the
  ck law was 0.55-2.9 ps per code while the mixer's own law was 1.6-2.2 ps (sweep1 ss, mix steps against ck
  steps). Fix: bias both AC-coupled inputs from a replica inverter (input tied to output) through 5 kOhm; the
  crossing at the converter input is then the mixer's own (checked: xp's crossing moves 15.7 ps from code 0 to 8,
  op - on 15.5 ps). A larger mixer load (600 -> 1000 Ohm, 4-fin pairs) raised the converter's swing at ss and
  shrank its remaining amplitude dependence: ck law 0.96-2.7 ps at ss, 1.4-2.4 ps at ff.
- **Slow bias nodes looked like duty error and drift.** With 8 kOhm input bias resistors and 10 kOhm converter bias,
  ss still moved 0.4-0.6 ps per period after 2.5 ns and read a 45 % duty. Fix: Rb 4 kOhm (104 ps with Cc + Cg),
  converter bias 5 kOhm (100 ps): settled to 0.02 ps per period by 2 ns, ss duty 49.2 %.
- **Equal p/n fins skew ck against ckb.** With 16+16 fins in the last stage ck rose 1.5 ps after ckb fell (tt, ss);
  18 pmos fins bring it to -0.5 ps tt, -0.9 ps ss, 0.0 ps ff (code 4, own runs).

Open point (not a failure of a row): at ss the mixer's swing is only 0.07 Vpp per side at a pure phase and 0.05 Vpp
at mid-quadrant, and the converter's delay still grows as the swing dips: the ss law leans from 2.57 ps
mid-quadrant to 0.78 ps just before each pure phase, while the mixer output alone is 1.6-2.2 ps per code. More
converter gain ahead of the first saturating inverter (or a CML post-amplifier) would flatten it.
Bench note: one transient walking the 64 codes (5 periods each, the last measured) agrees with 64 separate
per-code runs to 0.08 ps at tt (3 periods gave 0.32 ps, at the sel flips) and costs 4-6 CPU-min per corner
instead of 18.

## Divider and deserialiser (div2, deser_1to2, deser_1to8)

- **Stage-1 sampling fell on din1's change (first cut, tt).** The chain bench (tb, PRBS7, slicer delay 35 ps,
  start state 00) gave 12 bit errors in 8 bytes, all in the odd UIs (din1). Cause: every ck4 edge, and so every
  stage-1 sampling instant, follows the div2 input edge by the divider's delay; with a three-inverter output buffer
  that was ckb + 24 ps (+ about 10 ps in the deser_1to2 clock buffer), which is where din1 changes (ckb + 35 ps).
  Both streams are sampled at one instant (a deser_1to2 samples on both ck4 edges, which all follow the same input
  edge), so the instant must sit half-way between din1's change (ckb + t_slicer) and din0's change
  (ckb + 62.5 ps + t_slicer). Fix: the div2 output chain sets the insertion delay (its stage count: next two notes).
- **Centring took a second step.** With seven inverters the pass window was -10.7 to 41.3 ps at tt (one error at
  45 ps). Cause: the first estimate put the latches' sampling instant about 12 ps after the ck pin (the
  ck -> cb -> ci buffer); measured, din must be stable from about 7 ps before to 5 ps after the pin's edge. Fix: four more minimum inverters
  in each div2 output chain (+20 ps).
- **Byte order depends on which clock edge the first div2 follows.** Sampling both streams at one instant pairs
  din0's UI 2j with din1's UI 2j+1 only if the instant lies after din1's change and before din0's next change, i.e.
  when ck4 follows ckb. With div2 #1 clocked from ck the margins are the same but each pair is (din1 UI 2j-1,
  din0 UI 2j): every byte starts with a din1 bit, against the interface (q0 from din0). Fix: rx_lane wires the first
  div2 as ckin = ckb, ckinb = ck (documented in blocks/deser_1to8.sp).
- **Centred at tt, the window left the slicer behind at ss and ff.** With eleven inverters the pass window of the
  slicer delay was 10.1 to 60.6 ps at tt but 40.7 to 85.1 ps at ss and about -5 to 46.4 ps at ff (chain bench,
  bisection on each stream's delay). Cause: the sampling instant must sit about t_slicer + T/4 after the slicer's
  clock; T/4 = 31.25 ps is fixed, but the divider chain that makes it is all gate delay and moves +28 / -15 ps over
  the corners, while the slicer's own 19 to 38 ps (slicer header, tt) moves only a fraction of that. Fix: fewer
  inverters. Eight gave tt -8.1 to 40.8 ps (too little room for the slicer's 38 ps at tt and the 45 ps test
  point) and ss about 13 to 56.9 ps; nine (kept) give tt 0.4 to 50.7, ss 25.6 to 70.6, ff -15.1 to 38.5 ps.
  Still open: at ss the lower edge (25.6 ps) is close to what the slicer's fastest decisions may take there; a
  chain that is not all gate delay (e.g. a replica of the slicer's clock-to-q path) would track better.
- **Doubled wire loads move the sampling instant by about 21 ps (tt).** With wire_scale = 2 the chain bench still
  gave 0 errors at a 35 ps slicer delay (state 00, 16 bytes), but ckb -> ck4b grew from 57.0..58.9 to
  78.1..80.7 ps, because the minimum-size delay inverters are loaded mostly by wire. Not fixed in the first cut:
  the pass window at tt moves up by about as much (estimated about 21 to 72 ps, not scanned). Fewer, larger stages
  with a fixed load would be less wire-sensitive.
