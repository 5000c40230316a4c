# Slicer, threshold DAC and trim DAC: notes (slicer helper)

## Ports (decided 2026-12-20 11:25 UTC; every instance line in the repository was edited with the blocks)

- `slicer inp inn thp thn clk q qb trp trn vdd vss`, parameters `dvtp=0 dvtn=0 nth=4`. The port list is
  unchanged, but `trp`, `trn` are now the gates of a trim pair (voltages), not current inputs into the integrating
  nodes: q = 1 when (inp - inn) > (nth/4)(thp - thn) + (trp - trn). They must be driven (by a trim_dac, or tied to
  vmid); a floating trp/trn is a floating gate. `nth` is the threshold pair's fins: 4 for the data slicers
  (thp = thn = vmid), 8 for the error slicers (dlev referred 2:1).
- `trim_dac t6 t5 t4 t3 t2 t1 t0 sgn vmid trp trn vbn vdd vss`: one port added (`vmid`, the reference of its
  outputs). trp = vmid + Vt/2, trn = vmid - Vt/2 with Vt = Vtrim(code) for sgn = 0 (threshold up), the opposite for
  sgn = 1. No current reaches the slicer at all (F3): the DAC's current flows in its own resistors to vmid.
- `thresh_dac d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdd vss`: `vbn` added, for the replica of the gain buffer's
  output common mode that sets vmid.
- Settling, for benches that change codes: the trim outputs are 5 kOhm x 5 fF (25 ps), but the DAC's mirrors run
  at 0.2 to 24 uA, so a code change settles within a few hundred ps at mid codes and slower near code 0 (to be
  measured); the threshold ladder's output is 400 kOhm into about 6 fF (about 2.5 ns). Hold a new code for
  several clock periods (the logic waits `settle` words).

## Design failures and fixes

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
- **Subthreshold mirror copies made the first trim code 1.6 times too large.** Seen (.op of all 256 words, first
  cut without cascodes, 4-fin PMOS copies, one 4-fin sink diode; 2026-12-20): code 1 gave 3.1 mV at tt against a
  mean of 1.9 mV over codes 1 to 64, and the top codes compressed (190 mV at 127); the sink carried 1.6 times the
  source at code 1, the difference flowing into vmid. Cause: drain-induced barrier lowering of copies in weak
  inversion at drain voltages 0.1 to 0.4 V apart from their diodes'. Fix: a cascode on the unit array (units'
  drains within 30 mV of their diode's), 16-fin PMOS diode and copies, a stacked sink diode with a cascoded copy;
  now code 1 gives 2.32 / 2.53 / 2.12 mV (tt / ss / ff; at ss measured from the code-0 leakage offset), full scale
  178.5 / 183.6 / 164.8 mV (same sweep, final netlist).
- **The threshold ladders moved their own references.** Seen (.op of all 64 codes, first replica at 19 uA with
  200 / 400 kOhm ladders, 2026-12-20): steps of vthp - vthn from 2.45 to 6.75 mV at tt (mean 4.54 mV), the jumps at
  the ladder's major carries. Cause: each ladder draws a code-dependent current (up to 2 % of the replica's) from
  the replica's taps, and the taps' resistance turns it into a code-dependent reference. Fix: ladders of 400 / 800
  kOhm and the replica at 38 uA (a 4-fin tail, loads halved): steps 4.03 to 5.17 mV at tt, 4.43 to 5.48 at ss,
  3.54 to 4.60 at ff.
- **dlev's 6 bits cannot give both the range and the LSB asked (open).** F2 asks 0 to about 500 mV at the slicer
  input with an LSB of at most 1 % of the main cursor (about 2.7 mV): 500 / 2.7 = 185 codes, more than the 64 of
  dlev[5:0] (rx_lane's ports and the register map keep 6 bits). With the range (0.5 V) kept, the LSB is about
  9 mV at the bottom of the range and about 6 mV at the top (the 2:1 referral compresses there). Fix proposed: an
  8-bit dlev (rx_lane ports dlev7..dlev0, DLEV [7:0], dlev_adapt 8 bits): two more legs in each ladder
  (8 devices each side), LSB about 2.3 mV at the bottom.
