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
| thresh_dac | d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn | vmid from a replica of gain_buf's output common mode (vbn mirror, 1/37 of its current); two R-2R ladders: vthp = vmid + dlev_dac/2, vthn = vmid - dlev_dac/2, dlev_dac proportional to the code d[5:0]; the error slicers refer it 2:1 |
| pi | cki ckib ckq ckqb sel_i sel_q th15 ... th0 ck ckb vbn | bench I/Q: rail-to-rail 8 GHz, Q lags I by T/4 = 31.25 ps, 15 ps edges; AC-coupled and slowed to >= 31 ps mixing edges (R8); CML mixer on +-I, +-Q with 16 unit cells; th[j] = 1 steers cell j to the Q pair; sel_i = 1 inverts I, sel_q = 1 inverts Q; ck, ckb rail-to-rail CMOS, complementary, each driving two slicer clocks and one div2 input |
| div2 | ckin ckinb q qb | static CMOS divide-by-two; q toggles on ckin rising; q, qb complementary |
| deser_1to2 | din ck q0 q1 | 1:2 demultiplexer: on each rising edge of ck launches the two bits that din carried in the last ck period, q0 the earlier, q1 the later |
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
  din0 is the stream sampled on ck (even UIs), din1 on ckb (odd UIs, half a period later); six deser_1to2;
  every output launched on clk2g rising. `q[k]` holds UI k of the byte, q0 the earliest: q0, q2, q4, q6 from din0,
  q1, q3, q5, q7 from din1.
- `rx_lane` (blocks/rx_lane.sp): ports `padp padn cki ckib ckq ckqb iref cal boost3..boost0 dlev5..dlev0
  trim_d0_7..trim_d0_0 trim_d1_7..trim_d1_0 trim_e0_7..trim_e0_0 trim_e1_7..trim_e1_0 pi_sel_i pi_sel_q
  pi_th15..pi_th0 d7..d0 e7..e0 clk2g vdd vss`; a trim word's bit 7 is sgn, bits 6..0 the magnitude. One div2
  chain (ck -> ck4 -> clk2g) clocks both deserialiser trees (R3).
