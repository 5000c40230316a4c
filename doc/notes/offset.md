# Offset bench: design notes (offset)

Failures met building `benches/offset.py` (bench `offset`), each with its cause and fix. Runs are scratch runs in
/tmp/dabrel/offset unless named otherwise, all on 2026-12-20, on the leaves in the tree at the time given; "old
leaves" are the slicer and trim DAC of 10:23 UTC (trim current into the slicer's integrating nodes in both clock
phases), "new leaves" those of 11:25 UTC (a trim pair in the slicer, a static voltage trim DAC, F3).

- **One decision a search step is not the logic's decision (R7's plan).** The plan took one slicer decision a search
  step, a transient having no noise. Old leaves, sample 0's slicer D0 at tt: the search ended at word 21 with
  -2.5 mV left, while the same slicer held at each word has its threshold at -2.81 (word 20), -2.19 (21), -0.69 (22)
  and +2.56 mV (24): the decision taken at word 22 right after word 20 said 0 where the settled slicer says 1.
  Held at one word near its threshold, the slicer's decisions alternate from cycle to cycle (18 of about 80 steps
  tied). New leaves (ideal trim sources, below), three samples: one decision a step changed 4 of 12 search results
  by a code and a fixed word's threshold by up to 2.3 mV. Cause: a noise-free slicer near its threshold has a
  period-2 cycle (its decision memory), so a single decision depends on the one before; with the old leaves the
  trim DAC's nodes also needed about two cycles to settle after a code change and carried the last decision into
  the next (F3). The logic waits `settle` words after each change and takes the majority over `words` words, a tie
  deciding 0. Fix (bench): a step's decision is 1 only if its two counted decisions are both 1 (`--count 2`; a
  tie decides 0, as in the logic), after `--settle` discarded ones. New leaves: settle 0, 1 and 3 gave the same 12
  search words and trimmed thresholds; one fixed-word threshold moved by 0.375 mV between settle 0 and 1 (exp2,
  11:48 UTC). Old leaves needed settle 1 as well (settle 1 and 3 agreed within 0.125 mV; exp_settle, 11:05 UTC).
  The bench runs settle 0, count 2: two clock cycles a step.
- **The trim DAC settles in up to a nanosecond, not in a clock cycle.** New leaves at tt, one DAC through word
  changes 0 -> 14 -> 15 -> 64 -> 63: trp - trn was within 0.1 mV after 230 to 410 ps, and 125 ps after the change it
  was still 0.9 to 19.9 mV off (dac_settle.py); the bench's six-change sequence gives 979 ps worst (full-scale sign
  change). The logic waits 4 words (8 ns) after each trim change, so the lane is not affected, but a bench taking a
  step every cycle or two on the real DAC decides on an unsettled trim. Fix (bench): the DAC is static, so its
  settled outputs at every word come from its .op, and the mismatch run drives each slicer's trim gates with ideal
  sources at those voltages; run 2 measures its anchors with the real DAC (held at its word from the operating
  point) and with the ideal sources and prints the difference; the settling time is printed (trim_settle_ps).
- **Larger time steps and metastable starts stop the transient.** A maximum step of 5 ps or more (and 4 ps before
  the next fix) ended in "timestep too small" at a slicer clock edge (node named ir0, xa or ns); from the operating
  point a slicer whose clock is high sits balanced in evaluation, and every NAND latch balanced at q = qb, and both
  resolve in the first picoseconds. Fix: both clocks start low (ckb's first rising edge half a period after ck's),
  `.ic` puts every NAND latch at q = 1, and the maximum step is 4 ps. Checked on two samples at tt (old leaves):
  2, 3 and 4 ps gave the same trim words and thresholds within one 0.25 mV bisection step.
- **At ff the 4 ps step stops the transient too.** Run 2 at ff (12:29 UTC) ended at the first ck edge with
  "timestep too small" (node iref0). Fix: a stepped run that the solver stops is made again from its start at
  three quarters of the step (4, 3, then 2.25 ps), the retry printed, and the bench's later runs start from the step
  that ran. At ff (12:47 UTC) 4 and 3 ps both stopped and 2.25 ps ran the trim curve (183 CPU-s against 119 at tt).
- **ngspice's `stop when time > t` fires at every later time point** (shared library: `resume` advanced one step
  at a time). Fix: `delete all` and a new `stop when` before every `resume`.
- **The first leakage figure was the slicers' own kickback.** The first leakage run printed 2.29 mVpp at the
  slicer inputs while the transmitter sent; the quiet run showed 2.14 mVpp with nothing sent: the four slicers'
  kickback into the buffer's outputs. With the transmitter idle and sending on the same deck, the searches still
  ended a code apart on three of four slicers (old leaves): near its threshold a slicer follows any disturbance of a
  fraction of a millivolt. Fix: the leakage is the difference of the two runs while both still hold trim 0 (data at
  the pads, search not begun), at the CTLE input (rx_term's outputs) and at the slicer inputs; the trims found are
  printed side by side.
- **Old leaves at tt fail R11 (the F3 record).** Run 2 on the old leaves (100-sample bench, 11:18 UTC, stopped after
  run 2 when the new leaves landed): thresholds -255.5 mV at sign 1, magnitude 120, and +239.4 mV at sign 0; steps
  grow to 8.9 mV a code at the top magnitudes (26 steps above 3 mV, from magnitude 97 up), and the anchors at
  magnitudes 112 and 127 could not be bracketed within +-512 mV: the slicer stops deciding there, as F3 found at ss.
- **Cost, and a deck too large for the solver.** Device evaluation is nearly all of the stepped transient's time:
  9.6 us per device and Newton iteration, about 4 iterations and 50 time points a clock cycle at a 4 ps maximum
  step. With ideal trim sources one sample (front end and four slicers, 123 devices) costs about 0.24 CPU-s a clock
  cycle at tt when it runs alone. All 100 samples in one deck did not finish the mismatch run in 21 CPU-minutes
  (tt, 12:05 to 12:26 UTC; stopped), against about 13 expected from one sample: the cost grows faster than the
  device count. Fix: the mismatch run steps its samples in decks of ten (`--chunk`): 100 samples then took 736
  CPU-s at tt (bench offset by hand, tt, 12:30 UTC; the whole bench 951 CPU-s: trim curve 119 s, leakage 53 s).
  That is still three times the five CPU-minutes a corner that the plan gave the bench (its estimate took one
  decision a step, and the search alone is nine steps of two clock cycles for 400 slicers).
