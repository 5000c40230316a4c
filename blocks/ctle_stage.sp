* ctle_stage -- Dabrel CTLE stage: source-degenerated NMOS pair, fixed Rs, binary switched Cs bank
*
* What it does: a differential pair with one tail per side and a fixed resistor Rs between the two sources sets
* the DC gain gm*RL/(1 + gm*Rs/2) at every boost code (design review R2). Four capacitor branches between the
* sources, weighted 1:2:4:8 and each closed by its own switch, put Cs in parallel with Rs: the zero
* 1/(2*pi*Rs*Cs) moves down and the 8 GHz gain rises with the code b[3:0] (R5). A fixed R-C branch across Rs
* adds a mid-band shelf (about 3 dB, 200-320 MHz) for the channel's skin-effect tail; it carries no DC and does not
* move with the code. Both stages of the lane take the same code. Resistive loads; no common-mode feedback: the
* common modes follow from the loads and the mirrored tails (they move with vdd and R, figures below), and each
* stage's tail drain sits at least 60 mV above its Vdsat at ss; over the +-0.225 V input the low side's tail
* comes to 10 mV under Vdsat at ss (0.173 V), which the linearity figures below include.
*
* Ports: inp inn outp outn b3 b2 b1 b0 vbn vdd vss
*   inp, inn     input; common mode 0.50 V at tt for stage 1 (rx_term's vcm), 0.53 V for stage 2 (stage 1's
*                output); input capacitance of stage 1 per side 10.7 fF (code 0) to 19.8 fF (code 15) at 8 GHz, tt
*                (own .ac, 2026-12-20)
*   outp, outn   output, common mode 0.532 V at tt (0.478 V ss, 0.589 V ff); outp follows inp
*   b3..b0       boost code, static CMOS (b3 the MSB); code 0 = least peaking, code 15 = most, code 8 the middle
*   vbn          mirror gate from the bias leaf (2-fin nmos_lvt diode at 20 uA)
* Parameters: dvtp, dvtn -- threshold offsets of the inp and inn devices (mismatch runs), zero by default.
* Budget: 2 x 0.838 mA (stage 1) / 2 x 0.850 mA (stage 2) from vdd at tt: 1.173 / 1.190 mW (1.2 mW allowed).
* Operating point (own op, rx_term -> two stages -> gain_buf with four slicer loads, 2026-12-20), stage 1 / 2:
*   tail Vds 0.270 / 0.301 V tt, 0.247 / 0.250 V ss, 0.303 / 0.365 V ff against a tail Vdsat of 0.152 V tt,
*   0.183 V ss, 0.133 V ff (the first cut had 0.201 / 0.190 V at ss, 7 to 18 mV above Vdsat: design notes).
* Figures (bench ctle, 2026-12-20, two stages from the pads): DC gain -7.99 dB tt (-7.51 ss, -8.40 ff) at every
*   code; 8 GHz over DC 4.98 dB (code 0), 16.77 dB (code 8), 21.54 dB (code 15) at tt; 20.15 dB at ss and
*   19.99 dB at ff at code 15; smallest step between codes 0.454 dB tt, 0.321 dB ss, 0.568 dB ff.
*   Stage 1 with +-0.225 V differential at 1 GHz (where the shelf has already cut the degeneration), fundamental
*   against its small-signal gain: 0.970 (code 0) / 0.958 (code 15) at tt, 0.944 / 0.923 at ss, 0.975 / 0.968 at
*   ff; its tails stay at or above 0.173 V over that swing at ss (0.139 V in the first cut). Scratch runs
*   /tmp/dabrel/frontend/exp (tran 2p, 4 ns, last 2 ns folded), 2026-12-20.
* Sized at: tt; checked at ss and ff (peaking, common modes, tail headroom, linearity) and at the crossed corners
*   (the crossed-corners record).
*
* Small-signal plan (per side): gm = 17.4 mS at 0.84 mA (gm/ID 20.7 at Vgs 0.23 V, own op at tt);
* gm*Rs/2 = 4.8, so the peaking could reach 1 + gm*Rs/2 (15.6 dB) with no other pole; at the top code the zero
* sits near 1.3 GHz (Rs = 550 Ohm, Cs = 15 x 30 fF / 2 = 225 fF between the sources).
*
.subckt ctle_stage inp inn outp outn b3 b2 b1 b0 vbn vdd vss dvtp=0 dvtn=0

* loads: 0.84 mA x 200 Ohm = 0.17 V drop puts the output common mode at 0.53 V at tt, 0.48 V at ss (0.665 V,
* +15 % R): the next stage's input common mode, which leaves its tail 0.25 V at ss against a Vdsat of 0.18 V
* (220 Ohm left 0.19 V); 200 Ohm into about 30 fF (next stage's gate, own drains, wire) is a pole near 26 GHz
RLp vdd outp {200*res_scale}
RLn vdd outn {200*res_scale}

* input pair: slvt for headroom; 384 fins at 2.2 uA/fin is gm/ID 20.7, gm 17.4 mS and Vgs 0.23 V at tt (own op),
* so a 0.50 V input common mode leaves 0.27 V across the tail. 192 fins (gm/ID 14.8, Vgs 0.27 V) left the tails
* 0.19 to 0.20 V at ss; the lower density buys the headroom, and Rs is raised with it to keep the linear range
* I*(Rs + 2/gm). Cgg 13.8 fF at tt (op), of which the degeneration bootstraps part
N1 outn inp sp vss nmos_slvt nfin=384 delvtrand={dvtp}
N2 outp inn sn vss nmos_slvt nfin=384 delvtrand={dvtn}

* tails: mirrors of vbn (10 uA per fin in the 2-fin diode); at Vds 0.27..0.30 V a fin carries 9.5..9.7 uA (own
* op at tt), so 88 fins give 0.84..0.85 mA per side and keep the stage within 1.2 mW; Vdsat 0.15 V at tt
Nt1 sp vbn vss vss nmos_lvt nfin=88
Nt2 sn vbn vss vss nmos_lvt nfin=88

* fixed degeneration: 550 Ohm between the sources. It sets the DC gain (-4.0 dB per stage at tt) at every code (R2)
* and keeps stage 1 linear: the pair cuts off only when the current in Rs reaches the 0.84 mA tail, 0.46 V across
* Rs, well beyond the 0.225 V differential peak at the pads (see Figures above); 500 Ohm with the 384-fin pair gave
* 0.939 / 0.919 at ss (codes 0 / 15) against 0.944 / 0.923 with 550 Ohm
Rs sp sn {550*res_scale}

* mid-band shelf: 1 kOhm in series with 500 fF between the sources, fixed at every code. The capacitor blocks DC,
* so the DC gain is still Rs's alone (R2); from about 200 MHz up the branch lowers the degeneration from 275 to
* 177 Ohm per side, a shelf of about 3 dB per stage (corners 1/(2 pi (Rs + 1k) 500f) = 205 MHz and
* 1/(2 pi 1k 500f) = 318 MHz) that takes out the channel's skin-effect loss between 0.2 and 1 GHz, which a single
* zero near 1.3 GHz leaves as a long tail. First cut's PRBS7 runs through the channel at tt, code 8 (Rs 500 Ohm):
* buffer eye 278 mV / 0.83 UI without it, 402 mV / 0.90 UI with it (Rlf 1.5 k / 300 fF gave 372 mV)
Rlf sp xlf {1k*res_scale}
Clf xlf sn {500f*cap_scale}

* boost bank: branch k is a capacitor of 2^k x 30 fF from each source to its own node, and an nmos_lvt switch
* of 2^k x 16 fins between the two nodes; a branch adds 2^k x 15 fF between the sources when its bit is high.
* Unit 30 fF: top code puts the zero near 1.3 GHz, so the two-stage 8 GHz-over-DC gain clears 12 dB at ss
* with 8 dB to spare (room for a lossier channel), and the smallest step (14 -> 15, where the boost saturates) is
* 0.32 dB at ss.
* Switch: 16 fins per unit is 330 Ohm on at tt, 450 Ohm at ss (own op: 443 Ohm for 12 fins at Vgs = vdd, node
* at 0 V); scaled with the capacitor, so every branch has the same 5 ps RC (a 32 GHz pole) and the weights stay
* binary (monotonic by construction). 12 fins gave 0.45 dB less at ss, 24 fins 0.45 dB more for 1.5x the
* off-state drain capacitance.
* Rb ties each switch node to vss through 1 MOhm, for DC only: an on switch sees Vgs = vdd and an off switch
* leaves its nodes defined. An off branch puts C + Rb from each source to vss, in parallel with Rs/2 = 275 Ohm;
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
