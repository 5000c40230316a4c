# Review table

Each serious finding of the design review of the plan (R1 to R8) and each smaller one (R9 to R11), the test or run
that must show it handled, and where it stands. "Built" means the circuit carries the fix; "shown" means the named
test or run has been run and shows it. The cases of the second review are in `doc/design_review.rst`.

| Finding | Fix in the design | Test or run that shows it | Where it stands |
|---|---|---|---|
| R1 calibration switch cannot silence a transmitting neighbour | `blocks/rx_term.sp`: series transmission gates between the terminated pads and the CTLE; `cal` opens them and ties the CTLE inputs to vcm | offset bench: cal-mode leakage at the slicer inputs with the transmitter sending PRBS7; model and cocotb bring-ups with the transmitter sending through step 1 | built in the circuit; its test comes with the offset bench and the logic (pending `fault/R1`) |
| R2 trim goes stale when the boost search moves the DC gain | `blocks/ctle_stage.sp`: fixed Rs, only the Cs bank switches | offset bench: residual per code, worst over codes, samples and slicers | built in the circuit; the offset bench is not built (pending `fault/R2`) |
| R3 two divider chains misalign the d and e bytes | `blocks/rx_lane.sp`: one div2 chain clocks both trees | `tests/test_divider_states.py`: the lane with dlev = 0 in each of the divider chain's four states against the data (reached by shifting the transmitter's start by 0, 2, 4, 6 UI, since `.ic` forcing does not hold from rest: doc/notes.md), every e byte equal to its d byte; a cocotb test with an error stream rotated by two bits | built; the lane deck part is run by pytest (see the README's results for its run); the cocotb part comes with the logic (pending `fault/R3_cocotb`) |
| R4 a PI code from the model has no common time reference | the model takes absolute delays from block runs; the lane closes the loop through the RTL | lane bench: the sampling edge's distance from the eye centre beside the model's, and the code trajectory | first light prints the ck edge's distance from the eye centre (`ck_offset_ui`); the model and the closed loop are not built (pending `fault/R4`) |
| R5 two 2-bit banks cannot make 16 monotonic codes; no end to the search | `blocks/ctle_stage.sp`: one 1:2:4:8 bank on boost[3:0] in each stage | bench `ctle`: peaking at all 16 codes and the smallest step (row `ctle_monotonic`), at every corner; the planted fault `tests/faults/ctle_boost_switch.patch` must fail it; cocotb unopenable channel ends "boost at limit" | circuit and ctle bench built; the cocotb part comes with the logic (pending `fault/R5_cocotb`) |
| R6 loop slew four times too high; a two-code step dithers the margin away | logic: one-code proportional step, integral path with >= 8 fractional bits | model at ss with +200 ppm and 0.3 UIpp at 4 MHz; row `jtol` | not built (pending `fault/R6`) |
| R7 the benches did not fit CI on two cores | offset bench from `.op` plus short slicer transients; each bench prints CPU seconds | CI's log lists CPU seconds per bench and their total, within 200 CPU-minutes | the lane bench prints `cpu_s`; CI prints the per-bench list (`tools/cpu_report.py`) |
| R8 rail-to-rail clocks fit neither the PI's common mode nor linear mixing | `blocks/pi.sp`: AC-coupled inputs on the mixer's own common mode, slowed edges | pi bench at ss and ff: step per code, input common mode, tail headroom | built; bench `pi` (`benches/pi_sweep.py`) prints the step for every code, `vcm_v` and `tail_vds_v` at every corner (rows pi_step, pi_monotonic, pi_codes) |
| R9 register port in the recovered clock's domain | logic: hclk port with a request/acknowledge handshake | cocotb with hclk asynchronous to the word clock | not built (pending `fault/R9`) |
| R10 AC coupling starts charged | the bench transmitter starts in electrical idle | lane bench: idle, then a settling preamble before the checked bits | built and run in every lane run (`benches/lane.py`: 16 UI idle, 112 UI preamble) |
| R11 trim resolution | `blocks/trim_dac.sp`: signed 8-bit current DAC | offset bench prints the trim LSB and range per corner | circuit built; the offset bench is not built (pending `fault/R11`) |
