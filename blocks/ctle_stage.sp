* ctle_stage -- Dabrel CTLE stage: source-degenerated NMOS pair, fixed Rs, binary switched Cs bank
*
* What it does: a differential pair with one tail per side and a fixed resistor Rs between the two sources sets
* the DC gain gm*RL/(1 + gm*Rs/2) at every boost code (design review R2). Four capacitor branches between the
* sources, weighted 1:2:4:8 and each closed by its own switch, put Cs in parallel with Rs: the zero
* 1/(2*pi*Rs*Cs) moves down and the 8 GHz gain rises with the code b[3:0] (R5). A fixed R-C branch across Rs
* adds a 2.5 dB mid-band shelf (200-300 MHz) for the channel's skin-effect tail; it carries no DC and does not
* move with the code. Both stages of the lane take the same code. Resistive loads; no common-mode feedback
* (the loads and the tails set it).
*
* Ports: inp inn outp outn b3 b2 b1 b0 vbn vdd vss
*   inp, inn     input; common mode 0.50 V at tt for stage 1 (rx_term's vcm), 0.51 V for stage 2 (stage 1's
*                output); input capacitance per side 6.2 fF (code 0) to 10.5 fF (code 15, at 8 GHz) at tt
*   outp, outn   output, common mode 0.51 V at tt (0.46 V ss, 0.57 V ff); outp follows inp
*   b3..b0       boost code, static CMOS (b3 the MSB); code 0 = least peaking, code 15 = most, code 8 the middle
*   vbn          mirror gate from the bias leaf (2-fin nmos_lvt diode at 20 uA)
* Parameters: dvtp, dvtn -- threshold offsets of the inp and inn devices (mismatch runs), zero by default.
* Budget: 2 x 0.85 mA = 1.69 mA (stage 1) / 1.71 mA (stage 2) from vdd at tt, 1.18 / 1.19 mW (1.2 mW allowed).
* Figures (own runs, rx_term -> two stages -> gain_buf with four slicer loads, 7nm_TT/SS/FF):
*   DC gain per stage -2.95 dB at tt (-2.6 ss, -3.2 ff) at every code; 8 GHz over DC per stage at tt
*   2.1 dB (code 0), 6.9 dB (code 8), 8.8 dB (code 15); ss code 15: 7.8 dB (stage 1), 7.5 dB (stage 2).
*   Stage 1 with 0.45 Vppd (+-0.225 V) at 1 GHz, where the shelf has already cut the degeneration: 0.965 of
*   its small-signal gain at tt code 0 (THD 1.5 %), 0.954 at code 15 (THD 2.8 %), 0.928 at ss code 15.
* Sized at: tt; checked at ss and ff (peaking, common modes, tail headroom).
*
* Small-signal plan (per side): gm = 12.7 mS at 0.85 mA (gm/ID 14.8 at Vgs 0.27 V, Vds 0.25 V,
* sizing/tables/tt/gmid_nmos_slvt.csv; the device's own op gives the same); gm*Rs/2 = 3.2, so the peaking
* could reach 1 + gm*Rs/2 (12 dB) with no other pole; at the top code the zero sits near 1.4 GHz (Rs = 500 Ohm,
* Cs = 15 x 30 fF / 2 = 225 fF between the sources) and the pole near 5.9 GHz (shelf branch left out).
*
.subckt ctle_stage inp inn outp outn b3 b2 b1 b0 vbn vdd vss dvtp=0 dvtn=0

* loads: 0.85 mA x 220 Ohm = 0.19 V drop puts the output common mode at 0.51 V, the next stage's input common
* mode; at ss (0.665 V, +15 % R) it is 0.46 V, which still leaves stage 2's tail Vds 0.19 V against its Vdsat
* of 0.18 V (235 Ohm left 0.175 V and lost 4 % of the tail current there); 220 Ohm into about 15 fF (next
* stage's gate, own drains, wire) is a 48 GHz pole, far above 8 GHz
RLp vdd outp {220*res_scale}
RLn vdd outn {220*res_scale}

* input pair: slvt for headroom (Vgs 0.27 V leaves 0.23 V across the tail at a 0.50 V input common mode);
* 192 fins at 4.4 uA/fin is gm/ID 14.8, gm 12.7 mS (sizing/tables/tt/gmid_nmos_slvt.csv, Vds 0.25 V);
* Cgg 192 x 41 aF = 7.8 fF, of which the degeneration bootstraps part
N1 outn inp sp vss nmos_slvt nfin=192 delvtrand={dvtp}
N2 outp inn sn vss nmos_slvt nfin=192 delvtrand={dvtn}

* tails: mirrors of vbn (10 uA per fin in the 2-fin diode); at Vds 0.23..0.24 V a fin carries 9.3 uA (own
* mirror sweep at tt), so 91 fins give 0.85 mA per side; Vdsat 0.15 V at tt, 80 mV of margin
Nt1 sp vbn vss vss nmos_lvt nfin=91
Nt2 sn vbn vss vss nmos_lvt nfin=91

* fixed degeneration: 500 Ohm between the sources. It sets the DC gain (-2.95 dB) at every code (R2) and keeps
* stage 1 linear: the pair cuts off only when the current in Rs reaches the 0.85 mA tail, 0.42 V across Rs,
* well beyond the 0.225 V differential peak at the pads (see Figures above)
Rs sp sn {500*res_scale}

* mid-band shelf: 1 kOhm in series with 500 fF between the sources, fixed at every code. The capacitor blocks DC,
* so the DC gain is still Rs's alone (R2); from about 200 MHz up the branch lowers the degeneration from 250 to
* 167 Ohm per side, a 2.5 dB shelf per stage (zero 212 MHz, pole 284 MHz) that takes out the channel's
* skin-effect loss between 0.2 and 1 GHz, which a single zero near 1.4 GHz leaves as a long tail. Own PRBS7 runs
* through the channel at tt, code 8: buffer eye 278 mV / 0.83 UI without it, 402 mV / 0.90 UI with it
* (Rlf 1.5 k / 300 fF gave 372 mV, 700 Ohm / 500 fF 420 mV with 6 % more swing into the buffer)
Rlf sp xlf {1k*res_scale}
Clf xlf sn {500f*cap_scale}

* boost bank: branch k is a capacitor of 2^k x 30 fF from each source to its own node, and an nmos_lvt switch
* of 2^k x 16 fins between the two nodes; a branch adds 2^k x 15 fF between the sources when its bit is high.
* Unit 30 fF: top code puts the zero near 1.4 GHz, so the two-stage 8 GHz-over-DC gain clears 12 dB at ss
* with over 2 dB to spare, and the smallest step (14 -> 15, where the boost saturates) is 0.25 dB at ss.
* Switch: 16 fins per unit is 330 Ohm on at tt, 450 Ohm at ss (own op: 443 Ohm for 12 fins at Vgs = vdd, node
* at 0 V); scaled with the capacitor, so every branch has the same 5 ps RC (a 32 GHz pole) and the weights stay
* binary (monotonic by construction). 12 fins gave 0.45 dB less at ss, 24 fins 0.45 dB more for 1.5x the
* off-state drain capacitance.
* Rb ties each switch node to vss through 1 MOhm, for DC only: an on switch sees Vgs = vdd and an off switch
* leaves its nodes defined. An off branch puts C + Rb from each source to vss, in parallel with Rs/2 = 250 Ohm;
* with 1 MOhm (250 kOhm for all four) that shelf is below 0.01 dB and its corner near 1.4 MHz. (A first cut with
* 20 kOhm / 2^k gave a code-dependent 1.7 dB shelf from 0.1 to 1 GHz: see the design notes.)
C0p sp c0p {30f*cap_scale}
C0n sn c0n {30f*cap_scale}
N0s c0p b0 c0n vss nmos_lvt nfin=16
R0p c0p vss {1meg*res_scale}
R0n c0n vss {1meg*res_scale}
C1p sp c1p {60f*cap_scale}
C1n sn c1n {60f*cap_scale}
N1s c1p b1 c1n vss nmos_lvt nfin=32
R1p c1p vss {1meg*res_scale}
R1n c1n vss {1meg*res_scale}
C2p sp c2p {120f*cap_scale}
C2n sn c2n {120f*cap_scale}
N2s c2p b2 c2n vss nmos_lvt nfin=64
R2p c2p vss {1meg*res_scale}
R2n c2n vss {1meg*res_scale}
C3p sp c3p {240f*cap_scale}
C3n sn c3n {240f*cap_scale}
N3s c3p b3 c3n vss nmos_lvt nfin=128
R3p c3p vss {1meg*res_scale}
R3n c3n vss {1meg*res_scale}

* wire loads of the internal nets (the level loads the ports, the nets between blocks)
Cw_sp sp vss {wire_cap*wire_scale*cap_scale}
Cw_sn sn vss {wire_cap*wire_scale*cap_scale}
Cw_xlf xlf vss {wire_cap*wire_scale*cap_scale}
Cw_c0p c0p vss {wire_cap*wire_scale*cap_scale}
Cw_c0n c0n vss {wire_cap*wire_scale*cap_scale}
Cw_c1p c1p vss {wire_cap*wire_scale*cap_scale}
Cw_c1n c1n vss {wire_cap*wire_scale*cap_scale}
Cw_c2p c2p vss {wire_cap*wire_scale*cap_scale}
Cw_c2n c2n vss {wire_cap*wire_scale*cap_scale}
Cw_c3p c3p vss {wire_cap*wire_scale*cap_scale}
Cw_c3n c3n vss {wire_cap*wire_scale*cap_scale}
.ends ctle_stage
