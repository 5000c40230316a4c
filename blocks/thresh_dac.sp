* thresh_dac -- error-slicer threshold DAC: reference string and two 6-bit R-2R ladders
*
* What it does: vthp = vmid + dlev/2, vthn = vmid - dlev/2, dlev = code x 4 mV, code = d5..d0 (unsigned,
* d5 the MSB): dlev 0 to 252 mV in 64 steps. vmid is a tap of a four-resistor string, 0.500 V at 0.70 V
* (5/7 of vdd, near the gain buffer's output common mode); the data slicers take thp = thn = vmid. The string's
* other taps give vhp = vmid + 128 mV and vhn = vmid - 128 mV. Each output is an R-2R ladder (R = 100 kOhm)
* whose 2R legs a transmission-gate pair throws to its high reference (vhp or vhn, bit = 1) or to vmid
* (bit = 0), terminated by 2R to vmid: vthp = vmid + (vhp - vmid) x code/64, i.e. 2 mV per code each side.
* At code 0 every leg sits on vmid, so vthp = vthn = vmid exactly and the error slicers decide as data slicers.
* A ladder, not a 64-tap string with 64:1 trees: the tree version (2 x 63 muxes, 504 devices) made a slicer
* bench 5.6 times slower (55 s against 10 s), and it is static; this one has 60 devices.
* Figures at tt: dlev 0 to 250.1 mV, 3.97 mV per code, steps 2.97 to 5.05 mV (DNL -0.25 / +0.27 LSB,
* monotonic; the string taps' resistance against the ladders' code-dependent currents), vmid 0.500 V,
* (vthp + vthn)/2 within 0.02 mV of vmid (dc sweep of all 64 codes); a full-scale step settles to 1 mV in
* 5.5 ns alone, within 3 mV (its ripple) in 5.9 ns under two error and two data slicers at 8 GHz; ripple
* there 2.5 mV pp on vthp and vthn, 3.6 mV pp on vmid (common mode), 1.2 mV pp on vthp - vthn at code 12
* and 2.6 mV pp at code 63 (benches/thresh_dac_char.sp).
* Input-referred (slicer threshold against dlev, the threshold pair fed dlev/2 each side, trim at 0, ramp
* bench at tt): with the signal at vmid's common mode (0.50 V) dlev is referred 1:1: dlev 4, 48, 128,
* 252 mV give 4.0, 48.0, 128.0, 252.0 mV. The scale moves with the signal's common mode against vmid:
* dlev 48 mV gives 59.1 mV at 0.45 V and 40.5 mV at 0.55 V; 252 mV gives 202 mV at 0.55 V and lay outside
* the 192 to 312 mV searched at 0.45 V. The dlev loop adapts through the scale; a buffer output common mode
* of 0.50 V keeps it 1:1.
* Budget: 0.05 mW. String 40 uA = 28 uW at tt; the ladders draw under 1 uA.
* Ports: d5 d4 d3 d2 d1 d0 vthp vthn vmid vdd vss
* Sized at: tt (7nm_TT, 0.70 V, 25 C), first cut.
*
.subckt thresh_dac d5 d4 d3 d2 d1 d0 vthp vthn vmid vdd vss
* --- reference string: 40 uA (28 uW); the taps (about 2 to 4 kOhm) move by up to a quarter LSB under the
* ladders' code-dependent currents: the DNL above (R = 200 kOhm with 20 fF halved it, but took 38 ns
* to settle within 1 mV)
Rtop vdd vhp {1.8k*res_scale}
Rhp vhp vmid {3.2k*res_scale}
Rhn vmid vhn {3.2k*res_scale}
Rbot vhn vss {9.3k*res_scale}
* --- code inverters (minimum size, static control)
Nip0 d0b d0 vdd vdd pmos_lvt nfin=1
Nin0 d0b d0 vss vss nmos_lvt nfin=1
Nip1 d1b d1 vdd vdd pmos_lvt nfin=1
Nin1 d1b d1 vss vss nmos_lvt nfin=1
Nip2 d2b d2 vdd vdd pmos_lvt nfin=1
Nin2 d2b d2 vss vss nmos_lvt nfin=1
Nip3 d3b d3 vdd vdd pmos_lvt nfin=1
Nin3 d3b d3 vss vss nmos_lvt nfin=1
Nip4 d4b d4 vdd vdd pmos_lvt nfin=1
Nin4 d4b d4 vss vss nmos_lvt nfin=1
Nip5 d5b d5 vdd vdd pmos_lvt nfin=1
Nin5 d5b d5 vss vss nmos_lvt nfin=1
* --- vthp ladder: legs 2R = 200 kOhm, series R = 100 kOhm; transmission gates of 2 fins
* (about 5 kOhm at mid-rail, 2 % of 2R, the same in every leg; 2, 4 or 8 fins move no step by 0.1 mV)
* throw each leg to vhp (bit 1) or vmid (bit 0)
Rpt pa0 vmid {200k*res_scale}
Rpl0 pa0 ps0 {200k*res_scale}
Rpr0 pa0 pa1 {100k*res_scale}
Nphn0 ps0 d0 vhp vss nmos_lvt nfin=2
Nphp0 ps0 d0b vhp vdd pmos_lvt nfin=2
Npmn0 ps0 d0b vmid vss nmos_lvt nfin=2
Npmp0 ps0 d0 vmid vdd pmos_lvt nfin=2
Rpl1 pa1 ps1 {200k*res_scale}
Rpr1 pa1 pa2 {100k*res_scale}
Nphn1 ps1 d1 vhp vss nmos_lvt nfin=2
Nphp1 ps1 d1b vhp vdd pmos_lvt nfin=2
Npmn1 ps1 d1b vmid vss nmos_lvt nfin=2
Npmp1 ps1 d1 vmid vdd pmos_lvt nfin=2
Rpl2 pa2 ps2 {200k*res_scale}
Rpr2 pa2 pa3 {100k*res_scale}
Nphn2 ps2 d2 vhp vss nmos_lvt nfin=2
Nphp2 ps2 d2b vhp vdd pmos_lvt nfin=2
Npmn2 ps2 d2b vmid vss nmos_lvt nfin=2
Npmp2 ps2 d2 vmid vdd pmos_lvt nfin=2
Rpl3 pa3 ps3 {200k*res_scale}
Rpr3 pa3 pa4 {100k*res_scale}
Nphn3 ps3 d3 vhp vss nmos_lvt nfin=2
Nphp3 ps3 d3b vhp vdd pmos_lvt nfin=2
Npmn3 ps3 d3b vmid vss nmos_lvt nfin=2
Npmp3 ps3 d3 vmid vdd pmos_lvt nfin=2
Rpl4 pa4 ps4 {200k*res_scale}
Rpr4 pa4 vthp {100k*res_scale}
Nphn4 ps4 d4 vhp vss nmos_lvt nfin=2
Nphp4 ps4 d4b vhp vdd pmos_lvt nfin=2
Npmn4 ps4 d4b vmid vss nmos_lvt nfin=2
Npmp4 ps4 d4 vmid vdd pmos_lvt nfin=2
Rpl5 vthp ps5 {200k*res_scale}
Nphn5 ps5 d5 vhp vss nmos_lvt nfin=2
Nphp5 ps5 d5b vhp vdd pmos_lvt nfin=2
Npmn5 ps5 d5b vmid vss nmos_lvt nfin=2
Npmp5 ps5 d5 vmid vdd pmos_lvt nfin=2
* --- vthn ladder: legs 2R = 200 kOhm, series R = 100 kOhm; transmission gates of 2 fins
* (about 5 kOhm at mid-rail, 2 % of 2R, the same in every leg; 2, 4 or 8 fins move no step by 0.1 mV)
* throw each leg to vhn (bit 1) or vmid (bit 0)
Rnt na0 vmid {200k*res_scale}
Rnl0 na0 ns0 {200k*res_scale}
Rnr0 na0 na1 {100k*res_scale}
Nnhn0 ns0 d0 vhn vss nmos_lvt nfin=2
Nnhp0 ns0 d0b vhn vdd pmos_lvt nfin=2
Nnmn0 ns0 d0b vmid vss nmos_lvt nfin=2
Nnmp0 ns0 d0 vmid vdd pmos_lvt nfin=2
Rnl1 na1 ns1 {200k*res_scale}
Rnr1 na1 na2 {100k*res_scale}
Nnhn1 ns1 d1 vhn vss nmos_lvt nfin=2
Nnhp1 ns1 d1b vhn vdd pmos_lvt nfin=2
Nnmn1 ns1 d1b vmid vss nmos_lvt nfin=2
Nnmp1 ns1 d1 vmid vdd pmos_lvt nfin=2
Rnl2 na2 ns2 {200k*res_scale}
Rnr2 na2 na3 {100k*res_scale}
Nnhn2 ns2 d2 vhn vss nmos_lvt nfin=2
Nnhp2 ns2 d2b vhn vdd pmos_lvt nfin=2
Nnmn2 ns2 d2b vmid vss nmos_lvt nfin=2
Nnmp2 ns2 d2 vmid vdd pmos_lvt nfin=2
Rnl3 na3 ns3 {200k*res_scale}
Rnr3 na3 na4 {100k*res_scale}
Nnhn3 ns3 d3 vhn vss nmos_lvt nfin=2
Nnhp3 ns3 d3b vhn vdd pmos_lvt nfin=2
Nnmn3 ns3 d3b vmid vss nmos_lvt nfin=2
Nnmp3 ns3 d3 vmid vdd pmos_lvt nfin=2
Rnl4 na4 ns4 {200k*res_scale}
Rnr4 na4 vthn {100k*res_scale}
Nnhn4 ns4 d4 vhn vss nmos_lvt nfin=2
Nnhp4 ns4 d4b vhn vdd pmos_lvt nfin=2
Nnmn4 ns4 d4b vmid vss nmos_lvt nfin=2
Nnmp4 ns4 d4 vmid vdd pmos_lvt nfin=2
Rnl5 vthn ns5 {200k*res_scale}
Nnhn5 ns5 d5 vhn vss nmos_lvt nfin=2
Nnhp5 ns5 d5b vhn vdd pmos_lvt nfin=2
Nnmn5 ns5 d5b vmid vss nmos_lvt nfin=2
Nnmp5 ns5 d5 vmid vdd pmos_lvt nfin=2
* --- decoupling against the threshold pairs' kickback: 10 fF each (cap_scale); with R = 100 kOhm the outputs
* settle in a few ns
Cdp vthp vss {10f*cap_scale}
Cdn vthn vss {10f*cap_scale}
Cdm vmid vss {10f*cap_scale}
* --- wire loads on the local nets
Cw0 vhp vss {wire_cap*wire_scale*cap_scale}
Cw1 vhn vss {wire_cap*wire_scale*cap_scale}
Cw2 d0b vss {wire_cap*wire_scale*cap_scale}
Cw3 d1b vss {wire_cap*wire_scale*cap_scale}
Cw4 d2b vss {wire_cap*wire_scale*cap_scale}
Cw5 d3b vss {wire_cap*wire_scale*cap_scale}
Cw6 d4b vss {wire_cap*wire_scale*cap_scale}
Cw7 d5b vss {wire_cap*wire_scale*cap_scale}
Cw8 pa0 vss {wire_cap*wire_scale*cap_scale}
Cw9 pa1 vss {wire_cap*wire_scale*cap_scale}
Cw10 pa2 vss {wire_cap*wire_scale*cap_scale}
Cw11 pa3 vss {wire_cap*wire_scale*cap_scale}
Cw12 pa4 vss {wire_cap*wire_scale*cap_scale}
Cw13 na0 vss {wire_cap*wire_scale*cap_scale}
Cw14 na1 vss {wire_cap*wire_scale*cap_scale}
Cw15 na2 vss {wire_cap*wire_scale*cap_scale}
Cw16 na3 vss {wire_cap*wire_scale*cap_scale}
Cw17 na4 vss {wire_cap*wire_scale*cap_scale}
Cw18 ps0 vss {wire_cap*wire_scale*cap_scale}
Cw19 ps1 vss {wire_cap*wire_scale*cap_scale}
Cw20 ps2 vss {wire_cap*wire_scale*cap_scale}
Cw21 ps3 vss {wire_cap*wire_scale*cap_scale}
Cw22 ps4 vss {wire_cap*wire_scale*cap_scale}
Cw23 ps5 vss {wire_cap*wire_scale*cap_scale}
Cw24 ns0 vss {wire_cap*wire_scale*cap_scale}
Cw25 ns1 vss {wire_cap*wire_scale*cap_scale}
Cw26 ns2 vss {wire_cap*wire_scale*cap_scale}
Cw27 ns3 vss {wire_cap*wire_scale*cap_scale}
Cw28 ns4 vss {wire_cap*wire_scale*cap_scale}
Cw29 ns5 vss {wire_cap*wire_scale*cap_scale}
.ends thresh_dac
