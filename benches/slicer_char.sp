* slicer_char -- slicer characterisation at 8 GHz: decisions, clk-to-q against input, supply, clock charge,
* kickback, aperture
*
* One data slicer as it sits in the lane: threshold pair on the threshold DAC's vmid, trim pair on its trim DAC at
* code 0, the bias block from an ideal 20 uA. Ideal differential input about vcm = vmid (the DAC's replica of the
* buffer's common mode), ideal 8 GHz rail-to-rail clock with 15 ps edges (rising 50 % at 107.5 ps + k x 125 ps);
* q and qb loaded with 1 fF each. A second copy of the input drives a twin slicer through 300 Ohm per side (about
* the gain buffer's output resistance) to read the kickback at its pins.
* Edges 0..11: +-2 mV, pattern - + + - - + - + + - - + (input changed mid-precharge; edges 1..11 are counted).
* Edges 12..19: -+50, -+10, -+1, -+0.1 mV, each amplitude on two edges of opposite sign after the other, so q
*   changes on every one of them (clk-to-q against input, both directions).
* Edges 20..112: aperture. On each edge the input steps from -v1 to +v2 at a time d after the clock's 50 %
*   crossing (d from -30 to +30 ps in 2 ps steps, 31 edges), for (v1, v2) = (36, 4), (20, 20), (4, 36) mV. The
*   slicer weighs the input over its aperture with a window w(t); it decides 1 while the weight before the step,
*   W(d), is below v2 / (v1 + v2), so the three flips give W = 0.1, 0.5 and 0.9: the effective sampling instant
*   (0.5) and the aperture (0.9 - 0.1).
* Edges 113..164: decision memory, 26 edge pairs. Each pair is a +-50 mV decision, then +a: after a 1 (+50 mV)
*   a = -1.0 .. +2.0 mV in 0.25 mV steps (13 pairs), after a 0 (-50 mV) a = -2.0 .. +1.0 mV (13 pairs). The
*   threshold after a 1 (after a 0) is where the second decisions turn from 0 to 1; their difference is the
*   slicer's decision memory, their mean its offset (the trim DAC at word 0 included).
* Prints (name = number): decision_errors (of 17: 11 at 2 mV, then 50, 10 and 1 mV, both signs),
* decision_errors_0p1mv (of 2: +-0.1 mV, below the slicer's decision memory, printed), non_cmos_at_half_period
* (q or qb between 10 % and 90 % of vdd at the clock's falling edge, edges 1..19; the decisions themselves are
* read 10 ps before the next rising edge, while the NAND latch holds them), tcq_rise_ps / tcq_fall_ps at
* 2 mV, tcq_rise_ps_A / tcq_fall_ps_A for A = 50mv, 10mv, 1mv, 0p1mv (50 % clk to 50 % q), regen_tau_ps (the
* latch outputs' difference from 20 to 200 mV over ln 10, at 1 mV), vmin_half_period_uv (the input whose
* clk-to-q reaches the half period, extrapolated with tau from the 1 mV decisions; the 0.1 mV decisions sit
* inside the slicer's decision memory and are printed, not fitted), slicer_supply_uw (vdd current of the slicer
* alone over six cycles),
* clock_switched_cap_ff (charge from the clock source on one rising edge over vdd), kick_diff_mv, kick_cm_mv
* (peak-to-peak at the twin's pins over one cycle), sample_ps_w10 / sample_ps_w50 / sample_ps_w90 (the flip
* points, ps after the clock's 50 % crossing), aperture_ps (w90 - w10), mem_threshold_after1_mv /
* mem_threshold_after0_mv (0.25 mV grid; a value at a range end, with memory_out_of_range non-zero, is a bound),
* decision_memory_mv (after1 - after0), mem_offset_mv (their mean), trim_offset_code0_mv (trp - trn of the trim
* DAC at word 0, averaged), memory_nonmonotonic (groups with a 1 below a 0), memory_prefix_errors (of the 26
* +-50 mV decisions).
* Plain ngspice deck; corner header lines below (tt). For ss and ff replace the four header lines (model file,
* .param line, .temp). Run from benches/: ngspice -b slicer_char.sp
*
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1 wire_cap=0.15f pad_cap=150f term_res=50
.temp 25
.include ../blocks/slicer.sp
.include ../blocks/trim_dac.sp
.include ../blocks/thresh_dac.sp
.include ../blocks/bias.sp
.param vin=2m
vdd vdd 0 {vdd}
* the slicer under test has its own supply source, so its current is read alone
vdds vdds 0 {vdd}
iref vdd ir 20u
Xbias ir vbn vdd 0 bias
* threshold DAC at code 0 (data slicer: thp = thn = vmid); the input's common mode follows vmid
vdl d0 0 0
Xth d0 d0 d0 d0 d0 d0 d0 d0 vthp vthn vmid vbn vdd 0 thresh_dac
* clock: rising edge starts at 100p + k*125p; 50 % crossing at 107.5p + k*125p
vclk clk 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
* edges 0..11: decisions - + + - - + - + + - - + at 2 mV (edges 1..11 are counted), then on edges 12..19
* -50 +50 -10 +10 -1 +1 -0.1 +0.1 mV (input changes 66 ps before each edge)
vdif dif 0 pwl(0 {vin} 40p {vin} 41p {-vin} 165p {-vin} 166p {vin} 415p {vin} 416p {-vin} 665p {-vin} 666p {vin}
+ 790p {vin} 791p {-vin} 915p {-vin} 916p {vin} 1165p {vin} 1166p {-vin} 1415p {-vin} 1416p {vin} 1540p {vin}
+ 1541p -50m 1665p -50m 1666p 50m 1790p 50m 1791p -10m 1915p -10m 1916p 10m 2040p 10m
+ 2041p -1m 2165p -1m 2166p 1m 2290p 1m 2291p -0.1m 2415p -0.1m 2416p 0.1m 2540p 0.1m 2541p 0)
* edges 20..112: aperture steps. u: phase of the clock cycle from the 50 % rising crossing, in [-62.5, 62.5) ps;
* k: aperture edge index 0..92; g = floor(k/31) picks (v1, v2); the step sits at d = -30 ps + 2 ps x (k mod 31).
* The behavioural source is smoothed by a 1 kOhm x 1 fF filter (1 ps) before it is added; the filter's 1 ps is
* added to the printed flip points (+0.7 ps: the step's 50 % time at the slicer's pins).
.param tap0=2607.5p
Bap apr 0 V = (time > {tap0-62.5p}) * (time < {tap0+93*125p-62.5p}) *
+ ( -(36m - 16m*u(floor((time-{tap0}+62.5p)/125p) - 30.5) - 16m*u(floor((time-{tap0}+62.5p)/125p) - 61.5))
+   + 40m * 0.5 * (1 + tanh(((time-{tap0}+62.5p) - 125p*floor((time-{tap0}+62.5p)/125p) - 62.5p
+     - (-30p + 2p*(floor((time-{tap0}+62.5p)/125p) - 31*floor((floor((time-{tap0}+62.5p)/125p)+0.5)/31)))) / 0.3p)) )
Rap apr apf 1k
Cap apf 0 1f
* edges 113..164: memory pairs (+50 mV, a), a = -1 .. +2 mV, then (-50 mV, a), a = -2 .. +1 mV, 0.25 mV steps
vmem mem 0 pwl(0 0 14165p 0 14166p 50m 14290p 50m 14291p -1m 14415p -1m 14416p 50m 14540p 50m 14541p -0.75m
+ 14665p -0.75m 14666p 50m 14790p 50m 14791p -0.5m 14915p -0.5m 14916p 50m 15040p 50m 15041p -0.25m 15165p -0.25m
+ 15166p 50m 15290p 50m 15291p 0m 15415p 0m 15416p 50m 15540p 50m 15541p 0.25m 15665p 0.25m 15666p 50m 15790p 50m
+ 15791p 0.5m 15915p 0.5m 15916p 50m 16040p 50m 16041p 0.75m 16165p 0.75m 16166p 50m 16290p 50m 16291p 1m
+ 16415p 1m 16416p 50m 16540p 50m 16541p 1.25m 16665p 1.25m 16666p 50m 16790p 50m 16791p 1.5m 16915p 1.5m
+ 16916p 50m 17040p 50m 17041p 1.75m 17165p 1.75m 17166p 50m 17290p 50m 17291p 2m 17415p 2m 17416p -50m
+ 17540p -50m 17541p -2m 17665p -2m 17666p -50m 17790p -50m 17791p -1.75m 17915p -1.75m 17916p -50m 18040p -50m
+ 18041p -1.5m 18165p -1.5m 18166p -50m 18290p -50m 18291p -1.25m 18415p -1.25m 18416p -50m 18540p -50m
+ 18541p -1m 18665p -1m 18666p -50m 18790p -50m 18791p -0.75m 18915p -0.75m 18916p -50m 19040p -50m 19041p -0.5m
+ 19165p -0.5m 19166p -50m 19290p -50m 19291p -0.25m 19415p -0.25m 19416p -50m 19540p -50m 19541p 0m 19665p 0m
+ 19666p -50m 19790p -50m 19791p 0.25m 19915p 0.25m 19916p -50m 20040p -50m 20041p 0.5m 20165p 0.5m 20166p -50m
+ 20290p -50m 20291p 0.75m 20415p 0.75m 20416p -50m 20540p -50m 20541p 1m 20665p 1m 20666p 0)
einp inp 0 vol='v(vmid)+(v(dif)+v(apf)+v(mem))/2'
einn inn 0 vol='v(vmid)-(v(dif)+v(apf)+v(mem))/2'
* slicer under test with its trim DAC at code 0
vt0 tz 0 0
Xtrim tz tz tz tz tz tz tz tz vmid trp trn vbn vdd 0 trim_dac
X1 inp inn vmid vmid clk q qb trp trn vdds 0 slicer
Cq q 0 1f
Cqb qb 0 1f
Cwp trp 0 {wire_cap*wire_scale*cap_scale}
Cwn trn 0 {wire_cap*wire_scale*cap_scale}
* twin for kickback: same input through 300 Ohm per side, own trim DAC at code 0
Rkp inp kinp 300
Rkn inn kinn 300
Xtrim2 tz tz tz tz tz tz tz tz vmid ktrp ktrn vbn vdd 0 trim_dac
X2 kinp kinn vmid vmid clk kq kqb ktrp ktrn vdd 0 slicer
Ckq kq 0 1f
Ckqb kqb 0 1f
.tran 0.5p 20.74n
.control
run
meas tran vsup find v(vdd) at=50p
let vh = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup
* --- decisions, edges 1..19 (expected sign: input 5 ps before the edge)
let nerr = 0
let nerr01 = 0
let nncm = 0
let k = 1
while k < 20
  let te = 107.5e-12 + k*125e-12
  let ts = te + 62.5e-12
  let tr = te + 115e-12
  let tin = te - 5e-12
  meas tran dv find v(dif) at=$&tin
  meas tran qv find v(q) at=$&ts
  meas tran qbv find v(qb) at=$&ts
  meas tran qr find v(q) at=$&tr
  let bad = abs((dv gt 0) - (qr gt vh))
  if k < 18
    let nerr = nerr + bad
  else
    let nerr01 = nerr01 + bad
  end
  let nncm = nncm + (qv gt vlo)*(qv lt vhi) + (qbv gt vlo)*(qbv lt vhi)
  let k = k + 1
end
echo "decision_errors = $&nerr"
echo "decision_errors_0p1mv = $&nerr01"
echo "non_cmos_at_half_period = $&nncm"
* --- clk-to-q: edge 5 (732.5 ps) sets q after a 0; edge 6 (857.5 ps) clears it after a 1
meas tran tqr when v(q)=$&vh rise=1 td=725p
meas tran tqf when v(q)=$&vh fall=1 td=850p
let tcq_r_ps = (tqr-732.5e-12)*1e12
let tcq_f_ps = (tqf-857.5e-12)*1e12
echo "tcq_rise_ps = $&tcq_r_ps"
echo "tcq_fall_ps = $&tcq_f_ps"
* edges 12..19 at 1607.5 + 125 (k-12) ps: q falls on 12, 14, 16, 18 (-A) and rises on 13, 15, 17, 19 (+A)
meas tran t50f when v(q)=$&vh fall=1 td=1600p
meas tran t50r when v(q)=$&vh rise=1 td=1725p
meas tran t10f when v(q)=$&vh fall=1 td=1850p
meas tran t10r when v(q)=$&vh rise=1 td=1975p
meas tran t1f when v(q)=$&vh fall=1 td=2100p
meas tran t1r when v(q)=$&vh rise=1 td=2225p
meas tran t01f when v(q)=$&vh fall=1 td=2350p
meas tran t01r when v(q)=$&vh rise=1 td=2475p
let c50f = (t50f-1607.5e-12)*1e12
let c50r = (t50r-1732.5e-12)*1e12
let c10f = (t10f-1857.5e-12)*1e12
let c10r = (t10r-1982.5e-12)*1e12
let c1f = (t1f-2107.5e-12)*1e12
let c1r = (t1r-2232.5e-12)*1e12
let c01f = (t01f-2357.5e-12)*1e12
let c01r = (t01r-2482.5e-12)*1e12
echo "tcq_rise_ps_50mv = $&c50r"
echo "tcq_fall_ps_50mv = $&c50f"
echo "tcq_rise_ps_10mv = $&c10r"
echo "tcq_fall_ps_10mv = $&c10f"
echo "tcq_rise_ps_1mv = $&c1r"
echo "tcq_fall_ps_1mv = $&c1f"
echo "tcq_rise_ps_0p1mv = $&c01r"
echo "tcq_fall_ps_0p1mv = $&c01f"
* regeneration: the latch outputs' difference grows as exp(t/tau) once the cross-coupled pair has taken over;
* tau from its 20 mV and 200 mV crossings on edge 16 (-1 mV) and edge 17 (+1 mV), averaged
let dout = abs(v(x1.outp)-v(x1.outn))
meas tran ra1 when dout=0.02 rise=1 td=2107.5p
meas tran ra2 when dout=0.2 rise=1 td=2107.5p
meas tran rb1 when dout=0.02 rise=1 td=2232.5p
meas tran rb2 when dout=0.2 rise=1 td=2232.5p
let tau = ((ra2-ra1) + (rb2-rb1))/2/ln(10)*1e12
echo "regen_tau_ps = $&tau"
* the smallest input whose clk-to-q still ends by the half period: the 1 mV decisions' slower edge, extended
* by tau per factor e of input
let cmax = max(c1r, c1f)
let vmin = 1000*exp(-(62.5 - cmax)/tau)
echo "vmin_half_period_uv = $&vmin"
* --- supply and clock charge
let is = -i(vdds)
meas tran qs integ is from=225p to=975p
let p_uw = qs*vsup/750e-12*1e6
echo "slicer_supply_uw = $&p_uw"
let ick = -i(vclk)
meas tran qck integ ick from=600p to=625p
let cclk_ff = qck/vsup*1e15/2
echo "clock_switched_cap_ff = $&cclk_ff"
* --- kickback at the twin's pins
let kd = v(kinp)-v(kinn)-v(inp)+v(inn)
let kc = (v(kinp)+v(kinn)-v(inp)-v(inn))/2
meas tran kdmax max kd from=725p to=850p
meas tran kdmin min kd from=725p to=850p
meas tran kcmax max kc from=725p to=850p
meas tran kcmin min kc from=725p to=850p
let kdpp = (kdmax-kdmin)*1e3
let kcpp = (kcmax-kcmin)*1e3
echo "kick_diff_mv = $&kdpp"
echo "kick_cm_mv = $&kcpp"
* --- aperture: per group, the last step time still decided 1 and the first decided 0, interpolated
let g = 0
while g < 3
  let last1 = -99
  let first0 = 99
  let j = 0
  while j < 31
    let ke = 20 + 31*g + j
    let te = 107.5e-12 + ke*125e-12
    let ts = te + 60e-12
    meas tran qa find v(q) at=$&ts
    let d = -30 + 2*j
    if qa gt vh
      let last1 = d
    else
      if first0 gt 98
        let first0 = d
      end
    end
    let j = j + 1
  end
  let flip = (last1 + first0)/2 + 0.7
  if g = 0
    let w10 = flip
    let chk0 = last1 + 2 - first0
  end
  if g = 1
    let w50 = flip
    let chk1 = last1 + 2 - first0
  end
  if g = 2
    let w90 = flip
    let chk2 = last1 + 2 - first0
  end
  let g = g + 1
end
* a group with more than one flip (last 1 after the first 0) makes chk non-zero: the figures are void then
let chk = abs(chk0) + abs(chk1) + abs(chk2)
echo "aperture_nonmonotonic_groups = $&chk"
echo "sample_ps_w10 = $&w10"
echo "sample_ps_w50 = $&w50"
echo "sample_ps_w90 = $&w90"
let apw = w90 - w10
echo "aperture_ps = $&apw"
* --- decision memory: per group, the count of second decisions that went 0 places the threshold on the grid
let npre = 0
let nmono = 0
let nrange = 0
let g = 0
while g < 2
  let n0 = 0
  let seen1 = 0
  let j = 0
  while j < 13
    let ke = 113 + 26*g + 2*j
    let t1 = 107.5e-12 + ke*125e-12 + 115e-12
    let t2 = t1 + 125e-12
    meas tran qm1 find v(q) at=$&t1
    meas tran qm2 find v(q) at=$&t2
    let npre = npre + abs((qm1 gt vh) - (g eq 0))
    if qm2 gt vh
      let seen1 = 1
    else
      let n0 = n0 + 1
      let nmono = nmono + seen1
    end
    let j = j + 1
  end
  let nrange = nrange + (n0 eq 0) + (n0 eq 13)
  if g = 0
    let th1 = -1.0 - 0.125 + 0.25*n0
  else
    let th0 = -2.0 - 0.125 + 0.25*n0
  end
  let g = g + 1
end
let memv = th1 - th0
let moff = (th1 + th0)/2
meas tran trpav avg v(trp) from=225p to=20.7n
meas tran trnav avg v(trn) from=225p to=20.7n
let troff = (trpav - trnav)*1e3
echo "mem_threshold_after1_mv = $&th1"
echo "mem_threshold_after0_mv = $&th0"
echo "decision_memory_mv = $&memv"
echo "mem_offset_mv = $&moff"
echo "trim_offset_code0_mv = $&troff"
echo "memory_nonmonotonic = $&nmono"
echo "memory_out_of_range = $&nrange"
echo "memory_prefix_errors = $&npre"
echo dabrel_end_of_run
.endc
.end
