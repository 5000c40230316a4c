* gain_buf -- Dabrel gain buffer: degenerated CML stage between the CTLE and the four slicers
*
* What it does: restores part of the CTLE chain's DC loss (two stages of about -4 dB) with a lightly degenerated
* NMOS pair into resistive loads, sets the slicers' input common mode, and isolates the CTLE from the slicers'
* kickback and gate load. One tail per side with a resistor between the sources keeps the gain set by
* RL/(Rs/2) and the stage linear for the signal plus the CTLE's offset.
*
* Ports: inp inn outp outn vbn vdd vss
*   inp, inn     from the second ctle_stage, common mode 0.530 V at tt (0.478 V ss, 0.586 V ff); input device
*                Cgg 9.2 fF per side at tt (op)
*   outp, outn   to four slicers (about 1.5 fF per slicer input per side assumed); outp follows inp
*   vbn          mirror gate from the bias leaf (2-fin nmos_lvt diode at 20 uA)
* Output common mode (what the threshold DAC's vmid replica follows: RL = 285 Ohm x res_scale and tails of 74 fins
*   mirrored from vbn, a 37:1 ratio to the bias diode; own op of rx_term -> two ctle_stage -> gain_buf with 6 fF
*   per side, 2026-12-20): 0.498 V tt, 0.444 V ss, 0.557 V ff; tail current 0.709 / 0.674 / 0.733 mA per side,
*   tail Vds 0.283 / 0.231 / 0.348 V (Vdsat 0.152 / 0.183 / 0.133 V).
* Budget: 2 x 0.709 mA = 1.418 mA from vdd, 0.993 mW at tt (1.0 mW allowed).
* Figures: DC gain of the buffer about +4.8 dB at tt (the chain pad -> buffer output -3.2 dB at DC against
*   -8.0 dB for the two CTLE stages; own DC sweep, 2026-12-20). The chain's output with +-0.225 V at the pads at
*   1 GHz is 0.84 (code 0) / 0.76 (code 15) of its small-signal gain at tt: the buffer flattens the peaked
*   transitions, not the inner eye.
* Sized at: tt; common modes checked at ss and ff and at the crossed corners.
*
.subckt gain_buf inp inn outp outn vbn vdd vss

* loads: 0.71 mA x 285 Ohm = 0.20 V drop, output common mode 0.50 V at tt (the slicers' input pair and the
* threshold DAC's vmid sit there); 285 Ohm into about 12 fF (slicers, own drains, wire) is a pole near 45 GHz
RLp vdd outp {285*res_scale}
RLn vdd outn {285*res_scale}

* input pair: slvt for headroom at a 0.53 V input common mode; 240 fins at 3.0 uA/fin is gm/ID 18, gm 12.8 mS and
* Vgs 0.247 V at tt (own op), leaving 0.28 V across the tail (0.23 V at ss; 160 fins left 0.19 V there);
* gm*RL = 3.6 undegenerated
N1 outn inp sp vss nmos_slvt nfin=240
N2 outp inn sn vss nmos_slvt nfin=240

* tails: mirrors of vbn; 9.6 uA per fin at Vds 0.28 V (own op at tt), 74 fins give 0.709 mA per side, within
* the 1.0 mW budget (76 fins drew 1.02 mW once the larger input pair had raised the tail's Vds)
Nt1 sp vbn vss vss nmos_lvt nfin=74
Nt2 sn vbn vss vss nmos_lvt nfin=74

* degeneration: 150 Ohm between the sources, gm*Rs/2 = 0.96: the gain falls from 3.6 to about 1.8 (+5 dB, which
* restores part of the CTLE's 8 dB DC loss) and keeps the stage linear for the signal plus the CTLE's offset
Rs sp sn {150*res_scale}

* wire loads of the internal nets (the level loads the ports, the nets between blocks)
Cw_sp sp vss {wire_cap*wire_scale*cap_scale}
Cw_sn sn vss {wire_cap*wire_scale*cap_scale}
.ends gain_buf
