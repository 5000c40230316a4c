* pi -- Dabrel phase interpolator: quadrature 8 GHz clocks in, rail-to-rail ck/ckb out, 64 codes per period
*
* What it does: takes the bench's rail-to-rail I/Q clocks and their complements, swaps each pair's polarity
* by CMOS pass gates (sel_i, sel_q), AC-couples and slows each clock with an RC so that it reaches the mixer
* as a near-sine wave centred on the mixer's own common mode (R8), mixes +-I and +-Q in a CML
* current-steering interpolator of 16 unit tails (tail j on the Q pair when th[j] = 1, else on the I pair),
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
*   measured 0.564 mW tt, 0.519 mW ss, 0.624 mW ff (bench pi, 2026-12-20).
* Devices: 143 transistors (bench pi prints the count; the first cut had 235, one pair of pairs per cell).
* Steps (bench pi, 64 codes and the wrap, 2026-12-20): tt 1.73..2.81 ps, ss 1.34..3.18 ps, ff 1.25..2.67 ps,
*   monotonic; absolute delay bench I -> ck at code 0: 67.8 ps tt, 91.7 ps ss, 52.8 ps ff. ck/ckb: duty within
*   0.85 % (tt), 1.34 % (ss), 0.61 % (ff) of 50 %; ck rise to ckb fall within 1.09 ps (tt), 1.96 ps (ss), 0.77 ps
*   (ff) at every code. The tt and ss figures are from the scratch runs of this netlist (bench pi on a netlist
*   equal to this file but for comments, /tmp/dabrel/frontend/pi), ff from bench pi on this file. Doubled wire
*   loads (bench pi, tt, wire_scale 2, 2026-12-20): 1.72..2.75 ps, skew 1.09 ps.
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
*      (vdd - Vgs)/2 of headroom at every corner: vcm 0.549 / 0.530 / 0.568 V, tail Vds 0.211 / 0.183 / 0.244 V
*      at tt / ss / ff (op).
* Rv1 = Rv2: (0.70 - 0.40) V / 15 kOhm = 20 uA, 10 uA per fin in the 2-fin replica, the bias diode's density
Rv1 vdd vcm {7.5k*res_scale}
Rv2 vcm vx {7.5k*res_scale}
Nvx vx vx vss vss nmos_lvt nfin=2
* 200 fF holds vcm; the four Rb currents cancel in pairs (complementary clocks)
Cvcm vcm vss {200f*cap_scale}
* local decoupling of vbn against the tail gates' coupling
Cvbn vbn vss {100f*cap_scale}
*
* ---- mixer: one I pair and one Q pair, shared by 16 unit cells, each a 40 uA tail on the I pair's sources or on
*      the Q pair's. A shared pair's current, and with it its gm/ID, moves with the code: at low current density it
*      sits in weak inversion, where the gm of a unit is larger than at full current, so the small weight next to a
*      pure phase counts more than (16 - n_q) : n_q. That evens out the sine law's short steps near the pure
*      phases (atan(n_q / (16 - n_q)): 3.6 deg next to a pure phase, 7.2 deg mid-quadrant); how far depends on
*      the pairs' fins (bench pi at tt, 2026-12-20: 64 fins 1.38..3.24 ps, too far; 128 fins 1.65..2.90 ps, both
*      with Cg 16 fF and no neutralisation; 192 fins as below 1.73..2.81 ps; the first cut's per-cell pairs,
*      linear weights, 1.18..2.31 ps).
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
X0 si sq th0 vbn vdd vss pi_cell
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
X15 si sq th15 vbn vdd vss pi_cell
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
.ends pi
*
* ---- unit cell: one 40 uA tail on the I pair's sources (th = 0) or one on the Q pair's (th = 1). The tails'
*      gates are switched between vbn and vss, so no switch sits in the current path (0.7 V leaves no room for
*      one). Six devices: the first cut's twelve (a th inverter, four gate switches and a pair of pairs per cell)
*      were half of the lane's interpolator cost.
.subckt pi_cell si sq th vbn vdd vss
* gi = vbn when th = 0, else 0: an inverter supplied from vbn (no DC current; 1 fin each drives one 4-fin gate).
* Its pmos sees Vsg = vbn (0.40 V tt, 0.43 V ss) when on and is held off by th = vdd above its source
Ngip gi th vbn vdd pmos_lvt nfin=1
Ngin gi th vss vss nmos_lvt nfin=1
* gq = vbn when gi = 0 (th = 1), else 0: a second inverter from vbn, driven by gi (0 or vbn), so no th inverter is
* needed; 1 fin each
Ngqp gq gi vbn vdd pmos_lvt nfin=1
Ngqn gq gi vss vss nmos_lvt nfin=1
* tails 4 fins: twice the 2-fin bias diode, 40 uA nominal, 37 uA at the 0.21..0.27 V they get (own dc sweep)
Nti si gi vss vss nmos_lvt nfin=4
Ntq sq gq vss vss nmos_lvt nfin=4
Cw_gi gi vss {wire_cap*wire_scale*cap_scale}
Cw_gq gq vss {wire_cap*wire_scale*cap_scale}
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
