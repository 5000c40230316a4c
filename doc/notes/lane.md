## Lane bench (benches/lane.py, benches/lane_cosim.sv, benches/spice.py)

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
