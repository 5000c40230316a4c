.subckt rx_term padp padn cal outp outn vdd vss

* TERMINATION AND PAD
Rtp padp vcm {term_res*res_scale} $ the specification's 50 Ohm a side
Rtn padn vcm {term_res*res_scale} $ as Rtp
Cpp padp vss {pad_cap*cap_scale} $ the specification's 150 fF of pad and ESD a side
Cpn padn vss {pad_cap*cap_scale} $ as Cpp

* COMMON-MODE DIVIDER
* No signal current reaches vcm: the two halves cancel and the board's coupling capacitors block DC.
Rtop vdd vcm {2.8k*res_scale} $ vcm = 0.714 x vdd, the CTLE's input common mode (0.50 V tt)
Rbot vcm vss {7.0k*res_scale} $ 9.8 kOhm in all: 71 uA, 50 uW of the 0.1 mW budget
Cvcm vcm vss {1p*cap_scale} $ 1 pF on the divider's 2 kOhm: an 80 MHz corner for common-mode steps

* CAL INVERTER
Ncip calb cal vdd vdd pmos_lvt nfin=2 $ small: static, drives about 6 fF of gates
Ncin calb cal vss vss nmos_lvt nfin=2 $ as Ncip

* SERIES GATES
* On while cal = 0. The pmos carries most of the signal (Vsg 0.50 V against the nmos's Vgs 0.20 V).
Ngpn padp calb outp vss nmos_slvt nfin=48 $ 48 + 48 fins: 150 Ohm tt, 230 Ohm ss (10 + 10 fins: 720 Ohm)
Ngpp padp cal outp vdd pmos_slvt nfin=48 $ with the CTLE's 19.8 fF the pole sits near 48 GHz at tt
Ngnn padn calb outn vss nmos_slvt nfin=48 $ as Ngpn
Ngnp padn cal outn vdd pmos_slvt nfin=48 $ as Ngpp

* CALIBRATION TIES
* On while cal = 1: they hold the CTLE's gates at vcm while the series gates are open.
Ntpn outp cal vcm vss nmos_slvt nfin=12 $ 12 + 12 fins, 600 Ohm: under 1 % of the pad signal through 1 fF at 8 GHz
Ntpp outp calb vcm vdd pmos_slvt nfin=12 $ as Ntpn
Ntnn outn cal vcm vss nmos_slvt nfin=12 $ as Ntpn
Ntnp outn calb vcm vdd pmos_slvt nfin=12 $ as Ntpn

* WIRE LOADS
* The level loads the ports.
Cw_vcm vcm vss {wire_cap*wire_scale*cap_scale}
Cw_calb calb vss {wire_cap*wire_scale*cap_scale}
.ends rx_term
