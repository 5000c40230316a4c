* gain_buf -- Dabrel gain buffer: degenerated CML stage between the CTLE and the four slicers
*
* What it does: restores most of the CTLE chain's DC loss (two stages of about -3 dB) with a lightly degenerated
* NMOS pair into resistive loads, sets the slicers' input common mode, and isolates the CTLE from the slicers'
* kickback and gate load. One tail per side with a resistor between the sources keeps the gain set by
* RL/(Rs/2) and the stage linear for the signal plus the CTLE's offset.
*
* Ports: inp inn outp outn vbn vdd vss
*   inp, inn     from the second ctle_stage, common mode 0.51 V at tt (0.47 V ss, 0.57 V ff); input
*                capacitance 7.5 fF per side at tt
*   outp, outn   to four slicers (about 1.5 fF per slicer input per side assumed), common mode 0.497 V at tt
*                (0.448 V ss, 0.555 V ff); outp follows inp
*   vbn          mirror gate from the bias leaf (2-fin nmos_lvt diode at 20 uA)
* Budget: 2 x 0.71 mA = 1.42 mA from vdd, 0.996 mW at tt (1.0 mW allowed).
* Figures (own runs, 6 fF per side of load): DC gain +4.0 dB at tt (+3.4 dB ss), -3 dB at 78 GHz at tt;
*   output 3 % under linear at 0.1 V differential input, 9 % at 0.15 V; output can swing +-0.40 V.
*   In the chain (0.45 Vppd at the pads, 1 GHz) the buffer's own compression is 0.90 of linear at tt code 8;
*   it flattens the peaked transitions, not the inner eye. PRBS7 through the channel, boost code 8: eye at the
*   output 402 mV / 0.90 UI at tt, 399 mV / 0.90 UI at ss, 340 mV / 0.94 UI at ff.
* Sized at: tt; common modes checked at ss and ff.
*
.subckt gain_buf inp inn outp outn vbn vdd vss

* loads: 0.71 mA x 285 Ohm = 0.20 V drop, output common mode 0.50 V (the slicers' input pair and the
* threshold DAC's vmid sit there); 285 Ohm into about 10 fF (slicers, own drains, wire) is a pole near 55 GHz
RLp vdd outp {285*res_scale}
RLn vdd outn {285*res_scale}

* input pair: slvt for headroom at a 0.51 V input common mode (Vgs 0.27 V leaves 0.24 V across the tail);
* 160 fins at 4.4 uA/fin is gm/ID 14.9, gm 10.5 mS (sizing/tables/tt/gmid_nmos_slvt.csv, Vds 0.25 V; the
* device's own op gives 10.5 mS); gm*RL = 3.0 undegenerated
N1 outn inp sp vss nmos_slvt nfin=160
N2 outp inn sn vss nmos_slvt nfin=160

* tails: mirrors of vbn; 9.3 uA per fin at Vds 0.24 V (own mirror sweep at tt), 76 fins give 0.71 mA per side
Nt1 sp vbn vss vss nmos_lvt nfin=76
Nt2 sn vbn vss vss nmos_lvt nfin=76

* degeneration: 150 Ohm between the sources, gm*Rs/2 = 0.8: the gain falls from 3.0 to 1.6 (+4.0 dB, which
* restores most of the CTLE's 6 dB DC loss) and the compression at 0.15 V input falls to 9 %
Rs sp sn {150*res_scale}

* wire loads of the internal nets (the level loads the ports, the nets between blocks)
Cw_sp sp vss {wire_cap*wire_scale*cap_scale}
Cw_sn sn vss {wire_cap*wire_scale*cap_scale}
.ends gain_buf
