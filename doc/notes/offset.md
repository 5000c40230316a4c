# Offset bench: design notes (offset)

Failures met building `benches/offset.py` (bench `offset`), each with its cause and fix. Runs are in
/tmp/dabrel/offset (scratch) unless named otherwise; all on 2026-12-20, on the leaves of the tree at the time given.

- **One decision a search step does not give the settled decision (R7's plan).** Sample 0's slicer D0 at tt
  (leaves of 11:04 UTC: trim current into the integrating nodes in both clock phases), one decision after each
  change of trim word: the search ended at word 21 with a threshold of -2.5 mV after trim, while the same slicer,
  held at each word, has its threshold at -2.81 (word 20), -2.19 (21), -0.69 (22), +2.56 mV (24): the decision
  taken at word 22 right after word 20 said 0 where the settled slicer says 1, over 1 mV off. Held at a fixed word
  near its threshold, the slicer's decisions alternate from cycle to cycle (a period-2 cycle: 18 of about 80 steps
  tied). Cause: the trim DAC's nodes take about two clock cycles to settle after a code change and carry the last
  decision into the next (its current flows into the precharged node, F3), on top of the slicer's own decision
  memory of about 0.4 mV; a transient has no noise to break the cycle. The logic itself waits `settle` words after
  each change and takes the majority over `words` words, ties deciding 0. Fix (bench): every step holds its
  settings for one discarded decision and two counted ones; the step's decision is 1 only if both counted ones are
  1 (a tie decides 0, as in the logic). With this rule 1 and 3 discarded decisions give the same search result and
  thresholds within 0.125 mV (exp_settle, 11:05 UTC); without it 0, 1, 2 and 4 discarded decisions disagreed by up
  to 1.1 mV. Cost: three clock cycles a step instead of one.
- **Larger time steps and metastable starts stop the transient.** A maximum step of 5 ps or more (and 4 ps before
  the next fix) ended in "timestep too small" at a slicer clock edge (node named ir0, xa or ns); from the
  operating point a slicer whose clock is high sits balanced in evaluation, and every NAND latch balanced at
  q = qb, and both resolve in the first picoseconds. Fix: both clocks start low (ckb's first rising edge half a
  period after ck's), `.ic` puts every NAND latch at q = 1, and the maximum step is 4 ps. Checked on two samples at
  tt: 2, 3 and 4 ps give the same trim words and thresholds within one 0.25 mV bisection step.
- **ngspice's `stop when time > t` fires at every later time point** (shared library, `resume` advanced one step
  at a time). Fix: `delete all` and a new `stop when` before every `resume`.
- **A one-sample search deck gave a leakage figure that was the slicers' own kickback.** The first leakage run
  printed 2.29 mVpp at the slicer inputs while the transmitter sent; the quiet run showed 2.14 mVpp with nothing
  sent: the four slicers' kickback into the buffer's outputs. Fix: the leakage run is made twice, transmitter
  sending and idle, on one deck, and the leakage is the difference of the two while both still hold trim 0 (data
  at the pads, search not begun); the isolation at the CTLE input (rx_term's outputs) is printed beside it.
- **Cost.** The stepped transient costs about 0.6 CPU-s for one sample (four slicers, four trim DACs, the front
  end: 248 devices) a clock cycle at tt, nearly all of it device evaluation (9.6 us per device and Newton
  iteration, about 4 iterations and 50 time points a cycle at a 4 ps maximum step). The logic's search alone is
  nine steps; at three cycles a step, 100 samples take about 40 CPU-minutes for the search and the trimmed
  thresholds, far over the five CPU-minutes a corner that the plan gave the bench (R7's estimate assumed one
  decision a step and a faster device). See the report of the run for the measured figures.
