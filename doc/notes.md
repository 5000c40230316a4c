# Design notes: each failure met, its cause and its fix

Newest first within each block. Figures name the run that gave them (deck or bench, corner).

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
  changes.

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
