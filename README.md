# Dabrel

Dabrel is a 16 Gb/s NRZ receiver lane on the ASAP7 predictive FinFET kit at 0.7 V, for an accelerator chip's
links to its neighbours over a short cable: pad to registered 32-bit word, half-rate clocking, baud-rate
Mueller-Muller CDR. Its circuits are hand-written ngspice subcircuits, one block a file; its logic is synthesisable
SystemVerilog (`rtl/`), its bit-by-bit model Python with numba (`model/`), its training code C (`sw/train.c`,
a shared library that Python drives through ctypes). It is a pre-layout design: on ASAP7 nothing analog is drawn, and
the layout step is doubled wire loads.

Where it stands: the lane trains itself on cables from 3 to 18 dB and carries PRBS7 at tt, ss and ff, closed loop at
+200 ppm through the RTL's phase detector, loop filter, interpolator decoder and threshold adaptation co-simulated in
ngspice. Every block, row, part and fault
of the specification is built. The logic closes timing, routed, in the kit's stock OpenROAD flow. The datasheet is
`doc/datasheet.md`. What is not met or not built yet is in `signoff/pending`, which CI prints. Today that is the lock time on the 3 dB cable at ff,
design review R7's CPU budget and the findings of the review of the trained lane that the next issue repairs.

## Block diagram

```
 bench TX (0.8 Vppd, -0.2 post-cursor, 15 ps edges, +freq_offset_ppm)
   |
 channel: RLGC cable + board traces, 15.3 dB at 8 GHz, AC-coupled on the board           (channel/, --channel FILE)
   |
 padp/padn - rx_term - ctle_stage - ctle_stage - gain_buf -+- slicer D0 (ck) - retime_latch -+
  50 ohm to vcm,  |  series       boost[3:0] to both stages +- slicer D1 (ckb) -----------------+- deser_1to8 - d[7:0] -+
  150 fF,         |  isolation    (fixed Rs, C bank, shelf) +- slicer E0 (ck) - retime_latch -+                       |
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
deser_1to8 and rx_lane (857 transistors). Registers and training: `doc/registers.md` (dlev is 8 bits wide:
a deviation from the architecture's port list, recorded in `doc/interfaces.md`).

## Results

Every figure below is from the clean-clone CI run of commit 920d2bc (2026-12-21, `.ci/run` with an empty HOME:
pytest, then `signoff run signoff/dabrel.toml`, every bench at every corner its rows name). Limits are the
specification's, and the two reach rows are the project's own. A row not met is in `signoff/pending`.

| Row | Limit | Figure | Status |
|---|---|---|---|
| channel_loss, channel loss at 8 GHz | >= 15 dB | 15.30 dB | met |
| prbs, prbs_bits, PRBS7 errors at the 1:8 output, closed loop at +200 ppm | 0, >= 1016 bits | 0 in 1016 at tt, ss and ff | met |
| first_light, first_light_bits (tt) | 0, >= 1016 | 0 in 1016 | met |
| eye_height, eye_width at the slicer inputs, ss | >= 70 mVppd, >= 0.40 UI | 344.3 mVppd x 0.868 UI | met |
| ctle_peaking, 8 GHz over DC at the top code, ss | >= 12 dB | 18.12 dB (tt 18.76, ff 16.69), code 0 -0.36 dB | met |
| ctle_monotonic, smallest step over 16 codes | >= 0.1 dB | 0.416 dB (ff) | met |
| offset_trimmed, offset_samples | <= 8 mV, >= 100 | 2.58 mV worst (ff), 100 samples a corner | met |
| offset_untrimmed (printed) | none | 104.72 mV worst (ff) | printed |
| pi_step, pi_monotonic, pi_codes | <= 4 ps, > 0, 64 | 2.938 ps (ss), 1.132 ps smallest (ff), 64 | met |
| latency, pad to registered word | <= 10 ns | 2.733 ns worst (ss) | met |
| energy at tt | <= 1.0 pJ/bit | 0.261 pJ/bit | met |
| lock_time, lock_runs (model, C code) | <= 5 us, >= 32 | 2.960 us worst (ff), 32 of 32 at each corner | met |
| agree_height, model against transistors | <= 20 % | 3.86 % worst (ss) | met |
| agree_margin, model against transistors | <= 20 % | 4.25 / 12.18 / 12.73 % at tt / ss / ff | met |
| rtl_failures | 0 | 0 of 41 cases | met |
| capture_setup, capture_hold, flow_violations | >= 0 ps, >= 0 ps, 0 | +19.25 ps (slow), +6.84 ps (fast), 0 | met |
| reach_lock_runs (project), bring-ups on the 3 dB and the 18 dB cable | >= 32 of 32 each | 32 at tt, ss and ff | met |
| reach_lock_us (project), lock time over both cables | <= 5 us | 4.184 / 3.824 / 5.336 us at tt / ss / ff | missed at ff, pending |
| jtol (stretch, model) | >= 0.3 UIpp at 4 MHz | 1.328 UIpp worst (tt), RJ 0.01 UI rms and noise 1 mV rms assumed | met |
| eye_height_2x, eye_width_2x (stretch), ss with doubled wires | >= 60 mVppd, >= 0.40 UI | 346.7 mVppd x 0.864 UI | met |
| pi_step_2x, latency_2x (stretch) | <= 4 ps, <= 10 ns | 3.071 ps (ss), 2.750 ns (ss) | met |

The run exited 0 and ended **SIGNOFF OPEN**: 25 of 26 rows and 4 of 4 planted faults passed, and pytest's 64 tests
passed, in 61 minutes and 340 CPU-minutes of user time on this 8-core machine. The one row open is the project's
`reach_lock_us` at ff: on the 3 dB cable two of 32 bring-ups slip a UI in step 2, where the middle boost code
over-equalises a short cable, and lock after 5.336 us. It stays pending after three recorded attempts (design notes,
"Lock time on the 3 dB cable at ff: the attempts"). The clean-clone CI run of commit 1f9ec87 after it (a
refactor of the block runs' CPU count, the pulse-cursor reader and the tests' STATUS decoding) printed every row's
and every bench's figure again to the last digit and ended the same way, in 61 minutes and 358 CPU-minutes of user
time on a machine that ran nothing else. The lane ran 1.46 / 1.43 / 1.51 CPU-s a UI at tt / ss / ff there (1.39 /
1.34 / 1.47 in the run of 920d2bc) with 857 transistors, so design review R7's budget is not met (`signoff/pending`). The rows of `signoff/pending` with no colon in their key (the open findings of the reviews, R7
among them) are not signoff's checks, so the verdict does not see them: they are the lane's open items.

The lane brings itself up on every cable of the project's cable set, 3 to 18 dB at 8 GHz (`channel/README.md`). At
the ends of that range the transistor lane ran closed loop from the model's trained state without error
(`make lane-ends`, `doc/lane_ends.md`).

| Cable, corner | Run | Errors | Eye | Margin, lane / model |
|---|---|---|---|---|
| 3 dB, ff, boost 0 | commit 1fca69d | 0 in 1016 | 277.6 mVppd x 0.960 UI | 0.216 / 0.088 UI |
| 18 dB, ss, boost 10 | commit 8262b8e | 0 in 1016 | 256.5 mVppd x 0.868 UI | 0.235 / 0.321 UI |

The lane still samples early of the eye's centre (sampling offset -0.166 UI and margin 0.208 UI at ss in the CI
run, -0.193 UI on the 3 dB cable). The issue "The lock point" carries it (design review of the trained lane, T4).

Design-review runs are in `doc/review.md`, design failures with cause and fix in `doc/notes.md`, the crossed corners
in `doc/crossed_corners.md`, and each block's figures in `doc/interfaces.md` (section "Blocks"). The plots in
`doc/plots/` name their runs in the datasheet. Four planted faults (`tests/faults/`, each a `[[fault]]` in
`signoff/dabrel.toml`) stand.

| Fault | Where | Caught by |
|---|---|---|
| a boost switch that never closes | circuit (ctle_stage) | ctle_monotonic |
| the isolation gates on the wrong phase of cal | circuit (rx_term) | lock_runs, through the model's block runs |
| the checker without the rule for flat words | logic (prbs_check) | rtl_failures |
| the word clock declared a domain of its own | layout (the flow's constraints) | flow_violations |

## Doubled wire loads

On ASAP7 nothing analog is drawn: the layout step is every net's wire load doubled (`wire_scale = 2`); a test
(`tests/test_wire_loads.py`, in CI) holds that every net in `blocks/` carries the scaled load. All figures below
are from one set of runs on commit 70bb665, before the circuit repairs (`signoff sim` of benches lane, pi and latency
at tt, ss and ff and wire_scale 1 and 2; the deserialiser's chain run; 2026-12-20), written out with the per-block attribution in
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
`make test`. Other targets: `make model CORNER=ss` (block runs, model, C bring-ups), `make reach CORNER=ff` (the C bring-ups on the shortest
and the longest cable), `make lane-ends` (the transistor lane at both ends of the cable range, about 45 minutes on
two cores), `make rtl` (cocotb and the C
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

`blocks/` transistor leaves and levels · `behav/` behavioural views · `channel/` the channel's fit, its netlist and the cable set's ·
`sizing/` gm/ID and delay tables with their sweep · `benches/` ngspice decks and command benches (lane and model, reach,
offset, latency, pi, thresh, rtl, flow, power per block, the deserialiser's chain run, crossed corners, the per-block
wire-load reruns) · `rtl/` the logic · `flow/` the logic's OpenROAD flow (config, SDC, checks, run script) · `model/` the
bit-by-bit model, block runs, the logic's Python reference, the register map · `sw/` the C training code ·
`tests/` pytest, `rtl/` (cocotb), `cases/`, `faults/` (deliberate test bugs as patches) · `signoff/`
configuration, locked limits, pending list · `tools/` report generators (CPU per bench, the wire-load report, the
datasheet, the training, model and interpolator plots, the register header) · `doc/` datasheet, interfaces,
registers, notes, review table, crossed corners, doubled wire loads, plots.
