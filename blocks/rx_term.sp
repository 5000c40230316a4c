* rx_term -- Dabrel input network: 50 Ohm termination, pad capacitance, vcm divider, series isolation gates
*
* What it does: terminates each pad in term_res to an internal vcm node that a resistive divider from vdd holds
* at the first CTLE stage's input common mode; carries the pad and ESD capacitance; passes each pad to the CTLE
* through a series transmission gate. With cal high the gates open and outp, outn are tied to vcm by small
* gates, while the termination stays on the pads (design review R1): a neighbour that keeps sending during
* offset calibration then reaches the CTLE only through the open gates' capacitance.
*
* Ports: padp padn cal outp outn vdd vss
*   padp, padn   the pads (AC-coupled channel on the board), common mode vcm = 0.714 x vdd = 0.50 V at tt
*   cal          static CMOS; 1 = calibration (isolated, outputs at vcm), 0 = normal (pads passed through)
*   outp, outn   to the first ctle_stage's gates (10.7 fF per side at code 0, 19.8 fF at code 15, at 8 GHz, tt:
*                own .ac of rx_term -> two ctle_stage -> gain_buf, 2026-12-20)
* Budget: divider 71 uA at tt, 50 uW (0.1 mW allowed); the cal inverter draws leakage only.
* Figures (own runs): series gate 150 Ohm at 0.50 V at tt; pad to outp/outn -0.08 dB (code 0) / +0.14 dB (code 15)
*   at 8 GHz with the pads driven from 0 Ohm (same .ac, 2026-12-20; the first cut's smaller CTLE gates gave
*   within 0.13 dB); with cal = 1 the differential pad signal reaches outp - outn at -127 dB or less from
*   1 MHz to 20 GHz at tt (-148 dB at ff; the kit's devices carry no drain-source coupling, and the gates'
*   overlap charge lands on the shared gate nets, where the two sides cancel), so the figure is model-limited:
*   the offset bench's cal-mode leakage run is the check. vcm 0.50 V tt, 0.475 V ss, 0.525 V ff.
* Sized at: tt; gate resistance checked at ss.
*
.subckt rx_term padp padn cal outp outn vdd vss

* termination and pad: the specification's 50 Ohm per side and 150 fF of pad and ESD per side
Rtp padp vcm {term_res*res_scale}
Rtn padn vcm {term_res*res_scale}
Cpp padp vss {pad_cap*cap_scale}
Cpn padn vss {pad_cap*cap_scale}

* vcm divider: 2.8 k / 7.0 k puts vcm at 0.714 x vdd (0.50 V tt, 0.475 V ss, 0.525 V ff), the CTLE's input
* common mode (0.23 V across its tails at tt); 9.8 kOhm total draws 71 uA, 50 uW of the 0.1 mW budget.
* No signal current reaches vcm (the differential halves cancel; the board's coupling caps block DC), so the
* 2 kOhm source impedance only matters for common-mode steps, which 1 pF smooths (a 80 MHz corner).
Rtop vdd vcm {2.8k*res_scale}
Rbot vcm vss {7.0k*res_scale}
Cvcm vcm vss {1p*cap_scale}

* cal inverter: calb for the gates' complementary drive; static, loads of about 6 fF, minimum size
Ncip calb cal vdd vdd pmos_lvt nfin=2
Ncin calb cal vss vss nmos_lvt nfin=2

* series gates (on when cal = 0): slvt, 48 + 48 fins, 150 Ohm at a 0.50 V signal at tt (230 Ohm at ss; own
* sweep: 720 Ohm for 10 + 10 fins at tt). With the CTLE's 19.8 fF (top code) and the gate's own ~2.5 fF on
* this side, the pole is near 48 GHz at tt, six times 8 GHz. The pmos carries most of it (Vsg 0.50 V against Vgs 0.20 V).
Ngpn padp calb outp vss nmos_slvt nfin=48
Ngpp padp cal outp vdd pmos_slvt nfin=48
Ngnn padn calb outn vss nmos_slvt nfin=48
Ngnp padn cal outn vdd pmos_slvt nfin=48

* ties (on when cal = 1): 12 + 12 fins slvt, about 600 Ohm to vcm. Against the open gates' drain-source
* capacitance (about 1 fF) this leaves under 1 % of the pad signal on outp, outn at 8 GHz.
Ntpn outp cal vcm vss nmos_slvt nfin=12
Ntpp outp calb vcm vdd pmos_slvt nfin=12
Ntnn outn cal vcm vss nmos_slvt nfin=12
Ntnp outn calb vcm vdd pmos_slvt nfin=12

* wire loads of the internal nets (the level loads the ports)
Cw_vcm vcm vss {wire_cap*wire_scale*cap_scale}
Cw_calb calb vss {wire_cap*wire_scale*cap_scale}
.ends rx_term
