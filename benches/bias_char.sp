* bias_char -- bias block: vbn, and the current of a 2-fin nmos_lvt mirror at three drain voltages
* Prints vbn_v, mirror2_ua_vds* (ideal 20 uA into iref; a 2-fin copy should carry 20 uA), bias_power_uw.
* Plain ngspice deck; corner header lines below (tt). Run from benches/: ngspice -b bias_char.sp
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1 wire_cap=0.15f pad_cap=150f term_res=50
.temp 25
.include ../blocks/bias.sp
vdd vdd 0 {vdd}
iref vdd ir 20u
Xb ir vbn vdd 0 bias
vd1 d1 0 0.2
vd2 d2 0 0.35
vd3 d3 0 0.5
N1 d1 vbn 0 0 nmos_lvt nfin=2
N2 d2 vbn 0 0 nmos_lvt nfin=2
N3 d3 vbn 0 0 nmos_lvt nfin=2
.control
op
echo "vbn_v = $&v(vbn)"
let i1=-i(vd1)*1e6
let i2=-i(vd2)*1e6
let i3=-i(vd3)*1e6
echo "mirror2_ua_vds0p20 = $&i1"
echo "mirror2_ua_vds0p35 = $&i2"
echo "mirror2_ua_vds0p50 = $&i3"
let p=-i(vdd)*0.7*1e6
echo "bias_power_uw = $&p"
.endc
.end
