.subckt gain_buf inp inn outp outn vbn vdd vss

* LOADS
* The output common mode is what the threshold DAC's vmid replica copies.
RLp vdd outp {285*res_scale} $ 0.71 mA x 285 Ohm: output common mode 0.50 V at tt, pole near 45 GHz
RLn vdd outn {285*res_scale} $ as RLp

* INPUT PAIR
N1 outn inp sp vss nmos_slvt nfin=240 $ 240 fins, gm/ID 18: 0.23 V left on the tail at ss (160 fins: 0.19 V)
N2 outp inn sn vss nmos_slvt nfin=240 $ as N1

* TAILS
Nt1 sp vbn vss vss nmos_lvt nfin=74 $ 74 fins: 0.709 mA a side, 0.993 mW at tt (76 fins drew 1.02 mW)
Nt2 sn vbn vss vss nmos_lvt nfin=74 $ as Nt1

* DEGENERATION
Rs sp sn {150*res_scale} $ gm Rs/2 = 0.96: gain 3.6 down to 1.8, linear for the signal and the CTLE's offset

* WIRE LOADS
* The level loads the ports and the nets between blocks.
Cw_sp sp vss {wire_cap*wire_scale*cap_scale}
Cw_sn sn vss {wire_cap*wire_scale*cap_scale}
.ends gain_buf
