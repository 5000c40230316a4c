# Dabrel block interfaces

The ports, levels and conventions that every leaf in `blocks/` and its view in `behav/` keep, so that the levels
(`blocks/deser_1to8.sp`, `blocks/rx_lane.sp`) and the benches can join them. The plan behind them is the
architecture's block table (Dabrel architecture, section 2); the reasons for the choices marked R1..R11 are in the
design review of the plan.

## Common
- One supply: every subcircuit ends its ports with `vdd vss`. vdd is 0.70 V at tt (0.665 V ss, 0.735 V ff).
- Buses are written MSB first as separate ports: `b[3:0]` is `b3 b2 b1 b0`, `th[15:0]` is `th15 ... th0`.
- Control inputs are static CMOS levels (0 or vdd) from the logic.
- Global parameters that a block may use (set by the corner header): `vdd res_scale cap_scale wire_scale wire_cap
  pad_cap term_res`. Ideal R carries `{...*res_scale}`, ideal C `{...*cap_scale}`; every local net of a block carries
  `C... net vss {wire_cap*wire_scale*cap_scale}`.
- Devices: ASAP7 `nmos_lvt`/`pmos_lvt` (or rvt/slvt) by `nfin`, gate length fixed by the kit; instance names start
  with `N`. Each device carries a short comment giving the reason for its size.
- Mismatch: the CTLE's and the slicer's signal input devices take `delvtrand={dvtp}` / `delvtrand={dvtn}` from
  subcircuit parameters `dvtp=0 dvtn=0` (zero by default).
- Bias: `vbn` is the gate voltage of the bias block's diode-connected `nmos_lvt` of 2 fins carrying iref = 20 uA
  (10 uA per fin at Vds = Vgs). Every tail or current source is an nmos_lvt mirror of it, sized by its fin count.

## Leaves (ports, then vdd vss)
| leaf | ports | function and levels |
|---|---|---|
| rx_term | padp padn cal outp outn | pads: `{term_res*res_scale}` each to an internal vcm, `{pad_cap*cap_scale}` each to vss; vcm from a divider; series transmission gates pad->out; cal = 1 opens them and ties outp, outn to vcm (R1) |
| ctle_stage | inp inn outp outn b3 b2 b1 b0 vbn | source-degenerated pair, fixed Rs, binary Cs bank 1:2:4:8 switched by b[3:0] (R2, R5); both stages take the same code; outputs resistively loaded |
| gain_buf | inp inn outp outn vbn | CML stage; output common mode 0.45 to 0.55 V at tt, drives four slicers |
| slicer | inp inn thp thn clk q qb trp trn (parameters dvtp dvtn nth=4) | StrongARM with three pairs on one clocked tail: signal (inp, inn), threshold (thp, thn; nth fins: 4 for the data slicers, 8 for the error slicers, which refers vthp - vthn 2:1) and trim (trp, trn; the signal pair's size, 1:1): q = 1 when (inp - inn) > (nth/4)(thp - thn) + (trp - trn); evaluates on clk rising; NAND SR latch holds q, qb (CMOS) until the next rising edge; trp, trn are gates and must be driven (trim_dac outputs, or tied to vmid) |
| trim_dac | t6 t5 t4 t3 t2 t1 t0 sgn vmid trp trn vbn | signed current DAC (sgn + 7-bit magnitude) into its own resistors to vmid: trp - trn = +Vtrim(code) for sgn = 0 (the slicer's threshold rises), -Vtrim for sgn = 1, symmetric about vmid; no current reaches the slicer; step <= 3 mV, range about +-5 sigma of the total slicer-input offset (R11, F3) |
| thresh_dac | d7 d6 d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn | vmid from a replica of gain_buf's output common mode (vbn mirror, 1/18.5 of its current); two 8-bit R-2R ladders: vthp = vmid + dlev_dac/2, vthn = vmid - dlev_dac/2, dlev_dac proportional to the code d[7:0]; the error slicers refer it 2:1 (first-light review F2: 8 bits, about 2 mV a code at the slicer input) |
| pi | cki ckib ckq ckqb sel_i sel_q th15 ... th0 ck ckb vbn | bench I/Q: rail-to-rail 8 GHz, Q lags I by T/4 = 31.25 ps, 15 ps edges; AC-coupled and slowed to >= 31 ps mixing edges (R8); CML mixer on +-I, +-Q with 16 unit cells; th[j] = 1 steers cell j to the Q pair; sel_i = 1 inverts I, sel_q = 1 inverts Q; ck, ckb rail-to-rail CMOS, complementary, each driving two slicer clocks, two retiming latches and one div2 input |
| div2 | ckin ckinb q qb | dynamic CMOS divide-by-two; q toggles on ckin rising; q, qb complementary |
| deser_1to2 | din ck ckb q0 q1 | 1:2 demultiplexer: on each rising edge of ck launches the two bits that din carried in the last ck period, q0 the earlier, q1 the later; ck, ckb complementary from the divider chain (dynamic C2MOS latches, no local clock buffer) |
| retime_latch | din ck ckb qb | the even slicers' retiming latch (first-light review F1): qb = not din while ck is low, held while ck is high (dynamic C2MOS); fed from the even slicer's qb, so qb carries the even bit and changes after ckb rises |
| bias | iref vbn | iref: 20 uA from the bench (drawn from the lane's vdd) into a diode-connected nmos_lvt of 2 fins; vbn its gate |

## Interpolator code
`pi_code[5:0]`: quadrant `q = code[5:4]`, step `k = code[3:0]`; `n_q` is the number of cells on the Q pair,
`th[j] = 1` for `j < n_q`. The output edge moves later by T/64 (1.95 ps) per code, through the wrap 63 -> 0.

| q | sel_i | sel_q | n_q | phase at k = 0 |
|---|---|---|---|---|
| 0 | 0 | 0 | k | +I (0 deg) |
| 1 | 1 | 0 | 16 - k | +Q (90 deg) |
| 2 | 1 | 1 | k | -I (180 deg) |
| 3 | 0 | 1 | 16 - k | -Q (270 deg) |

At each quadrant boundary the sign that flips belongs to the pair with no cells, so the change is glitch-free.

## Levels
- `deser_1to8` (blocks/deser_1to8.sp): ports `din0 din1 ck4 ck4b clk2g clk2gb q7 q6 q5 q4 q3 q2 q1 q0 vdd vss`;
  din0 is the stream sampled on ck (even UIs) after its retiming latch, din1 on ckb (odd UIs); stage 1 runs on ck4b/ck4,
  stage 2 on clk2g/clk2gb; six deser_1to2;
  every output launched on clk2g rising. `q[k]` holds UI k of the byte, q0 the earliest: q0, q2, q4, q6 from din0,
  q1, q3, q5, q7 from din1.
- `rx_lane` (blocks/rx_lane.sp): ports `padp padn cki ckib ckq ckqb iref cal boost3..boost0 dlev7..dlev0
  trim_d0_7..trim_d0_0 trim_d1_7..trim_d1_0 trim_e0_7..trim_e0_0 trim_e1_7..trim_e1_0 pi_sel_i pi_sel_q
  pi_th15..pi_th0 d7..d0 e7..e0 clk2g vdd vss`; a trim word's bit 7 is sgn, bits 6..0 the magnitude. One div2
  chain (ck -> ck4 -> clk2g) clocks both deserialiser trees (R3).
  Deviation from the architecture's port list (section 2, `dlev[5:0]`): dlev is eight bits, `dlev7..dlev0`.
  Reason: the first-light review's F2 asks a range of 0 to about 0.5 V at the slicer input with a step of at most
  1 % of the main cursor (about 2.7 mV); 0.5 V / 2.7 mV is 185 codes, more than six bits hold (they gave 7.0 to
  8.3 mV a step, benches/thresh.py at tt, ss, ff, 2026-12-20). The register DLEV, dlev_adapt and train_seq carry
  [7:0] with it (rtl/dabrel_pkg.sv DLEV_BITS).

## Contracts between the lane, the logic, the model and the benches

Code comments cite these as "contract N".

1. Bits and words. A byte from the lane holds d[k] = UI k of the byte, d0 earliest in time (q0 of deser_1to8). The
   logic's 32-bit word holds four bytes, earliest byte in bits 7:0, so word bit 0 is the earliest UI. d0, d2, ... come
   from slicer D0 (on ck), odd bits from D1 (on ckb); likewise e from E0 / E1. An error sample e_k is valid only where
   d_k = 1 (it compares the slicer input with +dlev).
2. rtl/rx_capture.sv: ports clk2g, rst_n, d[7:0], e[7:0] in; clkw, dword[31:0], eword[31:0] out; it captures on clk2g
   falling, and its header states the clk2g cycles from a byte's capture to the registered word.
3. Phase detector (mm_pd), sign-sign Mueller-Muller over a word's 32 pairs (k-1, k), the pair k = 0 taking the
   previous word's last bit, d and e as +-1: vote = sum over k of [d_k = 1] e_k d_(k-1) - [d_(k-1) = 1] e_(k-1) d_k
   (plus a fixed bias during the boost search, second review case 1); pd = sign(vote): +1 means the sampling is early
   (h1 > h-1), so the interpolator code goes up (a larger code is a later ck edge, T/64 a code).
4. Loop (cdr_filter): bang-bang, one code of proportional step per word, an integral path with at least 8 fractional
   bits (CDR_INT: signed 16-bit, codes per word, CDR_INT_FRAC fractional bits), a phase accumulator wrapping mod 64;
   from a word's last bit to the new code at the interpolator in at most two word cycles (design review R6).
   pi_decode follows the table "Interpolator code" above, glitch-free.
5. Offset search (rtl/offset_cal.sv and bench offset, the same algorithm): all four slicers at once, cal high, dlev
   forced to 0. A decision is the majority of a slicer's outputs over CAL_CFG words (the bench, having no noise, takes
   two decisions a step, a tie deciding 0 as the logic does). Start at trim 0; m = the decision there; sgn = 0 if
   m = 1, else sgn = 1; then magnitude bits 6 down to 0, each set and kept while the decision still equals m; last, a
   decision at magnitude 127: if it still equals m, no code changes the decision: cause 2, "input not quiet".
6. Registers, training steps, time-outs and causes: doc/registers.md; model/regmap.py gives the addresses, fields,
   CDR_INT_FRAC and T_ACCESS_NS (the worst-case register access at the lowest hclk, 100 MHz); sw/dabrel_regs.h is
   generated from it (tools/gen_regs_h.py).
7. The logic's Python reference (model/logic_ref.py): LogicRef with reset(), word(d_word, e_word) advancing one word
   cycle, the controls after each word (boost, dlev, trims, cal, pi_code, cdr_int), and reg_write / reg_read taking
   effect at the current word cycle; the same word-cycle latencies as the RTL, which cocotb checks word by word.
8. Co-simulation top (rtl/cdr_cosim.sv, timescale 1ps/1ps): rx_capture, mm_pd, cdr_filter and pi_decode;
   cin[39:0] = {init_int[15:0], init_code[5:0], e[7:0], d[7:0], rst, clk2g}, cout[23:0] = {pi_code[5:0], pi_th[15:0],
   pi_sel_q, pi_sel_i}. ngspice's Icarus bridge passes only the low 32 bits of a port, so the lane bench wraps it
   (benches/lane_cosim.sv) with ports of at most 16 bits and the initial state as parameters.
9. Model stage (model/bench.py, model_stage(setup, channel_path)): block runs at the corner, the model, the C
   bring-ups over 16 start phases and both signs of freq_offset_ppm, jitter tolerance and R6's run; it returns the
   state trained at +freq_offset_ppm from phase 0 (boost, dlev, trims, pi_code, cdr_int), the model's eye and
   sampling margin for it, and the block-run results that the lane bench uses. The channel is a netlist with the
   ports of channel/channel.sp (`--channel FILE`).
