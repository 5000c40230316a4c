.subckt rx_lane padp padn cki ckib ckq ckqb iref cal boost3 boost2 boost1 boost0 dlev7 dlev6 dlev5 dlev4 dlev3 dlev2
+ dlev1 dlev0
+ trim_d0_7 trim_d0_6 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0
+ trim_d1_7 trim_d1_6 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0
+ trim_e0_7 trim_e0_6 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0
+ trim_e1_7 trim_e1_6 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0
+ pi_sel_i pi_sel_q pi_th15 pi_th14 pi_th13 pi_th12 pi_th11 pi_th10 pi_th9 pi_th8 pi_th7 pi_th6 pi_th5 pi_th4
+ pi_th3 pi_th2 pi_th1 pi_th0 d7 d6 d5 d4 d3 d2 d1 d0 e7 e6 e5 e4 e3 e2 e1 e0 clk2g vdd vss
+ dvt_c1p=0 dvt_c1n=0 dvt_c2p=0 dvt_c2n=0 dvt_d0p=0 dvt_d0n=0 dvt_d1p=0 dvt_d1n=0 dvt_e0p=0 dvt_e0n=0
+ dvt_e1p=0 dvt_e1n=0

* BIAS
Xbias iref vbn vdd vss bias

* INPUT AND EQUALISER
* Both CTLE stages take the same boost code.
Xterm padp padn cal tp tn vdd vss rx_term
Xc1 tp tn c1p c1n boost3 boost2 boost1 boost0 vbn vdd vss ctle_stage dvtp={dvt_c1p} dvtn={dvt_c1n}
Xc2 c1p c1n c2p c2n boost3 boost2 boost1 boost0 vbn vdd vss ctle_stage dvtp={dvt_c2p} dvtn={dvt_c2n}
Xbuf c2p c2n sp sn vbn vdd vss gain_buf

* THRESHOLDS
Xth dlev7 dlev6 dlev5 dlev4 dlev3 dlev2 dlev1 dlev0 vthp vthn vmid vbn vdd vss thresh_dac

* SLICERS
* D0 and E0 on ck (even UIs), D1 and E1 on ckb (odd UIs)
Xsd0 sp sn vmid vmid ck sd0 sd0b trd0p trd0n vdd vss slicer dvtp={dvt_d0p} dvtn={dvt_d0n}
Xsd1 sp sn vmid vmid ckb sd1 sd1b trd1p trd1n vdd vss slicer dvtp={dvt_d1p} dvtn={dvt_d1n}
Xse0 sp sn vthp vthn ck se0 se0b tre0p tre0n vdd vss slicer dvtp={dvt_e0p} dvtn={dvt_e0n} nth=8
Xse1 sp sn vthp vthn ckb se1 se1b tre1p tre1n vdd vss slicer dvtp={dvt_e1p} dvtn={dvt_e1n} nth=8

* TRIM DACS
Xtd0 trim_d0_6 trim_d0_5 trim_d0_4 trim_d0_3 trim_d0_2 trim_d0_1 trim_d0_0 trim_d0_7 vmid trd0p trd0n vbn vdd vss trim_dac
Xtd1 trim_d1_6 trim_d1_5 trim_d1_4 trim_d1_3 trim_d1_2 trim_d1_1 trim_d1_0 trim_d1_7 vmid trd1p trd1n vbn vdd vss trim_dac
Xte0 trim_e0_6 trim_e0_5 trim_e0_4 trim_e0_3 trim_e0_2 trim_e0_1 trim_e0_0 trim_e0_7 vmid tre0p tre0n vbn vdd vss trim_dac
Xte1 trim_e1_6 trim_e1_5 trim_e1_4 trim_e1_3 trim_e1_2 trim_e1_1 trim_e1_0 trim_e1_7 vmid tre1p tre1n vbn vdd vss trim_dac

* SAMPLING CLOCKS
* One divider chain clocks both trees, so d[k] and e[k] hold the same UI.
Xpi cki ckib ckq ckqb pi_sel_i pi_sel_q pi_th15 pi_th14 pi_th13 pi_th12 pi_th11 pi_th10 pi_th9 pi_th8 pi_th7
+ pi_th6 pi_th5 pi_th4 pi_th3 pi_th2 pi_th1 pi_th0 ck ckb vbn vdd vss pi
Xdv4 ck ckb ck4 ck4b vdd vss div2
Xdv2 ck4 ck4b clk2g clk2gb vdd vss div2

* RETIMING OF THE EVEN SLICERS
* Each takes its slicer's qb and passes it while ck is low.
Xrd0 sd0b ck ckb sd0r vdd vss retime_latch
Xre0 se0b ck ckb se0r vdd vss retime_latch

* DESERIALISERS
Xdd sd0r sd1 ck4 ck4b clk2g clk2gb d7 d6 d5 d4 d3 d2 d1 d0 vdd vss deser_1to8
Xde se0r se1 ck4 ck4b clk2g clk2gb e7 e6 e5 e4 e3 e2 e1 e0 vdd vss deser_1to8

* WIRE LOADS
* The nets between blocks.
Cw_vbn vbn vss {wire_cap*wire_scale*cap_scale}
Cw_tp tp vss {wire_cap*wire_scale*cap_scale}
Cw_tn tn vss {wire_cap*wire_scale*cap_scale}
Cw_c1p c1p vss {wire_cap*wire_scale*cap_scale}
Cw_c1n c1n vss {wire_cap*wire_scale*cap_scale}
Cw_c2p c2p vss {wire_cap*wire_scale*cap_scale}
Cw_c2n c2n vss {wire_cap*wire_scale*cap_scale}
Cw_sp sp vss {wire_cap*wire_scale*cap_scale}
Cw_sn sn vss {wire_cap*wire_scale*cap_scale}
Cw_vthp vthp vss {wire_cap*wire_scale*cap_scale}
Cw_vthn vthn vss {wire_cap*wire_scale*cap_scale}
Cw_vmid vmid vss {wire_cap*wire_scale*cap_scale}
Cw_sd0 sd0 vss {wire_cap*wire_scale*cap_scale}
Cw_sd1 sd1 vss {wire_cap*wire_scale*cap_scale}
Cw_se0 se0 vss {wire_cap*wire_scale*cap_scale}
Cw_se1 se1 vss {wire_cap*wire_scale*cap_scale}
Cw_sd0b sd0b vss {wire_cap*wire_scale*cap_scale}
Cw_sd1b sd1b vss {wire_cap*wire_scale*cap_scale}
Cw_se0b se0b vss {wire_cap*wire_scale*cap_scale}
Cw_se1b se1b vss {wire_cap*wire_scale*cap_scale}
Cw_sd0r sd0r vss {wire_cap*wire_scale*cap_scale}
Cw_se0r se0r vss {wire_cap*wire_scale*cap_scale}
Cw_trd0p trd0p vss {wire_cap*wire_scale*cap_scale}
Cw_trd0n trd0n vss {wire_cap*wire_scale*cap_scale}
Cw_trd1p trd1p vss {wire_cap*wire_scale*cap_scale}
Cw_trd1n trd1n vss {wire_cap*wire_scale*cap_scale}
Cw_tre0p tre0p vss {wire_cap*wire_scale*cap_scale}
Cw_tre0n tre0n vss {wire_cap*wire_scale*cap_scale}
Cw_tre1p tre1p vss {wire_cap*wire_scale*cap_scale}
Cw_tre1n tre1n vss {wire_cap*wire_scale*cap_scale}
Cw_ck ck vss {wire_cap*wire_scale*cap_scale}
Cw_ckb ckb vss {wire_cap*wire_scale*cap_scale}
Cw_ck4 ck4 vss {wire_cap*wire_scale*cap_scale}
Cw_ck4b ck4b vss {wire_cap*wire_scale*cap_scale}
Cw_clk2g clk2g vss {wire_cap*wire_scale*cap_scale}
Cw_clk2gb clk2gb vss {wire_cap*wire_scale*cap_scale}
.ends rx_lane
