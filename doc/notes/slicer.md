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
- Settling, for benches that change codes: a trim word settles to 0.5 mV at the slicer's clock edges within 108
  ps (64 -> 63) to 733 ps (1 -> 0) at tt (benches/trim_dac_char.sp, 2026-12-20): the mirrors run at 0.2 to 24 uA,
  slowest near code 0. The threshold ladder's output is 400 kOhm into about 6 fF (about 2.5 ns). Hold a new code for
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
- **Subthreshold mirror copies made the first trim code too large and the top codes too small.** Seen (.op of
  all 256 words, scratch sweeps, 2026-12-20): the first cut (no cascodes, 4-fin PMOS copies, one 4-fin sink diode)
  gave 3.1 mV at code 1 at tt against a mean of 1.9 mV over codes 1 to 64, and 190 mV at 127; with the array's
  cascode added the sink still carried 1.6 to 1.7 times the source at code 1, the difference flowing into vmid.
  Cause: drain-induced barrier lowering of copies in weak inversion whose drains sit 0.1 to 0.4 V from their
  diodes'. Fix: a cascode on the unit array, 16-fin PMOS diode and copies, a stacked 8-fin sink diode with a copy
  cascoded by its upper gate; now code 1 gives 2.32 / 2.53 / 2.12 mV (tt / ss / ff), full scale 178.9 / 183.6 /
  164.8 mV, monotonic (benches/trim_dac_char.sp at tt; the same sweep as a scratch deck at ss and ff).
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
- **Decision memory of 1 to 4 mV after a 1 (open).** Seen (scratch bench: on edge pairs, first +-50 mV, then +-a;
  data slicer with its DACs, 2026-12-20): after a 1, +a decides 0 for a = 1 mV at tt and ff and for a = 2 mV at
  ss (4 mV decides right at every corner); after a 0, -0.5 mV decides right at tt and ff. The first-light slicer
  (two pairs, same bench at ss) failed 0.5 mV after a 1 and 1 mV after a 0, and decided 2 mV right. Waveforms at
  ss: for 20 ps after the edge both StrongARM outputs sit near 0.31 V and part by only a few mV, in the direction
  of the latch's last state; likely cause, not proven: the NAND SR latch loads outp and outn differently in its two
  states while both outputs are falling together, and the third pair (more current into the integrating nodes)
  makes that common fall deeper. Tried: inverters between the StrongARM and a NOR SR latch: at tt the memory fell
  under 0.5 mV after a 1 (but 0.5 mV failed after a 0), at ss 2 mV failed after a 0 instead, and q was slower; not
  kept. The memory acts like a threshold that moves up after a 1 (as a small first-tap feedback would); it is far
  under the eye's 70 mV, but it widens the offset search's result by up to its size. Left open; the model can
  take it as a threshold shift after a 1.

## For the model (slicer figures at tt / ss / ff)

From benches/slicer_char.sp (tt header, and the same deck with the ss and ff header lines), 2026-12-20; data slicer
with its trim DAC at code 0, 1 fF on q and qb, input about vmid:
- clk-to-q, 50 % clk to 50 % q, rising / falling q (ps): 50 mV 19.8 / 29.8, 27.0 / 40.8, 15.6 / 23.4; 10 mV
  23.7 / 33.6, 32.3 / 45.8, 18.7 / 26.2; 2 mV 27.8 / 37.0, 37.8 / 49.9, 22.3 / 28.8; 1 mV 29.4 / 38.1,
  39.8 / 51.0, 24.1 / 29.5.
- regeneration time constant (latch outputs' difference from 20 to 200 mV): 3.5 / 5.0 / 2.7 ps.
- smallest input whose clk-to-q still ends by the half period (62.5 ps), from the 1 mV decisions and tau:
  about 1 uV / 0.1 mV / under 1 nV.
- effective sampling instant (half the weight of a step before it): 1.7 / 3.7 / 1.7 ps after the clock pin's
  50 % crossing; aperture 10 to 90 %: 4 / 6 / 4 ps (2 ps grid).
- decision memory: the threshold rises after a 1, by 1 to 2 mV at tt and ff and 2 to 4 mV at ss (under 0.5 mV
  after a 0 at tt and ff); see the failure above.
- thresholds: dlev through an error slicer per code from benches/thresh.py (its printed table); the trim DAC's
  Vtrim per word from benches/trim_dac_char.sp, referred 1:1 by the slicer.

## Runs of this revision

- benches/thresh.py --corner tt / ss / ff (2026-12-20): dlev_max_mv 487.95 / 524.22 / 440.79, dlev_lsb_mv 7.745 /
  8.321 / 6.997, dlev_lsb_max_mv 9.351 / 9.977 / 8.251, dlev_lsb_min_mv 6.120 / 6.664 / 5.603, dlev_monotonic 1 / 1 /
  1, vmid_v 0.4978 / 0.4471 / 0.5561, cpu_s 314.0 / 331.3 / 300.5.
- benches/slicer_char.sp at tt / ss / ff: the figures above; decision_errors 0 / 2 / 0 (of 17), non-CMOS at the half
  period 0 / 9 / 0 (of 19).
- benches/trim_dac_char.sp at tt: trim_code1_mv 2.32, trim_max_mv 178.95, trim_min_mv -178.95, trim_step_max_mv
  2.32, trim_monotonic 1, trim_supply_uw_0 8.58, trim_supply_uw_127 49.36, settle 233 / 108 / 483 / 733 ps,
  ripple_trim_mv 3.04, decision_errors_384mv_code127 0; at ss: trim_code1_mv 2.53, trim_max_mv 181.49,
  trim_step_min_mv 0.71, trim_monotonic 1, settle 358 / 233 / 608 / 858 ps, ripple 2.62 mV,
  decision_errors_384mv_code127 0; at ff: trim_code1_mv 2.13, trim_max_mv 167.66, trim_monotonic 1, supply 9.2 /
  55.4 uW (code 0 / 127: over the 0.05 mW budget at full scale), settle 233 / 108 / 483 / 608 ps, ripple 3.56 mV,
  decision_errors_384mv_code127 0.
- benches/thresh_dac_char.sp at tt: dlev_dac_code12_mv 54.89, vmid_v 0.4983, dac_power_uw 26.86; under two error
  and two data slicers at 8 GHz ripple_vthp_mv 8.61, ripple_vthn_mv 5.53, ripple_vmid_mv 2.08, ripple_dlev_dac_mv
  3.58 (about 7 mV pp at the error slicers' inputs, 2:1), dlev_dac_code63_mv 283.94 (the .op gives 288.3: the
  kickback moves the mean by 4.4 mV), settle_ns 9.99 (never within 2 mV: the ripple is wider). See the failure
  below.
- **The error slicers' kickback ripples the threshold ladder's outputs (open).** Seen (benches/thresh_dac_char.sp
  at tt, 2026-12-20): 3.6 mV pp on vthp - vthn between clock edges (8.6 mV pp on vthp), about 7 mV pp referred to
  the error slicers' inputs, and a 4.4 mV shift of its mean at code 63. Cause: 8-fin threshold pairs kick a 400
  kOhm ladder output held by only 5 fF. Fix not yet made: more decoupling on vthp and vthn (ideal capacitors cost no
  simulation time; 20 fF would cut the ripple about four-fold and slow a code step to about 8 ns, two dlev_adapt
  windows) or a lower ladder resistance with a stiffer replica; to be rerun with benches/thresh_dac_char.sp and
  benches/thresh.py.
