* bias_char -- bias block: vbn, and the current of a 2-fin nmos_lvt mirror at three drain voltages
*
* The bias leaf takes an ideal 20 uA into iref from the lane's vdd; three 2-fin nmos_lvt copies of its diode sit
* at drain voltages of 0.2, 0.35 and 0.5 V (the range of the lane's tails and DAC sources). An ideal mirror would
* carry 20 uA in each. The filter's settling is also printed: iref steps from 0 to 20 uA at 1 ns.
* Prints: vbn_v, mirror2_ua_vds0p20, mirror2_ua_vds0p35, mirror2_ua_vds0p50 (operating point), bias_power_uw
* (iref's 20 uA times vdd: the reference the lane counts), vbn_settle_ns (from the step to within 1 mV of the
* final vbn, transient: start-up from no reference, the diode and the 200 fF slewing at 20 uA).
* A plain deck: the corner's header (models, .temp, .param vdd and the corner's parameters) and the leaves come from
* signoff, or from `python3 benches/crossed.py CORNER deck benches/bias_char.sp` by hand.
* Cells: bias.
vdd vdd 0 {vdd}
iref vdd ir dc 20u pwl(0 0 1n 0 1.01n 20u)
Xb ir vbn vdd 0 bias
vd1 d1 0 0.2
vd2 d2 0 0.35
vd3 d3 0 0.5
N1 d1 vbn 0 0 nmos_lvt nfin=2
N2 d2 vbn 0 0 nmos_lvt nfin=2
N3 d3 vbn 0 0 nmos_lvt nfin=2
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
set vfinal = "$&v(vbn)"
let p = 20e-6*v(vdd)*1e6
echo "bias_power_uw = $&p"
tran 5p 20n 0 5p
let dv = abs(v(vbn) - $vfinal)
meas tran tlast when dv=1e-3 fall=last
let settle = (tlast - 1e-9)*1e9
echo "vbn_settle_ns = $&settle"
.endc
.end
