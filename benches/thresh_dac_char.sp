* thresh_dac_char -- threshold DAC: dlev per code (dc), supply, and its outputs under four slicers at 8 GHz
*
* The DAC at code 12 (48 mV) feeds two error slicers (thp = vthp, thn = vthn) and two data slicers
* (thp = thn = vmid), each with its trim DAC at code 0, clocked by ck and ckb (8 GHz, 15 ps edges), inputs
* +-20 mV around 0.5 V toggling each cycle; at 2 ns the code steps 12 -> 63; run to 20 ns.
* Prints: dlev_code12_mv, vmid_v, string_power_uw (operating point at code 12); ripple_vthp_mv,
* ripple_vthn_mv, ripple_vmid_mv, ripple_dlev_mv (peak-to-peak of each and of vthp - vthn over 1.5 to 2 ns);
* dlev_code63_mv (mean over 19 to 20 ns); settle_ns (from the code step until dlev stays within 3 mV of that,
* wider than its ripple).
* Plain ngspice deck; corner header lines below (tt). Run from benches/: ngspice -b thresh_dac_char.sp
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
* code 12 = 001100 until 2 ns, then 63 = 111111
vd5 d5 0 pwl(0 0 2n 0 2.02n {vdd})
vd4 d4 0 pwl(0 0 2n 0 2.02n {vdd})
vd3 d3 0 {vdd}
vd2 d2 0 {vdd}
vd1 d1 0 pwl(0 0 2n 0 2.02n {vdd})
vd0 d0 0 pwl(0 0 2n 0 2.02n {vdd})
Xth d5 d4 d3 d2 d1 d0 vthp vthn vmid vdt 0 thresh_dac
vck ck 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
vckb ckb 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
vdif dif 0 pulse(-20m 20m 40p 1p 1p 61.5p 125p)
einp inp 0 vol='0.5+v(dif)/2'
einn inn 0 vol='0.5-v(dif)/2'
vt0 tz 0 0
Xt1 tz tz tz tz tz tz tz tz trp1 trn1 vbn vdd 0 trim_dac
Xt2 tz tz tz tz tz tz tz tz trp2 trn2 vbn vdd 0 trim_dac
Xt3 tz tz tz tz tz tz tz tz trp3 trn3 vbn vdd 0 trim_dac
Xt4 tz tz tz tz tz tz tz tz trp4 trn4 vbn vdd 0 trim_dac
Xe0 inp inn vthp vthn ck qe0 qbe0 trp1 trn1 vdd 0 slicer
Xe1 inp inn vthp vthn ckb qe1 qbe1 trp2 trn2 vdd 0 slicer
Xd0 inp inn vmid vmid ck qd0 qbd0 trp3 trn3 vdd 0 slicer
Xd1 inp inn vmid vmid ckb qd1 qbd1 trp4 trn4 vdd 0 slicer
.tran 0.5p 20n
.control
* dc codes
op
let dl = (v(vthp)-v(vthn))*1e3
echo "dlev_code12_mv = $&dl"
echo "vmid_v = $&v(vmid)"
let ps = -i(vdt)*0.7*1e6
echo "string_power_uw = $&ps"
run
meas tran rpmax max v(vthp) from=1.5n to=2n
meas tran rpmin min v(vthp) from=1.5n to=2n
meas tran rnmax max v(vthn) from=1.5n to=2n
meas tran rnmin min v(vthn) from=1.5n to=2n
meas tran rmmax max v(vmid) from=1.5n to=2n
meas tran rmmin min v(vmid) from=1.5n to=2n
let rp = (rpmax-rpmin)*1e3
let rn = (rnmax-rnmin)*1e3
let rm = (rmmax-rmmin)*1e3
echo "ripple_vthp_mv = $&rp"
echo "ripple_vthn_mv = $&rn"
echo "ripple_vmid_mv = $&rm"
let dlr = v(vthp)-v(vthn)
meas tran rdmax max dlr from=1.5n to=2n
meas tran rdmin min dlr from=1.5n to=2n
let rd = (rdmax-rdmin)*1e3
echo "ripple_dlev_mv = $&rd"
let dlt = v(vthp)-v(vthn)
meas tran dlfin avg dlt from=19n to=20n
let dlf = dlfin*1e3
echo "dlev_code63_mv = $&dlf"
let err = abs(dlt-dlfin)
meas tran tset when err=3m fall=last
let ts = (tset-2e-9)*1e9
echo "settle_ns = $&ts"
.endc
.end
