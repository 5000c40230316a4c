.subckt thresh_dac d7 d6 d5 d4 d3 d2 d1 d0 vthp vthn vmid vbn vdd vss

* REPLICA
* vmid at the gain buffer's output common mode, vhp and vhn about it
Xref vhp vmid vhn vbn vdd vss thresh_dac_ref

* CODE INVERTERS
* Only legp's pmos to vhp takes the inverted bit.
Nip0 d0b d0 vdd vdd pmos_lvt nfin=1 $ minimum size: static control
Nin0 d0b d0 vss vss nmos_lvt nfin=1 $ as Nip0
Nip1 d1b d1 vdd vdd pmos_lvt nfin=1 $ as Nip0
Nin1 d1b d1 vss vss nmos_lvt nfin=1 $ as Nip0
Nip2 d2b d2 vdd vdd pmos_lvt nfin=1 $ as Nip0
Nin2 d2b d2 vss vss nmos_lvt nfin=1 $ as Nip0
Nip3 d3b d3 vdd vdd pmos_lvt nfin=1 $ as Nip0
Nin3 d3b d3 vss vss nmos_lvt nfin=1 $ as Nip0
Nip4 d4b d4 vdd vdd pmos_lvt nfin=1 $ as Nip0
Nin4 d4b d4 vss vss nmos_lvt nfin=1 $ as Nip0
Nip5 d5b d5 vdd vdd pmos_lvt nfin=1 $ as Nip0
Nin5 d5b d5 vss vss nmos_lvt nfin=1 $ as Nip0
Nip6 d6b d6 vdd vdd pmos_lvt nfin=1 $ as Nip0
Nin6 d6b d6 vss vss nmos_lvt nfin=1 $ as Nip0
Nip7 d7b d7 vdd vdd pmos_lvt nfin=1 $ as Nip0
Nin7 d7b d7 vss vss nmos_lvt nfin=1 $ as Nip0

* LADDERS
Xrp vmid sp7 sp6 sp5 sp4 sp3 sp2 sp1 sp0 vthp vss thresh_dac_r2r
Xrn vmid sn7 sn6 sn5 sn4 sn3 sn2 sn1 sn0 vthn vss thresh_dac_r2r

* LEG SWITCHES
* Bit k throws leg k of both ladders.
Xlp0 d0 d0b vhp vmid sp0 vdd vss thresh_dac_legp
Xln0 d0 vhn vmid sn0 vdd vss thresh_dac_legn
Xlp1 d1 d1b vhp vmid sp1 vdd vss thresh_dac_legp
Xln1 d1 vhn vmid sn1 vdd vss thresh_dac_legn
Xlp2 d2 d2b vhp vmid sp2 vdd vss thresh_dac_legp
Xln2 d2 vhn vmid sn2 vdd vss thresh_dac_legn
Xlp3 d3 d3b vhp vmid sp3 vdd vss thresh_dac_legp
Xln3 d3 vhn vmid sn3 vdd vss thresh_dac_legn
Xlp4 d4 d4b vhp vmid sp4 vdd vss thresh_dac_legp
Xln4 d4 vhn vmid sn4 vdd vss thresh_dac_legn
Xlp5 d5 d5b vhp vmid sp5 vdd vss thresh_dac_legp
Xln5 d5 vhn vmid sn5 vdd vss thresh_dac_legn
Xlp6 d6 d6b vhp vmid sp6 vdd vss thresh_dac_legp
Xln6 d6 vhn vmid sn6 vdd vss thresh_dac_legn
Xlp7 d7 d7b vhp vmid sp7 vdd vss thresh_dac_legp
Xln7 d7 vhn vmid sn7 vdd vss thresh_dac_legn

* DECOUPLING
* The error slicers' kickback on their threshold pairs; the differential kick is the one that matters.
Cdp vthp vss {3f*cap_scale} $ 3 fF: the common-mode share of the kick
Cdn vthn vss {3f*cap_scale} $ as Cdp
Cdd vthp vthn {20f*cap_scale} $ 20 fF: ripple under one LSB at ff (12 fF: 1.95 mV, over it)
Cdm vmid vss {10f*cap_scale} $ 10 fF: vmid against the four slicers' kickback

* WIRE LOADS
Cw0 vhp vss {wire_cap*wire_scale*cap_scale}
Cw1 vhn vss {wire_cap*wire_scale*cap_scale}
Cw2 d0b vss {wire_cap*wire_scale*cap_scale}
Cw3 d1b vss {wire_cap*wire_scale*cap_scale}
Cw4 d2b vss {wire_cap*wire_scale*cap_scale}
Cw5 d3b vss {wire_cap*wire_scale*cap_scale}
Cw6 d4b vss {wire_cap*wire_scale*cap_scale}
Cw7 d5b vss {wire_cap*wire_scale*cap_scale}
Cw8 d6b vss {wire_cap*wire_scale*cap_scale}
Cw9 d7b vss {wire_cap*wire_scale*cap_scale}
* legs' nodes, joined here
Cw10 sp0 vss {wire_cap*wire_scale*cap_scale}
Cw11 sp1 vss {wire_cap*wire_scale*cap_scale}
Cw12 sp2 vss {wire_cap*wire_scale*cap_scale}
Cw13 sp3 vss {wire_cap*wire_scale*cap_scale}
Cw14 sp4 vss {wire_cap*wire_scale*cap_scale}
Cw15 sp5 vss {wire_cap*wire_scale*cap_scale}
Cw16 sp6 vss {wire_cap*wire_scale*cap_scale}
Cw17 sp7 vss {wire_cap*wire_scale*cap_scale}
Cw18 sn0 vss {wire_cap*wire_scale*cap_scale}
Cw19 sn1 vss {wire_cap*wire_scale*cap_scale}
Cw20 sn2 vss {wire_cap*wire_scale*cap_scale}
Cw21 sn3 vss {wire_cap*wire_scale*cap_scale}
Cw22 sn4 vss {wire_cap*wire_scale*cap_scale}
Cw23 sn5 vss {wire_cap*wire_scale*cap_scale}
Cw24 sn6 vss {wire_cap*wire_scale*cap_scale}
Cw25 sn7 vss {wire_cap*wire_scale*cap_scale}
.ends thresh_dac

.subckt thresh_dac_ref vhp vmid vhn vbn vdd vss

* LOAD
Rra vdd vhp {1.445k*res_scale} $ Ra + Rb = 285 Ohm x 18.5: vmid within 3 mV of the buffer's common mode
Rrb1 vhp vmid {3.83k*res_scale} $ 38 uA x 3.83 kOhm = 0.147 V: code 255 gives dlev about 0.5 V
Rrb2 vmid vhn {3.83k*res_scale} $ as Rrb1 (19 uA into 7.66 kOhm: steps of 2.4 to 6.8 mV)
Rrc vhn vtl {1.75k*res_scale} $ the mirror's drain near the buffer tail's 0.28 V

* TAIL
Ntl vtl vbn vss vss nmos_lvt nfin=4 $ 4 fins: 1/18.5 of the buffer's 74-fin tail

* WIRE LOADS
Cw0 vtl vss {wire_cap*wire_scale*cap_scale}
.ends thresh_dac_ref

.subckt thresh_dac_r2r lo s7 s6 s5 s4 s3 s2 s1 s0 out vss

* R-2R LADDER
* out = lo + sum over k of (v(sk) - lo) x 2^k / 256
Rt a0 lo {1.6meg*res_scale} $ 2R, the termination
Rl0 a0 s0 {1.6meg*res_scale} $ 2R leg
Rr1 a0 a1 {800k*res_scale} $ R = 800 kOhm: DNL +-0.3 LSB (400 kOhm: +-0.6)
Rl1 a1 s1 {1.6meg*res_scale} $ 2R leg
Rr2 a1 a2 {800k*res_scale} $ R
Rl2 a2 s2 {1.6meg*res_scale} $ 2R leg
Rr3 a2 a3 {800k*res_scale} $ R
Rl3 a3 s3 {1.6meg*res_scale} $ 2R leg
Rr4 a3 a4 {800k*res_scale} $ R
Rl4 a4 s4 {1.6meg*res_scale} $ 2R leg
Rr5 a4 a5 {800k*res_scale} $ R
Rl5 a5 s5 {1.6meg*res_scale} $ 2R leg
Rr6 a5 a6 {800k*res_scale} $ R
Rl6 a6 s6 {1.6meg*res_scale} $ 2R leg
Rr7 a6 out {800k*res_scale} $ R
Rl7 out s7 {1.6meg*res_scale} $ 2R leg

* WIRE LOADS
Cw0 a0 vss {wire_cap*wire_scale*cap_scale}
Cw1 a1 vss {wire_cap*wire_scale*cap_scale}
Cw2 a2 vss {wire_cap*wire_scale*cap_scale}
Cw3 a3 vss {wire_cap*wire_scale*cap_scale}
Cw4 a4 vss {wire_cap*wire_scale*cap_scale}
Cw5 a5 vss {wire_cap*wire_scale*cap_scale}
Cw6 a6 vss {wire_cap*wire_scale*cap_scale}
Cw7 s0 vss {wire_cap*wire_scale*cap_scale}
Cw8 s1 vss {wire_cap*wire_scale*cap_scale}
Cw9 s2 vss {wire_cap*wire_scale*cap_scale}
Cw10 s3 vss {wire_cap*wire_scale*cap_scale}
Cw11 s4 vss {wire_cap*wire_scale*cap_scale}
Cw12 s5 vss {wire_cap*wire_scale*cap_scale}
Cw13 s6 vss {wire_cap*wire_scale*cap_scale}
Cw14 s7 vss {wire_cap*wire_scale*cap_scale}
.ends thresh_dac_r2r

.subckt thresh_dac_legp b bb hi lo s vdd vss

* LEG SWITCHES
* s = hi (vhp) when b = 1, lo (vmid) when b = 0
Nh s bb hi vdd pmos_lvt nfin=8 $ 8 fins: a few kOhm against the 1.6 MOhm leg (32 fins: the same steps)
Nl s b lo vdd pmos_lvt nfin=8 $ as Nh
.ends thresh_dac_legp

.subckt thresh_dac_legn b hi lo s vdd vss

* LEG SWITCHES
* s = hi (vhn) when b = 1, lo (vmid) when b = 0
Nh s b hi vss nmos_lvt nfin=8 $ as legp's Nh
Nl s b lo vdd pmos_lvt nfin=8 $ as legp's Nh
.ends thresh_dac_legn
