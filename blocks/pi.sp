* pi -- Dabrel phase interpolator: quadrature 8 GHz clocks in, rail-to-rail ck/ckb out, 64 codes per period
*
* What it does: takes the bench's rail-to-rail I/Q clocks and their complements, swaps each pair's polarity
* by CMOS pass gates (sel_i, sel_q), AC-couples and slows each clock with an RC so that it reaches the mixer
* as a near-sine wave centred on the mixer's own common mode (R8), mixes +-I and +-Q in a CML
* current-steering interpolator of 16 unit cells (cell j's tail steered to the Q pair when th[j] = 1, else to the
* I pair, through two switches, so that its current stays on while the code changes),
* and turns the mixer output into complementary rail-to-rail ck, ckb by AC-coupled inverters that a replica
* biases at their trip point.
*
* Ports: cki ckib ckq ckqb sel_i sel_q th15 ... th0 ck ckb vbn vdd vss
*   cki ckib ckq ckqb  bench clocks, 0..vdd, 8 GHz, 15 ps edges, Q lags I by T/4 = 31.25 ps
*   sel_i sel_q        1 inverts I / Q (static CMOS)
*   th15 ... th0       thermometer: th[j] = 1 puts cell j on the Q pair (static CMOS)
*   ck ckb             rail-to-rail, complementary; each drives two slicer clocks and one div2 input
*   vbn                gate of the bias leaf's 2-fin nmos_lvt diode at 20 uA (10 uA per fin)
* Code mapping (doc/interfaces.md, Interpolator code): q = code[5:4], k = code[3:0];
*   q = 0: sel_i 0, sel_q 0, n_q = k      (+I .. +Q)
*   q = 1: sel_i 1, sel_q 0, n_q = 16 - k (+Q .. -I)
*   q = 2: sel_i 1, sel_q 1, n_q = k      (-I .. -Q)
*   q = 3: sel_i 0, sel_q 1, n_q = 16 - k (-Q .. +I)
*   th[j] = 1 for j < n_q; the edge moves later by T/64 = 1.95 ps per code, through the wrap 63 -> 0.
* Budget: 3.5 mW at tt from vdd (bench clocks not counted; they only charge the input RC and coupling caps);
*   measured 0.530 mW tt, 0.444 mW ss, 0.608 mW ff (bench pi on this file, 2026-12-20; the gate-switched cells
*   before: 0.564 / 0.520 / 0.625 mW: the steered tail stands 0.13..0.24 V below its switch and draws a little less).
* Devices: 127 transistors (bench pi prints the count; 143 with the gate-switched cells, 235 in the first cut).
* Steps (bench pi on this file, 64 codes and the wrap, 2026-12-20): tt 1.710..2.592 ps, ss 1.654..2.810 ps,
*   ff 1.205..2.673 ps, monotonic; absolute delay bench I -> ck at code 0: 68.5 ps tt, 88.6 ps ss, 53.4 ps ff.
*   ck/ckb: duty within 0.57 % (tt), 0.70 % (ss), 0.44 % (ff) of 50 %; ck rise to ckb fall within 0.70 ps (tt),
*   0.94 ps (ss), 0.60 ps (ff) at every code. Before (gate-switched cells, the same bench on scratch copies,
*   2026-12-20): tt 1.699..2.776, ss 1.352..3.242, ff 1.223..2.654 ps; duty 0.88 / 1.46 / 0.64 %; skew 1.09 / 2.12 /
*   0.82 ps. Doubled wire loads (bench pi, tt, wire_scale 2, 2026-12-20): 1.680..2.548 ps, skew 0.71 ps.
* Code changes (glitch deck, doc/notes.md Interpolator, 2026-12-20; codes 42 <-> 43, 42 -> 38, 38 <-> 46, 38 -> 47,
*   47 -> 42 at eight update phases over the period): after a +-1 change no ck edge lies outside the span of the
*   old and new delay by more than 0.22 ps at tt, ss and ff (gate-switched cells: 4.87 ps at ss); after 4 to 9 code
*   changes 0.95 / 1.00 / 1.56 ps at ss / tt / ff, the converter's AC coupling (Rfp, Ckp) recalling the old phase
*   (gate-switched cells: a ck pulse lost at ss).
*   Where sel flips (codes 31 <-> 32, 31 -> 33 at eight phases): +-1 changes 0.38 / 0.75 / 0.35 ps at tt / ss / ff
*   with cells 0 and 15 delayed (below; gate-switched cells 2.51 ps at ss), 15 -> 16 1.05 ps at one phase (ss);
*   +-2 across a flip, th unchanged, 0.95 / 1.40 / 0.58 ps: the flipped clock settles through the input RC and its
*   104 ps coupling (not mended).
* Sized at: tt (and checked at ss, ff). Operating points quoted below: own op and transient probes of this
* netlist at tt (ss, ff where given).
*
.subckt pi cki ckib ckq ckqb sel_i sel_q th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 ck ckb vbn vdd vss
*
* ---- polarity swap (sel_i, sel_q): rail-to-rail pass gates ahead of the RC, so every clock path always goes
*      through exactly one on gate and all four paths stay alike
* 1 fin each: static control, drives only 4 pass-gate gates
Xsi sel_i selib vdd vss pi_inv nf=1 np=1
Xsq sel_q selqb vdd vss pi_inv nf=1 np=1
* pass gates 8+8 fins: 0.7 to 1 kOhm over the swing (own op sweep of a 2+2 gate: 2.7 to 4 kOhm), small beside
* the 4.8 kOhm of ideal R that follows, so the input RC moves with res_scale and cap_scale, not with the devices
Xti1 cki ipr selib sel_i vdd vss pi_tg
Xti2 ckib inr selib sel_i vdd vss pi_tg
Xti3 cki inr sel_i selib vdd vss pi_tg
Xti4 ckib ipr sel_i selib vdd vss pi_tg
Xtq1 ckq qpr selqb sel_q vdd vss pi_tg
Xtq2 ckqb qnr selqb sel_q vdd vss pi_tg
Xtq3 ckq qnr sel_q selqb vdd vss pi_tg
Xtq4 ckqb qpr sel_q selqb vdd vss pi_tg
*
* ---- input RC (R8): two RC sections (Ra into Ca, Rs into Cb), then the coupling cap Cc into the gate node with
*      Cg to vss and Rb to vcm. Each section is a pole near 6 GHz (2.4 kOhm into 8 fF + the next section;
*      2.4 kOhm into Cb + Cc*Cg/(Cc+Cg), about 10 fF): the 0.7 V, 15 ps edges reach the gates as near-sine
*      waves whose edges last the whole half period (>= 31 ps, R8); a single pole left a cusp at each source
*      edge, and the interpolation law leaned (doc/notes.md). Cc/(Cc+Cg) = 0.38 with the two poles leaves
*      +-32 mV per side at the gates at tt (+-23 mV ss, +-45 mV ff; first cut's figures, with Cg 16 fF and the
*      per-cell pairs' 2 fF of gate), inside the pairs' steering window.
*      Rb*(Cc+Cg) = 104 ps: the coupling settles within 1 ns after start-up; the high-pass corner (1.5 GHz) is
*      the same for all four clocks, so it moves every code alike.
Raip ipr ipa {2.4k*res_scale}
Rain inr ina {2.4k*res_scale}
Raqp qpr qpa {2.4k*res_scale}
Raqn qnr qna {2.4k*res_scale}
Caip ipa vss {8f*cap_scale}
Cain ina vss {8f*cap_scale}
Caqp qpa vss {8f*cap_scale}
Caqn qna vss {8f*cap_scale}
Rsip ipa ipb {2.4k*res_scale}
Rsin ina inb {2.4k*res_scale}
Rsqp qpa qpb {2.4k*res_scale}
Rsqn qna qnb {2.4k*res_scale}
Cbip ipb vss {4f*cap_scale}
Cbin inb vss {4f*cap_scale}
Cbqp qpb vss {4f*cap_scale}
Cbqn qnb vss {4f*cap_scale}
Ccip ipb ip {10f*cap_scale}
Ccin inb in {10f*cap_scale}
Ccqp qpb qp {10f*cap_scale}
Ccqn qnb qn {10f*cap_scale}
Cgip ip vss {12f*cap_scale}
Cgin in vss {12f*cap_scale}
Cgqp qp vss {12f*cap_scale}
Cgqn qn vss {12f*cap_scale}
Rbip ip vcm {4k*res_scale}
Rbin in vcm {4k*res_scale}
Rbqp qp vcm {4k*res_scale}
Rbqn qn vcm {4k*res_scale}
*
* ---- mixer input common mode (R8): vcm = (vdd + Vgs)/2 from a replica of the bias diode, so the tails keep
*      (vdd - Vgs)/2 of headroom at every corner: vcm 0.549 / 0.530 / 0.568 V, pair sources 0.273 / 0.265 / 0.296 V
*      at tt / ss / ff (bench pi's tail_vds_v, v(si) at code 0); each tail sits below a 2-fin switch (pi_cell).
* Rv1 = Rv2: (0.70 - 0.40) V / 15 kOhm = 20 uA, 10 uA per fin in the 2-fin replica, the bias diode's density
Rv1 vdd vcm {7.5k*res_scale}
Rv2 vcm vx {7.5k*res_scale}
Nvx vx vx vss vss nmos_lvt nfin=2
* 200 fF holds vcm; the four Rb currents cancel in pairs (complementary clocks)
Cvcm vcm vss {200f*cap_scale}
* local decoupling of vbn against the tails' gate-drain coupling (the tails' gates no longer switch: pi_cell)
Cvbn vbn vss {100f*cap_scale}
*
* ---- mixer: one I pair and one Q pair, shared by 16 unit cells, each a 40 uA tail steered to the I pair's
*      sources or to the Q pair's. A shared pair's current, and with it its gm/ID, moves with the code: at low
*      current density it sits in weak inversion, where the gm of a unit is larger than at full current, so the
*      small weight next to a pure phase counts more than (16 - n_q) : n_q. That evens out the sine law's short
*      steps near the pure phases (atan(n_q / (16 - n_q)): 3.6 deg next to a pure phase, 7.2 deg mid-quadrant);
*      how far depends on the pairs' fins (bench pi at tt, 2026-12-20: 64 fins 1.38..3.24 ps, too far; 128 fins
*      1.65..2.90 ps, both with Cg 16 fF and no neutralisation; 192 fins as below 1.73..2.81 ps; the first cut's
*      per-cell pairs, linear weights, 1.18..2.31 ps).
* 192 fins: 0.6 mA at full weight is 3.1 uA/fin (the first cut's per-cell pairs ran at 9.3 uA/fin); the
* gate load (Cgg 4.5 fF off, 6.8 fF at full current, own op) is taken from Cg (12 fF, first cut 16 fF), so the
* gates' swing stays where it was
NPIP on ip si vss nmos_lvt nfin=192
NPIN op in si vss nmos_lvt nfin=192
NPQP on qp sq vss nmos_lvt nfin=192
NPQN op qn sq vss nmos_lvt nfin=192
* neutralisation: Cgd of a 192-fin pair device is 2.25 fF on or off (own op at tt); the cross-coupled copies cancel
* each pair's gate-to-drain feedthrough, which otherwise flips sign with sel_i or sel_q at a pure phase, where the
* flipped pair carries no current
CNIP ip op {2.25f*cap_scale}
CNIN in on {2.25f*cap_scale}
CNQP qp op {2.25f*cap_scale}
CNQN qn on {2.25f*cap_scale}
* cells 0 and 15 are the ones that move where sel flips (n_q 1 <-> 0 at codes 31/32 and 63/0, 15 <-> 16 at 15/16
* and 47/48). Entering a pair whose clock was just inverted, a unit saw that clock still settling through the input
* RC and its 104 ps coupling: 32 -> 31 put the first ck edge 3.49 ps late at ss. 20 kOhm into 2 fF (about 40 ps with
* the cell's gates) delays their handover past the worst of it: 0.38 / 0.75 / 0.35 ps at tt / ss / ff over eight
* update phases (glitch deck, codes 31 <-> 32, 31 -> 33, 2026-12-20), but 15 -> 16 (leaving) 1.05 ps at one phase
* at ss; 80 ps made the units leave the flipped pair too late (3.03 ps at ss)
Rd0 th0 thd0 {20k*res_scale}
Cd0 thd0 vss {2f*cap_scale}
X0 si sq thd0 vbn vdd vss pi_cell
X1 si sq th1 vbn vdd vss pi_cell
X2 si sq th2 vbn vdd vss pi_cell
X3 si sq th3 vbn vdd vss pi_cell
X4 si sq th4 vbn vdd vss pi_cell
X5 si sq th5 vbn vdd vss pi_cell
X6 si sq th6 vbn vdd vss pi_cell
X7 si sq th7 vbn vdd vss pi_cell
X8 si sq th8 vbn vdd vss pi_cell
X9 si sq th9 vbn vdd vss pi_cell
X10 si sq th10 vbn vdd vss pi_cell
X11 si sq th11 vbn vdd vss pi_cell
X12 si sq th12 vbn vdd vss pi_cell
X13 si sq th13 vbn vdd vss pi_cell
X14 si sq th14 vbn vdd vss pi_cell
Rd15 th15 thd15 {20k*res_scale}
Cd15 thd15 vss {2f*cap_scale}
X15 si sq thd15 vbn vdd vss pi_cell
* 1 kOhm: 16 x 37 uA = 0.59 mA; output common mode 0.41 V at tt (0.35 V ss, 0.48 V ff); the pairs keep at least
* 0.12 V of Vds at the lowest swing, so they stay saturated. First cut's swing per side at a pure phase /
* mid-quadrant: 0.15 / 0.10 Vpp tt, 0.07 / 0.05 Vpp ss, 0.23 / 0.17 Vpp ff.
* The larger load gives the converter more swing: its delay moves with the mixer's amplitude, which dips at
* mid-quadrant (doc/notes.md). Cl (6 fF) with the drains, the neutralisation and the coupling caps puts the load
* pole near 8 GHz, a third pole that rounds the summed wave further (it filters the sum, so it does not upset the
* weights); the first cut's 10 fF was cut by the 4.5 fF that the neutralisation caps add.
Rlp vdd op {1k*res_scale}
Rln vdd on {1k*res_scale}
Clp op vss {6f*cap_scale}
Cln on vss {6f*cap_scale}
*
* ---- CML to CMOS: AC coupling into inverters biased at their trip point by a replica, then three inverters;
*      cross-coupled 1-fin inverters at the second stage keep ck and ckb complementary. The bias comes from a
*      replica (a 2+2 fin inverter with input tied to output: 0.337 V at tt, the trip point of the 4+4 fin
*      stage, sizing/tables/tt/delay.csv) through Rb2, not from a feedback resistor around each inverter: a
*      self-biased inverter settles where its output's average equals its input's, which moves with the swing
*      and shifted the edge by up to 5 ps between codes at ss (doc/notes.md).
* 20 fF: 20x the inverter's gate (4+4 fins, about 0.4 fF), so the coupling loses little of the swing
Ckp op xp {20f*cap_scale}
Ckn on xn {20f*cap_scale}
* 5 kOhm: Rb2*C = 100 ps, settled within 1 ns; high-pass corner 1.6 GHz, the same at every code
Rfp xp vtrip {5k*res_scale}
Rfn xn vtrip {5k*res_scale}
* replica 2+2 fins (same ratio as the 4+4 fin stage, so the same trip point), 10 uA at tt
Xrep vtrip vtrip vdd vss pi_inv nf=2 np=2
Cvt vtrip vss {50f*cap_scale}
* 4+4 fins: gain stage at its trip point (0.337 V tt), about 20 uA of bias current each (own op)
X1p xp y1p vdd vss pi_inv nf=4 np=4
X1n xn y1n vdd vss pi_inv nf=4 np=4
* 4+4 fins: second gain stage
X2p y1p y2p vdd vss pi_inv nf=4 np=4
X2n y1n y2n vdd vss pi_inv nf=4 np=4
* 1+1 fin cross-coupled pair: pulls y2p, y2n apart so ck and ckb stay complementary (skew < 1 ps at tt)
Xkp y2p y2n vdd vss pi_inv nf=1 np=1
Xkn y2n y2p vdd vss pi_inv nf=1 np=1
* 8+8 and 16+18 fins: fan-out of about 4 per stage up to the load of two slicer clocks, one div2 input and the
* wire (about 8 fF): FO4 of 7 ps (sizing/tables/tt/delay.csv). The 18 pmos fins of the last stage (not 16)
* even out its rise and fall so that ck rise and ckb fall cross within 1 ps (own sweep: 16 gave -1.5 ps)
X3p y2p y3p vdd vss pi_inv nf=8 np=8
X3n y2n y3n vdd vss pi_inv nf=8 np=8
X4p y3p ck vdd vss pi_inv nf=16 np=18
X4n y3n ckb vdd vss pi_inv nf=16 np=18
*
* wire load on every local net
Cw_selib selib vss {wire_cap*wire_scale*cap_scale}
Cw_selqb selqb vss {wire_cap*wire_scale*cap_scale}
Cw_ipr ipr vss {wire_cap*wire_scale*cap_scale}
Cw_inr inr vss {wire_cap*wire_scale*cap_scale}
Cw_qpr qpr vss {wire_cap*wire_scale*cap_scale}
Cw_qnr qnr vss {wire_cap*wire_scale*cap_scale}
Cw_ipa ipa vss {wire_cap*wire_scale*cap_scale}
Cw_ina ina vss {wire_cap*wire_scale*cap_scale}
Cw_qpa qpa vss {wire_cap*wire_scale*cap_scale}
Cw_qna qna vss {wire_cap*wire_scale*cap_scale}
Cw_ipb ipb vss {wire_cap*wire_scale*cap_scale}
Cw_inb inb vss {wire_cap*wire_scale*cap_scale}
Cw_qpb qpb vss {wire_cap*wire_scale*cap_scale}
Cw_qnb qnb vss {wire_cap*wire_scale*cap_scale}
Cw_ip ip vss {wire_cap*wire_scale*cap_scale}
Cw_in in vss {wire_cap*wire_scale*cap_scale}
Cw_qp qp vss {wire_cap*wire_scale*cap_scale}
Cw_qn qn vss {wire_cap*wire_scale*cap_scale}
Cw_vcm vcm vss {wire_cap*wire_scale*cap_scale}
Cw_vx vx vss {wire_cap*wire_scale*cap_scale}
Cw_op op vss {wire_cap*wire_scale*cap_scale}
Cw_on on vss {wire_cap*wire_scale*cap_scale}
Cw_si si vss {wire_cap*wire_scale*cap_scale}
Cw_sq sq vss {wire_cap*wire_scale*cap_scale}
Cw_vtrip vtrip vss {wire_cap*wire_scale*cap_scale}
Cw_xp xp vss {wire_cap*wire_scale*cap_scale}
Cw_xn xn vss {wire_cap*wire_scale*cap_scale}
Cw_y1p y1p vss {wire_cap*wire_scale*cap_scale}
Cw_y1n y1n vss {wire_cap*wire_scale*cap_scale}
Cw_y2p y2p vss {wire_cap*wire_scale*cap_scale}
Cw_y2n y2n vss {wire_cap*wire_scale*cap_scale}
Cw_y3p y3p vss {wire_cap*wire_scale*cap_scale}
Cw_y3n y3n vss {wire_cap*wire_scale*cap_scale}
Cw_thd0 thd0 vss {wire_cap*wire_scale*cap_scale}
Cw_thd15 thd15 vss {wire_cap*wire_scale*cap_scale}
.ends pi
*
* ---- unit cell: one tail, always on at vbn, steered by two switches to the I pair's sources (th = 0) or to the
*      Q pair's (th = 1), so the cell's current does not stop or double while the code changes. Five devices
*      (the previous cell had six: 16 fewer in the pi, R7).
*      The previous cell switched two tails' gates between vbn and vss (gi = not th, gq = not gi, from vbn): on
*      th 0 -> 1 gi fell within 10 ps and gq rose over 30 ps only after it (a 1-fin pmos at Vsg = vbn), so the
*      cell's 37 uA stopped for about 20 ps; on th 1 -> 0 gq fell only as gi rose; and each change drew one gate's
*      charge from vbn (100 fF, about 200 ps to recover), which moved all 16 tails at once. Both are common-mode
*      current steps, and the converter below is single-ended per side, so they moved ck: the first edge after
*      42 -> 43 came 4.84 ps early at ss (doc/notes.md, Interpolator; glitch deck, 2026-12-20).
.subckt pi_cell si sq th vbn vdd vss
* thb for the I switch. 8 pmos fins against one rvt nmos fin put its trip point high, so the I switch turns on
* early when th falls and off late when th rises: the switches overlap in both directions (both on splits the
* tail's current, which is harmless), where a gap would starve the tail and pull nt and the pairs' sources down
* (the first try, 2+1 lvt fins with 8-fin lvt switches, left a gap on th 1 -> 0: 46 -> 38 came 5.8 ps early, ss)
Ntbp thb th vdd vdd pmos_lvt nfin=8
Ntbn thb th vss vss nmos_rvt nfin=1
* tail 4 fins: twice the 2-fin bias diode; its gate stays at vbn, so a code change draws no charge from vbn.
* Vds (nt) 0.17..0.19 / 0.13..0.14 / 0.21..0.24 V at tt / ss / ff (glitch deck, code 42): the 2-fin switch stands
* as a cascode above it, so the pair's source level no longer reaches the tail
Nt nt vbn vss vss nmos_lvt nfin=4
* switches 2 fins slvt: a switch's gate edge (0.7 V) injects its gate charge into nt and the pair's source, a
* common-mode kick; 8 fins kicked the mixer's common mode by 20 mV (2.1 to 2.8 ps early edges at ss), 2 fins do
* not. slvt keeps the on switch's drop and the both-off window small at 2 fins
Nsi si thb nt vss nmos_slvt nfin=2
Nsq sq th nt vss nmos_slvt nfin=2
Cw_thb thb vss {wire_cap*wire_scale*cap_scale}
Cw_nt nt vss {wire_cap*wire_scale*cap_scale}
.ends pi_cell
*
* pass gate, 8+8 fins
.subckt pi_tg a b en enb vdd vss
Nn a en b vss nmos_lvt nfin=8
Np a enb b vdd pmos_lvt nfin=8
.ends pi_tg
*
* inverter, nf nmos fins and np pmos fins
.subckt pi_inv a y vdd vss nf=2 np=2
Np y a vdd vdd pmos_lvt nfin={np}
Nn y a vss vss nmos_lvt nfin={nf}
.ends pi_inv
