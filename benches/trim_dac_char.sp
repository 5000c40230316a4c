* trim_dac_char -- trim DAC: transfer over all 256 words, supply, and settling after a code change
*
* The trim DAC with the bias block (ideal 20 uA) and vmid from the threshold DAC (code 0, the replica of the
* buffer's common mode), its outputs loaded by one slicer's trim pair (a data slicer, clock held low: precharge).
* 1. .op at every word (sgn = t7, magnitude t6..t0): Vtrim = trp - trn.
*    Prints trim_code1_mv (sgn 0, code 1 minus code 0), trim_max_mv / trim_min_mv (sgn 0 code 127, sgn 1 code 127),
*    trim_zero_sgn0_mv / trim_zero_sgn1_mv (code 0 with either sign), trim_step_max_mv / trim_step_min_mv (the
*    largest and smallest step between adjacent magnitudes, both signs, including the step from either sign's code 0
*    to its code 1), trim_monotonic (1 when every step has the sign's direction), trim_supply_uw_0 / _127 (the DAC's
*    own supply at code 0 and 127, the power that its bit lines deliver into its bit resistors included),
*    trim_cm_mv_0 / _127 ((trp + trn)/2 - vmid at sgn 0 code 0 and 127) and trim_cm_max_mv (the largest
*    |(trp + trn)/2 - vmid| over all 256 words): the trim voltage's centre against vmid (F3).
* 2. Transient, clock running (8 GHz) so the slicer kicks its trim pair: the word steps 0 -> 64 (at 1 ns) -> 63
*    (3 ns) -> 1 (5 ns) -> 0 (7 ns), sgn 0; prints settle_64_ps, settle_63_ps, settle_1_ps, settle_0_ps (from the
*    word's change to the last clock edge at which trp - trn is more than 0.5 mV from its value at the last edge
*    before the next change; 0 when the first edge is already within) and ripple_trim_mv (peak to peak
*    of trp - trn over 2.5 to 2.9 ns, code 64, under the slicer's kickback); decision_errors_384mv_code127 (two
*    more slicers with their DACs at sgn 0 / sgn 1 magnitude 127, input +-384 mV alternating, 70 edges each).
* Plain ngspice deck; corner header lines below (tt). For ss and ff replace the model file, .param line and .temp.
* Run from benches/: ngspice -b trim_dac_char.sp
*
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1 wire_cap=0.15f pad_cap=150f term_res=50
.temp 25
.include ../blocks/slicer.sp
.include ../blocks/trim_dac.sp
.include ../blocks/thresh_dac.sp
.include ../blocks/bias.sp
vdd vdd 0 {vdd}
vdt vdt 0 {vdd}
iref vdd ir 20u
Xbias ir vbn vdd 0 bias
vz z 0 0
Xth z z z z z z z z vthp vthn vmid vbn vdd 0 thresh_dac
* word bits: the .op sweep alters their dc values; the transient follows their pwl (0 -> 64 -> 63 -> 1 -> 0)
vt0 t0 0 dc 0 pwl(0 0 3n 0 3.005n {vdd} 7n {vdd} 7.005n 0)
vt1 t1 0 dc 0 pwl(0 0 3n 0 3.005n {vdd} 5n {vdd} 5.005n 0)
vt2 t2 0 dc 0 pwl(0 0 3n 0 3.005n {vdd} 5n {vdd} 5.005n 0)
vt3 t3 0 dc 0 pwl(0 0 3n 0 3.005n {vdd} 5n {vdd} 5.005n 0)
vt4 t4 0 dc 0 pwl(0 0 3n 0 3.005n {vdd} 5n {vdd} 5.005n 0)
vt5 t5 0 dc 0 pwl(0 0 3n 0 3.005n {vdd} 5n {vdd} 5.005n 0)
vt6 t6 0 dc 0 pwl(0 0 1n 0 1.005n {vdd} 3n {vdd} 3.005n 0)
vt7 t7 0 dc 0
Xt t6 t5 t4 t3 t2 t1 t0 t7 vmid trp trn vbn vdt 0 trim_dac
Cwp trp 0 {wire_cap*wire_scale*cap_scale}
Cwn trn 0 {wire_cap*wire_scale*cap_scale}
vclk clk 0 dc 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
X1 vmid vmid vmid vmid clk q qb trp trn vdd 0 slicer
Cq q 0 1f
Cqb qb 0 1f
* two more data slicers at the extreme words (sgn 0 and sgn 1, magnitude 127) on +-384 mV alternating each cycle
* (changed mid-precharge): each must decide every one of its edges right
vhi hi 0 {vdd}
vlo lo 0 0
vbig big 0 pulse(-384m 384m 40p 1p 1p 124p 250p)
eap ap 0 vol='v(vmid)+v(big)/2'
ean an 0 vol='v(vmid)-v(big)/2'
Xtp hi hi hi hi hi hi hi lo vmid tpp tpn vbn vdd 0 trim_dac
Xtm hi hi hi hi hi hi hi hi vmid tmp tmn vbn vdd 0 trim_dac
Xsp ap an vmid vmid clk qp qbp tpp tpn vdd 0 slicer
Xsm ap an vmid vmid clk qm qbm tmp tmn vdd 0 slicer
Cqp qp 0 1f
Cqm qm 0 1f
* the supply as a vector of the constant plot, for the control loops
.csparam vsupc={vdd}
.control
* every vector the loops use is made before the first analysis, in the constant plot that every plot sees
let res = vector(256)
let p0 = vector(2)
let p127 = vector(2)
let cmv = vector(256)
let pb = 0
let w = 0
let b = 0
let k = 0
let bit = 0
let m = 0
let su = 0
let sd = 0
let smax = 0
let smin = 0
let nbad = 0
op
while w < 256
  let b = w
  let k = 0
  while k < 8
    let bit = b - 2*floor(b/2)
    let b = floor(b/2)
    if bit > 0
      alter vt$&k dc = $&vsupc
    else
      alter vt$&k dc = 0
    end
    let k = k + 1
  end
  op
  let res[w] = (v(trp) - v(trn))*1e3
  let cmv[w] = ((v(trp) + v(trn))/2 - v(vmid))*1e3
  let pb = -(i(vt0)*v(t0) + i(vt1)*v(t1) + i(vt2)*v(t2) + i(vt3)*v(t3) + i(vt4)*v(t4) + i(vt5)*v(t5) + i(vt6)*v(t6) + i(vt7)*v(t7))*1e6
  if w = 0
    let p0[0] = -i(vdt)*vsupc*1e6 + pb
  end
  if w = 127
    let p127[0] = -i(vdt)*vsupc*1e6 + pb
  end
  let w = w + 1
end
let c1 = res[1] - res[0]
let tmax = res[127]
let tmin = res[255]
let z0 = res[0]
let z1 = res[128]
echo "trim_code1_mv = $&c1"
echo "trim_max_mv = $&tmax"
echo "trim_min_mv = $&tmin"
echo "trim_zero_sgn0_mv = $&z0"
echo "trim_zero_sgn1_mv = $&z1"
* steps: sgn 0 upwards (res[m+1] - res[m]), sgn 1 downwards (res[128+m] - res[129+m]), and across zero
let smax = res[0] - res[128]
let smin = smax
let nbad = 0
let m = 0
while m < 127
  let su = res[m+1] - res[m]
  let sd = res[128+m] - res[129+m]
  let smax = max(smax, max(su, sd))
  let smin = min(smin, min(su, sd))
  let nbad = nbad + (su le 0) + (sd le 0)
  let m = m + 1
end
let mono = 1 - (nbad gt 0)
echo "trim_step_max_mv = $&smax"
echo "trim_step_min_mv = $&smin"
echo "trim_monotonic = $&mono"
let p0s = p0[0]
echo "trim_supply_uw_0 = $&p0s"
let p127s = p127[0]
echo "trim_supply_uw_127 = $&p127s"
let cm0 = cmv[0]
let cm127 = cmv[127]
let cmx = vecmax(abs(cmv))
echo "trim_cm_mv_0 = $&cm0"
echo "trim_cm_mv_127 = $&cm127"
echo "trim_cm_max_mv = $&cmx"
* --- transient: word 0 -> 64 -> 63 -> 1 -> 0 (sgn 0), bits through 5 ps edges, clock running
let k = 0
while k < 8
  alter vt$&k dc = 0
  let k = k + 1
end
tran 0.5p 9n
let vt = (v(trp) - v(trn))*1e3
* settling as the slicer sees it: trp - trn at each clock edge (50 % at 107.5 ps + k x 125 ps), against its value at
* the last edge before the next change; settle = from the change to the first edge after which every edge is within
* 0.5 mV (the kickback between edges is printed as ripple_trim_mv)
let stp = vector(4)
let stp[0] = 1e-9
let stp[1] = 3e-9
let stp[2] = 5e-9
let stp[3] = 7e-9
let sres = vector(4)
let n = 0
while n < 4
  let t0 = stp[n]
  let kf = floor((t0 + 1.9e-9 - 107.5e-12)/125e-12)
  let tf = 107.5e-12 + kf*125e-12
  meas tran vfin find vt at=$&tf
  let k = floor((t0 - 107.5e-12)/125e-12) + 1
  let lastbad = t0
  while k le kf
    let te = 107.5e-12 + k*125e-12
    meas tran ve find vt at=$&te
    if abs(ve - vfin) gt 0.5
      let lastbad = te
    end
    let k = k + 1
  end
  let sres[n] = (lastbad - t0)*1e12
  let n = n + 1
end
let st64 = sres[0]
let st63 = sres[1]
let st1 = sres[2]
let st0 = sres[3]
echo "settle_64_ps = $&st64"
echo "settle_63_ps = $&st63"
echo "settle_1_ps = $&st1"
echo "settle_0_ps = $&st0"
* extreme words on +-384 mV: edges 1..70 (50 % at 107.5 ps + k x 125 ps), decision read 10 ps before the next edge
let nbig = 0
let k = 1
while k < 71
  let te = 107.5e-12 + k*125e-12
  let tin = te - 5e-12
  let tr = te + 115e-12
  meas tran bv find v(big) at=$&tin
  meas tran qpv find v(qp) at=$&tr
  meas tran qmv find v(qm) at=$&tr
  let nbig = nbig + abs((bv gt 0) - (qpv gt vsupc/2)) + abs((bv gt 0) - (qmv gt vsupc/2))
  let k = k + 1
end
echo "decision_errors_384mv_code127 = $&nbig"
meas tran rmax max vt from=2.5n to=2.9n
meas tran rmin min vt from=2.5n to=2.9n
let rpp = rmax - rmin
echo "ripple_trim_mv = $&rpp"
echo dabrel_end_of_run
.endc
.end
