* thresh_dac_char -- threshold DAC: levels at one code, supply, and its outputs under four slicers at 8 GHz
*
* The DAC at code 12 feeds two error slicers (thp = vthp, thn = vthn, threshold pair of 8 fins as in rx_lane) and
* two data slicers (thp = thn = vmid), each with its trim DAC at code 0 (trim pair on the DAC's outputs about vmid),
* clocked by ck and ckb (8 GHz, 15 ps edges), inputs +-20 mV about vmid toggling each cycle; at 2 ns the code steps
* 12 -> 63; run to 12 ns. The DAC has its own supply source (vdt), so its current is read alone.
* Prints: dlev_dac_code12_mv (vthp - vthn), vmid_v, dac_power_uw (operating point at code 12: replica and ladders);
* ripple_vthp_mv, ripple_vthn_mv, ripple_vmid_mv, ripple_dlev_dac_mv (peak-to-peak of each and of vthp - vthn over
* 1.5 to 2 ns, under the slicers' kickback; the error slicers refer vthp - vthn 2:1, so the last one doubles at
* their inputs); dlev_dac_code63_mv (mean over 11 to 12 ns); settle_ns (from the code step until vthp - vthn stays
* within 2 mV of that mean).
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
Xth d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdt 0 thresh_dac
Cw1 vthp 0 {wire_cap*wire_scale*cap_scale}
Cw2 vthn 0 {wire_cap*wire_scale*cap_scale}
Cw3 vmid 0 {wire_cap*wire_scale*cap_scale}
vck ck 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
vckb ckb 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
vdif dif 0 pulse(-20m 20m 40p 1p 1p 61.5p 125p)
einp inp 0 vol='v(vmid)+v(dif)/2'
einn inn 0 vol='v(vmid)-v(dif)/2'
vt0 tz 0 0
Xt1 tz tz tz tz tz tz tz tz vmid trp1 trn1 vbn vdd 0 trim_dac
Xt2 tz tz tz tz tz tz tz tz vmid trp2 trn2 vbn vdd 0 trim_dac
Xt3 tz tz tz tz tz tz tz tz vmid trp3 trn3 vbn vdd 0 trim_dac
Xt4 tz tz tz tz tz tz tz tz vmid trp4 trn4 vbn vdd 0 trim_dac
Xe0 inp inn vthp vthn ck qe0 qbe0 trp1 trn1 vdd 0 slicer nth=8
Xe1 inp inn vthp vthn ckb qe1 qbe1 trp2 trn2 vdd 0 slicer nth=8
Xd0 inp inn vmid vmid ck qd0 qbd0 trp3 trn3 vdd 0 slicer
Xd1 inp inn vmid vmid ckb qd1 qbd1 trp4 trn4 vdd 0 slicer
.tran 0.5p 12n
.control
* dc at code 12
op
let dl = (v(vthp)-v(vthn))*1e3
echo "dlev_dac_code12_mv = $&dl"
let vm = v(vmid)
echo "vmid_v = $&vm"
let vs = v(vdt)
let ps = -i(vdt)*vs*1e6
echo "dac_power_uw = $&ps"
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
let dlt = v(vthp)-v(vthn)
meas tran rdmax max dlt from=1.5n to=2n
meas tran rdmin min dlt from=1.5n to=2n
let rd = (rdmax-rdmin)*1e3
echo "ripple_dlev_dac_mv = $&rd"
meas tran dlfin avg dlt from=11n to=12n
let dlf = dlfin*1e3
echo "dlev_dac_code63_mv = $&dlf"
let err = abs(dlt-dlfin)
meas tran tset when err=2m fall=last
let ts = (tset-2e-9)*1e9
echo "settle_ns = $&ts"
echo dabrel_end_of_run
.endc
.end
