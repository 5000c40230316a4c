# Dabrel

Dabrel is a 16 Gb/s NRZ receiver lane on the ASAP7 predictive FinFET kit at 0.7 V, for an accelerator chip's
links to its neighbours over a short cable: pad to registered 32-bit word, half-rate clocking, baud-rate
Mueller-Muller CDR. Its circuits are hand-written ngspice subcircuits, one block a file; its logic is synthesisable
SystemVerilog (`rtl/`), its bit-by-bit model Python with numba (`model/`), its training code C (`sw/train.c`,
a shared library that Python drives through ctypes). It is a pre-layout design: on ASAP7 nothing analog is drawn, and
the layout step is doubled wire loads.

Where it stands: the lane trains itself and carries PRBS7. The logic (twelve modules, register block on the host's
clock), the model, the C training code and the closed-loop lane bench are built: the transmitter runs at +200 ppm from
the bench clocks, the CDR is closed through the RTL's phase detector, loop filter and interpolator decoder
co-simulated in ngspice (d_cosim with Icarus), starting from the state that the C code trained on the model at that
corner. Not built yet: the logic's OpenROAD flow and the datasheet (the issue after the doubled wire loads). What is
not met, and why, is in `signoff/pending`, which CI prints.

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
deser_1to8 and rx_lane (775 transistors). Registers and training: `doc/registers.md`.

## Results

Each figure names the run that made it. "CI" is the clean-clone run of `.ci/run` on this session's commit
4c63f9b (2026-12-20): `signoff run signoff/dabrel.toml`, every bench at every corner its rows name; "by hand" is
the bench run alone on this session's tree. Limits are the specification's; a row not met is in `signoff/pending`.

| Row (specification) | Limit | Figure | Run | Status |
|---|---|---|---|---|
| channel_loss: channel loss at 8 GHz | >= 15 dB | 15.30 dB | CI, bench channel, every corner | met |
| prbs, prbs_bits: PRBS7 errors at the 1:8 output, closed loop at +200 ppm (T) | 0; >= 1016 bits | 0 errors in 1016 bits at tt, ss and ss with doubled wires (CI); ff 0 in 1016 at a 1 ps cap from the start (`signoff sim ... lane --corner ff` on commit 5c09936, 3014 CPU-s) | CI; sim | met |
| first_light, first_light_bits (tt) | 0; >= 1016 | 0 in 1016 | CI, bench lane, tt | met |
| eye_height, eye_width: slicer inputs, ss (T) | >= 70 mVppd, >= 0.40 UI | 269.7 mVppd x 0.860 UI (tt 331.5 x 0.904, ff 288.2 x 0.908) | CI, bench lane | met |
| ctle_peaking: 8 GHz over DC, top code, ss | >= 12 dB | 20.15 dB (tt 21.54, ff 19.99 by hand) | CI, bench ctle | met |
| ctle_monotonic: smallest step over 16 codes | >= 0.1 dB | 0.321 dB (worst, ss) | CI, bench ctle, every corner | met |
| offset_trimmed, offset_samples (T) | <= 8 mV; >= 100 | 2.25 mV worst (2.00 tt, 1.75 ff); 100 samples | CI, bench offset | met |
| offset_untrimmed (printed) | - | 106.45 mV worst (sigma 36 mV at code 8) | CI, bench offset | printed |
| pi_step, pi_monotonic, pi_codes (T) | <= 4 ps; >= 0; 64 | 3.18 ps worst (ss); 1.25 ps smallest; 64 | CI, bench pi, every corner | met |
| latency: pad to registered word (T + RTL) | <= 10 ns | 2.72 ns worst (0.97 ns pad to capture + 3.5 clk2g cycles) | CI, bench latency | met |
| energy at tt (T) | <= 1.0 pJ/bit | 0.255 pJ/bit (4.1 mW) | CI, bench lane, tt | met |
| lock_time, lock_runs (M, C code) | <= 5 us; >= 32 | 2.50 us worst (ss), 32 of 32 runs locked at each corner | CI, bench model | met |
| agree_height: model against transistors | <= 20 % | 0.06 % tt, 6.98 % ss, 1.15 % ff | CI, bench lane | met at tt and ss (ff in the next CI) |
| agree_margin: model against transistors | <= 20 % | 17.21 % tt, 41.92 % ss, 6.95 % ff | CI, bench lane | **not met at ss** (pending) |
| rtl_failures | 0 | 0 of 14 cases | CI, bench rtl | met |
| capture_setup, capture_hold, flow_violations | >= 0 ps; >= 0 ps; 0 | the flow is not built | - | pending |
| jtol (stretch, M) | >= 0.3 UIpp | 1.36 UIpp worst (ss), RJ 0.01 UI rms and noise 1 mV rms assumed | CI, bench model | met |
| eye_height_2x, eye_width_2x (stretch) | >= 60 mVppd, >= 0.40 UI | 269.8 mVppd x 0.860 UI at ss | CI, bench lane, ss, wire_scale 2 | met |
| pi_step_2x, latency_2x (stretch) | <= 4 ps; <= 10 ns | 3.58 ps (ss); 2.73 ns (ss) | CI, benches pi and latency, wire_scale 2 | met |

The CI run of commit 4c63f9b ran the ff lane to its end only after a retry at a 1 ps step cap (the first attempt at 2 ps
stopped at 2.98 ns); sign-off voided that run because its output held the first attempt's stop, so the ff figures
above are the completed run's, printed but not judged. The bench now runs ff at 1 ps from the start
(`doc/notes.md`, lane bench). The same CI run's pytest stopped in the R3 test (its four runs overwrote one deck;
mended, and the test then ran by hand: every e byte equal to its d byte, three of the four divider states reached,
a listed miss), and its planted front-end fault did not apply (patch made again). Cost: 775 transistors in the lane,
1.7 CPU-s a UI at tt and ss, 2.7 at ff (design review R7's budget of 1 is not met; `signoff/pending`).

Design-review runs: `doc/review.md` names the test or run for each finding R1 to R11, the second review's cases 1
to 4 (`doc/design_review.rst`) and the first-light review's F1 to F7, and where each stands. Design failures met,
with cause and fix: `doc/notes.md`. The crossed corners (ss cold, ff hot at the low supply, passives against the
transistors): `doc/crossed_corners.md`. Plots: `doc/plots/` (channel loss; eyes at tt, ss and ff with the code trajectory, written by bench
lane in the CI run of commit 4c63f9b; the training trace under the C code on the model and on the RTL).

## Two commands

On a fresh machine with the tools of this workplace (ngspice 45 with d_cosim, Icarus Verilog 13, gcc, the ASAP7 kit
under `$PDK_ROOT`, `signoff`):

    make lane     # the main job: the model stage and the whole transistor lane at typical, closed loop (~40 CPU-min)
    make test     # what CI runs: pytest, then `signoff run signoff/dabrel.toml`, the pending list, CPU per bench

Both install the Python packages first (`requirements.txt`, pinned). `.ci/run` installs what CI needs and runs
`make test`. Other targets: `make model CORNER=ss` (block runs, model, C bring-ups), `make rtl` (cocotb and the C
code on the RTL), `make offset|latency|thresh|pi|ctle CORNER=..` (one bench at one corner), `make plots`.

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool the project needs: `signoff run
signoff/dabrel.toml` runs every bench at every corner the specification's rows name, compares the locked limits
(`signoff/dabrel.limits.toml`, equal to the specification's locked copy) and prints a verdict as its last line.
Only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which CI prints: the lane is open, not signed off.

## Files

`blocks/` transistor leaves and levels · `behav/` behavioural views · `channel/` the channel's fit and netlist ·
`sizing/` gm/ID and delay tables with their sweep · `benches/` ngspice decks and command benches (lane and model,
offset, latency, pi, thresh, rtl, the deserialiser's chain run, crossed corners) · `rtl/` the logic · `model/` the
bit-by-bit model, block runs, the logic's Python reference, the register map · `sw/` the C training code ·
`tests/` pytest, `rtl/` (cocotb), `cases/`, `faults/` (deliberate test bugs as patches) · `signoff/`
configuration, locked limits, pending list · `doc/` interfaces, registers, notes, review table, crossed corners,
plots.
