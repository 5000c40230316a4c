# Front end, interpolator, bias: design notes (frontend)

**Fixed for the slicer's replica (written 2026-12-20 10:40 UTC, kept fixed from 11:45 UTC on):** gain_buf keeps its
load, RL = 285 Ohm x res_scale per side; its tails change from 76 to 74 fins of nmos_lvt per side, mirrored from vbn
(the bias leaf's 2-fin diode at 20 uA), i.e. a tail ratio of 37:1 to the diode (was 38:1); its input pair goes from
160 to 240 fins of nmos_slvt (lower Vgs: more tail headroom, which raises each tail's current by about 2.6 % through
the mirror's output conductance, so the 74 fins carry what 76 carried before); Rs stays 150 Ohm x res_scale. Output
common mode (own op, rx_term -> two ctle_stage -> gain_buf with 6 fF per side, 2026-12-20): 0.498 V tt, 0.444 V ss,
0.557 V ff; tail Vds 0.283 / 0.231 / 0.348 V. The figures per corner also stand in gain_buf's header.

## Front end (rx_term, ctle_stage, gain_buf, bench ctle)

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

## Interpolator (pi, bench pi)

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
- **The last step into a pure phase is the largest (not fixed).** In every quadrant the step into the pure phase
  (codes 15 -> 16 and alike: 2.81 ps at tt against 1.73 ps for the step before) stands out; the first cut had the
  same pattern (1.19 then 2.01 ps). Cross-coupled neutralisation caps for the pairs' Cgd (2.25 fF, own op), meant
  to cancel the feedthrough of the flipped, current-less pair, moved it by 0.05 ps only, so the feedthrough is not
  its cause; they are kept (they cost no device). The row holds (<= 4 ps) at tt, ss and ff.

## Bias (bias, bench bias_char)

- **bias_char's settling measure failed on its first run.** The new start-up figure (vbn within 1 mV of its final
  value after iref steps from 0 to 20 uA) read the operating point's vbn through a vector of the `op` plot, which
  the transient plot cannot see ("no such vector as 'dv'"), and then a 5 ns window that ended before vbn settled
  ("out of interval"): from no reference the diode and the 200 fF on vbn slew at 20 uA, about 0.1 V/ns. Fix: the
  final value is carried as a control-language variable, and the window is 20 ns. Start-up 10.1 ns at tt, 8.0 to
  13.1 ns at the crossings (benches/crossed.py, 2026-12-20 12:35 UTC). In the lane the mirror gates and the
  interpolator's 100 fF add to what vbn slews, so a run from rest needs an idle time longer than that.

## Crossed corners

- Nothing of rx_term, ctle_stage, gain_buf, pi or bias missed at the four crossings (ss cold, ff hot at the low
  supply, R and C +15 % with ff devices at 0.735 V and 0 C, R and C -15 % with ss devices at 0.665 V and 100 C);
  doc/crossed_corners.md has the table. The interpolator's worst step of all seven conditions is at the locked ss
  corner (3.18 ps), not at a crossing (2.89 ps at rc_hi_ff).
