* bias_char -- bias block: vbn, a 2-fin mirror at three drain voltages, and the start-up from rest under the lane's load
*
* 1. Operating point. The bias leaf takes an ideal 20 uA into iref from the lane's vdd; three 2-fin nmos_lvt copies
*    of its diode sit at drain voltages of 0.2, 0.35 and 0.5 V (the range of the lane's tails and DAC sources). An
*    ideal mirror would carry 20 uA in each. Prints vbn_v, mirror2_ua_vds0p20, mirror2_ua_vds0p35,
*    mirror2_ua_vds0p50 and bias_power_uw (iref's 20 uA times vdd: the reference the lane counts).
* 2. Start-up from rest. A second bias leaf carries the lane's load on vbn (every mirror gate of rx_lane's leaves
*    as in blocks/, their drains held at 0.25 V, and the interpolator's 100 fF decoupling); every node starts at 0
*    (uic) and iref steps from 0 to 20 uA in 10 ps at t = 0. Prints vbn_start_1pct_ns (the last time vbn is more
*    than 1 % from its operating point), vbn_start_1mv_ns (more than 1 mV, about 1 % of the mirrors' current),
*    and vbn_start_end_mv (vbn at 60 ns against its operating point, which must be within 1 mV).
* A plain deck: the corner's header (models, .temp, .param vdd and the corner's parameters) and the leaves come from
* signoff, or from `python3 benches/crossed.py CORNER deck benches/bias_char.sp` by hand.
* Cells: bias.
vdd vdd 0 {vdd}
iref vdd ir dc 20u
Xb ir vbn vdd 0 bias
vd1 d1 0 0.2
vd2 d2 0 0.35
vd3 d3 0 0.5
N1 d1 vbn 0 0 nmos_lvt nfin=2
N2 d2 vbn 0 0 nmos_lvt nfin=2
N3 d3 vbn 0 0 nmos_lvt nfin=2
* start-up from rest
irs vdd irs dc 20u pwl(0 0 10p 20u)
Xs irs vbs vdd 0 bias
vdl dl 0 0.25
* lane load on vbn
* two ctle_stage tails, 88 + 88 fins each
Nlc dl vbs 0 0 nmos_lvt nfin=352
* gain_buf tails, 74 + 74 fins
Nlg dl vbs 0 0 nmos_lvt nfin=148
* pi: 16 cell tails of 4 fins, and its decoupling
Nlp dl vbs 0 0 nmos_lvt nfin=64
Clp vbs 0 {100f*cap_scale}
* thresh_dac replica tail, 4 fins
Nlt dl vbs 0 0 nmos_lvt nfin=4
* four trim_dac references, 1 fin each
Nlr dl vbs 0 0 nmos_lvt nfin=4
* rx_lane's wire on vbn
Clw vbs 0 {wire_cap*wire_scale*cap_scale}
.control
set num_threads=1
op
echo "vbn_v = $&v(vbn)"
let i1 = -i(vd1)*1e6
let i2 = -i(vd2)*1e6
let i3 = -i(vd3)*1e6
echo "mirror2_ua_vds0p20 = $&i1"
echo "mirror2_ua_vds0p35 = $&i2"
echo "mirror2_ua_vds0p50 = $&i3"
let p = 20e-6*v(vdd)*1e6
echo "bias_power_uw = $&p"
* the operating point rides into the transient plot as control-language variables
set vfinal = "$&v(vbs)"
let lim1 = 0.01*v(vbs)
set vlim1 = "$&lim1"
tran 5p 60n 0 5p uic
let dv = abs(v(vbs) - $vfinal)
* a failed measure keeps no value: each figure starts at a sentinel that the prints below refuse
let t1 = -1
let t2 = -1
meas tran t1 when dv=$vlim1 fall=last
meas tran t2 when dv=1e-3 fall=last
meas tran dvend find dv at=60n
let s1 = t1*1e9
let s2 = t2*1e9
let e = dvend*1e3
if t1 < 0
  echo "vbn_start_1pct_ns = measure failed"
else
  echo "vbn_start_1pct_ns = $&s1"
end
if t2 < 0
  echo "vbn_start_1mv_ns = measure failed"
else
  echo "vbn_start_1mv_ns = $&s2"
end
echo "vbn_start_end_mv = $&e"
echo dabrel_end_of_run
.endc
.end
