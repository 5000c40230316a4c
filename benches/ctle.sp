* ctle bench -- Dabrel CTLE chain: 8 GHz and 300 MHz gain over DC at all 16 boost codes
*
* The lane's input path at small signal: rx_term (cal = 0) -> ctle_stage -> ctle_stage -> gain_buf, the buffer
* loaded by four slicer inputs (1.5 fF per side each) and every net between blocks carrying its wire load. A
* floating 1 V AC source across the pads drives the differential input; the termination holds the pads at rx_term's
* vcm, so the common modes are the lane's. Both stages take the same code (R5).
* For each code the deck runs two .ac analyses of three points, 1 Hz (DC: no coupling capacitor in the path),
* 4 GHz and 8 GHz, then 1 Hz, 150 MHz and 300 MHz, and takes the differential gain at the second stage's output
* over the pads. The figures are vector arithmetic on those points, no .meas. Every plot is destroyed before each
* analysis, so a failed one leaves no vector behind: its figures print empty and the summary is not printed.
* Prints: idd_ma, the common modes and the tails' drain voltages (op), then for each code NN peak_cNN_db (8 GHz
* over DC, dB), gain_300m_cNN_db (300 MHz over DC) and dc_gain_cNN_db; then peaking_db (code 15), min_step_db
* (smallest rise of peak from one code to the next) and dc_spread_db (largest minus smallest DC gain; R2).
* Cells (supplied by signoff): bias, rx_term, ctle_stage, gain_buf.

Vdd vdd 0 {vdd}
Iref vdd iref 20u
Xbias iref vbn vdd 0 bias

* INPUT
Vin padp padn dc 0 ac 1
Vcal cal 0 dc 0
Xterm padp padn cal tp tn vdd 0 rx_term

* BOOST CODE
Vb3 b3 0 dc 0
Vb2 b2 0 dc 0
Vb1 b1 0 dc 0
Vb0 b0 0 dc 0

* CHAIN
Xc1 tp tn c1p c1n b3 b2 b1 b0 vbn vdd 0 ctle_stage
Xc2 c1p c1n c2p c2n b3 b2 b1 b0 vbn vdd 0 ctle_stage
Xbuf c2p c2n sp sn vbn vdd 0 gain_buf

* SLICER LOAD
Csp sp 0 {4*1.5f*cap_scale}
Csn sn 0 {4*1.5f*cap_scale}

* WIRE LOADS
Cw_vbn vbn 0 {wire_cap*wire_scale*cap_scale}
Cw_tp tp 0 {wire_cap*wire_scale*cap_scale}
Cw_tn tn 0 {wire_cap*wire_scale*cap_scale}
Cw_c1p c1p 0 {wire_cap*wire_scale*cap_scale}
Cw_c1n c1n 0 {wire_cap*wire_scale*cap_scale}
Cw_c2p c2p 0 {wire_cap*wire_scale*cap_scale}
Cw_c2n c2n 0 {wire_cap*wire_scale*cap_scale}
Cw_sp sp 0 {wire_cap*wire_scale*cap_scale}
Cw_sn sn 0 {wire_cap*wire_scale*cap_scale}

.control
set num_threads=1
op
let idd = -1000*i(vdd)
echo "idd_ma = $&idd"
echo "cm_tp_v = $&v(tp)"
echo "cm_c1_v = $&v(c1p)"
echo "cm_c2_v = $&v(c2p)"
echo "cm_out_v = $&v(sp)"
echo "tail_vds_c1_v = $&v(xc1.sp)"
echo "tail_vds_c2_v = $&v(xc2.sp)"
echo "tail_vds_buf_v = $&v(xbuf.sp)"
set vhi = $&v(vdd)
* code 0
destroy all
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc00 = "$&gdc"
set pk00 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md00 = "$&gmid"
echo "peak_c00_db = $pk00"
echo "gain_300m_c00_db = $md00"
echo "dc_gain_c00_db = $dc00"
* code 1
destroy all
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = $vhi
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc01 = "$&gdc"
set pk01 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md01 = "$&gmid"
echo "peak_c01_db = $pk01"
echo "gain_300m_c01_db = $md01"
echo "dc_gain_c01_db = $dc01"
* code 2
destroy all
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = $vhi
alter vb0 dc = 0
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc02 = "$&gdc"
set pk02 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md02 = "$&gmid"
echo "peak_c02_db = $pk02"
echo "gain_300m_c02_db = $md02"
echo "dc_gain_c02_db = $dc02"
* code 3
destroy all
alter vb3 dc = 0
alter vb2 dc = 0
alter vb1 dc = $vhi
alter vb0 dc = $vhi
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc03 = "$&gdc"
set pk03 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md03 = "$&gmid"
echo "peak_c03_db = $pk03"
echo "gain_300m_c03_db = $md03"
echo "dc_gain_c03_db = $dc03"
* code 4
destroy all
alter vb3 dc = 0
alter vb2 dc = $vhi
alter vb1 dc = 0
alter vb0 dc = 0
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc04 = "$&gdc"
set pk04 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md04 = "$&gmid"
echo "peak_c04_db = $pk04"
echo "gain_300m_c04_db = $md04"
echo "dc_gain_c04_db = $dc04"
* code 5
destroy all
alter vb3 dc = 0
alter vb2 dc = $vhi
alter vb1 dc = 0
alter vb0 dc = $vhi
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc05 = "$&gdc"
set pk05 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md05 = "$&gmid"
echo "peak_c05_db = $pk05"
echo "gain_300m_c05_db = $md05"
echo "dc_gain_c05_db = $dc05"
* code 6
destroy all
alter vb3 dc = 0
alter vb2 dc = $vhi
alter vb1 dc = $vhi
alter vb0 dc = 0
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc06 = "$&gdc"
set pk06 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md06 = "$&gmid"
echo "peak_c06_db = $pk06"
echo "gain_300m_c06_db = $md06"
echo "dc_gain_c06_db = $dc06"
* code 7
destroy all
alter vb3 dc = 0
alter vb2 dc = $vhi
alter vb1 dc = $vhi
alter vb0 dc = $vhi
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc07 = "$&gdc"
set pk07 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md07 = "$&gmid"
echo "peak_c07_db = $pk07"
echo "gain_300m_c07_db = $md07"
echo "dc_gain_c07_db = $dc07"
* code 8
destroy all
alter vb3 dc = $vhi
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = 0
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc08 = "$&gdc"
set pk08 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md08 = "$&gmid"
echo "peak_c08_db = $pk08"
echo "gain_300m_c08_db = $md08"
echo "dc_gain_c08_db = $dc08"
* code 9
destroy all
alter vb3 dc = $vhi
alter vb2 dc = 0
alter vb1 dc = 0
alter vb0 dc = $vhi
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc09 = "$&gdc"
set pk09 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md09 = "$&gmid"
echo "peak_c09_db = $pk09"
echo "gain_300m_c09_db = $md09"
echo "dc_gain_c09_db = $dc09"
* code 10
destroy all
alter vb3 dc = $vhi
alter vb2 dc = 0
alter vb1 dc = $vhi
alter vb0 dc = 0
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc10 = "$&gdc"
set pk10 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md10 = "$&gmid"
echo "peak_c10_db = $pk10"
echo "gain_300m_c10_db = $md10"
echo "dc_gain_c10_db = $dc10"
* code 11
destroy all
alter vb3 dc = $vhi
alter vb2 dc = 0
alter vb1 dc = $vhi
alter vb0 dc = $vhi
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc11 = "$&gdc"
set pk11 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md11 = "$&gmid"
echo "peak_c11_db = $pk11"
echo "gain_300m_c11_db = $md11"
echo "dc_gain_c11_db = $dc11"
* code 12
destroy all
alter vb3 dc = $vhi
alter vb2 dc = $vhi
alter vb1 dc = 0
alter vb0 dc = 0
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc12 = "$&gdc"
set pk12 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md12 = "$&gmid"
echo "peak_c12_db = $pk12"
echo "gain_300m_c12_db = $md12"
echo "dc_gain_c12_db = $dc12"
* code 13
destroy all
alter vb3 dc = $vhi
alter vb2 dc = $vhi
alter vb1 dc = 0
alter vb0 dc = $vhi
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc13 = "$&gdc"
set pk13 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md13 = "$&gmid"
echo "peak_c13_db = $pk13"
echo "gain_300m_c13_db = $md13"
echo "dc_gain_c13_db = $dc13"
* code 14
destroy all
alter vb3 dc = $vhi
alter vb2 dc = $vhi
alter vb1 dc = $vhi
alter vb0 dc = 0
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc14 = "$&gdc"
set pk14 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md14 = "$&gmid"
echo "peak_c14_db = $pk14"
echo "gain_300m_c14_db = $md14"
echo "dc_gain_c14_db = $dc14"
* code 15
destroy all
alter vb3 dc = $vhi
alter vb2 dc = $vhi
alter vb1 dc = $vhi
alter vb0 dc = $vhi
ac lin 3 1 8e9
let g = db(v(c2p)-v(c2n))
let gdc = g[0]
let gpk = g[2]-g[0]
set dc15 = "$&gdc"
set pk15 = "$&gpk"
destroy all
ac lin 3 1 3e8
let g = db(v(c2p)-v(c2n))
let gmid = g[2]-g[0]
set md15 = "$&gmid"
echo "peak_c15_db = $pk15"
echo "gain_300m_c15_db = $md15"
echo "dc_gain_c15_db = $dc15"
* SUMMARY
destroy all
compose pk values ($pk00) ($pk01) ($pk02) ($pk03) ($pk04) ($pk05) ($pk06) ($pk07) ($pk08) ($pk09) ($pk10) ($pk11) ($pk12) ($pk13) ($pk14) ($pk15)
compose dcg values ($dc00) ($dc01) ($dc02) ($dc03) ($dc04) ($dc05) ($dc06) ($dc07) ($dc08) ($dc09) ($dc10) ($dc11) ($dc12) ($dc13) ($dc14) ($dc15)
compose mid values ($md00) ($md01) ($md02) ($md03) ($md04) ($md05) ($md06) ($md07) ($md08) ($md09) ($md10) ($md11) ($md12) ($md13) ($md14) ($md15)
let nfig = length(pk) + length(dcg) + length(mid)
if nfig = 48
  let steps = pk[1,15] - pk[0,14]
  let minstep = vecmin(steps)
  let dcspread = vecmax(dcg) - vecmin(dcg)
  let pktop = pk[15]
  echo "peaking_db = $&pktop"
  echo "min_step_db = $&minstep"
  echo "dc_spread_db = $&dcspread"
else
  echo "ctle: an analysis failed, no summary"
end
.endc
.end
