* slicer_char -- slicer characterisation at 8 GHz: decisions, clk-to-q, supply, clock charge, kickback
*
* One slicer as it sits in the lane: threshold pair on the threshold DAC's vmid (data slicer), its trim DAC
* at code 0, the bias block from an ideal 20 uA. Ideal differential input (+-vin around vcm, pattern
* + - + + - - repeated, changed mid-precharge), ideal 8 GHz rail-to-rail clock with 15 ps edges; q and qb
* loaded with 1 fF each. A second copy of the input drives a twin slicer through 300 Ohm per side (about the
* gain buffer's output resistance) to read the kickback at its pins.
* Prints: decision_errors (of 11), non_cmos_at_half_period (q or qb between 10 % and 90 % of vdd at the
* clock's falling edge), tcq_rise_ps, tcq_fall_ps (50 % clk to 50 % q), slicer_supply_uw (vdd current of
* the slicer alone over six cycles), clock_switched_cap_ff (charge from the clock source on one rising edge
* over vdd), kick_diff_mv, kick_cm_mv (peak-to-peak at the twin's pins over one cycle).
* Plain ngspice deck; corner header lines below (tt). Run from benches/: ngspice -b slicer_char.sp
*
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.param vdd=0.7 res_scale=1 cap_scale=1 wire_scale=1 wire_cap=0.15f pad_cap=150f term_res=50
.temp 25
.include ../blocks/slicer.sp
.include ../blocks/trim_dac.sp
.include ../blocks/thresh_dac.sp
.include ../blocks/bias.sp
.param vin=2m vcm=0.5
vdd vdd 0 {vdd}
* the slicer under test has its own supply source, so its current is read alone
vdds vdds 0 {vdd}
iref vdd ir 20u
Xbias ir vbn vdd 0 bias
* threshold DAC at code 0 (data slicer: thp = thn = vmid)
vdl d0 0 0
Xth d0 d0 d0 d0 d0 d0 vthp vthn vmid vdd 0 thresh_dac
* clock: rising edge starts at 100p + k*125p; 50 % crossing at 107.5p + k*125p
vclk clk 0 pulse(0 {vdd} 100p 15p 15p 47.5p 125p)
* input: changes 60 ps before each rising edge; decisions at edges 1..11 are - + + - - + - + + - - (+ = inp high)
vdif dif 0 pwl(0 {vin} 40p {vin} 41p {-vin} 165p {-vin} 166p {vin} 415p {vin} 416p {-vin} 665p {-vin} 666p {vin}
+ 790p {vin} 791p {-vin} 915p {-vin} 916p {vin} 1165p {vin} 1166p {-vin} 1415p {-vin} 1416p {vin})
einp inp 0 vol='{vcm}+v(dif)/2'
einn inn 0 vol='{vcm}-v(dif)/2'
* slicer under test with its trim DAC at code 0
vt0 tz 0 0
Xtrim tz tz tz tz tz tz tz tz trp trn vbn vdd 0 trim_dac
X1 inp inn vmid vmid clk q qb trp trn vdds 0 slicer
Cq q 0 1f
Cqb qb 0 1f
Cwp trp 0 {wire_cap*wire_scale*cap_scale}
Cwn trn 0 {wire_cap*wire_scale*cap_scale}
* twin for kickback: same input through 300 Ohm per side, own trim DAC at code 0
Rkp inp kinp 300
Rkn inn kinn 300
Xtrim2 tz tz tz tz tz tz tz tz ktrp ktrn vbn vdd 0 trim_dac
X2 kinp kinn vmid vmid clk kq kqb ktrp ktrn vdd 0 slicer
Ckq kq 0 1f
Ckqb kqb 0 1f
.tran 0.25p 1.6n
.control
run
let nerr = 0
let nncm = 0
let k = 1
while k < 12
  let te = 107.5e-12 + k*125e-12
  let ts = te + 62.5e-12
  let tin = te - 5e-12
  meas tran dv find v(dif) at=$&tin
  meas tran qv find v(q) at=$&ts
  meas tran qbv find v(qb) at=$&ts
  let bad = abs((dv gt 0) - (qv gt 0.35))
  let nerr = nerr + bad
  let nncm = nncm + (qv gt 0.07)*(qv lt 0.63) + (qbv gt 0.07)*(qbv lt 0.63)
  let k = k + 1
end
echo "decision_errors = $&nerr"
echo "non_cmos_at_half_period = $&nncm"
* edge 1 (50 % at 232.5 ps) sets q after a 0; edge 3 (482.5 ps) clears it after a 1
meas tran tqr when v(q)=0.35 rise=1 td=225p
meas tran tqf when v(q)=0.35 fall=1 td=475p
let tcq_r_ps = (tqr-232.5e-12)*1e12
let tcq_f_ps = (tqf-482.5e-12)*1e12
echo "tcq_rise_ps = $&tcq_r_ps"
echo "tcq_fall_ps = $&tcq_f_ps"
let is = -i(vdds)
meas tran qs integ is from=225p to=975p
let p_uw = qs*0.7/750e-12*1e6
echo "slicer_supply_uw = $&p_uw"
let ick = -i(vclk)
meas tran qck integ ick from=600p to=625p
let cclk_ff = qck/0.7*1e15/2
echo "clock_switched_cap_ff = $&cclk_ff"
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
.endc
.end
