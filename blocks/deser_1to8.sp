* deser_1to8: 1:8 deserialiser level (Dabrel receiver lane); six deser_1to2, no devices of its own
*
* Function: turns the two half-rate slicer streams din0 (even UIs) and din1 (odd UIs), 8 Gb/s each, into one byte
*   every 500 ps: q[k] holds UI k of the byte, q0 the earliest; q0 q2 q4 q6 come from din0, q1 q3 q5 q7 from din1.
*   Every output is launched on clk2g rising; the logic captures on clk2g falling.
* Ports: din0 din1 ck4 ck4b clk2g clk2gb q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
*   din0 is the even stream AFTER the retiming latch (blocks/retime_latch.sp, in rx_lane), so that both streams
*   change after ckb rises (first-light review F1); din1 is the odd slicer's output.
* Budget: six deser_1to2 of 22 transistors, 132 a tree (first light: 348 a tree).
*
* Clocking (rx_lane wires its divider chain this way):
*   div2 #1: ckin = ck, ckinb = ckb -> ck4, ck4b (toggles on ck rising);  div2 #2: ckin = ck4 -> clk2g.
*   Stage 1 (xs1a on din0, xs1b on din1, ck = ck4b): both sample on every ck4 edge, i.e. a divider delay t_d1 after
*     ck rising. Referred to that ck rising edge, the streams' common window is
*       [ -62.5 ps + max(t_latch, t_slicer,odd),  +62.5 ps + min(t_latch, t_slicer,odd) ],
*     (the retiming latch opens at ckb rising, 62.5 ps before; the odd slicer decides on the same ckb edge), so the
*     sampling instant t_d1 sits inside it with margins of about half a UI each side, and every delay in it tracks
*     the corner. The pair taken at one edge is (UI 2j from din0, UI 2j+1 from din1): din0's bit is the earlier.
*     Both cells launch on ck4b rising (ck4 falling): s1a0 = UI 4m, s1b0 = 4m+1, s1a1 = 4m+2, s1b1 = 4m+3.
*   Stage 2 (four deser_1to2, ck = clk2g): clk2g's edges follow ck4 rising by the second divider's delay, while the
*     stage-1 outputs change after ck4 falling: the edges sit about half a 4 GHz bit from every change. Each cell
*     takes one stage-1 output from two successive ck4 periods: q0 = s1a0 (earlier), q4 = s1a0 (later), and so on.
*   The order holds for all four start states of the divider chain; only the byte boundary moves (by 2, 4 or 6 UIs).
* Chain run (benches/deser_chain.py, 2026-12-20, leaves and level of netlist_sha1 94210ecc9c59: two data slicers,
*   the retiming latch, the divider chain and this tree, ideal 8 GHz ck/ckb with 15 ps edges, PRBS7 at the slicer
*   inputs with +-5, +-35 and +-300 mV drawn per bit, 1 fF on each output and 2 fF on clk2g, the e tree's clock gates
*   as capacitance): 24 bytes checked at clk2g falling a run, 0 byte errors and no marginal bit at every corner and
*   wire scale. Window in ps (data change at 50 % to the sampling edge, smallest over the run), then the first
*   stage's margins once the sampling latch's own setup / hold (the run's aperture deck) are taken off:
*     corner wire | stage 1 window | latch su/ho | stage 1 margin | stage 2 window | output vs clk2g | ck->ck4
*                 |  setup / hold  |             |  setup / hold  |  setup / hold  | falling su / ho |
*     tt     1    |  55.9 / 48.6   |  14 / -11   |  41.9 / 59.6   | 130.0 / 107.0  | 224.9 / 262.3   |  22.3
*     tt     2    |  55.5 / 45.6   |  18 / -14   |  37.5 / 59.6   | 128.4 / 104.4  | 219.5 / 263.3   |  27.0
*     ss     1    |  52.7 / 43.1   |  17 / -14   |  35.7 / 57.1   | 131.6 / 100.5  | 214.4 / 267.7   |  29.4
*     ss     2    |  52.0 / 37.9   |  24 / -19   |  28.0 / 56.9   | 129.3 /  95.8  | 206.3 / 269.3   |  37.0
*     ff     1    |  57.5 / 51.7   |  12 /  -9   |  45.5 / 60.7   | 128.9 / 110.8  | 231.2 / 259.0   |  18.0
*     ff     2    |  57.4 / 50.0   |  14 / -11   |  43.4 / 61.0   | 127.9 / 109.2  | 227.6 / 259.6   |  21.0
*   (A negative latch hold: the old value is kept even when din changes that long before the edge.) First light,
*   delay-timed: 2.8 ps hold at ss, and wrong bytes at ss with doubled wires. Dynamic nodes over their hold times:
*   largest change of a held level 22.8 mV (ss, wire_scale 2); a held level never nearer vdd/2 than 305 mV (ss).
*
.subckt deser_1to8 din0 din1 ck4 ck4b clk2g clk2gb q7 q6 q5 q4 q3 q2 q1 q0 vdd vss
* ---- stage 1: 8 Gb/s -> 4 Gb/s, launched on ck4b rising
xs1a din0 ck4b ck4 s1a0 s1a1 vdd vss deser_1to2
xs1b din1 ck4b ck4 s1b0 s1b1 vdd vss deser_1to2
* ---- stage 2: 4 Gb/s -> 2 Gb/s, launched on clk2g rising
xs2a0 s1a0 clk2g clk2gb q0 q4 vdd vss deser_1to2
xs2b0 s1b0 clk2g clk2gb q1 q5 vdd vss deser_1to2
xs2a1 s1a1 clk2g clk2gb q2 q6 vdd vss deser_1to2
xs2b1 s1b1 clk2g clk2gb q3 q7 vdd vss deser_1to2
* ---- wire load on the nets between the stages
Cw_s1a0 s1a0 vss {wire_cap*wire_scale*cap_scale}
Cw_s1a1 s1a1 vss {wire_cap*wire_scale*cap_scale}
Cw_s1b0 s1b0 vss {wire_cap*wire_scale*cap_scale}
Cw_s1b1 s1b1 vss {wire_cap*wire_scale*cap_scale}
.ends deser_1to8
