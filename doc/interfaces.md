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
| ctle_stage | inp inn outp outn b3 b2 b1 b0 vbn | source-degenerated pair, fixed Rs; a switched capacitor bank and a switched mid-band shelf set the boost from b[3:0] (code 0 flat, code 15 the most; the shelf on with b3), DC gain the same at every code (R2, R5); both stages take the same code; outputs resistively loaded |
| gain_buf | inp inn outp outn vbn | CML stage; output common mode 0.498 V at tt (0.444 V ss, 0.557 V ff), drives four slicers |
| slicer | inp inn thp thn clk q qb trp trn (parameters dvtp dvtn nth=4) | StrongARM with three pairs on one clocked tail: signal (inp, inn), threshold (thp, thn; nth fins: 4 for the data slicers, 8 for the error slicers, which refers vthp - vthn 2:1) and trim (trp, trn; the signal pair's size, 1:1): q = 1 when (inp - inn) > (nth/4)(thp - thn) + (trp - trn); evaluates on clk rising; NAND SR latch holds q, qb (CMOS) until the next rising edge; trp, trn are gates and must be driven (trim_dac outputs, or tied to vmid) |
| trim_dac | t6 t5 t4 t3 t2 t1 t0 sgn vmid trp trn vbn | signed DAC (sgn + 7-bit magnitude): two outputs on 20 kOhm from vdd, centred near vmid, pulled down by sinks between which a degenerated pair steers current; trp - trn = +Vtrim(code) for sgn = 0 (the slicer's threshold rises), -Vtrim for sgn = 1, 0 at code 0; no current reaches the slicer; step <= 3 mV, range about +-5 sigma of the total slicer-input offset (R11, F3) |
| thresh_dac | d7 d6 d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn | vmid from a replica of gain_buf's output common mode (vbn mirror, 1/18.5 of its current); two 8-bit R-2R ladders: vthp = vmid + dlev_dac/2, vthn = vmid - dlev_dac/2, dlev_dac proportional to the code d[7:0]; the error slicers refer it 2:1 (first-light review F2: 8 bits, about 2 mV a code at the slicer input) |
| pi | cki ckib ckq ckqb sel_i sel_q th15 ... th0 ck ckb vbn | bench I/Q: rail-to-rail 8 GHz, Q lags I by T/4 = 31.25 ps, 15 ps edges; AC-coupled and slowed to >= 31 ps mixing edges (R8); CML mixer on +-I, +-Q with 16 unit cells, every pair and tail at >= 0.1 V of Vds at ss and ff (T6); th[j] = 1 steers cell j to the Q pair; sel_i = 1 inverts I, sel_q = 1 inverts Q; ck, ckb rail-to-rail CMOS, complementary, each driving two slicer clocks, two retiming latches and one div2 input |
| div2 | ckin ckinb q qb | static CMOS divide-by-two (clocked latches, a clocked keeper on each state node, T5); q toggles on ckin rising; q, qb complementary |
| deser_1to2 | din ck ckb q0 q1 | 1:2 demultiplexer: on each rising edge of ck launches the two bits that din carried in the last ck period, q0 the earlier, q1 the later; ck, ckb complementary from the divider chain (C2MOS latches, no local clock buffer); the two latches that drive q0 and q1 keep their state while ck is low, so both outputs are always driven (T5) |
| retime_latch | din ck ckb qb | the even slicers' retiming latch (first-light review F1): qb = not din while ck is low, held while ck is high (dynamic C2MOS); fed from the even slicer's qb, so qb carries the even bit and changes after ckb rises |
| bias | iref vbn | iref: 20 uA from outside the lane (the bench's source, drawn from the lane's vdd), present at least 25 ns before the lane's reset is released, into a diode-connected nmos_lvt of 2 fins; vbn its gate behind 2 kOhm and 200 fF |

## Blocks: what each does and its measured figures

What each block in `blocks/` does, its operating point and its measured figures, with the run that made each. The
reasons for each device's size stand beside the device; the alternatives tried are in the design notes.

### rx_term

rx_term terminates each pad in `term_res` to an internal node vcm and carries the pad and ESD capacitance. A divider
from vdd (2.8 kOhm over 7.0 kOhm) holds vcm at 0.714 x vdd, the first CTLE stage's input common mode. Each pad
reaches the CTLE through a series transmission gate of slvt devices. With cal high the gates open and small ties
hold outp and outn at vcm, while the termination stays on the pads (design review R1). A neighbour that keeps
sending during offset calibration then reaches the CTLE only through the open gates' capacitance. An inverter
makes calb from cal. The block has 10 transistors.

| quantity | tt | ss | ff | run |
|---|---|---|---|---|
| vcm | 0.50 V | 0.475 V | 0.525 V | own runs, 2026-12-20; bench ctle prints 0.500 V at tt (cm_tp_v, 2026-12-21 07:39 UTC, commit 72e4bb4) |
| divider current and power | 71 uA, 50 uW | | | own runs, 2026-12-20; budget 0.1 mW |
| series gate resistance at a 0.50 V signal (48 + 48 fins) | 150 Ohm | 230 Ohm | | own sweep, 2026-12-20 (10 + 10 fins: 720 Ohm at tt) |
| load on outp, outn at 8 GHz (first CTLE stage) | 10.7 fF (code 0), 19.8 fF (code 15) | | | own .ac of rx_term, two ctle_stage and gain_buf, 2026-12-20 |
| pad to outp, outn at 8 GHz, pads driven from 0 Ohm | -0.08 dB (code 0), +0.14 dB (code 15) | | | the same .ac |
| pad to outp - outn with cal = 1, 1 MHz to 20 GHz | at most -127 dB | | at most -148 dB | the same .ac (model-limited, below) |
| supply of the cal inverter | leakage only | | | own runs, 2026-12-20 |

The isolation figure is limited by the models. The kit's devices carry no drain-source coupling, and the gates'
overlap charge lands on the shared gate nets, where the two sides cancel. The check that counts is the offset
bench's cal-mode leakage run, with the transmitter sending through the channel. The block was sized at tt, and the
gate resistance was checked at ss.

### ctle_stage

Two stages in series equalise the channel ahead of gain_buf, and both take the same code (R5). Each stage is an
NMOS pair with one tail per side and a fixed 550 Ohm resistor between the sources, so the DC gain is
gm*RL/(1 + gm*Rs/2) at every code (R2). Capacitors between the sources lower the degeneration at high frequency
and set the boost at 8 GHz. A fixed shelf (1 kOhm in series with 500 fF across the sources) used to lift 0.3 to
8 GHz at every code, which left code 0 peaking 4.98 dB at tt; the shelf now has its own switch and is on only with
b3, so code 0 is flat and the shelf helps the long cables that need it (design review of the trained lane, T3, and
of the change, C5). The loads are resistors and there is no common-mode feedback: the common modes follow the loads
and the mirrored tails.

The code sets three groups of branches. Each group is a capacitor from each source to its own node, closed by a
switch between the two nodes, so the switches sit at DC ground and carry no current.

| code bit | branch closed | capacitor per side | switch |
|---|---|---|---|
| b0 | bank | 12 fF | 6 fins |
| b1 | bank | 25 fF | 13 fins |
| b2 | bank | 52 fF | 28 fins |
| b3 | bank | 85 fF | 45 fins |
| b3 | shelf | 1 pF, with 2 x 420 Ohm | 32 fins |
| b0 and b3 | upper-half bank | 18 fF | 2 x 20 fins in series |
| b1 and b3 | upper-half bank | 38 fF | 2 x 40 fins in series |
| b2 and b3 | upper-half bank | 78 fF | 2 x 84 fins in series |

The weights are not binary. In the lower half (codes 0 to 7) small steps of capacitor give about 1 dB a code, where
short cables land. In the upper half the shelf and the 85 fF branch lift the boost, and each lower bit closes its
branch at 2.5 times the lower half's capacitor, so the steps keep up with a boost that saturates towards
1 + gm*Rs/2. The stage has 15 devices (8 before the change), 30 in the two stages.

| port | figure (tt unless named) |
|---|---|
| inp, inn | common mode 0.50 V for stage 1 (rx_term's vcm), 0.53 V for stage 2; stage 1's input capacitance per side at 8 GHz 9.1 fF (code 0), 12.3 fF (code 8), 17.4 fF (code 15) |
| outp, outn | common mode 0.532 V tt, 0.478 V ss, 0.589 V ff; outp follows inp |
| b3 .. b0 | boost code, static CMOS, b3 the MSB |
| vbn | mirror gate from the bias leaf (2-fin nmos_lvt diode at 20 uA) |

Figures of the two stages from the pads to the second stage's output (bench ctle, commit 25465b9, 2026-12-21
07:59 UTC, the same to the last digit at commit 1e3b583, 08:23 UTC). The input capacitance comes from a scratch .ac
of stage 1 driven by ideal sources into stage 2 (tt), and the linearity from scratch transients of rx_term, two
stages and the buffer with a 1 GHz sine at the pads (tran 2 ps, fourier over the last period), both on the same
tree:

| figure | tt | ss | ff | ss, wire_scale 2 |
|---|---|---|---|---|
| DC gain, every code (dB) | -7.99 | -7.51 | -8.40 | -7.51 |
| dc_spread_db | 0 | 0 | 0 | 0 |
| code 0, 8 GHz over DC (dB) | -0.29 | -0.36 | -0.22 | -0.35 |
| code 15, 8 GHz over DC (dB), peaking_db | 18.76 | 18.12 | 16.69 | 18.11 |
| min_step_db | 0.734 | 0.610 | 0.416 | 0.599 |
| largest step (dB) | 1.93 (7 to 8) | 1.73 (8 to 9) | 2.89 (7 to 8) | 1.71 (8 to 9) |
| 300 MHz over DC, codes 0 to 7 (dB) | 0.03 to 0.05 | 0.05 to 0.08 | 0.03 | 0.05 to 0.08 |
| 300 MHz over DC, codes 8 to 15 (dB) | 3.32 to 3.65 | 3.54 to 3.90 | 2.52 to 2.77 | 3.54 to 3.90 |
| chain supply current, idd_ma (mA) | 4.885 | 4.685 | 5.043 | 4.685 |
| tail Vds, stage 1 / stage 2 (V) | 0.270 / 0.301 | 0.247 / 0.250 | 0.303 / 0.365 | 0.247 / 0.250 |
| stage 1 at +-0.225 V, 1 GHz, against small signal, codes 0 / 15 | 0.990 / 0.963 | 0.975 / 0.932 | 0.990 / 0.971 | |
| stage 1's least tail Vds over that swing (V) | 0.186 | 0.167 | 0.218 | |

The 8 GHz gain over DC at each code (dB, same runs):

| code | tt | ss | ff |
|---|---|---|---|
| 0 | -0.29 | -0.36 | -0.22 |
| 1 | 0.45 | 0.73 | 0.20 |
| 2 | 1.48 | 2.10 | 0.84 |
| 3 | 2.60 | 3.45 | 1.58 |
| 4 | 4.07 | 5.12 | 2.61 |
| 5 | 5.28 | 6.38 | 3.52 |
| 6 | 6.55 | 7.67 | 4.52 |
| 7 | 7.67 | 8.75 | 5.45 |
| 8 | 9.60 | 9.95 | 8.34 |
| 9 | 11.29 | 11.68 | 9.63 |
| 10 | 13.01 | 13.32 | 11.06 |
| 11 | 14.39 | 14.56 | 12.28 |
| 12 | 15.91 | 15.87 | 13.72 |
| 13 | 16.96 | 16.72 | 14.76 |
| 14 | 17.97 | 17.51 | 15.82 |
| 15 | 18.76 | 18.12 | 16.69 |

With h1 = 0 near (cable loss - 4 dB) of peaking (design review, C5), a 3 dB cable lands at code 0, and an 18 dB
cable (14 to 15 dB of peaking) at codes 11 to 12 at ss and 13 to 14 at ff, with one to three codes to spare. The bias point, the loads and the tails are those of the
first-light repair, so the power is unchanged: 2 x 0.838 mA in stage 1 and 2 x 0.850 mA in stage 2 at tt, 1.173 and
1.190 mW against the 1.2 mW budget (the chain's idd_ma is the same to the last digit before and after the change).

### gain_buf

gain_buf is a lightly degenerated NMOS pair into resistive loads between the second CTLE stage and the four
slicers. It restores part of the CTLE chain's DC loss, sets the slicers' input common mode, and keeps the slicers'
kickback and gate load off the CTLE. Each side has its own tail, mirrored from vbn (74 fins, 37:1 to the bias
diode), and a resistor Rs between the sources sets the gain near RL/(Rs/2). The stage stays linear for the
signal plus the CTLE's offset. The threshold DAC's vmid is a replica of this stage's output common mode, so RL
(285 Ohm x res_scale) and the tail's fin count are shared with it. outp follows inp. The block has 4 transistors.

| quantity | tt | ss | ff | run |
|---|---|---|---|---|
| input common mode (second CTLE stage's output) | 0.530 V | 0.478 V | 0.586 V | own op of rx_term, two ctle_stage and gain_buf with 6 fF a side, 2026-12-20 |
| input capacitance a side (Cgg of the pair) | 9.2 fF | | | own op, 2026-12-20 |
| output common mode | 0.498 V | 0.444 V | 0.557 V | the same op; bench ctle prints 0.498 V at tt (cm_out_v, 2026-12-21 07:39 UTC, commit 72e4bb4) |
| tail current a side | 0.709 mA | 0.674 mA | 0.733 mA | the same op |
| tail Vds (Vdsat) | 0.283 V (0.152 V) | 0.231 V (0.183 V) | 0.348 V (0.133 V) | the same op; bench ctle prints 0.283 V at tt (tail_vds_buf_v, 2026-12-21 07:39 UTC) |
| pair at tt: gm/ID, gm, Vgs | 18, 12.8 mS, 0.247 V | | | own op, 2026-12-20 |
| supply | 1.418 mA, 0.993 mW | | | own op, 2026-12-20; budget 1.0 mW |
| DC gain | +4.8 dB | | | own DC sweep, 2026-12-20 (pad to buffer output -3.2 dB, against -8.0 dB for the two CTLE stages) |
| chain's fundamental at +-0.225 V at the pads, 1 GHz, against its small-signal gain | 0.84 (code 0), 0.76 (code 15) | | | own runs, 2026-12-20 |
| load assumed a side | about 1.5 fF a slicer input | | | sizing assumption |

The buffer flattens the peaked transitions, not the inner eye. The block was sized at tt, and its common modes were
checked at ss, ff and the crossed corners (the crossed-corners record, front end).

### slicer

The slicer is a StrongARM latch with three pairs on one clocked tail and a NAND SR latch on its outputs. It samples
on the rising edge of clk and decides q = 1 when (inp - inn) > (nth/4)(thp - thn) + (trp - trn). While clk is low
the four internal nodes precharge to vdd. While clk is high the signal pair (inp, inn), the threshold pair (thp,
thn) and the trim pair (trp, trn) discharge the integrating nodes xa and xb, the cross-coupled pair regenerates,
and the NAND latch holds q and qb at CMOS levels until the next decision. A pair facing the signal pair with the
same size and common mode balances it at any amplitude, so a threshold or trim applied symmetrically about the
signal's common mode is referred linearly. Applied one-sided it compresses (design notes).

- The data slicers take thp = thn = vmid. The error slicers take nth = 8, so the threshold DAC's vthp - vthn is
  referred 2:1 and the DAC stays inside the rails for a dlev of up to 0.5 V.
- trp and trn are the trim DAC's output voltages about vmid. No trim current reaches the integrating nodes in either
  phase, so the precharge is the same at every trim code (first-light review F3). The trim gates must be driven:
  tie them to vmid where no trim DAC is present.
- The signal pair takes the mismatch as delvtrand = dvtp (inp) and dvtn (inn).
- Two memory dummies, pmos capacitors from each StrongARM output to the opposite latch output, cancel the decision
  memory that the NAND's input gates left (design notes).

The inputs sit at the gain buffer's output common mode, 0.44 to 0.56 V over the corners. clk is rail-to-rail at
8 GHz. The block has 25 transistors.

Figures from `benches/slicer_char.sp` through `benches/crossed.py`'s header at tt, ss and ff (2026-12-20 17:40 to
17:44 UTC), a data slicer with its trim DAC at word 0, thp = thn = vmid and 1 fF on q and qb. The crossings
(ss_cold, ff_hot_lowv, rc_hi_ff, rc_lo_ss) are the runs of 17:46 to 17:54 UTC.

| quantity | tt | ss | ff |
|---|---|---|---|
| clk-to-q, 50 % clk to 50 % q, rising / falling q, at 50 mV | 19.7 / 29.3 ps | 26.8 / 39.9 ps | 15.4 / 23.0 ps |
| the same at 10 mV | 23.8 / 33.5 ps | 32.5 / 45.7 ps | 18.6 / 26.2 ps |
| the same at 2 mV | 28.3 / 38.0 ps | 38.5 / 51.8 ps | 22.3 / 29.9 ps |
| the same at 1 mV | 30.2 / 39.9 ps | 41.0 / 54.2 ps | 24.2 / 31.7 ps |
| regeneration time constant | 3.66 ps | 5.19 ps | 2.79 ps |
| smallest input resolved by the half period (extrapolated from 1 mV) | 2 uV | 0.2 mV | 0.02 uV |
| effective sampling instant after the clock's 50 % crossing | 1.7 ps | 3.7 ps | 1.7 ps |
| aperture, 10 to 90 % of the weight (2 ps grid) | 4 ps | 6 ps | 4 ps |
| decisions right (2, 50, 10 and 1 mV) | 17 of 17 | 17 of 17 | 17 of 17 |
| edges with q or qb short of 10 / 90 % at the clock's falling edge | 0 of 19 | 4 of 19 | 0 of 19 |
| decision memory (threshold after a 1 minus after a 0, 0.25 mV grid) | 0.25 mV | 0.75 mV | -0.25 mV |
| supply at 8 GHz | 16.1 uW | 14.2 uW | 18.6 uW |
| clock charge, capacitance switched a rising edge | 0.98 fF | 0.86 fF | 1.17 fF |
| kickback through 300 Ohm a side, differential / common mode | 0.71 / 6.2 mV pp | 0.46 / 4.0 mV pp | 1.01 / 9.6 mV pp |

At the crossings every decision was right (17 of 17 at each), q or qb was short at the falling edge on 2, 0, 0
and 2 of 19 edges (decisions of 2 mV and less), and the decision memory was 0.25 mV (ss_cold), 0 (ff_hot_lowv),
-0.25 mV (rc_hi_ff) and 0.75 mV (rc_lo_ss). q falls one gate later than it rises because of the second NAND. The
budget is 0.2 mW at 8 GHz. The thresholds through the threshold and trim pairs are in the thresh_dac and trim_dac
subsections. The block was sized at tt, and its decisions, memory and timing were checked at ss, ff and the four
crossings.

### trim_dac

The trim DAC sets one slicer's offset trim as a voltage across the slicer's trim pair. Its word is signed: sgn (bit
7 of the trim word) and a 7-bit magnitude t6..t0, unsigned, t6 the MSB. Each output hangs on 20 kOhm from vdd and
is pulled down by an NMOS sink under a cascode whose gate is vmid. At code 0 each sink carries 10 uA, the gain
buffer's own load drop scaled (10 uA into 21 kOhm), so both outputs sit near vmid. The magnitude bits drive
binary-weighted resistors (1.2 to 76.8 MOhm) into one gate of a degenerated PMOS pair; the pair steers current from
one sink to the other at a constant sum, so trp - trn moves by twice the steered current times 20 kOhm and the
centre stays near vmid. Four switches cross the sinks for the sign. No current reaches the slicer in either clock
phase (first-light review F3) and nothing in the DAC is clocked, so its settled outputs at a word are its operating
point. 19 transistors; budget 0.05 mW.

| port | direction | what it carries |
|---|---|---|
| t6..t0, sgn | in | the trim word, static CMOS levels; the bits drive resistors only (at most 0.6 uA a bit line) |
| vmid | in | the threshold DAC's vmid, on the cascodes' gates (no DC current) |
| trp, trn | out | to the slicer's trim pair: trp - trn = +Vtrim(code) for sgn = 0 (the threshold rises), -Vtrim for sgn = 1, 0 at code 0 with either sign; 20 kOhm and 3 fF each |
| vbn | in | the bias leaf's mirror gate: 1 fin, 10 uA |

Measured by benches/trim_dac_char.sp through benches/crossed.py at commit 753bf15 (2026-12-21, tt 08:04, ss 08:10,
ff 08:17 UTC): the DAC on the bias leaf, vmid from the threshold DAC at code 0, one data slicer on the outputs.

| figure | tt | ss | ff |
|---|---|---|---|
| full scale trp - trn, magnitude 127 (mV) | +-263.2 | +-231.7 | +-275.6 |
| code 1 (mV) | 2.16 | 1.75 | 2.39 |
| largest step between adjacent codes (mV) | 2.18 | 1.87 | 2.39 |
| monotonic, both signs | yes | yes | yes |
| trp - trn at code 0, either sign (mV) | 0.001 | 0.002 | 0.001 |
| centre (trp + trn)/2 - vmid, code 0 / 127 (mV) | +0.2 / +12.6 | -8.6 / +5.4 | -5.4 / +6.9 |
| supply with the bit lines' share, code 0 / 127 (uW) | 36.3 / 35.1 | 33.8 / 32.6 | 40.1 / 38.7 |
| settling to 0.5 mV at the clock edges, 0 -> 64 / 64 -> 63 (ps) | 608 / 108 | 733 / 233 | 608 / 108 |
| ripple of trp - trn under the slicer's kickback, code 64 (mV pp) | 8.0 | 3.9 | 15.5 |
| decisions on +-384 mV at magnitude 127, both signs | 140 of 140 | 140 of 140 | 140 of 140 |

At the crossings (the same circuit's operating point through benches/crossed.py's headers, a scratch deck,
2026-12-21 08:06 UTC), full scale and centre at code 0 / 127 are +-251.5 mV and +11.0 / +26.4 mV at ss_cold,
+-228.4 mV and -14.1 / -3.1 mV at ff_hot_lowv, +-313.5 mV and -10.5 / +5.3 mV at rc_hi_ff, and +-203.3 mV and
+0.4 / +10.7 mV at rc_lo_ss.

Through the slicer (bench offset's trim curve through signoff at commit 753bf15, 2026-12-21, ss 08:17, tt and ff
08:25 UTC): a nominal data slicer's threshold at the anchor words (magnitudes 0, 16, ..., 112, 127, both signs)
with the real DAC, and with stiff ideal sources at the DAC's operating-point outputs. At full scale the slicer
refers trp - trn at 1.06 to 1.10, since the trim pair's centre sits 5 to 13 mV above vmid there.

| figure | tt | ss | ff |
|---|---|---|---|
| threshold step per code, least / largest (mV) | 1.96 / 2.50 | 1.67 / 2.26 | 1.88 / 2.56 |
| range, sgn 0 / sgn 1 (mV) | +288.3 / -289.2 | +248.3 / -248.7 | +292.4 / -294.3 |
| real DAC minus ideal sources, largest over the anchors (mV) | 3.6 | 1.9 | 3.1 |
| the same at words 48 / 127 (mV) | 1.4 / 2.5 | 0.8 / 1.5 | 1.8 / 3.0 |

The offset bench's mismatch run drives the trim gates from ideal sources at the DAC's operating-point outputs and
adds the real DAC's difference at the word found. With the real DACs in the mismatch run instead (20 samples, 80
slicers, 1 ns of settling after each change; by hand at commit 753bf15's bench, 2026-12-21 08:01 to 08:53 UTC),
against the bench as it runs on the same samples:

| figure | tt | ss | ff |
|---|---|---|---|
| slicers whose search found the same word | 60 | 70 | 59 |
| on those, real DAC minus corrected threshold, mean / sd / worst (mV) | +0.02 / 0.31 / 0.84 | -0.02 / 0.24 / 0.52 | -0.12 / 0.30 / 0.99 |
| slicers one code apart, the real DAC's word nearer zero | 19 of 20 | 9 of 9 | 21 of 21 |
| worst trimmed offset, real DAC / corrected sources (mV) | 2.50 / 2.43 | 2.00 / 2.09 | 3.00 / 2.55 |

The search on the real DAC ends a code nearer zero where the real DAC's trim, a little stronger than the ideal
sources', already crosses the offset; 3 ns of settling in place of 1 ns gave the same words on all 40 slicers of
10 samples at tt and at ff. The correction holds to within the 0.5 mV bisection step and one trim code.

### thresh_dac

thresh_dac makes the error slicers' threshold pair, vthp = vmid + dlev_dac/2 and vthn = vmid - dlev_dac/2, with
dlev_dac = (vhp - vhn) x code / 256 and code = d[7:0], unsigned. The error slicers refer vthp - vthn 2:1, so their
threshold is dlev = 2 x dlev_dac at small codes, compressing at the top as the signal pair itself compresses. vmid
is also the data slicers' threshold and the trim DACs' reference. At code 0 every leg sits on vmid, so vthp = vthn
= vmid and the error slicers decide as data slicers. Eight bits give 0 to about 0.5 V at the slicer input in steps
of about 2 mV, at most 1 % of the main cursor (first-light review F2).

- vmid must sit at the slicers' input common mode at every corner, or the threshold pair is referred with a gain
  other than its fin ratio. thresh_dac_ref is the gain buffer's half-circuit at 1/18.5 of its current: a 4-fin vbn
  mirror into 285 Ohm x 18.5 from vdd, tapped for vhp. The same current through Rb below vmid gives vhn, so
  vhp - vmid = vmid - vhn = I x Rb. Rc sets the mirror's Vds near the buffer tail's.
- Two R-2R ladders of resistors only (thresh_dac_r2r, R = 800 kOhm) put vthp between vmid and vhp and vthn between
  vmid and vhn. Each 2R leg is thrown by one device to each reference, each of a type that is well on at that
  voltage: in thresh_dac_legp a pmos to vhp on the inverted bit and a pmos to vmid on the bit, in thresh_dac_legn an
  nmos to vhn and a pmos to vmid, both on the bit. Eight code inverters serve legp.
- The ladders' outputs carry 20 fF between them and 3 fF each to vss against the error slicers' kickback.

The code bits are static CMOS levels from the logic, d7 the MSB. The block has 49 transistors. The lane bench
starts vthp and vthn at the DAC's operating point (`benches/lane.py`), since a code step takes about 170 ns to
settle.

Figures from bench thresh (`benches/thresh.py` at tt, ss and ff, 2026-12-20): the DAC's .op at all 256 codes, then
error slicers (nth = 8) at every eighth code, code 255 and both codes of the DAC's six smallest and six largest
steps, thresholds by bisection after a 0, slicer input common mode at vmid. The kickback, settling and supply rows are
from `benches/thresh_dac_char.sp` through `benches/crossed.py` at tt, ss and ff (2026-12-20 18:01 to 18:12 UTC,
code 48, two error and two data slicers at 8 GHz).

| quantity | tt | ss | ff | run |
|---|---|---|---|---|
| vmid | 0.498 V | 0.447 V | 0.556 V | bench thresh |
| vthp - vthn at code 255 | 292.1 mV | 314.8 mV | 258.4 mV | bench thresh |
| DAC DNL (vthp - vthn) | -0.30..+0.31 LSB | -0.26..+0.26 LSB | -0.31..+0.32 LSB | bench thresh |
| dlev through the slicer at code 255 | 492.7 mV | 529.4 mV | 445.2 mV | bench thresh |
| monotonic through the slicer | yes | yes | yes | bench thresh |
| mean step through the slicer | 1.93 mV | 2.08 mV | 1.75 mV | bench thresh |
| the DAC's smallest and largest steps, through the slicer | 1.50 to 1.66 mV | 1.61 to 1.80 mV | 1.27 to 1.50 mV | bench thresh |
| largest step, estimate at the bottom codes | 2.48 mV | 2.66 mV | 2.21 mV | bench thresh |
| largest step over the main cursor (266 to 353 mV) | 2.22 mV (codes 119 to 168) | 2.40 mV (111 to 154) | 1.95 mV (136 to 191) | bench thresh; 1 % of the main cursor is 2.66 mV |
| threshold at code 0 (decision memory) | -0.9 mV | -1.7 mV | -0.6 mV | bench thresh |
| kickback ripple on vthp - vthn | 0.48 mV pp | 0.36 mV pp | 0.62 mV pp | thresh_dac_char |
| the same at the error slicers' inputs (one LSB: 1.93 / 2.08 / 1.75 mV) | 0.97 mV pp | 0.72 mV pp | 1.25 mV pp | thresh_dac_char |
| kickback on vthp, vthn, common mode | 10.8 mV pp | 6.9 mV pp | 17.2 mV pp | thresh_dac_char |
| code step 48 to 255, settled to one LSB (half an LSB) | 166 ns (177 ns) | run stopped | run stopped | thresh_dac_char at tt |
| supply at code 48 (replica 38 uA, ladders under 0.1 uA) | 26.8 uW | 23.9 uW | 29.3 uW | thresh_dac_char; budget 0.05 mW |

Bench thresh at tt on 2026-12-21 (07:40 UTC on commit 72e4bb4, and 07:44 UTC on the restyled blocks, with the same
figures) gives vmid 0.4978 V, 292.12 mV of vthp - vthn at code 255, 494.60 mV through the slicer there, a mean step
of 1.940 mV, 1.45 to 1.67 mV at the DAC's extreme steps, at most 2.228 mV over the main cursor (codes 119 to 167)
and -0.134 mV at code 0. These differ slightly from the table's runs of 2026-12-20. The slicer, the bench and the
wire loads of the DAC's leg nodes (commit 70bb665) changed after those runs, and which of them moved the figures was
not looked into.

The DAC's own steps of 0.81 and 1.50 mV at tt come out 1.50 and 1.55 mV through the slicer: the ladders' loading
moves the pair's common mode with the span, and the slicer refers it back. The settling is about 31 ns a time
constant, four dlev_adapt windows. At ss and ff the settling run stops ("timestep too small" at 91 ps, node ir,
clocks stopped). The crossings are in the crossed-corners record (bench thresh: monotonic at each, 0 to 441.8 ..
544.4 mV). The block was sized at tt, and vmid, range and steps were checked at ss and ff.

### pi

The interpolator takes the bench's rail-to-rail I and Q clocks and their complements at 8 GHz and gives ck and ckb,
rail to rail and complementary, 64 codes a period (the code's mapping is under "Interpolator code"). Pass gates swap
each clock pair's polarity (sel_i, sel_q). Two RC poles and a coupling capacitor turn each clock into a near-sine of
+-31 mV at tt (+-23 mV at ss, +-41 mV at ff; a transient of the pi at code 0, 2026-12-21), centred on the mixer's own
common mode vcm (R8). One I pair and one Q pair share 16 unit cells. Each cell's tail stays on at vbn and two
switches steer it to the I pair's sources (th = 0) or the Q pair's (th = 1), so a code change neither stops nor
doubles a cell's current. Resistor loads sum the pairs' currents, and AC-coupled inverters biased at their trip point
by a replica turn the sum into ck and ckb.

vcm comes from a replica of the bias diode through a 11.5 / 3.5 kOhm divider, so the pairs' sources sit near 0.2 V at
every corner. The loads drop 0.16 to 0.19 V at their common mode, so every pair that carries current keeps at least
0.1 V of Vds at every code, the pair with one cell included (its source stands about 0.1 V above the full pair's),
and every tail keeps at least 0.13 V (design review T6).

| operating point (bench pi) | tt | ss | ff |
|---|---|---|---|
| mixer input common mode vcm, V | 0.469 | 0.458 | 0.478 |
| I pair's common source at code 0 (op), V | 0.198 | 0.197 | 0.212 |
| least pair Vds over all codes (transient), V | 0.151 | 0.127 | 0.174 |
| least tail Vds over all codes (transient), V | 0.148 | 0.134 | 0.169 |
| mixer swing op - on at code 0 / 8, Vpp | 0.36 / 0.30 | 0.22 / 0.19 | 0.45 / 0.38 |

| figure (bench pi) | tt | ss | ff | limit |
|---|---|---|---|---|
| largest step, ps (pi_step) | 2.381 | 2.938 | 2.767 | 4 |
| smallest step, ps (pi_monotonic) | 1.675 | 1.668 | 1.132 | > 0 |
| wrap 63 -> 0, ps | 1.699 | 1.754 | 1.242 | |
| largest step with doubled wires, ps (pi_step_2x) | 2.407 | 3.071 | 2.687 | 4 |
| smallest step with doubled wires, ps | 1.664 | 1.539 | 1.141 | > 0 |
| delay bench I to ck at code 0, ps | 66.7 | 86.9 | 51.4 | |
| ck duty error, % | 0.42 | 0.57 | 0.68 | |
| ck rise to ckb fall, ps | 0.31 | 0.67 | 0.33 | |
| power from vdd, mW | 0.528 | 0.460 | 0.603 | 3.5 at tt |

Runs: `signoff sim signoff/dabrel.toml pi --corner tt,ss,ff` on commit c20ea8d (/tmp/pi/new_all, 2026-12-21
08:05 to 08:13 UTC), each corner at wire_scale 1 and 2; bench pi measures each code in the last of its five
periods and the headroom over that same period. The block has 127 transistors.

At a code change (glitch deck after the design notes' Interpolator section, ss, the same devices, 2026-12-21 08:00
UTC, eight update phases): after a +-1 change no ck edge lies outside the span of the old and the new delay by more
than 0.29 ps. Changes of 4 to 9 codes read up to 1.06 ps, +-1 where sel flips 0.44 ps and +-2 across a flip 1.29 ps.
No ck pulse was lost. The 10- and 11-code jumps of that deck (32 -> 42, 42 -> 31), larger than the loop makes,
read 2.11 and 2.76 ps.

The behavioural view (behav/pi.sp) has the same ports and mapping: a 15 ps RC on each clock pair, ideal weights
16 - n_q on +-I and n_q on +-Q, an ideal comparator and a 3 ps RC for the drivers.

### div2

div2 divides its clock by two: q toggles on each rising edge of ckin, and q and qb are complementary rail-to-rail
CMOS at half the input frequency. The lane has one chain of two, ck to ck4 and ck4 to clk2g, for both trees (R3).

It is a master-slave toggle flop of clocked (C2MOS) inverters. The master, open while ckin is low, makes m = not s,
and a static inverter makes mr = not m. The slave, open while ckin is high, makes sb = not m and s = not mr with two
equal clocked inverters, so that s and sb switch together. The loop s, m, mr, s has three inversions. Each output
has a two-inverter buffer, q from sb and qb from s, on equal paths, so that q and qb stay complementary. Both clock
phases come in on ckin and ckinb; there is no local clock inverter.

Every state node has a clocked keeper (design review T5), a tristate inverter that is on in the other clock phase:
m takes mr back while ckin is high, and s and sb hold each other while ckin is low. The divider is therefore static.
It keeps its state with its clock stopped at either level, and no keeper fights the latch that writes its node. In
each keeper the clock device sits at the rail and the data device at the node, so that the stack's inner node cannot
share its charge with the node as the keeper turns on. The R3 test forces m, s and sb through bench-only switches
(its own description says why).

| figure | value | run |
|---|---|---|
| transistors | 34 (22 before the keepers) | chain run, ss, commit 478c778 |
| gate fins on each of ckin and ckinb | 9 (6 before) | netlist |
| ck rising to the ck4 edges at the first stage, tt / ss / ff, wire_scale 1 | 26.6 / 35.0 / 21.7 ps (before: 22.3 / 29.4 / 18.0) | chain run |
| the same at ss, wire_scale 2 | 42.6 ps (before: 37.0) | chain run |
| ck stopped low for 20.4 ns with clk2g low, ss, wire_scale 2: ck4, ck4b, clk2gb from their rails at the end | at most 0.02 mV, no edge (the dynamic divider before the keepers also held 20 ns: 0.02 mV) | chain runs under deser_1to2 |

The chain runs are `benches/deser_chain.py` by hand on 2026-12-21: ss with wire_scale 2 on commit 478c778 at
08:08 UTC, ss with wire_scale 1 on 478c778 at 08:15 UTC, tt and ff on 97a39f8 (the same netlist but for two sizing
comments) at 08:21 and 08:25 UTC. The figures before are the same bench on commit 72e4bb4 at 07:39 to 07:50 UTC.

### deser_1to2

deser_1to2 is the 1:2 demultiplexer of both stages of each tree. On each rising edge of ck it launches the two bits
that din carried in the last ck period: q0 the earlier, sampled at ck falling, and q1 the later, sampled at ck
rising. Both change together after ck rising and hold for a whole ck period.

It has five latches of clocked inverters, each an inversion. The q0 path is latch A (open while ck is high), latch B
(ck low) and latch C (ck high), then a static inverter that drives q0. The q1 path is latch D (ck low) and latch E
(ck high), whose node is q1. ck and ckb come from the divider's two outputs, shared by every cell on them, with no
local clock buffer.

The two latches that drive the outputs keep their state while ck is low (design review T5). Latch C's node takes q0
back through a clocked tristate inverter, and q1 takes its own complement (a 1-fin inverter) back the same way. So
q0 and q1 are driven at all times: by their latch while ck is high, by their keeper while ck is low. In the second
stage ck is clk2g, and the logic captures on clk2g falling, so every output the lane sends to standard cells is held
statically from the capture edge on, and for as long as clk2g stays low. Nodes a, b and d remain dynamic. They
float for at most half a ck period (125 ps in the first stage, 250 ps in the second) and stay inside the cell.

Departure, clock stopped high. With ck high, latches C and E are open and pass b and d, which latches B and D hold
dynamically, so a clock stopped high leaves the outputs driven but resting on floating nodes. The T5 test stops the
clock low. With clk2g stopped high for 20.15 ns at ss and doubled wires the outputs still held their byte (three
1s) within 0.04 mV of their rails (chain run with `--stop-high`, commit 120a36e, 09:13 UTC); longer stops with the
clock high were not measured.

| figure | value | run |
|---|---|---|
| transistors | 32 (22 before the keepers) | chain run |
| gate fins on each of ck and ckb | 10 (8 before) | netlist |
| sampling latches' own setup / hold (latch A at ck falling, latch D at ck rising, worse of the two), tt / ss / ff | 14 / -11, 17 / -14, 12 / -9 ps; at ss with wire_scale 2, 24 / -19 ps (unchanged) | chain run's aperture deck |
| clk2g stopped low for 20.4 ns at ss, wire_scale 2, holding a byte of six 1s: q0 to q7 and clk2g from their rails at the end (limit 66.5 mV) | at most 0.11 mV, no bit changed | chain run in tests/test_deser_chain.py, commit 120a36e, 09:02 UTC |
| the same on the cell before the keepers | q7 73.77 mV and q5 17.61 mV (latch E's nodes holding 1), the others within 3.7 mV | chain run with the same bench on commit 72e4bb4's blocks, 09:08 UTC |
| largest change of a held dynamic level, and its least distance from vdd/2, ss | 29.2 mV, 303 mV (wire_scale 1); 22.1 mV, 316 mV (wire_scale 2) | chain run |

The runs are the chain runs listed under div2.

### retime_latch

retime_latch is the even slicers' retiming latch (first-light review F1): qb = not din while ck is low, held while
ck is high. It takes the even slicer's complement output, decided on ck rising, so its output is the even bit
itself. That bit changes only after ck falls, that is after ckb rises, the edge on which the odd slicer decides. So
both streams of a tree change after the same edge, and the first stage samples them together inside their common
window. When a slicer decides later than ck falling (a tiny input at ss) the latch is already open and passes the
late bit on, still well before the sampling edge. It is one clocked inverter, four transistors, with two gate fins
on each of ck and ckb. Its node floats only while ck is high (62.5 ps) and stays inside the lane, so it has no
keeper (T5 concerns the lane's outputs).

| corner, wire_scale | retimed even stream after ckb rising | odd slicer's output after ckb rising |
|---|---|---|
| tt, 1 | 8.5 to 10.8 ps | 15.2 to 28.7 ps |
| ss, 1 | 10.2 to 13.7 ps | 20.1 to 39.0 ps |
| ss, 2 | 12.6 to 18.0 ps | 24.8 to 47.2 ps |
| ff, 1 | 7.2 to 9.1 ps | 12.2 to 22.8 ps |

The runs are the chain runs listed under div2 (PRBS7 at the slicer inputs with +-5, +-35 and +-300 mV drawn per
bit). The common window is set by the odd slicer's slowest change and this latch's fastest.

### bias

The bias leaf turns the lane's reference current into the mirror gate voltage vbn. The 20 uA reference comes from
outside the lane (in the benches an ideal source drawn from the lane's vdd) into a diode-connected nmos_lvt of
2 fins, the lane's unit of 10 uA a fin. vbn is the diode's gate behind 2 kOhm and 200 fF, a pole near 90 MHz
outside the diode's own loop, which keeps the mirror gates' kickback off the reference. Every tail and current
source of the lane is an nmos_lvt mirror of the diode, sized by its fin count: 572 fins hang on vbn (two CTLE
stages 352, the gain buffer 148, the interpolator 64 with its own 100 fF, the threshold DAC 4, four trim DACs 4).
One transistor, one resistor and one capacitor; no supply current beyond iref (14 uW at tt).

| port | direction | what it carries |
|---|---|---|
| iref | in | 20 uA into the diode's drain and gate |
| vbn | out | the mirror gate, mirror gates only (no DC current) |

Measured by benches/bias_char.sp through benches/crossed.py at commit 753bf15 (2026-12-21 08:03 UTC). The start-up
begins from rest (every node at 0) with iref stepped from 0 to 20 uA at t = 0 and the lane's 572 mirror fins, the
interpolator's 100 fF and the level's wire on vbn.

| figure | tt | ss | ff | ss_cold | ff_hot_lowv | rc_hi_ff | rc_lo_ss |
|---|---|---|---|---|---|---|---|
| vbn (V) | 0.3985 | 0.4264 | 0.3741 | 0.4315 | 0.3628 | 0.3741 | 0.4263 |
| 2-fin mirror at Vds 0.20 / 0.35 / 0.50 V (uA) | 18.11 / 19.69 / 20.55 | 17.60 / 19.52 / 20.37 | 18.34 / 19.83 / 20.77 | | | | |
| start-up to within 1 % of vbn (ns) | 12.9 | 17.6 | 9.7 | 16.3 | 10.5 | 13.7 | 12.6 |
| start-up to within 1 mV of vbn (ns) | 16.2 | 22.5 | 12.0 | 20.7 | 13.0 | 17.0 | 16.1 |

The reference first slews vbn's capacitance (its own 200 fF, the interpolator's 100 fF and the mirror gates) until
the diode takes the current, and vbn then settles through the diode's 1/gm and the 2 kOhm; it rises without
overshoot (its largest value is its operating point at tt, ss and ff, the same decks). A diode fed by a current has
a single operating point, so the leaf needs no start-up circuit.

**Why the lane bench starts biased.** The lane bench starts vbn and iref at the leaf's operating point (an `.ic`)
and runs 8 ns of idle and preamble before its checked bits, less than the 17.6 ns that vbn takes from rest at ss.
The lane's contract with its integration is that iref is present and steady for at least 25 ns before the host
releases the lane's reset (22.5 ns to within 1 mV at ss, the slowest condition above). After reset, training opens
with offset calibration, input isolated, for microseconds (the lock row allows 5 us), so no decision that the lane
keeps is taken on a settling bias. This bench shows the start-up from rest at every corner; the lane bench may
therefore skip it. Covering it in the lane run instead would add 10 to 15 ns of idle at ss (160 to 230 UIs, some
150 to 250 CPU-s a transistor lane run) and show only what this bench shows.

### deser_1to8 (level)

deser_1to8 turns the two half-rate slicer streams, din0 (even UIs, after the retiming latch) and din1 (odd UIs), into
one byte every 500 ps: q[k] holds UI k of the byte, q0 the earliest. It instantiates six deser_1to2 and has no
devices of its own. Stage 1 (two cells on din0 and din1, ck = ck4b) samples both streams on every ck4 edge, a
divider delay after ck rising, which falls inside the streams' common window. It launches on ck4b rising:
s1a0 = UI 4m, s1b0 = 4m+1, s1a1 = 4m+2, s1b1 = 4m+3. Stage 2 (four cells on clk2g) takes each stage-1 output from
two successive ck4 periods and launches all eight outputs on clk2g rising; the logic captures on clk2g falling. The
byte order holds for all four start states of the divider chain; only the byte boundary moves (by 2, 4 or 6 UIs).
Every output comes from a stage-2 cell's kept latch (deser_1to2), so the lane's d[7:0] and e[7:0] are static.

Chain run (`benches/deser_chain.py`): two data slicers, the retiming latch, the divider chain and this tree on ideal
8 GHz ck and ckb with 15 ps edges, PRBS7 at the slicer inputs with +-5, +-35 and +-300 mV drawn per bit, 1 fF on each
output and 2 fF on clk2g, the e tree's clock gates as capacitance; 24 bytes checked at clk2g falling, then the clocks
stopped for 20 ns. Every run below checked 24 bytes with no error and no marginal bit. Windows are the smallest over
the run in ps (data change at 50 % to the sampling edge); the first stage's margins take off the sampling latches'
own setup and hold. Figures before the keepers (commit 72e4bb4) in brackets.

| corner, wire_scale | stage 1 margin setup / hold | stage 2 window setup / hold | output against clk2g falling setup / hold | ck to ck4 |
|---|---|---|---|---|
| tt, 1 | 46.3 / 55.3 (42.1 / 59.6) | 129.9 / 105.2 (130.0 / 107.0) | 218.0 / 266.8 (224.9 / 262.3) | 26.6 (22.3) |
| ss, 1 | 41.3 / 51.5 (35.8 / 57.1) | 131.2 / 98.3 (131.6 / 100.5) | 204.5 / 274.0 (214.4 / 267.7) | 35.0 (29.4) |
| ss, 2 | 33.7 / 51.3 (28.2 / 56.9) | 123.6 / 96.1 (129.3 / 95.8) | 192.7 / 277.5 (206.3 / 269.3) | 42.6 (37.0) |
| ff, 1 | 49.3 / 56.9 (45.7 / 60.7) | 129.2 / 109.2 (128.9 / 110.8) | 225.9 / 262.6 (231.2 / 259.0) | 21.7 (18.0) |

The keepers' clock load slows the divider by 4 to 6 ps, which moves the sampling instant later: the setup side,
the tighter before, gains what the hold side loses, and the least margin rises from 28.2 to 33.7 ps (ss, wire_scale
2). Transistors: 192 a tree (132 before); in the lane, the two trees, two retiming latches and two div2 count 460
(316 before, 144 more).

### rx_lane (level)

rx_lane is the receive lane from the pads to the bytes. It instantiates leaves and the deser_1to8 level only, and
holds the wire loads of the nets it makes between instances; each block loads its own internal nets. The pads
pass rx_term, two ctle_stage on one boost code (design review R5) and gain_buf, which drives four slicers: D0 and
E0 on ck (even UIs), D1 and E1 on ckb (odd UIs). The data slicers take thp = thn = vmid, and the error slicers take
vthp and vthn from thresh_dac with nth = 8, which refers them 2:1. Each slicer has its trim DAC, whose word's bit 7
is the sign. A retiming latch on each even slicer takes the slicer's qb and passes it while ck is low, so both
streams of a tree change after ckb rises (first-light review F1). The interpolator makes ck and ckb from the bench's
I/Q clocks, and one div2 chain (ck to ck4 to clk2g) clocks both deser_1to8 trees, so d[k] and e[k] always hold
the same UI (design review R3). The first div2 toggles on ck rising, which places the first deserialiser stage's
sampling in the middle of the retimed streams' common window (the deser_1to8 subsection). Each CTLE and slicer input
device takes its threshold offset from the level's parameters dvt_c1p to dvt_e1n, zero by default. The ports are
under "Levels" below.

| block | instances | transistors each | transistors |
|---|---|---|---|
| bias | 1 | 1 | 1 |
| rx_term | 1 | 10 | 10 |
| ctle_stage | 2 | 15 | 30 |
| gain_buf | 1 | 4 | 4 |
| thresh_dac | 1 | 49 | 49 |
| slicer | 4 | 25 | 100 |
| trim_dac | 4 | 19 | 76 |
| pi | 1 | 127 | 127 |
| div2 | 2 | 34 | 68 |
| retime_latch | 2 | 4 | 8 |
| deser_1to8 (six deser_1to2 of 32) | 2 | 192 | 384 |
| lane | | | 857 |

The counts are `benches/spice.py`'s device_counts on the blocks after the circuit repairs (2026-12-21): the CTLE's
shelf switch and upper-half bank (8 to 15 a stage) and the keepers of div2 and deser_1to2 (T5) took the lane from
699 to 857 transistors. The lane's figures (errors, eye,
energy, latency) are the datasheet's electrical characteristics.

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
  every output launched on clk2g rising and held statically while clk2g is low (T5). `q[k]` holds UI k of the byte,
  q0 the earliest: q0, q2, q4, q6 from din0, q1, q3, q5, q7 from din1.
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
2. rtl/rx_capture.sv: ports clk2g, rst_n, d[7:0], e[7:0] in; clkw, dword[31:0], eword[31:0] out (and the first half
   for mm_pd); it captures on clk2g falling, and the section "Logic: rx_capture" below states the clk2g cycles from a
   byte's capture to the registered word.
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
8. Co-simulation top (rtl/cdr_cosim.sv, timescale 1ps/1ps): rx_capture, mm_pd, cdr_filter, pi_decode and
   dlev_adapt; cin[47:0] = {init_dlev[7:0], init_int[15:0], init_code[5:0], e[7:0], d[7:0], rst, clk2g},
   cout[31:0] = {dlev[7:0], pi_code[5:0], pi_th[15:0], pi_sel_q, pi_sel_i}. ngspice's Icarus bridge passes only the low 32 bits of a port, so the lane bench wraps it
   (benches/lane_cosim.sv) with ports of at most 16 bits and the initial state as parameters.
9. Model stage (model/bench.py, model_stage(setup, channel_path)): block runs at the corner, the model, the C
   bring-ups over 16 start phases and both signs of freq_offset_ppm, jitter tolerance and R6's run; it returns the
   state trained at +freq_offset_ppm from phase 0 (boost, dlev, trims, pi_code, cdr_int), the model's eye and
   sampling margin for it, and the block-run results that the lane bench uses. The channel is a netlist with the
   ports of channel/channel.sp (`--channel FILE`).

## Logic: rx_logic

rx_logic is Dabrel's logic (architecture, section 4). It takes the lane's bytes, drives the lane's controls and
serves the register port on the host's clock.

| port | dir | function |
|---|---|---|
| clk2g | in | the lane's 2 GHz byte clock |
| rst_n | in | reset, asynchronous, low active |
| d[7:0], e[7:0] | in | the lane's data and error bytes |
| cal, boost[3:0], dlev[7:0], trim_d0[7:0], trim_d1[7:0], trim_e0[7:0], trim_e1[7:0] | out | the lane's controls, static CMOS levels |
| pi_sel_i, pi_sel_q, pi_th[15:0] | out | the interpolator's controls |
| hclk, hrst_n, reg_req, reg_we, reg_addr[5:0], reg_wdata[15:0] | in | register port (regs) |
| reg_ack, reg_rdata[15:0] | out | register port (regs) |

The word clock clkw is clk2g / 4 (rx_capture). Every flop is on clkw except rx_capture's divider (clk2g rising),
rx_capture's byte registers, strobes and hold of the word's first half and mm_pd's sum of that half (clk2g falling),
and the register port's hclk side. A word registered at clkw edge n is consumed at edge n + 1 by the phase detector
and loop, dlev adaptation, the searches, the checker and the sequencer. The interpolator controls of the new code
leave their flops at that edge, 2.25 ns after the capture of the word's last byte (design review R6). Every control
output is a flop output, with no logic between flop and pin.

## Logic: rx_capture

rx_capture turns the lane's bytes into 32-bit words, holds each word's first half for the phase detector, and makes
the word clock.

| port | dir | function |
|---|---|---|
| clk2g | in | byte clock |
| rst_n | in | reset, asynchronous, low active |
| d[7:0], e[7:0] | in | d[k], e[k] hold UI k of a byte, d[0] the earliest (the deserialiser's q0) |
| clkw | out | word clock, clk2g / 4 |
| dword[31:0], eword[31:0] | out | the word, registered on clkw rising |
| dhalf[16:0], ehalf[16:0] | out | bytes 0 and 1 of the word being captured in bits 16:1, the previous word's last bit in bit 0 |
| half_sum | out | high at the clk2g falling edge where mm_pd takes the sum of dhalf and ehalf |

The lane launches every byte on clk2g rising. rx_capture captures it on clk2g falling, half a 2 GHz cycle (250 ps)
later, so the lane's output delay and the clock-tree skew sit inside a half-cycle window (architecture, section 3).
No logic stands between d, e and the capture flops. The bytes shift into a 32-bit register, the newest at bits 31:24.

The word clock clkw is bit 1 of a two-bit counter div on clk2g rising, a clock generated from clk2g in one domain.
rst_n low holds clkw low, and clkw first rises on the second clk2g rising edge after rst_n is released. With
SYNTHESIS defined (the flow's slang front end), clkw leaves through the buffer u_clkw_buf (BUFx4_ASAP7_75t_R), so
that the SDC defines the generated clock on u_capture/u_clkw_buf/Y: a generated clock on the divider flop's own
output crashes the clock-tree builder (`signoff help closing`). In simulation clkw is div[1].

A word holds the four bytes captured on the four clk2g falling edges before a clkw rising edge, the earliest byte in
bits 7:0, so word bit 0 is the earliest UI. dword and eword are registered on clkw rising. The table gives, for each
byte, the value of div at its capture edge and the clk2g cycles from that edge to the clkw rising edge that
registers its word, to which the divider flop's clock-to-output delay on clkw adds. The worst bit of a word is bit 0,
3.5 cycles or 1.75 ns.

| byte | word bits | div at capture | cycles to the word register |
|---|---|---|---|
| 0 | 7:0 | 2 | 3.5 |
| 1 | 15:8 | 3 | 2.5 |
| 2 | 23:16 | 0 | 1.5 |
| 3 | 31:24 | 1 | 0.5 |

dhalf and ehalf load at the falling edge with div = 0, the first after byte 1's capture, and hold for four cycles.
half_sum is high at the falling edge with div = 2, two cycles later and 250 ps after the clkw edge that registers
the word.

## Logic: mm_pd

mm_pd is a sign-sign Mueller-Muller phase detector over a word's 32 pairs (k-1, k), baud-rate. With d and e as +-1,
and an error sample valid only where its bit was decided 1 (it compares the slicer input with +dlev),

    vote = sum over k of [d_k = 1] e_k d_(k-1)  -  [d_(k-1) = 1] e_(k-1) d_k   (+ bias)

The first term estimates the sign of h1, the second that of h-1. The pair k = 0 takes the previous word's last bit.
pd = sign(vote): up = 1 means the sampling is early (h1 > h-1), so the interpolator code goes up, to a later edge.
The vote spans -64 to +64. bias (0 to 15, unsigned) is added during the boost search so that lock holds h1 below
h-1 and the sign of h1 can change there (second review, case 1). h1 is the first term's sum alone,
sum of [d_k = 1] e_k d_(k-1), the sign of the residual first post-cursor for boost_search.

| port | dir | function |
|---|---|---|
| clk2g, rst_n | in | byte clock, reset |
| dhalf[16:0], ehalf[16:0], half_sum | in | the word's first half, from rx_capture |
| dword[31:0], eword[31:0] | in | the registered word, from rx_capture |
| bias[3:0] | in | vote bias, from clkw registers |
| up, dn | out | pd = +1 and pd = -1; both 0 for a zero vote |
| vote[7:0] | out | the vote with its bias, signed |
| h1[6:0] | out | the h1 sum, signed |

The sums are split at the word's middle. Bytes 0 and 1 (pairs 0 to 15) are summed from rx_capture's dhalf over the
two clk2g cycles after it loads and held from half_sum's edge, 250 ps after the clkw edge that registers the word,
until the same edge of the next word. Bytes 2 and 3 (pairs 16 to 31) are summed in the word cycle from dword, whose
bit 15 is the bit before pair 16, together with the held first half and the bias. cdr_filter and pi_decode register
the result at the next clkw edge, and boost_search reads h1 there. So up, dn, vote and h1 for the word registered at
clkw edge n are valid at edge n + 1, as the loop, the searches and the reference model (model/logic_ref.py) expect.

Each pair contributes -2 to +2 to the vote and -1 to +1 to h1. They enter carry-save trees offset to be unsigned
(vote terms plus 2, h1 terms plus 1), so that no operand needs sign extension; the constant that the offsets leave
over 32 pairs (-64 for the vote, -32 for h1) enters the second tree, the vote's with the bias. The held first half is
a carry-save pair. After reset it holds the sums of a zero half (32 and 16), and dword is zero, so the vote is the
bias alone, that of an all-zero word.

## Logic: cdr_filter

cdr_filter is the second-order bang-bang loop filter and phase accumulator (design review R6).

The phase accumulator has 6 + F bits (F = CDR_INT_FRAC = 10 fractional bits), in interpolator codes, and wraps mod
64 codes (one 8 GHz period, 64 x 1.95 ps). The integral cdr_int is signed 16-bit in codes per word with F fractional
bits: 1 LSB is 2^-10 code per word. It saturates at +-CDR_INT_LIM = 768 LSB, sized from its measured need ("Dabrel
register map and training interface", section "Loop integral"). Each word cycle with run = 1 and pd = +1
(up), -1 (dn) or 0:

| quantity | next value |
|---|---|
| cdr_int' | clamp(cdr_int + pd 2^(F - ki), -CDR_INT_LIM, +CDR_INT_LIM), the integral: 2^-ki code per word per word |
| step | clamp(pd 2^F + cdr_int', -2^F, +2^F), the proportional one code plus the integral |
| phase' | phase + step, mod 64 2^F |
| pi_code | phase'[F+5:F], its integer part |

The clamp keeps the phase's move within one code a word cycle, so pi_code changes by at most one code (the capture's
clock uncertainty is one step, 1.95 ps; architecture, section 3). At +-200 ppm the integral's 0.2 code a word rides
on the proportional step, and a step of 1.2 codes is taken as 1.0. ki above F is taken as F (one LSB). With run = 0
both registers hold.

Loads are host writes and take priority over the update. load_code sets the phase to code + 1/2, so that a small
integral of either sign keeps the code, and load_int sets cdr_int (rx_logic also loads 0 there when step 1 or 2
starts, review T2). Reset loads init_code + 1/2 and init_int. These
are constants in the product; the co-simulation top drives them from the bench and holds them while rst_n is low.

| port | dir | function |
|---|---|---|
| clkw, rst_n | in | word clock, reset |
| init_code[5:0], init_int[15:0] | in | reset state |
| run, up, dn, ki[3:0] | in | update enable, pd, integral shift |
| load_code, code_in[5:0], load_int, int_in[15:0] | in | host loads |
| pi_code[5:0], cdr_int[15:0], phase[15:0] | out | registered state |
| code_up[5:0], code_dn[5:0], code_hold[5:0] | out | next code for pd = +1, -1 and 0, for pi_decode |

The next state for each of pd = +1, -1 and 0 is computed in parallel from the registers and the loads, and up and dn
select it last. Where the step is not clamped the new integral is not saturated either, so the phase for that case
is summed directly from the registers (phase +- 2^F + cdr_int +- 2^(F - ki)), beside the clamp's range checks. The
range checks are bit patterns on the new integral, with no comparator after its carry chain. The integral's rail is
checked beside its adder too: the register is compared with CDR_INT_LIM less the step (a constant for each ki), and
the result selects the rail or the sum. Since the bound is below one code (2^F), the rail is reached only where the
step is clamped anyway, so the phase path does not see it.

Timing: the vote of the word registered at clkw edge n is valid in that word cycle (mm_pd). cdr_filter registers the
new code at edge n + 1, and pi_decode registers the interpolator controls of that same code at the same edge. From
the capture of a word's last byte (clk2g falling) to the interpolator controls is 0.5 + 4 clk2g cycles, 2.25 ns or
1.125 word cycles; R6 asks at most two.

## Logic: pi_decode

pi_decode turns the interpolator code into the interpolator's controls, registered, as the table "Interpolator code"
above gives them: code = {q[1:0], k[3:0]}, n_q of the 16 cells on the Q pair, th[j] = 1 for j < n_q. Each code is
later by T/64 = 1.95 ps, through the wrap 63 -> 0.

It decodes cdr_filter's three candidate codes and selects with up and dn at the flops' inputs. Every output is a flop
on one clkw edge, with no decoder logic after the flops, and the flops take the code that cdr_filter registers at
the same edge, so the controls change with pi_code and do not glitch. A one-code step toggles one th bit; at a
quadrant boundary it also toggles the sign of the pair that is empty at the boundary code. Reset gives the controls
of init_code.

## Logic: cdr_cosim

cdr_cosim is the lane bench's co-simulation top (ngspice d_cosim on Icarus): rx_capture, mm_pd, cdr_filter,
pi_decode and dlev_adapt, the logic's CDR path and the error slicers' threshold loop. The boost code and the trims
stay as the model trained them. It has one input vector and one output vector, as d_cosim needs.

| bits | signal |
|---|---|
| cin[0] | clk2g |
| cin[1] | rst (high: hold, and load the initial state) |
| cin[9:2] | d[7:0] |
| cin[17:10] | e[7:0] |
| cin[23:18] | init_code[5:0] |
| cin[39:24] | init_int[15:0], CDR_INT format with CDR_INT_FRAC fractional bits |
| cin[47:40] | init_dlev[7:0], the threshold code to start from |
| cout[0] | pi_sel_i |
| cout[1] | pi_sel_q |
| cout[17:2] | pi_th[15:0] |
| cout[23:18] | pi_code[5:0] |
| cout[31:24] | dlev[7:0], to the threshold DAC's code pins |

The bytes are captured on clk2g falling (rx_capture). While rst is high the word clock stops and the controls hold
those of init_code and init_dlev. The loop runs from the first word after rst falls, with the integral gain at its
reset value (CDR_CFG, dabrel_pkg::KI_DEFAULT) and no vote bias, which belongs to training step 3 only.

dlev_adapt resets to code 0, so cdr_cosim writes init_dlev into it at the first word-clock edge after rst falls
(wr_dlev) and drives init_dlev on cout[31:24] until then. From that edge dlev_adapt runs as in rx_logic after
training, one code a four-word window on the sign of the ones' error samples, with force0 and clear low. The lane
bench's transistor lane takes dlev on its threshold DAC's code pins, so the DAC's own settling is in the loop.

The lane bench compiles cdr_cosim inside benches/lane_cosim.sv, whose ports are at most 16 bits wide (clk2g, d, e
in; pi_sel_i, pi_sel_q, pi_th, pi_code, dlev out) and whose initial state and release time are parameters set at
compile time. The wrapper prints each change of pi_code and dlev (`dabrel_pi_code`, `dabrel_dlev`), from which the
bench reads both trajectories. The bench checks the bridge too: it reads the code on the DAC's pins between each two
changes of dlev and prints the intervals where it differs from the logic's (`dlev_pin_misses`).

Figures from bench lane at ss on the project's channel (`signoff sim signoff/dabrel.toml lane --corner ss`,
2026-12-21 13:26 to 13:59 UTC, commit af4a3c4, 1016 checked bits at +200 ppm, from the model's trained state):

| quantity | ss | ss, doubled wires |
|---|---|---|
| e = 1 on the checked ones (512) | 33.20 % | 34.96 % |
| dlev at the first and last checked bit (model's code 77 / 76) | 77, 71 | 76, 72 |
| dlev's changes over the run | 8 | 8 |
| code on the DAC's pins differing from the logic's dlev | 0 intervals | 0 intervals |
| the DAC's pair at the end against its settled value at dlev's last code | 3.28 LSB above | 2.85 LSB above |
| interpolator code drift over the checked bits, and the drift +200 ppm needs | -8.21, -6.50 codes | -7.08, -6.50 codes |
| d_cosim "XSPICE time is behind vtime" lines | 10 | 7 |

Three limits of ngspice 45's d_cosim were met here (runs in the logic's design notes, 2026-12-20):

- Icarus (simulation="ivlng") passes only bits 31:0 of a port: cin[39:32], init_int[15:8], arrived as 00xxzz0z.
  Under Icarus directly the initial integral and dlev are set by parameter instead, iverilog
  -Pcdr_cosim.INIT_BY_PARAM=1 -Pcdr_cosim.INIT_INT=<16-bit value> -Pcdr_cosim.INIT_DLEV=<code>, while init_code
  (cin[23:18]) still comes in by the port. Verilator (vlnggen) passed all 40 bits of the earlier cin (48 bits now,
  not tried). The lane bench's wrapper has no port over 16 bits and passes the whole cin inside Icarus.
- Each d_cosim vector is listed MSB first: the first node of the input list is the top bit of cin, the first of the
  output list the top bit of cout. This was found with Icarus; check the order under Verilator, which the trap list
  says reorders ports.
- Verilator does not run an asynchronous reset that is already asserted at time 0, since there is no edge. Start
  rst low, raise it after the first time step, then release it.

## Logic timing

At the review of the trained lane a trial synthesis of rx_logic put the word-to-code path (word register, popcounts,
vote, integral, step, phase, pi_decode flops) at 3.67 ns with RVT cells at the slow corner, against the 2 ns word
cycle, and design review R6 forbids another word-cycle stage. The vote is therefore split at the word's middle.
Bytes 0 and 1 are summed in the two clk2g cycles after byte 1's capture, while bytes 2 and 3 arrive, so the word
cycle holds the terms of bytes 2 and 3, one carry-save tree with the held first half and the bias, the sign, the
loop filter's late select and the decoder. The loop filter's own path, from its registers, is shortened too
(Logic: cdr_filter). The split is invisible from outside: up, dn, vote and h1 for the word registered at clkw edge n
are valid at edge n + 1, and the code follows the word in the same word cycles.

A single 2 GHz step per byte (the pair terms of a byte added to a running sum within one 500 ps cycle) does not fit
at the slow corner: a byte's sum alone took 580 to 620 ps with DFF clock-to-output near 100 ps, and two pipelined
carry-save stages per byte still missed 500 ps by 60 to 120 ps in the same synthesis as below.

| path | from | to | time |
|---|---|---|---|
| capture | pins d, e (launched on clk2g rising) | shift register, clk2g falling | half cycle, no logic |
| word register | shift register, clk2g falling | dword, eword, clkw rising | 250 ps, no logic |
| strobes | div, clk2g rising | half_load, half_sum, clk2g falling | 250 ps |
| first half held | shift register | dhalf, ehalf (enable) | 500 ps, no logic |
| first half summed | dhalf, ehalf | mm_pd vhalf, hhalf (enable) | 1,000 ps, multicycle |
| word cycle | dword, eword, vhalf, hhalf, the loop's registers | cdr_filter, pi_decode, boost_search and on, clkw | 2,000 ps; 1,750 ps from vhalf, hhalf, multicycle |

The two multicycle paths need these lines in the SDC; the cell names are those of the flow's flat netlist.

    set half_in  [get_cells {u_capture.dhalf* u_capture.ehalf*}]
    set half_sum [get_cells {u_pd.vhalf* u_pd.hhalf*}]
    set_multicycle_path -setup 2 -from $half_in -to $half_sum
    set_multicycle_path -hold 1 -from $half_in -to $half_sum
    set_multicycle_path -setup -start 4 -from $half_sum -to [get_clocks clkw]
    set_multicycle_path -hold -start 3 -from $half_sum -to [get_clocks clkw]

The estimate below is Yosys and ABC in the sequence of the kit flow's synth.tcl (Kogge-Stone carry map, abc -fast,
then the platform's adder map by extract_fa, the speed script at -D 500), on the RVT slow-corner Liberty
(WC_NLDM_LIB_FILES), without sizing, buffering or wires, then OpenSTA with ideal clocks and flow/rx_logic.sdc plus
the lines above; worst setup slack in ps, runs of 2026-12-21 on commit 18bca82 (HEAD) and on this RTL (the work tree
on top of it).
The last two columns leave out the adder map (ADDER_MAP_FILE empty); with it, every adder becomes a ripple of FAx1
and HAxp5 cells.

| endpoints | HEAD | this RTL | HEAD, no adder map | this RTL, no adder map |
|---|---|---|---|---|
| pi_decode flops | -1615 | +167 | -291 | +464 |
| cdr_filter registers | -1487 | +177 | -232 | +429 |
| mm_pd's first-half sum | | -26 | | +120 |
| rx_capture | +102 | +51 | +102 | +70 |

The other blocks are as at HEAD. In the same runs of this RTL, the paths from the word
register and from h1 into boost_search, train_seq and dlev_adapt miss by 434, 519 and 269 ps with the adder map
(679, 726 and 289 at HEAD) and pass without it (+297, +231, +395). The reset's fan-out and the register port's
hclk-to-clkw limits are left to the flow's buffering and constraints.

The flow (flow/config.mk) leaves the adder map out, and the routed design meets setup by 17.57 ps at the slow corner
and hold by 2.81 ps at the fast, with no untimed endpoint (bench flow by hand, 2026-12-21, this RTL). Two more
exceptions in flow/rx_logic.sdc rest on the logic's contracts. The reset's removal is not timed, since the product's
reset synchroniser, whose place in the clock tree sets it, releases rst_n; its recovery is. The register port's
fields (reg_we, reg_addr, reg_wdata) cross to the word clock within the host's delay plus one word cycle (3.2 ns),
since the host holds them from its request toggle to the acknowledge (rtl/regs.sv, doc/registers.md).
