# Dabrel

Dabrel is a 16 Gb/s NRZ receiver lane on the ASAP7 predictive FinFET kit at 0.7 V, for an accelerator chip's
links to its neighbours over a short cable: pad to registered 32-bit word, half-rate clocking, baud-rate
Mueller-Muller CDR. Its circuits are hand-written ngspice subcircuits, one block a file; its logic is synthesisable
SystemVerilog (`rtl/`), its bit-by-bit model Python with numba (`model/`), its training code C (`sw/train.c`,
a shared library that Python drives through ctypes). It is a pre-layout design: on ASAP7 nothing analog is drawn, and
the layout step is doubled wire loads.

Where it stands: the lane trains itself and carries PRBS7 at tt, ss and ff; every block, row, part and fault of the
specification is built. The logic (twelve modules, register block on the host's clock), the model, the C training
code and the closed-loop lane bench are built: the transmitter runs at +200 ppm from the bench clocks, the CDR is
closed through the RTL's phase detector, loop filter and interpolator decoder co-simulated in ngspice (d_cosim with
Icarus), starting from the state that the C code trained on the model at that corner. The logic goes through the
kit's stock OpenROAD flow (`flow/`, bench flow) and closes timing, routed, at the slow and fast Liberty corners. The
datasheet is `doc/datasheet.md`. What is not met, and why, is in `signoff/pending`, which CI prints: agree_margin at
ss, design review R7's CPU budget, and the findings of the review of the trained lane that the next issues repair.

## Block diagram

```
 bench TX (0.8 Vppd, -0.2 post-cursor, 15 ps edges, +freq_offset_ppm)
   |
 channel: RLGC cable + board traces, 15.3 dB at 8 GHz, AC-coupled on the board           (channel/, --channel FILE)
   |
 padp/padn - rx_term - ctle_stage - ctle_stage - gain_buf -+- slicer D0 (ck) - retime_latch -+
  50 ohm to vcm,  |  series       boost[3:0] to both stages +- slicer D1 (ckb) -----------------+- deser_1to8 - d[7:0] -+
  150 fF,         |  isolation    (fixed Rs, switched Cs)   +- slicer E0 (ck) - retime_latch -+                       |
  cal ------------+                                         +- slicer E1 (ckb) -----------------+- deser_1to8 - e[7:0] -+
                      thresh_dac (vmid from a replica of the buffer's common mode; dlev 2:1 at the error slicers)   |
                      trim_dac x4 (a voltage on each slicer's trim pair)                            ^               |
 bench I/Q 8 GHz - pi (64 codes / period) - ck, ckb - div2 - ck4 - div2 - clk2g (one chain for both trees)         |
 iref 20 uA - bias - vbn to every tail and DAC                                                                      |
                                                                                                                    v
 rx_logic (500 MHz word clock = clk2g / 4): rx_capture (8:32 on clk2g falling) - mm_pd - cdr_filter - pi_decode -> pi
   dlev_adapt, offset_cal, boost_search, prbs_gen / prbs_check, train_seq (four steps, time-outs, causes)
   regs on hclk (request / acknowledge through two-flop synchronisers) <- sw/train.c (read, write, wait callbacks)
```

Leaves (`blocks/`, behavioural views with the same ports in `behav/`, ports and contracts in `doc/interfaces.md`):
rx_term, ctle_stage, gain_buf, slicer, trim_dac, thresh_dac, pi, div2, deser_1to2, retime_latch, bias; levels
deser_1to8 and rx_lane (699 transistors). Registers and training: `doc/registers.md` (dlev is 8 bits wide:
a deviation from the architecture's port list, recorded in `doc/interfaces.md`).

## Results

Each figure names the run that made it. "CI" is the clean-clone run of `.ci/run` on commit 429bbdb (2026-12-20):
`signoff run signoff/dabrel.toml`, every bench at every corner its rows name. The clean-clone runs of commits 633c5ff
and 18bca82 and the release run of commit 2b4699e (`signoff run signoff/dabrel.toml --release`, 2026-12-21, with the
restructured logic) printed the same figures for every row they share, to the last digit. "By hand" is the bench
run alone on this session's tree. Limits are the specification's; a row not met is in `signoff/pending`.

| Row (specification) | Limit | Figure | Run | Status |
|---|---|---|---|---|
| channel_loss: channel loss at 8 GHz | >= 15 dB | 15.30 dB | CI, bench channel, every corner | met |
| prbs, prbs_bits: PRBS7 errors at the 1:8 output, closed loop at +200 ppm (T) | 0; >= 1016 bits | 0 errors in 1016 bits at tt, ss and ff | CI, bench lane | met |
| first_light, first_light_bits (tt) | 0; >= 1016 | 0 in 1016 | CI, bench lane, tt | met |
| eye_height, eye_width: slicer inputs, ss (T) | >= 70 mVppd, >= 0.40 UI | 332.7 mVppd x 0.884 UI (tt 330.9 x 0.900, ff 290.2 x 0.908) | CI, bench lane | met |
| ctle_peaking: 8 GHz over DC, top code, ss | >= 12 dB | 20.15 dB (tt 21.54, ff 19.99) | CI, bench ctle | met |
| ctle_monotonic: smallest step over 16 codes | >= 0.1 dB | 0.321 dB (worst, ss) | CI, bench ctle, every corner | met |
| offset_trimmed, offset_samples (T) | <= 8 mV; >= 100 | 4.67 mV worst (ff; tt 4.11, ss 2.71); 100 samples a corner | CI, bench offset | met |
| offset_untrimmed (printed) | - | 104.85 mV worst (ff) | CI, bench offset | printed |
| pi_step, pi_monotonic, pi_codes (T) | <= 4 ps; >= 0; 64 | 2.81 ps worst (ss); 1.21 ps smallest (ff); 64 | CI, bench pi, every corner | met |
| latency: pad to registered word (T + RTL) | <= 10 ns | 2.72 ns worst at tt and ss (0.96 ns pad to capture at tt + 3.5 clk2g cycles); ff 2.69 ns at a 1 ps cap | CI, bench latency (ff: the CI run of commit 3421a09) | met |
| energy at tt (T) | <= 1.0 pJ/bit | 0.261 pJ/bit | CI, bench lane, tt | met |
| lock_time, lock_runs (M, C code) | <= 5 us; >= 32 | 3.30 us worst (ss; tt 2.79, ff 2.72), 32 of 32 runs locked at each corner | CI, bench model | met |
| agree_height: model against transistors | <= 20 % | 0.12 % tt, 1.99 % ss, 0.47 % ff | CI, bench lane | met |
| agree_margin: model against transistors | <= 20 % | 13.63 % tt, 22.38 % ss, 14.90 % ff (ss 15.46 % in a run by hand on the tree of 19:05 UTC) | CI, bench lane | **not met at ss** (pending) |
| rtl_failures | 0 | 0 of 14 cases | CI, bench rtl | met |
| capture_setup, capture_hold, flow_violations | >= 0 ps; >= 0 ps; 0 | +17.57 ps (slow corner); +2.81 ps (fast corner); 0 | bench flow in the clean-clone CI run of commit 5fdc85c, 2026-12-21 (the same by hand on 9ca84f2's RTL; 11,007 cells, 1,281.7 um2, 87 CPU-minutes) | met |
| jtol (stretch, M) | >= 0.3 UIpp | 1.42 UIpp worst (ff; tt 1.47, ss 1.50), RJ 0.01 UI rms and noise 1 mV rms assumed | CI, bench model | met |
| eye_height_2x, eye_width_2x (stretch) | >= 60 mVppd, >= 0.40 UI | 334.2 mVppd x 0.884 UI at ss, 0 errors in 1016 bits | CI, bench lane, ss, wire_scale 2 | met |
| pi_step_2x, latency_2x (stretch) | <= 4 ps; <= 10 ns | 3.05 ps (ss); 2.74 ns (ss) | CI, benches pi and latency, wire_scale 2 | met |

The same CI run stopped on two things, mended since: the latency bench at ff ("timestep too small" at the bias node
iref at 6.2 ns: its run now starts the bias at its operating point, as the lane's does), and the R3 test's phase
choice (a listed miss, `signoff/pending`). Cost in that run: 699 transistors in the lane; 1.21 / 1.18 / 1.28 CPU-s
a UI all in at tt / ss / ff with the machine shared by the whole run (1.06 to 1.13 by hand), against 1.71 / 1.69 /
2.69 in the CI run of commit 4c63f9b; design review R7's 1 CPU-s a UI is not yet met (`signoff/pending`). The
whole run's CPU in the CI run of commit 633c5ff (the latest): 153.3 CPU-minutes over the sign-off benches
(`tools/cpu_report.py`; lane 1.07 / 1.04 / 1.08 CPU-s a UI at tt / ss / ff, 0.93 at ss with doubled wires; offset
574 to 670 CPU-s a corner), plus the pytest suite's transistor runs (the R3 test 697 CPU-s, the chain run 147).
That whole `.ci/run` (commit 633c5ff, clean clone, this 8-core machine) ended SIGNOFF OPEN with exit 0, the three
planted faults caught, in 37 minutes of wall time and 176.5 CPU-minutes of user time (bash's `time`); the run on
commit 3421a09 had taken 43 minutes and 197.7 CPU-minutes (170.4 over the sign-off benches) on a busier machine.
The logic's flow adds about 83 CPU-minutes (bench flow by hand, 54 of them in detailed routing) and its planted
fault about 2, since the flow's constraint check stops a fault's run after the floorplan. The release run of commit
2b4699e took 77 minutes and 204 CPU-minutes of user time on a machine shared with a CI run; it ended SIGNOFF FAIL
with agree_margin open and the flow's rows without a value (bench flow's 45-minute time-out, now 100), as the
datasheet lists.

Design-review runs: `doc/review.md` names the test or run for each finding R1 to R11, the second review's cases 1
to 4 (`doc/design_review.rst`) and the first-light review's F1 to F7, and where each stands. Design failures met,
with cause and fix: `doc/notes.md`. The crossed corners (ss cold, ff hot at the low supply, passives against the
transistors): `doc/crossed_corners.md`. Plots: `doc/plots/` (channel loss; eyes at tt, ss and ff with the code
trajectory, written by bench lane in the CI run of commit 429bbdb; the training trace under the C code on the model
and on the RTL; the model's bathtub and jitter-tolerance curve; the interpolator's steps), each named with its run in
the datasheet. Four planted faults (`tests/faults/`, each a `[[fault]]` in `signoff/dabrel.toml`): two in circuits
(a boost switch that never closes, caught by ctle_monotonic; the isolation gates on the wrong phase of cal, caught
by the model's lock_runs), one in the logic (the checker without the rule for flat words, caught by rtl_failures)
and one in the layout (the word clock declared a domain of its own in the flow's constraints, caught by
flow_violations).

## Doubled wire loads

On ASAP7 nothing analog is drawn: the layout step is every net's wire load doubled (`wire_scale = 2`); a test
(`tests/test_wire_loads.py`, in CI) holds that every net in `blocks/` carries the scaled load. All figures below
are from one set of runs on commit 70bb665 (`signoff sim` of benches lane, pi and latency at tt, ss and ff and
wire_scale 1 and 2; the deserialiser's chain run; 2026-12-20), written out with the per-block attribution in
`doc/wire_loads.md` by `make wire-loads`. x1 / x2: wire_scale 1 / 2.

| Figure | tt x1 / x2 | ss x1 / x2 | ff x1 / x2 |
|---|---|---|---|
| eye at the slicer inputs, mVppd x UI (closed loop, 1016 bits, 0 errors each) | 330.9 x 0.900 / 331.7 x 0.900 | 332.7 x 0.884 / 334.2 x 0.884 | 290.2 x 0.908 / 290.5 x 0.908 |
| interpolator largest / smallest step, ps | 2.592, 1.710 / 2.548, 1.680 | 2.810, 1.654 / 3.049, 1.570 | 2.673, 1.205 / 2.640, 1.209 |
| interpolator delay at code 0, ps | 68.48 / 72.15 | 88.60 / 95.03 | 53.36 / 55.61 |
| latency pad to registered word, ns (analog + 3.5 clk2g cycles) | 2.704 / 2.714 | 2.723 / 2.740 | 2.693 / 2.699 |
| energy, pJ/bit | 0.2610 / 0.2629 | 0.2346 / 0.2365 | 0.2869 / 0.2888 |
| deserialiser first stage, setup / hold margin, ps (review F1) | 42.1, 59.6 / 37.8, 59.6 | 35.8, 57.1 / 28.2, 56.9 | 45.7, 60.7 / 43.6, 61.0 |
| model against transistors, height / sampling margin, % | 0.12, 13.63 / 0.07, 8.68 | 1.99, 22.38 / 1.67, 4.61 | 0.47, 14.90 / 0.44, 6.38 |

The four stretch rows at doubled wire loads are met. What moves most is the deserialiser's first-stage setup
margin at ss (-7.6 ps, -21 %) and the interpolator's delay (+6.4 ps at ss, which the CDR absorbs); rerunning the
block benches with one block's wires doubled at a time puts the interpolator's movement in its output buffers'
nets (5.45 of 6.43 ps) and the latency's and the divider chain's in div2 (14.8 of 16.8 ps; 7.1 of 7.6 ps), while
the setup margin is the sum of the deserialiser latches' (-7.0 ps), the slicers' outputs (-5.5) and the nets
between blocks (-2.0), less div2's later clock (+7.0) (`doc/wire_loads.md`, `doc/notes.md`).

## Two commands

On a fresh machine with the tools of this workplace (ngspice 45 with d_cosim, Icarus Verilog 13, gcc, the ASAP7 kit
under `$PDK_ROOT`, OpenROAD with Yosys and the kit's OpenROAD flow under `$FLOW_HOME`, KLayout, `signoff`):

    make lane     # the main job: the model stage and the whole transistor lane at typical, closed loop (~25 CPU-min)
    make test     # what CI runs: pytest, then `signoff run signoff/dabrel.toml`, the pending list, CPU per bench

Both install the Python packages first (`requirements.txt`, pinned). `.ci/run` installs what CI needs and runs
`make test`. Other targets: `make model CORNER=ss` (block runs, model, C bring-ups), `make rtl` (cocotb and the C
code on the RTL), `make flow` (the logic's OpenROAD flow, about 80 CPU-minutes), `make offset|latency|thresh|pi|ctle
CORNER=..` (one bench at one corner), `make plots`, `make plots-model|plots-pi|plots-rtl` (the datasheet's bathtub,
jitter-tolerance, interpolator and training plots), `make power CORNER=tt` (power per block), `make datasheet
RUN=build/signoff/dabrel LABEL=".."` (the datasheet's generated parts from a sign-off run), `make wire-loads` (the
doubled-wire-load report, about 4 CPU-hours).

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool the project needs: `signoff run
signoff/dabrel.toml` runs every bench at every corner the specification's rows name, compares the locked limits
(`signoff/dabrel.limits.toml`, equal to the specification's locked copy) and prints a verdict as its last line.
Only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which CI prints: the lane is open, not signed off.

## Files

`blocks/` transistor leaves and levels · `behav/` behavioural views · `channel/` the channel's fit and netlist ·
`sizing/` gm/ID and delay tables with their sweep · `benches/` ngspice decks and command benches (lane and model,
offset, latency, pi, thresh, rtl, flow, power per block, the deserialiser's chain run, crossed corners, the per-block
wire-load reruns) · `rtl/` the logic · `flow/` the logic's OpenROAD flow (config, SDC, checks, run script) · `model/` the
bit-by-bit model, block runs, the logic's Python reference, the register map · `sw/` the C training code ·
`tests/` pytest, `rtl/` (cocotb), `cases/`, `faults/` (deliberate test bugs as patches) · `signoff/`
configuration, locked limits, pending list · `tools/` report generators (CPU per bench, the wire-load report, the
datasheet, the training, model and interpolator plots, the register header) · `doc/` datasheet, interfaces,
registers, notes, review table, crossed corners, doubled wire loads, plots.
