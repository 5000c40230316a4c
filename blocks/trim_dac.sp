.subckt trim_dac t6 t5 t4 t3 t2 t1 t0 sgn vmid trp trn vbn vdd vss
* REFERENCE
Nref pb vbn vss vss nmos_lvt nfin=1 $ 1 fin on vbn: 10 uA, the lane's unit
Npd x pb vdd vdd pmos_lvt nfin=4 $ the tails' master, same size as each tail
Npr pb g2 x vdd pmos_lvt nfin=16 $ the pair's size on g2: Npd's drain sits where the tails' drains sit at code 0
* TAILS
Nt1 s1 pb vdd vdd pmos_lvt nfin=4 $ 10 uA, a 1:1 copy of Npd
Nt2 s2 pb vdd vdd pmos_lvt nfin=4 $ 10 uA, a 1:1 copy of Npd
* STEERED PAIR
Rs s1 s2 {15k*res_scale} $ 15 kOhm against 2/gm of 7 kOhm: range spread 1.55 from rc_lo_ss to rc_hi_ff
Np1 da g1 s1 vdd pmos_lvt nfin=16 $ 16 fins at 10 uA: weak inversion, gm/ID near its best
Np2 db g2 s2 vdd pmos_lvt nfin=16 $ 16 fins at 10 uA: weak inversion, gm/ID near its best
* DIODES AND SINKS
Nda da da vss vss nmos_lvt nfin=16 $ 16 fins at 4 to 16 uA, drain near 0.24 V
Ndb db db vss vss nmos_lvt nfin=16 $ 16 fins at 4 to 16 uA, drain near 0.24 V
Nca qa da vss vss nmos_lvt nfin=16 $ 1:1 copy of Nda
Ncb qb db vss vss nmos_lvt nfin=16 $ 1:1 copy of Ndb
* SIGN CROSSBAR
Nx1 cp sgnb qa vss nmos_lvt nfin=4 $ Vgs about 0.45 V: a few mV of drop at 16 uA
Nx2 cn sgn qa vss nmos_lvt nfin=4 $ Vgs about 0.45 V: a few mV of drop at 16 uA
Nx3 cn sgnb qb vss nmos_lvt nfin=4 $ Vgs about 0.45 V: a few mV of drop at 16 uA
Nx4 cp sgn qb vss nmos_lvt nfin=4 $ Vgs about 0.45 V: a few mV of drop at 16 uA
Nip sgnb sgn vdd vdd pmos_lvt nfin=1 $ static control: minimum
Nin sgnb sgn vss vss nmos_lvt nfin=1 $ static control: minimum
* CASCODES
Ncp trp vmid cp vss nmos_lvt nfin=16 $ sources about 0.25 V under vmid at 10 uA, near the diodes' drains
Ncn trn vmid cn vss nmos_lvt nfin=16 $ sources about 0.25 V under vmid at 10 uA, near the diodes' drains
* LOADS
Rlp vdd trp {20k*res_scale} $ 20 kOhm x 10 uA: the gain buffer's load drop, so trp = trn = vmid at code 0
Rln vdd trn {20k*res_scale} $ 20 kOhm x 10 uA: the gain buffer's load drop, so trp = trn = vmid at code 0
Cp trp vss {3f*cap_scale} $ 60 ps with 20 kOhm: settles a code step within the logic's 4 words
Cn trn vss {3f*cap_scale} $ 60 ps with 20 kOhm: settles a code step within the logic's 4 words
* GATE NETWORKS
* g1 = g2 at code 0; each bit's resistor pulls g1 up by a binary weight, and g2 has all of them lumped to vss.
Rb1 vdd g1 {820k*res_scale} $ with Rz1: g = 0.18 x vdd, the pair's sources 0.3 V under vdd
Rz1 g1 vss {260k*res_scale} $ with Rb1: 149 kOhm at g1, about 0.15 ns with the pair's gate
Rb2 vdd g2 {820k*res_scale} $ as Rb1
Rz2 g2 vss {260k*res_scale} $ as Rz1
Rl2 g2 vss {1.2meg*64/127*res_scale} $ the seven bits' resistors in parallel: g2 = g1 at code 0
R6 t6 g1 {1.2meg*res_scale} $ MSB: full scale 0.17 V x vdd/0.7 on g1 - g2
R5 t5 g1 {2.4meg*res_scale} $ binary weight
R4 t4 g1 {4.8meg*res_scale} $ binary weight
R3 t3 g1 {9.6meg*res_scale} $ binary weight
R2 t2 g1 {19.2meg*res_scale} $ binary weight
R1 t1 g1 {38.4meg*res_scale} $ binary weight
R0 t0 g1 {76.8meg*res_scale} $ LSB: a bit line's 6 kOhm changes it by under a quarter LSB
* WIRE LOADS
Cw1 pb vss {wire_cap*wire_scale*cap_scale}
Cw2 x vss {wire_cap*wire_scale*cap_scale}
Cw3 s1 vss {wire_cap*wire_scale*cap_scale}
Cw4 s2 vss {wire_cap*wire_scale*cap_scale}
Cw5 g1 vss {wire_cap*wire_scale*cap_scale}
Cw6 g2 vss {wire_cap*wire_scale*cap_scale}
Cw7 da vss {wire_cap*wire_scale*cap_scale}
Cw8 db vss {wire_cap*wire_scale*cap_scale}
Cw9 qa vss {wire_cap*wire_scale*cap_scale}
Cw10 qb vss {wire_cap*wire_scale*cap_scale}
Cw11 cp vss {wire_cap*wire_scale*cap_scale}
Cw12 cn vss {wire_cap*wire_scale*cap_scale}
Cw13 sgnb vss {wire_cap*wire_scale*cap_scale}
.ends trim_dac
