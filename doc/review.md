# Review table

Each serious finding of the design review of the plan (R1 to R8), each smaller one (R9 to R11), each case of the
second review, each finding of the review of first light (F1 to F7), of the review of the trained lane (T1 to T9)
and of the review of the change in the plan's section 10 (C1 to C5): the fix, the test or run that shows it handled,
and where it stands. "Shown" means the named test or run was run and shows it; each run
names its date and corner. Runs "by hand" were made outside CI on the tree named beside them; the CI run
(`.ci/run`: pytest, then `signoff run signoff/dabrel.toml`) makes the sign-off figures again at every corner.

| Finding | Fix in the design | Test or run that shows it | Where it stands |
|---|---|---|---|
| R1 calibration switch cannot silence a transmitting neighbour | `blocks/rx_term.sp`: series transmission gates; `cal` opens them and ties the CTLE inputs to vcm; offset_cal reports "input not quiet" (cause 2) | bench offset's leakage run: PRBS7 through the channel with cal high, 0.009 mVpp at the CTLE input and 0.40 mVpp at the slicer inputs (tt, by hand); bench model: 32 C bring-ups a corner with the transmitter sending through step 1, worst trim residual 1.88 / 2.08 / 1.54 mV at tt / ss / ff (`model_trim_residual_mv`, by hand); cocotb bring-ups on the model (bench rtl) | shown |
| R2 trim goes stale when the boost search moves the DC gain | `blocks/ctle_stage.sp`: fixed Rs; the capacitor banks and the mid-band shelf switch, and none carries DC | bench offset: the chain's DC offset at each of the 16 codes (it moves by 0.0000 mV); bench ctle's `dc_spread_db`, a real measure since its repair, 0 dB at tt, ss and ff (signoff sim on commit 1e3b583, 2026-12-21), trimmed residual the worst over codes, samples and slicers (2.00 / 2.25 / 1.75 mV at tt / ss / ff, 100 samples; CI run of commit 4c63f9b) | shown |
| R3 two divider chains misalign the d and e bytes | `blocks/rx_lane.sp`: one div2 chain clocks both trees | `tests/test_divider_states.py`: four lane runs with dlev = 0, each with both div2 held in one of the chain's four states by bench-only switches on m, s and sb until the interpolator's clocks run (released mid-way through a low half of ck): every e byte equal to its d byte, no d error, four different byte boundaries (tt, pytest); cocotb `rotated_error_stream`: step 2 ends with cause 3 | CI run of commit 3740516 (after code 0 was made flat): code 52, boundaries 4, 0, 2, 6, no e byte differing and 0 d errors in every state; the test's xfail mark is removed, it is a gate again (the CI runs of commit 429bbdb to 5fdc85c had a listed miss: the phase from the boost-0 doublet fell on the data's transitions) |
| R4 a PI code from the model has no common time reference | the model takes the interpolator's absolute delay per code (bench I edge to the slicer clock pins), the slicer's aperture and the symbol response from the transmitter's EMF from block runs; the lane closes the loop through the RTL by d_cosim from the model's trained state | bench lane: code trajectory, sampling offset from the eye centre, `agree_height_pct`, `agree_margin_pct` (CI run of commit 429bbdb: 0 errors in 1016 bits at tt, ss and ff; height 0.12 / 1.99 / 0.47 %, margin 13.63 / 22.38 / 14.90 % at tt / ss / ff). The model now applies each code 44 UI into the next word, the lane's loop delay (the model's loop had run two words faster), and the interpolator no longer jumps at a code change (doc/notes.md) | met at every corner in the clean-clone CI run of commit 3740516: height 2.95 / 3.16 / 3.11 %, margin 3.12 / 15.44 / 13.03 % at tt / ss / ff; the lock point still sits early of the eye's centre (T4, pending) |
| R5 16 monotonic boost codes; code 8 the middle; an end to the search | in each stage a capacitor bank of 12 / 25 / 52 / 85 fF on boost[3:0], an upper-half bank closed by each bit with b3, and the mid-band shelf on b3 (since the issue "Circuit repairs"); boost_search stops at code 0 or 15 and reports STATUS.boost_end (since the issue "Bring-up on every cable"; cause 5 before) | bench ctle (8 GHz and 300 MHz gain at all 16 codes, smallest step 0.734 / 0.610 / 0.416 dB at tt / ss / ff, signoff sim on commit 1e3b583) and its planted fault `tests/faults/ctle_boost_switch.patch`; cocotb `unopenable_channel`: step 3 ends at code 15 with boost_end, then step 4's time-out (cause 7) with boost_end still set | shown |
| R6 loop slew and dither | `rtl/cdr_filter.sv`: one-code proportional step, integral with fractional bits, word to code in two word cycles | cocotb `word_to_code_latency` (2,250 ps, limit 4,000 ps); bench model's R6 run at +200 ppm, trained, then 0.3 UIpp at 4 MHz (CI run of commit 429bbdb): code 13.4 / 13.8 / 14.9 pp after lock, smallest margin 0.349 / 0.316 / 0.329 UI at tt / ss / ff; trained under that jitter, 5 / 3 / 5 of 5 bring-ups lock (step 2's integral span, doc/notes.md); row `jtol` | shown |
| R7 the benches must fit in CI | leaner lane (699 transistors against 1,814 at first light: trim DAC 19 devices, threshold DAC 49, interpolator 127), breakpoint-free bench sources, the bias started at its operating point, 2 ps at every corner, block runs shortened (interpolator walk on capacitor loads, thresholds), offset bench from `.op` plus stepped transients of one sample a deck; every bench prints `cpu_s` | CI's CPU report (`tools/cpu_report.py`); CI run of commit 633c5ff: lane 1.07 / 1.04 / 1.08 CPU-s a UI all in at tt / ss / ff, 0.93 at ss with doubled wires (1.21 / 1.18 / 1.28 in that of commit 429bbdb; 1.71 / 1.69 / 2.69 before the lane was made leaner), offset 574 to 670 CPU-s a corner, model 196 to 225, pi 79 to 91 a run; the whole run 176.5 CPU-minutes of user time | lane still over 1 CPU-s a UI, offset over its 300 (`fault/R7`) |
| R8 rail-to-rail clocks and linear mixing | `blocks/pi.sp`: AC-coupled inputs on the mixer's common mode, slowed edges (127 devices) | bench pi at every corner and at wire_scale 2: step per code, input common mode, tail headroom; at wire_scale 2 the largest step is 2.548 / 3.049 / 2.640 ps at tt / ss / ff (signoff sim on commit 70bb665, `doc/wire_loads.md`) | shown |
| R9 register port in the recovered clock's domain | `rtl/regs.sv`: hclk port, two-phase toggle handshake through two-flop synchronisers | cocotb `hclk_async` (123.457 MHz hclk, 200 write / read-backs, 0 wrong, then a bring-up) | shown |
| R10 AC coupling starts charged | the bench transmitter starts in electrical idle | every lane run: idle, then the settling preamble | shown |
| R11 trim resolution | `blocks/trim_dac.sp`: signed 8-bit DAC, a pmos pair moving a constant current between two sinks under 20 kOhm loads, driven by binary resistors from the bits (19 devices), into the slicer's trim pair | bench offset: trim step per code over the whole range, both signs, through the slicer: LSB 1.96 to 2.50 / 1.67 to 2.26 / 1.88 to 2.56 mV, range +288 / -289, +248 / -249, +292 / -294 mV at tt / ss / ff (by hand, 2026-12-20: tt and ff 18:36-18:48 UTC on the tree of 18:34, ss 19:15 UTC on commit b2b8709), against +-5 sigma of the untrimmed offset (sigma about 36 mV: +-182 mV); supply 30.8 to 40.1 uW over every code (budget 50; benches/trim_dac_char.sp) | met |
| Case 1 the running MM loop hides the boost search's sign change | `rtl/boost_search.sv` and `rtl/mm_pd.sv`: a fixed bias on the vote during step 3 (CDR_CFG) | cocotb `low_loss_channel`: the search stops at code 1 | shown |
| Case 2 a dead input passes training | `rtl/prbs_check.sv`: all-zero or all-one words count as errors; step 2 needs a minimum of valid error samples | cocotb `silent_input`: step 2 ends with cause 4, step 4 times out; the planted fault `tests/faults/checker_flat_words.patch` turns `rtl_failures` to 2 | shown |
| Case 3 retraining trims the old dlev into the error slicers | `rtl/train_seq.sv`: dlev forced to 0 and dlev_adapt held through step 1 | cocotb `train_twice`: identical trims both times | shown |
| Case 4 lock time leaves out register accesses | each model register access advances 20 word cycles (`T_ACCESS_NS` 40 ns at the lowest hclk, 100 MHz; the RTL's longest access 30 ns) | bench model's bring-ups; cocotb bring-ups print the RTL's lock time beside the model's (tt: 2.27 us in the RTL, 2.36 us in the model, by hand) | shown |
| F1 deserialiser first stage timed by inverter delays | `blocks/retime_latch.sp` on each even slicer's output (transparent while ck is low); deser_1to2 on both clock phases, its output latches kept (T5) | chain run `benches/deser_chain.py` at tt, ss, ff and wire_scale 1, 2: every byte right, first-stage margins 28.2 to 45.7 ps setup and 56.9 to 61.0 ps hold (by hand on commit 70bb665, `doc/wire_loads.md`; the least, 28.2 ps, at ss with doubled wires: the latches' and slicers' nets take 12.5 ps of setup, div2's later clock gives 7.0 back); in CI at ss with doubled wires (`tests/test_deser_chain.py`) | shown |
| F2 the error threshold cannot reach the main cursor | error slicers' threshold pair referred 2:1 (nth = 8); vmid from a replica of the buffer's output common mode; 8-bit dlev (thresh_dac two 8-bit R-2R ladders, rx_lane dlev7..dlev0, DLEV [7:0], dlev_adapt, train_seq) | bench thresh by hand at tt / ss / ff (2026-12-20; sign-off does not run it: no row uses it), through an error slicer: range 0 to 492.7 / 529.4 / 445.2 mV, mean step 1.93 / 2.08 / 1.75 mV, at most 2.22 / 2.40 / 1.95 mV over the main cursor's span (266 to 353 mV), monotonic at all three | shown by hand; not yet in CI |
| F3 the trim DAC starves the slicer's precharge | the trim is a voltage on a third pair in the slicer; no trim current reaches the slicer | bench offset's trim curve (above, R11) and `benches/trim_dac_char.sp` (0 decision errors at +-384 mV at code 127, every corner) | shown |
| F4 the lane bench stops at ss | the interpolator's delays from one transient walking the codes, edges found by time (`model/blockruns.py`) | the lane at ss in the CI run of commit 4c63f9b (1016 bits, 0 errors) | shown |
| F5 the lane run was first light's | the closed-loop run at +freq_offset_ppm from the model's trained state; marginal captures are errors; e against d printed | bench lane in the CI run of commit 4c63f9b: 0 errors in 1016 bits at tt, ss, ss with doubled wires, and ff (retry); no marginal capture; e = 1 where d = 0 never | shown |
| F6 the lane bench's windows were fixed for one channel | tail, eye and energy windows from the latency and channel delay measured in the run; `--channel FILE`; the model stage's front-end check starts its PRBS part after the lone symbol's window on any channel | `benches/lane.py --corner tt --channel tests/cases/channel_long.sp` by hand (2026-12-20, commit a08d07d with the front-end check's window fix): channel delay 6.74 ns, tail 132 UI with 13.1 UI to spare after the last checked capture, 0 errors in 1016 bits, eye 330 mV x 0.90 UI, energy 0.256 pJ/bit, agree 0.32 % / 5.37 %, 2238 CPU-s | met |
| F7 the pulse response's DC bin | a 64 ns grid whose DC bin takes H at 1 MHz; checked against a transient symbol through the same front end | bench model prints `model_pulse_check_mv`: 0.80 / 1.38 / 0.36 mV at tt / ss / ff (by hand) | shown |
| Trained-lane review, smaller: the word-to-code path (about 105 gates in one word cycle) and the word clock a register's output | `rtl/mm_pd.sv`: the first half-word's vote summed over two clk2g cycles while the second half arrives, one carry-save sum with it in the word cycle; `rtl/cdr_filter.sv` and `rtl/pi_decode.sv` compute the up, down and hold states and select last (no added word cycle, R6); the word clock defined on a buffer after the divider flop (`u_capture.u_clkw_buf`) | bench flow by hand (2026-12-21, RTL of commit 9ca84f2): routed, setup +17.57 ps at the slow corner, hold +2.81 ps at the fast, 0 violations, 0 untimed endpoints; side-by-side Icarus against commit 18bca82 with 0 mismatches and bench rtl failures = 0 (doc/notes.md) | shown |
| Trained-lane review T3, the circuit part: code 0 peaks 4.98 dB, so short cables cannot be brought up | `blocks/ctle_stage.sp`: the mid-band shelf switched with b3 (its own 32-fin switch), a non-binary bank with steps near 1 dB at the low codes, an upper-half bank for the top codes; 15 devices a stage, the lane 713 | bench ctle (signoff sim on commit 1e3b583, 2026-12-21 08:23 UTC): `peak_c00_db` -0.29 / -0.36 / -0.22 dB, code 15 18.76 / 18.12 / 16.69 dB, smallest step 0.734 / 0.610 / 0.416 dB at tt / ss / ff; bench model at ff on the project's channel 32 of 32 locked at code 11 (bench model by hand, ctle_stage as in commit 1e3b583) | circuit part shown; bring-ups on 3 to 18 dB cables carried by the issue "Bring-up on every cable" (`fault/T3`) |
| Review of the change C5: code 0 cannot be flat with the capacitor bank alone | the shelf is part of the code (on with b3); the top code sized for an 18 dB cable at ss and ff | bench ctle prints `gain_300m_cNN_db` at every code: about 0.04 dB over DC at codes 0 to 7 and 3.3 to 3.7 dB at codes 8 to 15 at tt (2.5 to 2.8 dB at ff); code 15 18.12 dB at ss and 16.69 dB at ff (signoff sim on commit 1e3b583) | shown |
| Trained-lane review T6: the interpolator's CML pairs leave saturation at ss and ff | `blocks/pi.sp`: loads 0.65 kOhm, vcm from an 11.5 / 3.5 kOhm replica divider (pair sources near 0.20 V), 4-fin steering switches; 127 devices | bench pi prints `pair_vds_min_v` and `tail_vds_min_v` (least over every pair device that carries current and every tail, over each code's measured period, all 64 codes): 0.151 / 0.127 / 0.174 V and 0.148 / 0.134 / 0.169 V at tt / ss / ff (signoff sim on commit c20ea8d, 2026-12-21 08:05 UTC), at least 0.118 V at the four crossed corners; pi_step 2.381 / 2.938 / 2.767 ps, pi_step_2x 3.071 ps at ss | shown |
| Trained-lane review T8, the trim DAC against ideal sources (4 to 12 mV at the offset bench's trim anchors) | none in the DAC: the bench's ideal trim sources had gone through 1 kOhm and 5 fF; they are stiff now (10 Ohm, 500 fF) and the real DAC's remaining difference is corrected per word as before | bench offset's anchors against stiff sources 0.1 to 3.6 mV (signoff sim on commit 753bf15, 2026-12-21, tt / ss / ff); the mismatch run with the real DACs, 20 samples a corner: worst trimmed offset 2.50 / 2.00 / 3.00 mV against the corrected 2.43 / 2.09 / 2.55 mV (by hand, design notes "Trim DAC and bias start-up") | shown; the DAC's centring off vmid stays pending (`part/trim_centre`) |
| Trained-lane review, smaller: the lane's bias hangs on the bench's 20 uA and its start-up is skipped by an initial condition | the block interfaces (bias) require iref steady 25 ns before the logic's reset is released; training opens with microseconds of isolated offset calibration, so the lane bench may start biased | `benches/bias_char.sp` starts the leaf from rest under the lane's mirror load: 12.9 / 17.6 / 9.7 ns to within 1 % at tt / ss / ff, at most 17.6 ns at the four crossings, no overshoot (commit 753bf15, 2026-12-21) | shown; the lane keeps its `.ic` |
| Trained-lane review T5: dynamic nodes leave the lane; div2 without a keeper | `blocks/deser_1to2.sp`: clocked 1-fin keepers (clock device at the rail) on latch C's node from q0 and on q1 from its inverter, on while ck is low, so both outputs are always driven; `blocks/div2.sp`: clocked keepers on m (ckin high) and on s and sb (cross-coupled, ckin low), a static divider as the plan says; the lane 857 transistors | `tests/test_deser_chain.py` (chain run, ss, wire_scale 2, clk2g stopped low 20.4 ns with a held byte of six 1s): every output and clk2g within 0.11 mV of its rail (limit 66.5 mV), no bit changed; the blocks before the repair: q7 73.77 mV (by hand, 2026-12-21, commit 120a36e); stopped with clk2g high (outside the keepers' reach) the byte held 20.15 ns within 0.04 mV; chain margins at every corner still positive, smallest 33.7 ps (ss, doubled wires) | shown |
| Trained-lane review T1: the training code can leave the lane isolated after a give-up | `sw/train.c`: CTRL read, modified and written (run set, the host's bits kept, prbs31 among them; loop_en, dlev_en and checker_en added the same way after lock); every write checked through ACC_ERR, CMD n through the first STATUS poll; a step still busy at the start aborted first; each step's budget read from its TO_STEPn (x 16 x 5/4 plus 16 polls of waited words); a step given up aborted (CMD 0) before `DABREL_E_HANG`; a reset during a step returns `DABREL_E_RESET`; the result reports boost_end, the final boost code and lost. `rtl/train_seq.sv`: cal low after an abort, a time-out and cause 2, and an abort wins over a step's own end at the same edge; `rtl/offset_cal.sv`: trims at their best code (the bit under test cleared) when step 1 stops early | `tests/test_training_model.py` (the C code on the model, 20 cases) and cocotb `test_training` (on rx_logic, 16 cases, word by word against the reference), both passing on commit ef0a034 (2026-12-21): run cleared before training and in each step (give-up within the budget, cause 8, cal low, trims at their best code, a second training locks), reset in a step, a step left running, PRBS31 kept (0 errors in 2,000 words); cocotb `abort_each_step`, `abort_at_step_end`, `reset_during_step`, `offset_beyond_trim` (bench rtl, signoff sim on commit 29c5fb8: failures = 0 of 25) | shown |
| Trained-lane review T2: the loop's integral winds up | `rtl/cdr_filter.sv`: the integral saturates at +-768 LSB (CDR_INT_LIM; the rail check beside the adder, off the word-to-code path); `rtl/regs.sv`: CDR_INT beyond it refused (ACC_ERR 3); cleared at the start of steps 1 and 2. The bound is 1.76 times the largest measured need: settled at -384 to -390 LSB at +200 ppm (+384 to +390 at -200 ppm) and at most 436 LSB under 0.3 UIpp at 4 MHz (C bring-ups on the model and the reference, 4000 words of tracking, commits cff073f and 4f350cc; "Dabrel register map and training interface", "Loop integral") | cocotb `integral_rail` (writes judged per the map, retraining from the rail locked in 2.760 us, +700 ppm held at -768 with 0 errors), `minus_200ppm`, `nondefault_ki`; the C code from +768 and -768 on the model and on rx_logic (`test_training`) | shown |
| Trained-lane review, smaller: PRBS_ERR counts 2 or 3 a bit error, no loss of lock, an abort at a step's end reports cause 8 with locked 1, settings that can never succeed accepted | `rtl/prbs_check.sv`: the predictor runs on its own while a word has at most 8 errors and re-seeds above that, so one bit error counts 1; STATUS.lost (locked falls with it); the abort wins; `rtl/regs.sv` refuses TO_STEP4 below 16 and each time-out shorter than its step's window, from either register of the pair | cocotb `checker_prbs7_prbs31` (1 a planted error in PRBS7 and in PRBS31), `loss_of_lock`, `abort_at_step_end`, `impossible_settings`; the planted fault `checker_flat_words` regenerated and still caught | shown |
| Trained-lane review T3, the logic's part and the bring-ups: "boost at limit" ended training, and no case reached either end of the boost range | `rtl/boost_search.sv`, `rtl/train_seq.sv`: an end of the range ends step 3 done with STATUS.boost_end and step 4 decides (cause 5 not used); the cable set `channel/cable03.sp` to `cable18.sp` (3, 7, 11, 15, 18 dB at 8 GHz, 25 mm traces on each board, the cable's length varied) and `cable_refl.sp` (7 dB with a 40 ps, 40 Ohm connector at each end of the cable), written by `channel/fit.py --set` | cocotb `boost_end_short_cable` (ff, 3 dB cable: code 0, boost_end, locked), `unopenable_channel` (code 15, step 4's time-out with boost_end), `step2_ff_short_cable` (step 2 done after 768 words at code 8, e = 1 on 75.21 % of the ones); `tests/test_channel.py` (each member's pulse against the FFT of its S21); bench reach on commit 78a96aa (2026-12-21): 32 of 32 on the 3 dB and on the 18 dB cable at tt, ss and ff, boost 0 with boost_end on the 3 dB cable, 10 / 10 / 12 on the 18 dB; cable07 and cable_refl 32 of 32 at every corner (by hand); the transistor lane at both ends without error (`doc/lane_ends.md`) | shown; the lock time at ff on the 3 dB cable is over 5 us (`dabrel:spec:reach_lock_us`, pending after three attempts) |
| Trained-lane review T9: the lane bench's loop could run blind | `rtl/cdr_cosim.sv`: dlev_adapt in the co-simulated loop, its dlev on the threshold DAC's code pins through bridges; bench lane prints `e_share_pct`, dlev's codes, `code_drift` against `code_drift_expected` and `cosim_behind_count`, and a run whose e share leaves 10 to 90 % is void (exit 3) | bench lane at ss on commit af4a3c4 (2026-12-21, signoff sim): e share 33.20 %, dlev 77 to 71, drift -8.21 against -6.50 codes, every met row still met; both cable ends 46.48 % and 43.55 % (`doc/lane_ends.md`); cocotb `lock_and_track` asserts the e share (50.27 %; 99.62 % with dlev held, a patch tried by hand) | shown |
| Review of the change C4: the lock budget on a short cable | rows `reach_lock_runs` and `reach_lock_us` (bench reach, the project's configuration) take the lock time over the 3 dB and the 18 dB cable at every corner | bench reach on commit 410b261 at ff and 78a96aa at tt and ss (2026-12-21): 4.184 / 3.824 / 5.336 us at tt / ss / ff, 32 of 32 each; at ff two bring-ups at -200 ppm slip a UI in step 2 on the over-equalised eye at code 8 (three attempts in doc/notes.md, "Lock time on the 3 dB cable at ff: the attempts") | lock time over the range built; ff missed (pending); the centring's 400 words come with the issue "The lock point" |
