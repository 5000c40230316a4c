# Deserialiser, divider chain and latency: design notes (deser)

Newest first. Runs: `benches/deser_chain.py` (chain run) and `benches/latency.py` (bench latency), by hand in the
helper's run folder, 2026-12-20, on this session's tree.

- **Latency (bench latency, rows latency and latency_2x), 2026-12-20, runs by hand (`benches/latency.py --corner C
  --wire-scale W`), netlist_sha1 ea3de2a77d3e (ff wire_scale 1: e96c294951c4, differing only in header comments).**
  All checked bytes right (8 to 13 a run); rtl/rx_capture.sv counted in Icarus: 3.5 clk2g cycles (1.75 ns) from
  byte 0's capture to the clkw edge that registers its word. Figures in ns, worst byte, referred to the eye's centre:

  | corner | wire_scale | total_ns | analog (pad to capture) | pad to sample | sample to launch | launch to capture | capture setup | cpu_s |
  |---|---|---|---|---|---|---|---|---|
  | tt | 1 | 2.7060 | 0.9560 | 0.0383 | 0.6715 | 0.2463 | 215 ps | 114 |
  | tt | 2 | 2.7152 | 0.9652 | 0.0384 | 0.6809 | 0.2466 | 204 ps | 112 |
  | ss | 1 | 2.7186 | 0.9686 | 0.0403 | 0.6886 | 0.2405 | 195 ps | 112 |
  | ss | 2 | 2.7340 | 0.9840 | 0.0404 | 0.7041 | 0.2396 | 174 ps | 108 |
  | ff | 1 | 2.6942 | 0.9442 | 0.0356 | 0.6613 | 0.2478 | 227 ps | 303 (two runs) |
  | ff | 2 | 2.7008 | 0.9508 | 0.0355 | 0.6677 | 0.2478 | 225 ps | 250 (two runs) |

  Doubled wire loads add 9 to 15 ps. The ff rows take two runs because the first one samples 25 to 28 ps early.
- **The latency bench at ff: its first checked bytes wrong, and its sampling phase left to chance.** At ff the
  interpolator's clocks run from 3.2 ns, and the bytes captured at 3.2 to 4.2 ns were wrong while the front end
  was still settling from rest (right from 4.73 ns on); and with the interpolator code and the transmitter's start
  fixed, the sampling edges sat 25.7 ps (0.41 UI) before the eye's centre at ff but 4.8 ps after it at ss. Cause:
  the checked window began at the divider's third edge, not after the lane had settled; the phase was not chosen.
  Fix: bytes count only after 5 ns; a run whose edges sit more than a quarter UI from the centre (or that decides a
  byte wrong) is repeated with the transmitter moved by the measured offset, as the CDR would move the clocks, and
  only that run counts. Run: latency, ff, wire_scale 1 and 2.
- **The latency bench named its bytes by their capture times.** Each byte's first bit was taken as
  round((capture - start) / UI) - lag; at ss the clocks still drift by 2 to 3 ps a byte while the interpolator
  settles, the rounding slipped by one bit after a few bytes, and correct bytes were counted wrong (2 of 6). Fix:
  consecutive captures hold consecutive bytes (byte k starts at base + 8k), one base for the run, the latency
  limited to (0, 64 UI) so that PRBS7's 127-UI period cannot alias it. Run: latency, ss, the same raw file analysed
  again.
- **The latency bench at ss checked bytes from before its clocks ran.** The first version sent 64 UI of PRBS7 before
  its 48 checked bits, sized on the tt run (first clk2g falling edge at 4.50 ns); at ss the interpolator's clocks
  first toggle at 6.6 ns and the first clk2g falling edge comes at 7.77 ns, so every "checked" byte was read before
  the tree carried data (4 of 4 wrong; the bytes after 8.2 ns were right). Cause: a settling time fixed for one
  corner, the same mistake as F6. Fix: the run lasts 11.5 ns at every corner and checks every byte captured from the
  divider chain's third clk2g falling edge on (at least four), wherever that falls. Run: latency, ss, before and after.
- **A 2 ps step cap in the latency bench.** The 1 ps cap cost 380 CPU-s at tt (224 UI); with 2 ps the figures moved
  by a few ps (total_ns 2.7012 against 2.7050 at tt, pad-to-slicer 7.9 against 6.1 ps), far below the 10 ns row, for
  160 CPU-s. Run: latency, tt, both caps (the 1 ps run with a longer preamble).
- **The first stage's sampling latches settled too slowly at ss with doubled wires.** The chain run gave every byte
  right, but a held node of the first-stage cell on din1 sat 176 mV (then, with `ld` fixed, `a` 158 mV) from vdd/2,
  against 300 mV and more everywhere else. Cause: `la` and `ld` at 1 fin (two in series) drive 2 and 4 gate fins plus
  doubled wire, and the odd slicer's latest decisions (50 ps after ckb at ss, doubled wires, +-5 mV inputs) leave
  them about 50 ps; a 1-fin stack needs about 60 ps for the whole swing there. Fix: `la` and `ld` at 2 fins (no
  added transistors). Run: chain run, ss, wire_scale 2: held_from_trip_mv 176 -> 158 -> 313.
- **The chain run's first margins read 0.1 ps and the dynamic nodes' droop 166 mV at tt, both bench errors.** The
  first-stage edges were the mean of the n-th ck4 and n-th ck4b crossings, and ck4b had one crossing more from the
  start-up, so each "edge" sat half a period off; and the droop was read up to 1 ps before the opening edge's 50 %
  point, when the node already follows its input (the clock edges last about 10 ps). Fix: each ck4 crossing is paired
  with the nearest ck4b crossing; a held level is read from 30 ps after the closing edge (past its clock
  feedthrough) to 10 ps before the opening edge. Run: chain run, tt, the same raw file analysed again.
- **F1, retiming by delay (first-light review): fixed by logic.** The first-light tree sampled both slicer streams
  on one ck4b edge whose place was set by nine inverters in each div2 output; at ss the even stream's hold margin
  was 2.8 ps, and at ss with doubled wires the stage took the next even bit. Now the even slicers' complement
  passes a latch transparent while ck is low (`retime_latch`, a new leaf), so both streams of a tree change after
  ckb rises; the divider chain toggles on ck rising (rx_lane: `Xdv4 ck ckb ...`), and the first stage samples on
  each ck4 edge, a divider delay after ck rising, inside the streams' common window. Every delay in the window
  (retiming latch, odd slicer, divider, sampling latch) tracks the corner and the wire load; no delay chain is left.
  Chain run (two slicers, the retiming latch, the divider chain, one deser_1to8, ideal ck/ckb, PRBS7 at +-5, +-35
  and +-300 mV per bit; netlist_sha1 94210ecc9c59, i.e. with the slicer's trim pair of 11:24 UTC), 24 bytes a run,
  0 errors everywhere; first-stage margins after the sampling latch's own setup and hold (ps):

  | corner | wire_scale | setup | hold | ck -> ck4 | odd stream after ckb | retimed even after ckb | held level from vdd/2 (min) | droop (max) |
  |---|---|---|---|---|---|---|---|---|
  | tt | 1 | 41.9 | 59.6 | 22.3 | 15.5-28.9 | 8.5-10.7 | 326 mV | 10.5 mV |
  | tt | 2 | 37.5 | 59.6 | 27.0 | 18.4-33.9 | 10.2-13.3 | 338 mV | 9.6 mV |
  | ss | 1 | 35.7 | 57.1 | 29.4 | 20.5-39.0 | 10.1-13.6 | 306 mV | 22.1 mV |
  | ss | 2 | 28.0 | 56.9 | 37.0 | 25.1-47.3 | 12.6-18.0 | 314 mV | 22.8 mV |
  | ff | 1 | 45.5 | 60.7 | 18.0 | 12.5-23.0 | 7.2-9.0 | 346 mV | 7.2 mV |
  | ff | 2 | 43.4 | 61.0 | 21.0 | 14.3-26.1 | 8.5-10.6 | 359 mV | 6.5 mV |

  The second stage's window is 128-132 ps (setup) and 96-111 ps (hold), the outputs against clk2g falling
  206-231 / 259-269 ps. The setup side is the tighter at ss (the odd slicer's slow decisions at a few mV); a slower
  divider would even the two out, but 28 ps (0.45 UI) is kept as it stands.
- **Cost (R7).** The trees, the retiming latches and the divider chain are dynamic C2MOS (no keepers, no local
  clock buffers: every cell takes both clock phases from the divider's complementary outputs). Counts: deser_1to2
  58 -> 22, deser_1to8 348 -> 132, div2 62 -> 22, retime_latch 4; in the lane: two trees and two retiming latches
  272 (first light: 696, i.e. 39 %), dividers 44 (124); 316 in all against 820. A dynamic node holds for at most
  250 ps (second stage at 2 GHz); the leakiest corner (ss, 100 C) moves a held level by at most 23 mV (table above).
  Not reached: a third of 696 (232). The next cut would be a 1:4 per stream on ck4 and clk2g (four samplers gated
  by clk2g's level inside ck4's low phases, which clk2g never crosses, one ungated latch on ck4 high, two
  intermediate and four output latches): about 116 transistors a tree with the polarity fixes, i.e. about 232 for
  both, at the price of a new leaf and two more inputs per tree (each stream's complement). It was not taken: its
  gated samplers put three devices in series on each side, which slows the sampling latches that already set the
  tightest margin (setup 28.0 ps at ss with doubled wires), and it would save only about 40 transistors of the lane.
