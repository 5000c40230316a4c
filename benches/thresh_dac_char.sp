* thresh_dac_char -- threshold DAC: levels at one code, supply, its outputs under four slicers at 8 GHz, settling
*
* The DAC at code 48 feeds two error slicers (thp = vthp, thn = vthn, threshold pair of 8 fins as in rx_lane) and
* two data slicers (thp = thn = vmid), each with its trim DAC at code 0 (trim pair on the DAC's outputs about vmid),
* clocked by ck and ckb (8 GHz, 15 ps edges), inputs +-20 mV about vmid toggling each cycle. The DAC has its own
* supply source (vdt), so its current is read alone. Two transients:
*   1. from the operating point at code 48, 0 to 2 ns, clocks running: the ripple over 1.5 to 2 ns;
*   2. the clocks and the input stopped (ven = 0), from the operating point at code 48; at 2 ns the code steps
*      48 -> 255; run to 200 ns: the code step's settling (a lane transient that starts from rest would need
*      about as long: the lane bench starts vthp and vthn at the DAC's operating point instead, benches/lane.py).
* Prints: dlev_dac_code48_mv (vthp - vthn), vmid_v, dac_power_uw (operating point at code 48: replica and ladders);
* ripple_vthp_mv, ripple_vthn_mv, ripple_vmid_mv, ripple_dlev_dac_mv (peak-to-peak of each and of vthp - vthn over 1.5
* to 2 ns, under the slicers' kickback; the error slicers refer vthp - vthn 2:1, so the last one doubles at their
* inputs: ripple_slicer_mv); ripple_mean_mv (mean of vthp - vthn under the kickback, against dlev_dac_code48_mv at the
* .op); dlev_dac_code255_mv (mean over 190 to 200 ns of run 2); lsb_dac_mv (that / 255); settle_ns, settle_half_ns
* (from the code step until vthp - vthn stays within one / half an LSB of that mean).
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
* code 48 = 00110000 until 2 ns, then 255
vd7 d7 0 pwl(0 0 2n 0 2.02n {vdd})
vd6 d6 0 pwl(0 0 2n 0 2.02n {vdd})
vd5 d5 0 {vdd}
vd4 d4 0 {vdd}
vd3 d3 0 pwl(0 0 2n 0 2.02n {vdd})
vd2 d2 0 pwl(0 0 2n 0 2.02n {vdd})
vd1 d1 0 pwl(0 0 2n 0 2.02n {vdd})
vd0 d0 0 pwl(0 0 2n 0 2.02n {vdd})
Xth d7 d6 d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdt 0 thresh_dac
Cw1 vthp 0 {wire_cap*wire_scale*cap_scale}
Cw2 vthn 0 {wire_cap*wire_scale*cap_scale}
Cw3 vmid 0 {wire_cap*wire_scale*cap_scale}
* clocks and input toggling: a pulse times the enable ven (1 in run 1, 0 in run 2: a run with the clocks stopped
* but the input still toggling stopped at ss with "timestep too small", 2026-12-20)
ven en 0 1
vckr ckr 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
vckbr ckbr 0 pulse({vdd} 0 100p 15p 15p 47.5p 125p)
bck ck 0 v=v(ckr)*v(en)
bckb ckb 0 v=v(ckbr)*v(en)
vdifr difr 0 pulse(-20m 20m 40p 1p 1p 61.5p 125p)
bdif dif 0 v=v(difr)*v(en)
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
.control
* dc at code 48
op
let dl = (v(vthp)-v(vthn))*1e3
echo "dlev_dac_code48_mv = $&dl"
let vm = v(vmid)
echo "vmid_v = $&vm"
let vs = v(vdt)
let ps = -i(vdt)*vs*1e6
echo "dac_power_uw = $&ps"
* run 1: ripple under the kickback
tran 0.5p 2n 0 0.5p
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
meas tran rdavg avg dlt from=1.5n to=2n
let rd = (rdmax-rdmin)*1e3
echo "ripple_dlev_dac_mv = $&rd"
let rs = 2*rd
echo "ripple_slicer_mv = $&rs"
let sh = rdavg*1e3
echo "ripple_mean_mv = $&sh"
* run 2: clocks stopped, the code step 48 -> 255 at 2 ns from the operating point
alter ven dc=0
tran 10p 200n 0 10p
let dlt2 = v(vthp)-v(vthn)
meas tran dlfin avg dlt2 from=190n to=200n
let dlf = dlfin*1e3
echo "dlev_dac_code255_mv = $&dlf"
let lsb = dlfin/255
let lsbm = lsb*1e3
echo "lsb_dac_mv = $&lsbm"
let err = abs(dlt2-dlfin)/lsb
meas tran tset when err=1 fall=last
meas tran tseth when err=0.5 fall=last
let ts = (tset-2e-9)*1e9
let tsh = (tseth-2e-9)*1e9
echo "settle_ns = $&ts"
echo "settle_half_ns = $&tsh"
echo dabrel_end_of_run
.endc
.end
