* rx_term, behavioural view: the same ports as blocks/rx_term.sp.
* 50 ohm per side to vcm, pad capacitance, ideal series isolation that opens with cal = 1 and ties the outputs to vcm.
* Ports: padp padn cal outp outn vdd vss
.subckt rx_term padp padn cal outp outn vdd vss
Rtp padp vcm {term_res*res_scale}
Rtn padn vcm {term_res*res_scale}
Cpp padp vss {pad_cap*cap_scale}
Cpn padn vss {pad_cap*cap_scale}
Vcm vcm vss 0.5
Sp padp outp vss cal swlo
Sn padn outn vss cal swlo
Scp outp vcm cal vss swhi
Scn outn vcm cal vss swhi
.model swlo sw vt=-0.35 vh=0.01 ron=20 roff=1e9
.model swhi sw vt=0.35 vh=0.01 ron=20 roff=1e9
.ends rx_term
