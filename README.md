# Dabrel

Dabrel is a 16 Gb/s NRZ receiver lane on the ASAP7 predictive FinFET kit at 0.7 V, for an accelerator chip's
links to its neighbours over a short cable: pad to registered 32-bit word, half-rate clocking, baud-rate
Mueller-Muller CDR. Its circuits are hand-written ngspice subcircuits, one block a file; its logic will be
SystemVerilog, its model Python and its training code C. It is a pre-layout design: on ASAP7 nothing analog is drawn,
and the layout step is doubled wire loads.

This is the lane at **first light**: every block of the data path is in transistors, and the whole lane carries
PRBS7 through the 15 dB channel at the typical corner with the interpolator code held and the bench clocks locked to
the transmitter. The logic, the closed CDR loop, the model, the training code and the remaining benches are not
built yet; `signoff/pending` lists them and every figure not yet met.

## Block diagram

```
 bench TX (0.8 Vppd, -0.2 post-cursor, 15 ps edges)
   |
 channel: RLGC cable + board traces, 15.3 dB at 8 GHz, AC-coupled on the board         (channel/)
   |
 padp/padn - rx_term - ctle_stage - ctle_stage - gain_buf -+- slicer D0 (ck)  -+
  50 ohm to vcm,  |  series       boost[3:0] to both stages +- slicer D1 (ckb) -+- deser_1to8 - d[7:0] -+
  150 fF,         |  isolation    (fixed Rs, switched Cs)   +- slicer E0 (ck)  -+                       |
  cal ------------+                  thresh_dac - +-dlev ---+- slicer E1 (ckb) -+- deser_1to8 - e[7:0] -+-> logic
                                     trim_dac x4 -----------+                  ^                        (2 GHz capture,
 bench I/Q 8 GHz - pi (64 codes / period) - ck, ckb - div2 - ck4 - div2 - clk2g (one chain for both trees)  500 MHz word)
 iref 20 uA - bias - vbn to every tail and DAC
```

Blocks (`blocks/`, behavioural views with the same ports in `behav/`, interfaces in `doc/interfaces.md`): rx_term,
ctle_stage, gain_buf, slicer, trim_dac, thresh_dac, pi, div2, deser_1to2, bias; levels deser_1to8 and rx_lane.

## Results

Each figure names the run that made it. "sim" is `signoff sim signoff/dabrel.toml BENCH --corner C` on this
session's tree (2026-12-19/20); the CI run (`.ci/run`, which calls `make test`) makes all of them again at every
corner and prints them with the pending list. Limits are the specification's.

| Row (specification) | Limit | Figure | Run | Status |
|---|---|---|---|---|
| channel_loss: channel loss at 8 GHz | >= 15 dB | 15.30 dB (tt, ss, ff alike) | sim channel, tt; pytest test_channel | met |
| first_light: PRBS7 errors at tt (T) | 0 | see below | bench lane, tt | in the CI log |
| first_light_bits: bits checked at tt | >= 1016 | see below | bench lane, tt | in the CI log |
| eye at the slicer inputs, tt (printed; the row is at ss) | >= 70 mVppd, 0.40 UI at ss | see below | bench lane, tt | ss pending |
| energy at tt (T) | <= 1.0 pJ/bit | see below | bench lane, tt | in the CI log |
| ctle_peaking: 8 GHz over DC, top code, ss | >= 12 dB | 15.26 dB ss (17.63 tt, 16.87 ff) | sim ctle, ss / tt / ff | met |
| ctle_monotonic: smallest step over 16 codes | >= 0.1 dB | 0.25 dB ss (0.36 tt, 0.46 ff) | sim ctle, ss / tt / ff | met |
| pi_step / pi_monotonic / pi_codes | <= 4 ps / >= 0 / 64 | 2.31 / 1.18 ps / 64 at tt; 2.34 ps with doubled wires | sim pi, tt (ss, ff: bench pi_sweep standalone, 2.57 / 0.78 ps and 2.65 / 1.14 ps) | met at tt in sim |
| prbs at ss and ff, eye at ss, offset, latency, lock time, model agreement, RTL, flow | (the specification's) | not yet designed for, or not built | - | pending (`signoff/pending`) |

Design-review runs: R3 (one divider chain; every e byte equals its d byte from each of the four divider start
states) is `tests/test_divider_states.py`; R5 is bench `ctle` with the planted fault
`tests/faults/ctle_boost_switch.patch`, which turns ctle_monotonic into a miss (-3.8 dB at tt, the front end's
own check); R10 is the lane's idle and preamble. `doc/review.md` has the whole table.

The lane rows' figures at tt (errors, bits, eye, energy) are printed by the CI run's log, bench lane; the full 1016-bit runs had not finished when this README was written. The development run (`benches/lane.py --corner tt --checked 127`, 2026-12-19, on a tree before the div2 output chain and trim DAC were retuned) gave 0 errors over 127 bits, eye 411 mVppd x 0.80 UI at the slicer inputs, 0.26 pJ/bit, boost code 15, interpolator code 16.

## Two commands

On a fresh machine with the tools of this workplace (ngspice 45, the ASAP7 kit under `$PDK_ROOT`, `signoff`):

    make lane     # the main job: the whole transistor lane at typical, its figures, doc/plots/eye_tt.png (~45 CPU-min)
    make test     # what CI runs: pytest, then `signoff run signoff/dabrel.toml`, the pending list, CPU per bench

Both install the Python packages first (`requirements.txt`). `.ci/run` installs what CI needs and runs `make test`.

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool the project needs: `signoff run
signoff/dabrel.toml` runs every bench at every corner the specification's rows name, compares the locked limits
(`signoff/dabrel.limits.toml`, equal to the lead's locked copy) and prints a verdict as its last line. Only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which CI prints: at first light the lane is open, not signed off.

## Files

`blocks/` transistor leaves and levels · `behav/` behavioural views · `channel/` the channel's fit and netlist ·
`sizing/` gm/ID and delay tables with their sweep · `benches/` ngspice decks and the lane bench · `tests/` pytest,
`faults/` (deliberate test bugs as patches) · `signoff/` configuration, locked limits, pending list · `doc/`
interfaces, notes (design failures: cause and fix), the review table, the second review's cases, plots.
