.subckt pi cki ckib ckq ckqb sel_i sel_q th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0 ck ckb vbn vdd vss
* POLARITY SWAP
Xsi sel_i selib vdd vss pi_inv nf=1 np=1 $ 1+1 fins: static, drives four pass-gate gates
Xsq sel_q selqb vdd vss pi_inv nf=1 np=1 $ as Xsi
Xti1 cki ipr selib sel_i vdd vss pi_tg $ 8+8 fins: 0.7 to 1 kOhm, small beside the 4.8 kOhm of ideal R behind it
Xti2 ckib inr selib sel_i vdd vss pi_tg $ as Xti1
Xti3 cki inr sel_i selib vdd vss pi_tg $ as Xti1
Xti4 ckib ipr sel_i selib vdd vss pi_tg $ as Xti1
Xtq1 ckq qpr selqb sel_q vdd vss pi_tg $ as Xti1
Xtq2 ckqb qnr selqb sel_q vdd vss pi_tg $ as Xti1
Xtq3 ckq qnr sel_q selqb vdd vss pi_tg $ as Xti1
Xtq4 ckqb qpr sel_q selqb vdd vss pi_tg $ as Xti1
*
* INPUT RC
* two poles near 6 GHz turn the 15 ps edges into near-sines whose edges last the half period (R8)
Raip ipr ipa {2.4k*res_scale} $ first pole: 2.4 kOhm into 8 fF and the next section
Rain inr ina {2.4k*res_scale} $ as Raip
Raqp qpr qpa {2.4k*res_scale} $ as Raip
Raqn qnr qna {2.4k*res_scale} $ as Raip
Caip ipa vss {8f*cap_scale} $ first pole
Cain ina vss {8f*cap_scale} $ as Caip
Caqp qpa vss {8f*cap_scale} $ as Caip
Caqn qna vss {8f*cap_scale} $ as Caip
Rsip ipa ipb {2.4k*res_scale} $ second pole: 2.4 kOhm into about 10 fF (Cb and Cc in series with Cg)
Rsin ina inb {2.4k*res_scale} $ as Rsip
Rsqp qpa qpb {2.4k*res_scale} $ as Rsip
Rsqn qna qnb {2.4k*res_scale} $ as Rsip
Cbip ipb vss {4f*cap_scale} $ second pole
Cbin inb vss {4f*cap_scale} $ as Cbip
Cbqp qpb vss {4f*cap_scale} $ as Cbip
Cbqn qnb vss {4f*cap_scale} $ as Cbip
Ccip ipb ip {10f*cap_scale} $ Cc/(Cc+Cg) 0.38: +-31 mV at the gates (tt), inside the pairs' steering window
Ccin inb in {10f*cap_scale} $ as Ccip
Ccqp qpb qp {10f*cap_scale} $ as Ccip
Ccqn qnb qn {10f*cap_scale} $ as Ccip
Cgip ip vss {12f*cap_scale} $ 12 fF plus the pairs' 4.5 to 6.8 fF of gate: the first cut's 16 fF
Cgin in vss {12f*cap_scale} $ as Cgip
Cgqp qp vss {12f*cap_scale} $ as Cgip
Cgqn qn vss {12f*cap_scale} $ as Cgip
Rbip ip vcm {4k*res_scale} $ Rb(Cc+Cg) 104 ps: settled within 1 ns, corner 1.5 GHz for all four clocks
Rbin in vcm {4k*res_scale} $ as Rbip
Rbqp qp vcm {4k*res_scale} $ as Rbip
Rbqn qn vcm {4k*res_scale} $ as Rbip
*
* MIXER COMMON MODE
* vcm = vdd - 0.77 (vdd - Vgs) from a replica of the bias diode (T6)
Rv1 vdd vcm {11.5k*res_scale} $ 11.5 of 15 kOhm: pair sources near 0.20 V, pair and tail Vds 0.127 / 0.134 V at ss
Rv2 vcm vx {3.5k*res_scale} $ 15 kOhm in all: 20 uA, 10 uA per fin in the replica
Nvx vx vx vss vss nmos_lvt nfin=2 $ 2 fins: the bias diode's density
Cvcm vcm vss {200f*cap_scale} $ holds vcm; the four Rb currents cancel in pairs
Cvbn vbn vss {100f*cap_scale} $ vbn against the tails' gate-drain coupling
*
* MIXER PAIRS
NPIP on ip si vss nmos_lvt nfin=192 $ 192 fins: 3 uA/fin at full weight, flattest law of 64, 128, 192
NPIN op in si vss nmos_lvt nfin=192 $ as NPIP
NPQP on qp sq vss nmos_lvt nfin=192 $ as NPIP
NPQN op qn sq vss nmos_lvt nfin=192 $ as NPIP
* NEUTRALISATION
CNIP ip op {2.25f*cap_scale} $ Cgd of a 192-fin pair device, on or off (own op, tt)
CNIN in on {2.25f*cap_scale} $ as CNIP
CNQP qp op {2.25f*cap_scale} $ as CNIP
CNQN qn on {2.25f*cap_scale} $ as CNIP
*
* UNIT CELLS
* cells 0 and 15 move where sel flips: their handover waits for the flipped clock to settle
Rd0 th0 thd0 {20k*res_scale} $ 20 kOhm into 2 fF and the cell, about 40 ps: 0.75 ps at a flip (ss), 80 ps 3.03
Cd0 thd0 vss {2f*cap_scale} $ as Rd0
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
Rd15 th15 thd15 {20k*res_scale} $ as Rd0
Cd15 thd15 vss {2f*cap_scale} $ as Rd0
X15 si sq thd15 vbn vdd vss pi_cell
*
* LOAD
Rlp vdd op {0.65k*res_scale} $ 0.65 kOhm: 0.18 to 0.19 V drop at ss, the one-cell pair keeps 0.127 V of Vds (T6)
Rln vdd on {0.65k*res_scale} $ as Rlp
Clp op vss {6f*cap_scale} $ with the drains and the coupling caps, a third pole that rounds the sum
Cln on vss {6f*cap_scale} $ as Clp
*
* CML TO CMOS
Ckp op xp {20f*cap_scale} $ 20 fF: 20 times the first inverter's gate
Ckn on xn {20f*cap_scale} $ as Ckp
Rfp xp vtrip {5k*res_scale} $ 5 kOhm: 100 ps, corner 1.6 GHz, the same at every code
Rfn xn vtrip {5k*res_scale} $ as Rfp
Xrep vtrip vtrip vdd vss pi_inv nf=2 np=2 $ 2+2 fins: the 4+4 stage's ratio, its trip point (0.337 V tt), 10 uA
Cvt vtrip vss {50f*cap_scale} $ holds vtrip
X1p xp y1p vdd vss pi_inv nf=4 np=4 $ 4+4 fins: gain stage at its trip point, about 20 uA
X1n xn y1n vdd vss pi_inv nf=4 np=4 $ as X1p
X2p y1p y2p vdd vss pi_inv nf=4 np=4 $ 4+4 fins: second gain stage
X2n y1n y2n vdd vss pi_inv nf=4 np=4 $ as X2p
Xkp y2p y2n vdd vss pi_inv nf=1 np=1 $ 1+1 fins: keeps ck and ckb complementary
Xkn y2n y2p vdd vss pi_inv nf=1 np=1 $ as Xkp
*
* OUTPUT DRIVERS
X3p y2p y3p vdd vss pi_inv nf=8 np=8 $ 8+8 fins: fan-out of about 4
X3n y2n y3n vdd vss pi_inv nf=8 np=8 $ as X3p
X4p y3p ck vdd vss pi_inv nf=16 np=18 $ 16+18 fins: slicers, div2 and wire at FO4; 18 p fins even ck and ckb
X4n y3n ckb vdd vss pi_inv nf=16 np=18 $ as X4p
*
* WIRE LOADS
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
.subckt pi_cell si sq th vbn vdd vss
* STEERING CONTROL
* the inverter trips high, so the two switches overlap in both directions and the tail never starves
Ntbp thb th vdd vdd pmos_lvt nfin=8 $ 8 fins against one rvt fin: trip point high
Ntbn thb th vss vss nmos_rvt nfin=1 $ 1 rvt fin: trip point high
* TAIL
Nt nt vbn vss vss nmos_lvt nfin=4 $ 4 fins: twice the bias diode; always on, so a code change draws nothing from vbn
* STEERING SWITCHES
Nsi si thb nt vss nmos_slvt nfin=4 $ 4 fins: 0.06 V drop at ss (2 fins 0.14 V), no added kick at a code change
Nsq sq th nt vss nmos_slvt nfin=4 $ as Nsi
* WIRE LOADS
Cw_thb thb vss {wire_cap*wire_scale*cap_scale}
Cw_nt nt vss {wire_cap*wire_scale*cap_scale}
.ends pi_cell
*
.subckt pi_tg a b en enb vdd vss
Nn a en b vss nmos_lvt nfin=8 $ 8 fins: 0.7 to 1 kOhm with the pmos
Np a enb b vdd pmos_lvt nfin=8 $ as Nn
.ends pi_tg
*
.subckt pi_inv a y vdd vss nf=2 np=2
Np y a vdd vdd pmos_lvt nfin={np}
Nn y a vss vss nmos_lvt nfin={nf}
.ends pi_inv
