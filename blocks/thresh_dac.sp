* thresh_dac -- error-slicer threshold DAC: resistor string with two 64:1 transmission-gate trees
*
* What it does: vthp = vmid + dlev/2, vthn = vmid - dlev/2, dlev = code x 4 mV, code = d5..d0 (unsigned,
* d5 the MSB): dlev 0 to 252 mV in 64 steps. vmid is the centre tap of the string, 0.500 V at 0.70 V
* (5/7 of vdd, near the gain buffer's output common mode); the data slicers take thp = thn = vmid. At code 0
* vthp = vthn = vmid exactly (the same tap), so the error slicers then decide as the data slicers.
* The slicer's threshold pair is the size of its signal pair, so dlev is referred 1:1 to the slicer input
* (see the slicer header for the measured ratio).
* String (bottom to top): vss -R_bot- n63 -R- n62 ... n1 -R- vmid -R- p1 ... p63 -R_top- vdd,
* R = 50 Ohm = 2 mV per tap at 40 uA; tap p_k = vmid + k x 2 mV, n_k = vmid - k x 2 mV.
* Each side selects its tap through a binary tree of 2:1 transmission-gate muxes (d0 at the taps, d5 at the
* output): six gates in series, a few tens of kOhm, settling into the output decoupling in well under the
* 2 ns word cycle. Ratios alone set the levels, so res_scale moves only the string current.
*
* Ports: d5 d4 d3 d2 d1 d0 vthp vthn vmid vdd vss
* Budget: 0.05 mW. String current 0.70 V / 17.5 kOhm = 40 uA = 28 uW at tt (res_scale 1).
* Decoupling: 200 fF on each of vthp, vthn, vmid (cap_scale) against the threshold pairs' kickback.
* Sized at: tt, first cut.
*
.subckt thresh_dac d5 d4 d3 d2 d1 d0 vthp vthn vmid vdd vss
* 2:1 mux, y = s ? b : a; 1-fin transmission gates: they carry only the decoupling caps' charge and leakage
.subckt thresh_dac_mux2 a b s sb y vdd vss
Nna a sb y vss nmos_lvt nfin=1
Npa a s y vdd pmos_lvt nfin=1
Nnb b s y vss nmos_lvt nfin=1
Npb b sb y vdd pmos_lvt nfin=1
.ends thresh_dac_mux2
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
* --- string: 40 uA; top and bottom resistors place the 63 + 63 taps of 2 mV around vmid = 0.500 V
Rtop vdd p63 {1850*res_scale}
Rp63 p63 p62 {50*res_scale}
Rp62 p62 p61 {50*res_scale}
Rp61 p61 p60 {50*res_scale}
Rp60 p60 p59 {50*res_scale}
Rp59 p59 p58 {50*res_scale}
Rp58 p58 p57 {50*res_scale}
Rp57 p57 p56 {50*res_scale}
Rp56 p56 p55 {50*res_scale}
Rp55 p55 p54 {50*res_scale}
Rp54 p54 p53 {50*res_scale}
Rp53 p53 p52 {50*res_scale}
Rp52 p52 p51 {50*res_scale}
Rp51 p51 p50 {50*res_scale}
Rp50 p50 p49 {50*res_scale}
Rp49 p49 p48 {50*res_scale}
Rp48 p48 p47 {50*res_scale}
Rp47 p47 p46 {50*res_scale}
Rp46 p46 p45 {50*res_scale}
Rp45 p45 p44 {50*res_scale}
Rp44 p44 p43 {50*res_scale}
Rp43 p43 p42 {50*res_scale}
Rp42 p42 p41 {50*res_scale}
Rp41 p41 p40 {50*res_scale}
Rp40 p40 p39 {50*res_scale}
Rp39 p39 p38 {50*res_scale}
Rp38 p38 p37 {50*res_scale}
Rp37 p37 p36 {50*res_scale}
Rp36 p36 p35 {50*res_scale}
Rp35 p35 p34 {50*res_scale}
Rp34 p34 p33 {50*res_scale}
Rp33 p33 p32 {50*res_scale}
Rp32 p32 p31 {50*res_scale}
Rp31 p31 p30 {50*res_scale}
Rp30 p30 p29 {50*res_scale}
Rp29 p29 p28 {50*res_scale}
Rp28 p28 p27 {50*res_scale}
Rp27 p27 p26 {50*res_scale}
Rp26 p26 p25 {50*res_scale}
Rp25 p25 p24 {50*res_scale}
Rp24 p24 p23 {50*res_scale}
Rp23 p23 p22 {50*res_scale}
Rp22 p22 p21 {50*res_scale}
Rp21 p21 p20 {50*res_scale}
Rp20 p20 p19 {50*res_scale}
Rp19 p19 p18 {50*res_scale}
Rp18 p18 p17 {50*res_scale}
Rp17 p17 p16 {50*res_scale}
Rp16 p16 p15 {50*res_scale}
Rp15 p15 p14 {50*res_scale}
Rp14 p14 p13 {50*res_scale}
Rp13 p13 p12 {50*res_scale}
Rp12 p12 p11 {50*res_scale}
Rp11 p11 p10 {50*res_scale}
Rp10 p10 p9 {50*res_scale}
Rp9 p9 p8 {50*res_scale}
Rp8 p8 p7 {50*res_scale}
Rp7 p7 p6 {50*res_scale}
Rp6 p6 p5 {50*res_scale}
Rp5 p5 p4 {50*res_scale}
Rp4 p4 p3 {50*res_scale}
Rp3 p3 p2 {50*res_scale}
Rp2 p2 p1 {50*res_scale}
Rp1 p1 vmid {50*res_scale}
Rn1 vmid n1 {50*res_scale}
Rn2 n1 n2 {50*res_scale}
Rn3 n2 n3 {50*res_scale}
Rn4 n3 n4 {50*res_scale}
Rn5 n4 n5 {50*res_scale}
Rn6 n5 n6 {50*res_scale}
Rn7 n6 n7 {50*res_scale}
Rn8 n7 n8 {50*res_scale}
Rn9 n8 n9 {50*res_scale}
Rn10 n9 n10 {50*res_scale}
Rn11 n10 n11 {50*res_scale}
Rn12 n11 n12 {50*res_scale}
Rn13 n12 n13 {50*res_scale}
Rn14 n13 n14 {50*res_scale}
Rn15 n14 n15 {50*res_scale}
Rn16 n15 n16 {50*res_scale}
Rn17 n16 n17 {50*res_scale}
Rn18 n17 n18 {50*res_scale}
Rn19 n18 n19 {50*res_scale}
Rn20 n19 n20 {50*res_scale}
Rn21 n20 n21 {50*res_scale}
Rn22 n21 n22 {50*res_scale}
Rn23 n22 n23 {50*res_scale}
Rn24 n23 n24 {50*res_scale}
Rn25 n24 n25 {50*res_scale}
Rn26 n25 n26 {50*res_scale}
Rn27 n26 n27 {50*res_scale}
Rn28 n27 n28 {50*res_scale}
Rn29 n28 n29 {50*res_scale}
Rn30 n29 n30 {50*res_scale}
Rn31 n30 n31 {50*res_scale}
Rn32 n31 n32 {50*res_scale}
Rn33 n32 n33 {50*res_scale}
Rn34 n33 n34 {50*res_scale}
Rn35 n34 n35 {50*res_scale}
Rn36 n35 n36 {50*res_scale}
Rn37 n36 n37 {50*res_scale}
Rn38 n37 n38 {50*res_scale}
Rn39 n38 n39 {50*res_scale}
Rn40 n39 n40 {50*res_scale}
Rn41 n40 n41 {50*res_scale}
Rn42 n41 n42 {50*res_scale}
Rn43 n42 n43 {50*res_scale}
Rn44 n43 n44 {50*res_scale}
Rn45 n44 n45 {50*res_scale}
Rn46 n45 n46 {50*res_scale}
Rn47 n46 n47 {50*res_scale}
Rn48 n47 n48 {50*res_scale}
Rn49 n48 n49 {50*res_scale}
Rn50 n49 n50 {50*res_scale}
Rn51 n50 n51 {50*res_scale}
Rn52 n51 n52 {50*res_scale}
Rn53 n52 n53 {50*res_scale}
Rn54 n53 n54 {50*res_scale}
Rn55 n54 n55 {50*res_scale}
Rn56 n55 n56 {50*res_scale}
Rn57 n56 n57 {50*res_scale}
Rn58 n57 n58 {50*res_scale}
Rn59 n58 n59 {50*res_scale}
Rn60 n59 n60 {50*res_scale}
Rn61 n60 n61 {50*res_scale}
Rn62 n61 n62 {50*res_scale}
Rn63 n62 n63 {50*res_scale}
Rbot n63 vss {9350*res_scale}
* --- vthp tree: taps vmid, p1 .. p63
Xp1_0 vmid p1 d0 d0b pm1_0 vdd vss thresh_dac_mux2
Xp1_1 p2 p3 d0 d0b pm1_1 vdd vss thresh_dac_mux2
Xp1_2 p4 p5 d0 d0b pm1_2 vdd vss thresh_dac_mux2
Xp1_3 p6 p7 d0 d0b pm1_3 vdd vss thresh_dac_mux2
Xp1_4 p8 p9 d0 d0b pm1_4 vdd vss thresh_dac_mux2
Xp1_5 p10 p11 d0 d0b pm1_5 vdd vss thresh_dac_mux2
Xp1_6 p12 p13 d0 d0b pm1_6 vdd vss thresh_dac_mux2
Xp1_7 p14 p15 d0 d0b pm1_7 vdd vss thresh_dac_mux2
Xp1_8 p16 p17 d0 d0b pm1_8 vdd vss thresh_dac_mux2
Xp1_9 p18 p19 d0 d0b pm1_9 vdd vss thresh_dac_mux2
Xp1_10 p20 p21 d0 d0b pm1_10 vdd vss thresh_dac_mux2
Xp1_11 p22 p23 d0 d0b pm1_11 vdd vss thresh_dac_mux2
Xp1_12 p24 p25 d0 d0b pm1_12 vdd vss thresh_dac_mux2
Xp1_13 p26 p27 d0 d0b pm1_13 vdd vss thresh_dac_mux2
Xp1_14 p28 p29 d0 d0b pm1_14 vdd vss thresh_dac_mux2
Xp1_15 p30 p31 d0 d0b pm1_15 vdd vss thresh_dac_mux2
Xp1_16 p32 p33 d0 d0b pm1_16 vdd vss thresh_dac_mux2
Xp1_17 p34 p35 d0 d0b pm1_17 vdd vss thresh_dac_mux2
Xp1_18 p36 p37 d0 d0b pm1_18 vdd vss thresh_dac_mux2
Xp1_19 p38 p39 d0 d0b pm1_19 vdd vss thresh_dac_mux2
Xp1_20 p40 p41 d0 d0b pm1_20 vdd vss thresh_dac_mux2
Xp1_21 p42 p43 d0 d0b pm1_21 vdd vss thresh_dac_mux2
Xp1_22 p44 p45 d0 d0b pm1_22 vdd vss thresh_dac_mux2
Xp1_23 p46 p47 d0 d0b pm1_23 vdd vss thresh_dac_mux2
Xp1_24 p48 p49 d0 d0b pm1_24 vdd vss thresh_dac_mux2
Xp1_25 p50 p51 d0 d0b pm1_25 vdd vss thresh_dac_mux2
Xp1_26 p52 p53 d0 d0b pm1_26 vdd vss thresh_dac_mux2
Xp1_27 p54 p55 d0 d0b pm1_27 vdd vss thresh_dac_mux2
Xp1_28 p56 p57 d0 d0b pm1_28 vdd vss thresh_dac_mux2
Xp1_29 p58 p59 d0 d0b pm1_29 vdd vss thresh_dac_mux2
Xp1_30 p60 p61 d0 d0b pm1_30 vdd vss thresh_dac_mux2
Xp1_31 p62 p63 d0 d0b pm1_31 vdd vss thresh_dac_mux2
Xp2_0 pm1_0 pm1_1 d1 d1b pm2_0 vdd vss thresh_dac_mux2
Xp2_1 pm1_2 pm1_3 d1 d1b pm2_1 vdd vss thresh_dac_mux2
Xp2_2 pm1_4 pm1_5 d1 d1b pm2_2 vdd vss thresh_dac_mux2
Xp2_3 pm1_6 pm1_7 d1 d1b pm2_3 vdd vss thresh_dac_mux2
Xp2_4 pm1_8 pm1_9 d1 d1b pm2_4 vdd vss thresh_dac_mux2
Xp2_5 pm1_10 pm1_11 d1 d1b pm2_5 vdd vss thresh_dac_mux2
Xp2_6 pm1_12 pm1_13 d1 d1b pm2_6 vdd vss thresh_dac_mux2
Xp2_7 pm1_14 pm1_15 d1 d1b pm2_7 vdd vss thresh_dac_mux2
Xp2_8 pm1_16 pm1_17 d1 d1b pm2_8 vdd vss thresh_dac_mux2
Xp2_9 pm1_18 pm1_19 d1 d1b pm2_9 vdd vss thresh_dac_mux2
Xp2_10 pm1_20 pm1_21 d1 d1b pm2_10 vdd vss thresh_dac_mux2
Xp2_11 pm1_22 pm1_23 d1 d1b pm2_11 vdd vss thresh_dac_mux2
Xp2_12 pm1_24 pm1_25 d1 d1b pm2_12 vdd vss thresh_dac_mux2
Xp2_13 pm1_26 pm1_27 d1 d1b pm2_13 vdd vss thresh_dac_mux2
Xp2_14 pm1_28 pm1_29 d1 d1b pm2_14 vdd vss thresh_dac_mux2
Xp2_15 pm1_30 pm1_31 d1 d1b pm2_15 vdd vss thresh_dac_mux2
Xp3_0 pm2_0 pm2_1 d2 d2b pm3_0 vdd vss thresh_dac_mux2
Xp3_1 pm2_2 pm2_3 d2 d2b pm3_1 vdd vss thresh_dac_mux2
Xp3_2 pm2_4 pm2_5 d2 d2b pm3_2 vdd vss thresh_dac_mux2
Xp3_3 pm2_6 pm2_7 d2 d2b pm3_3 vdd vss thresh_dac_mux2
Xp3_4 pm2_8 pm2_9 d2 d2b pm3_4 vdd vss thresh_dac_mux2
Xp3_5 pm2_10 pm2_11 d2 d2b pm3_5 vdd vss thresh_dac_mux2
Xp3_6 pm2_12 pm2_13 d2 d2b pm3_6 vdd vss thresh_dac_mux2
Xp3_7 pm2_14 pm2_15 d2 d2b pm3_7 vdd vss thresh_dac_mux2
Xp4_0 pm3_0 pm3_1 d3 d3b pm4_0 vdd vss thresh_dac_mux2
Xp4_1 pm3_2 pm3_3 d3 d3b pm4_1 vdd vss thresh_dac_mux2
Xp4_2 pm3_4 pm3_5 d3 d3b pm4_2 vdd vss thresh_dac_mux2
Xp4_3 pm3_6 pm3_7 d3 d3b pm4_3 vdd vss thresh_dac_mux2
Xp5_0 pm4_0 pm4_1 d4 d4b pm5_0 vdd vss thresh_dac_mux2
Xp5_1 pm4_2 pm4_3 d4 d4b pm5_1 vdd vss thresh_dac_mux2
Xp6_0 pm5_0 pm5_1 d5 d5b vthp vdd vss thresh_dac_mux2
* --- vthn tree: taps vmid, n1 .. n63
Xn1_0 vmid n1 d0 d0b nm1_0 vdd vss thresh_dac_mux2
Xn1_1 n2 n3 d0 d0b nm1_1 vdd vss thresh_dac_mux2
Xn1_2 n4 n5 d0 d0b nm1_2 vdd vss thresh_dac_mux2
Xn1_3 n6 n7 d0 d0b nm1_3 vdd vss thresh_dac_mux2
Xn1_4 n8 n9 d0 d0b nm1_4 vdd vss thresh_dac_mux2
Xn1_5 n10 n11 d0 d0b nm1_5 vdd vss thresh_dac_mux2
Xn1_6 n12 n13 d0 d0b nm1_6 vdd vss thresh_dac_mux2
Xn1_7 n14 n15 d0 d0b nm1_7 vdd vss thresh_dac_mux2
Xn1_8 n16 n17 d0 d0b nm1_8 vdd vss thresh_dac_mux2
Xn1_9 n18 n19 d0 d0b nm1_9 vdd vss thresh_dac_mux2
Xn1_10 n20 n21 d0 d0b nm1_10 vdd vss thresh_dac_mux2
Xn1_11 n22 n23 d0 d0b nm1_11 vdd vss thresh_dac_mux2
Xn1_12 n24 n25 d0 d0b nm1_12 vdd vss thresh_dac_mux2
Xn1_13 n26 n27 d0 d0b nm1_13 vdd vss thresh_dac_mux2
Xn1_14 n28 n29 d0 d0b nm1_14 vdd vss thresh_dac_mux2
Xn1_15 n30 n31 d0 d0b nm1_15 vdd vss thresh_dac_mux2
Xn1_16 n32 n33 d0 d0b nm1_16 vdd vss thresh_dac_mux2
Xn1_17 n34 n35 d0 d0b nm1_17 vdd vss thresh_dac_mux2
Xn1_18 n36 n37 d0 d0b nm1_18 vdd vss thresh_dac_mux2
Xn1_19 n38 n39 d0 d0b nm1_19 vdd vss thresh_dac_mux2
Xn1_20 n40 n41 d0 d0b nm1_20 vdd vss thresh_dac_mux2
Xn1_21 n42 n43 d0 d0b nm1_21 vdd vss thresh_dac_mux2
Xn1_22 n44 n45 d0 d0b nm1_22 vdd vss thresh_dac_mux2
Xn1_23 n46 n47 d0 d0b nm1_23 vdd vss thresh_dac_mux2
Xn1_24 n48 n49 d0 d0b nm1_24 vdd vss thresh_dac_mux2
Xn1_25 n50 n51 d0 d0b nm1_25 vdd vss thresh_dac_mux2
Xn1_26 n52 n53 d0 d0b nm1_26 vdd vss thresh_dac_mux2
Xn1_27 n54 n55 d0 d0b nm1_27 vdd vss thresh_dac_mux2
Xn1_28 n56 n57 d0 d0b nm1_28 vdd vss thresh_dac_mux2
Xn1_29 n58 n59 d0 d0b nm1_29 vdd vss thresh_dac_mux2
Xn1_30 n60 n61 d0 d0b nm1_30 vdd vss thresh_dac_mux2
Xn1_31 n62 n63 d0 d0b nm1_31 vdd vss thresh_dac_mux2
Xn2_0 nm1_0 nm1_1 d1 d1b nm2_0 vdd vss thresh_dac_mux2
Xn2_1 nm1_2 nm1_3 d1 d1b nm2_1 vdd vss thresh_dac_mux2
Xn2_2 nm1_4 nm1_5 d1 d1b nm2_2 vdd vss thresh_dac_mux2
Xn2_3 nm1_6 nm1_7 d1 d1b nm2_3 vdd vss thresh_dac_mux2
Xn2_4 nm1_8 nm1_9 d1 d1b nm2_4 vdd vss thresh_dac_mux2
Xn2_5 nm1_10 nm1_11 d1 d1b nm2_5 vdd vss thresh_dac_mux2
Xn2_6 nm1_12 nm1_13 d1 d1b nm2_6 vdd vss thresh_dac_mux2
Xn2_7 nm1_14 nm1_15 d1 d1b nm2_7 vdd vss thresh_dac_mux2
Xn2_8 nm1_16 nm1_17 d1 d1b nm2_8 vdd vss thresh_dac_mux2
Xn2_9 nm1_18 nm1_19 d1 d1b nm2_9 vdd vss thresh_dac_mux2
Xn2_10 nm1_20 nm1_21 d1 d1b nm2_10 vdd vss thresh_dac_mux2
Xn2_11 nm1_22 nm1_23 d1 d1b nm2_11 vdd vss thresh_dac_mux2
Xn2_12 nm1_24 nm1_25 d1 d1b nm2_12 vdd vss thresh_dac_mux2
Xn2_13 nm1_26 nm1_27 d1 d1b nm2_13 vdd vss thresh_dac_mux2
Xn2_14 nm1_28 nm1_29 d1 d1b nm2_14 vdd vss thresh_dac_mux2
Xn2_15 nm1_30 nm1_31 d1 d1b nm2_15 vdd vss thresh_dac_mux2
Xn3_0 nm2_0 nm2_1 d2 d2b nm3_0 vdd vss thresh_dac_mux2
Xn3_1 nm2_2 nm2_3 d2 d2b nm3_1 vdd vss thresh_dac_mux2
Xn3_2 nm2_4 nm2_5 d2 d2b nm3_2 vdd vss thresh_dac_mux2
Xn3_3 nm2_6 nm2_7 d2 d2b nm3_3 vdd vss thresh_dac_mux2
Xn3_4 nm2_8 nm2_9 d2 d2b nm3_4 vdd vss thresh_dac_mux2
Xn3_5 nm2_10 nm2_11 d2 d2b nm3_5 vdd vss thresh_dac_mux2
Xn3_6 nm2_12 nm2_13 d2 d2b nm3_6 vdd vss thresh_dac_mux2
Xn3_7 nm2_14 nm2_15 d2 d2b nm3_7 vdd vss thresh_dac_mux2
Xn4_0 nm3_0 nm3_1 d3 d3b nm4_0 vdd vss thresh_dac_mux2
Xn4_1 nm3_2 nm3_3 d3 d3b nm4_1 vdd vss thresh_dac_mux2
Xn4_2 nm3_4 nm3_5 d3 d3b nm4_2 vdd vss thresh_dac_mux2
Xn4_3 nm3_6 nm3_7 d3 d3b nm4_3 vdd vss thresh_dac_mux2
Xn5_0 nm4_0 nm4_1 d4 d4b nm5_0 vdd vss thresh_dac_mux2
Xn5_1 nm4_2 nm4_3 d4 d4b nm5_1 vdd vss thresh_dac_mux2
Xn6_0 nm5_0 nm5_1 d5 d5b vthn vdd vss thresh_dac_mux2
* --- decoupling against kickback: 200 fF each (slicer bench: kick on vthp/vthn/vmid)
Cdp vthp vss {200f*cap_scale}
Cdn vthn vss {200f*cap_scale}
Cdm vmid vss {200f*cap_scale}
* --- wire loads on the local nets
Cw0 d0b vss {wire_cap*wire_scale*cap_scale}
Cw1 d1b vss {wire_cap*wire_scale*cap_scale}
Cw2 d2b vss {wire_cap*wire_scale*cap_scale}
Cw3 d3b vss {wire_cap*wire_scale*cap_scale}
Cw4 d4b vss {wire_cap*wire_scale*cap_scale}
Cw5 d5b vss {wire_cap*wire_scale*cap_scale}
Cw6 p1 vss {wire_cap*wire_scale*cap_scale}
Cw7 p2 vss {wire_cap*wire_scale*cap_scale}
Cw8 p3 vss {wire_cap*wire_scale*cap_scale}
Cw9 p4 vss {wire_cap*wire_scale*cap_scale}
Cw10 p5 vss {wire_cap*wire_scale*cap_scale}
Cw11 p6 vss {wire_cap*wire_scale*cap_scale}
Cw12 p7 vss {wire_cap*wire_scale*cap_scale}
Cw13 p8 vss {wire_cap*wire_scale*cap_scale}
Cw14 p9 vss {wire_cap*wire_scale*cap_scale}
Cw15 p10 vss {wire_cap*wire_scale*cap_scale}
Cw16 p11 vss {wire_cap*wire_scale*cap_scale}
Cw17 p12 vss {wire_cap*wire_scale*cap_scale}
Cw18 p13 vss {wire_cap*wire_scale*cap_scale}
Cw19 p14 vss {wire_cap*wire_scale*cap_scale}
Cw20 p15 vss {wire_cap*wire_scale*cap_scale}
Cw21 p16 vss {wire_cap*wire_scale*cap_scale}
Cw22 p17 vss {wire_cap*wire_scale*cap_scale}
Cw23 p18 vss {wire_cap*wire_scale*cap_scale}
Cw24 p19 vss {wire_cap*wire_scale*cap_scale}
Cw25 p20 vss {wire_cap*wire_scale*cap_scale}
Cw26 p21 vss {wire_cap*wire_scale*cap_scale}
Cw27 p22 vss {wire_cap*wire_scale*cap_scale}
Cw28 p23 vss {wire_cap*wire_scale*cap_scale}
Cw29 p24 vss {wire_cap*wire_scale*cap_scale}
Cw30 p25 vss {wire_cap*wire_scale*cap_scale}
Cw31 p26 vss {wire_cap*wire_scale*cap_scale}
Cw32 p27 vss {wire_cap*wire_scale*cap_scale}
Cw33 p28 vss {wire_cap*wire_scale*cap_scale}
Cw34 p29 vss {wire_cap*wire_scale*cap_scale}
Cw35 p30 vss {wire_cap*wire_scale*cap_scale}
Cw36 p31 vss {wire_cap*wire_scale*cap_scale}
Cw37 p32 vss {wire_cap*wire_scale*cap_scale}
Cw38 p33 vss {wire_cap*wire_scale*cap_scale}
Cw39 p34 vss {wire_cap*wire_scale*cap_scale}
Cw40 p35 vss {wire_cap*wire_scale*cap_scale}
Cw41 p36 vss {wire_cap*wire_scale*cap_scale}
Cw42 p37 vss {wire_cap*wire_scale*cap_scale}
Cw43 p38 vss {wire_cap*wire_scale*cap_scale}
Cw44 p39 vss {wire_cap*wire_scale*cap_scale}
Cw45 p40 vss {wire_cap*wire_scale*cap_scale}
Cw46 p41 vss {wire_cap*wire_scale*cap_scale}
Cw47 p42 vss {wire_cap*wire_scale*cap_scale}
Cw48 p43 vss {wire_cap*wire_scale*cap_scale}
Cw49 p44 vss {wire_cap*wire_scale*cap_scale}
Cw50 p45 vss {wire_cap*wire_scale*cap_scale}
Cw51 p46 vss {wire_cap*wire_scale*cap_scale}
Cw52 p47 vss {wire_cap*wire_scale*cap_scale}
Cw53 p48 vss {wire_cap*wire_scale*cap_scale}
Cw54 p49 vss {wire_cap*wire_scale*cap_scale}
Cw55 p50 vss {wire_cap*wire_scale*cap_scale}
Cw56 p51 vss {wire_cap*wire_scale*cap_scale}
Cw57 p52 vss {wire_cap*wire_scale*cap_scale}
Cw58 p53 vss {wire_cap*wire_scale*cap_scale}
Cw59 p54 vss {wire_cap*wire_scale*cap_scale}
Cw60 p55 vss {wire_cap*wire_scale*cap_scale}
Cw61 p56 vss {wire_cap*wire_scale*cap_scale}
Cw62 p57 vss {wire_cap*wire_scale*cap_scale}
Cw63 p58 vss {wire_cap*wire_scale*cap_scale}
Cw64 p59 vss {wire_cap*wire_scale*cap_scale}
Cw65 p60 vss {wire_cap*wire_scale*cap_scale}
Cw66 p61 vss {wire_cap*wire_scale*cap_scale}
Cw67 p62 vss {wire_cap*wire_scale*cap_scale}
Cw68 p63 vss {wire_cap*wire_scale*cap_scale}
Cw69 n1 vss {wire_cap*wire_scale*cap_scale}
Cw70 n2 vss {wire_cap*wire_scale*cap_scale}
Cw71 n3 vss {wire_cap*wire_scale*cap_scale}
Cw72 n4 vss {wire_cap*wire_scale*cap_scale}
Cw73 n5 vss {wire_cap*wire_scale*cap_scale}
Cw74 n6 vss {wire_cap*wire_scale*cap_scale}
Cw75 n7 vss {wire_cap*wire_scale*cap_scale}
Cw76 n8 vss {wire_cap*wire_scale*cap_scale}
Cw77 n9 vss {wire_cap*wire_scale*cap_scale}
Cw78 n10 vss {wire_cap*wire_scale*cap_scale}
Cw79 n11 vss {wire_cap*wire_scale*cap_scale}
Cw80 n12 vss {wire_cap*wire_scale*cap_scale}
Cw81 n13 vss {wire_cap*wire_scale*cap_scale}
Cw82 n14 vss {wire_cap*wire_scale*cap_scale}
Cw83 n15 vss {wire_cap*wire_scale*cap_scale}
Cw84 n16 vss {wire_cap*wire_scale*cap_scale}
Cw85 n17 vss {wire_cap*wire_scale*cap_scale}
Cw86 n18 vss {wire_cap*wire_scale*cap_scale}
Cw87 n19 vss {wire_cap*wire_scale*cap_scale}
Cw88 n20 vss {wire_cap*wire_scale*cap_scale}
Cw89 n21 vss {wire_cap*wire_scale*cap_scale}
Cw90 n22 vss {wire_cap*wire_scale*cap_scale}
Cw91 n23 vss {wire_cap*wire_scale*cap_scale}
Cw92 n24 vss {wire_cap*wire_scale*cap_scale}
Cw93 n25 vss {wire_cap*wire_scale*cap_scale}
Cw94 n26 vss {wire_cap*wire_scale*cap_scale}
Cw95 n27 vss {wire_cap*wire_scale*cap_scale}
Cw96 n28 vss {wire_cap*wire_scale*cap_scale}
Cw97 n29 vss {wire_cap*wire_scale*cap_scale}
Cw98 n30 vss {wire_cap*wire_scale*cap_scale}
Cw99 n31 vss {wire_cap*wire_scale*cap_scale}
Cw100 n32 vss {wire_cap*wire_scale*cap_scale}
Cw101 n33 vss {wire_cap*wire_scale*cap_scale}
Cw102 n34 vss {wire_cap*wire_scale*cap_scale}
Cw103 n35 vss {wire_cap*wire_scale*cap_scale}
Cw104 n36 vss {wire_cap*wire_scale*cap_scale}
Cw105 n37 vss {wire_cap*wire_scale*cap_scale}
Cw106 n38 vss {wire_cap*wire_scale*cap_scale}
Cw107 n39 vss {wire_cap*wire_scale*cap_scale}
Cw108 n40 vss {wire_cap*wire_scale*cap_scale}
Cw109 n41 vss {wire_cap*wire_scale*cap_scale}
Cw110 n42 vss {wire_cap*wire_scale*cap_scale}
Cw111 n43 vss {wire_cap*wire_scale*cap_scale}
Cw112 n44 vss {wire_cap*wire_scale*cap_scale}
Cw113 n45 vss {wire_cap*wire_scale*cap_scale}
Cw114 n46 vss {wire_cap*wire_scale*cap_scale}
Cw115 n47 vss {wire_cap*wire_scale*cap_scale}
Cw116 n48 vss {wire_cap*wire_scale*cap_scale}
Cw117 n49 vss {wire_cap*wire_scale*cap_scale}
Cw118 n50 vss {wire_cap*wire_scale*cap_scale}
Cw119 n51 vss {wire_cap*wire_scale*cap_scale}
Cw120 n52 vss {wire_cap*wire_scale*cap_scale}
Cw121 n53 vss {wire_cap*wire_scale*cap_scale}
Cw122 n54 vss {wire_cap*wire_scale*cap_scale}
Cw123 n55 vss {wire_cap*wire_scale*cap_scale}
Cw124 n56 vss {wire_cap*wire_scale*cap_scale}
Cw125 n57 vss {wire_cap*wire_scale*cap_scale}
Cw126 n58 vss {wire_cap*wire_scale*cap_scale}
Cw127 n59 vss {wire_cap*wire_scale*cap_scale}
Cw128 n60 vss {wire_cap*wire_scale*cap_scale}
Cw129 n61 vss {wire_cap*wire_scale*cap_scale}
Cw130 n62 vss {wire_cap*wire_scale*cap_scale}
Cw131 n63 vss {wire_cap*wire_scale*cap_scale}
Cw132 pm1_0 vss {wire_cap*wire_scale*cap_scale}
Cw133 pm1_1 vss {wire_cap*wire_scale*cap_scale}
Cw134 pm1_2 vss {wire_cap*wire_scale*cap_scale}
Cw135 pm1_3 vss {wire_cap*wire_scale*cap_scale}
Cw136 pm1_4 vss {wire_cap*wire_scale*cap_scale}
Cw137 pm1_5 vss {wire_cap*wire_scale*cap_scale}
Cw138 pm1_6 vss {wire_cap*wire_scale*cap_scale}
Cw139 pm1_7 vss {wire_cap*wire_scale*cap_scale}
Cw140 pm1_8 vss {wire_cap*wire_scale*cap_scale}
Cw141 pm1_9 vss {wire_cap*wire_scale*cap_scale}
Cw142 pm1_10 vss {wire_cap*wire_scale*cap_scale}
Cw143 pm1_11 vss {wire_cap*wire_scale*cap_scale}
Cw144 pm1_12 vss {wire_cap*wire_scale*cap_scale}
Cw145 pm1_13 vss {wire_cap*wire_scale*cap_scale}
Cw146 pm1_14 vss {wire_cap*wire_scale*cap_scale}
Cw147 pm1_15 vss {wire_cap*wire_scale*cap_scale}
Cw148 pm1_16 vss {wire_cap*wire_scale*cap_scale}
Cw149 pm1_17 vss {wire_cap*wire_scale*cap_scale}
Cw150 pm1_18 vss {wire_cap*wire_scale*cap_scale}
Cw151 pm1_19 vss {wire_cap*wire_scale*cap_scale}
Cw152 pm1_20 vss {wire_cap*wire_scale*cap_scale}
Cw153 pm1_21 vss {wire_cap*wire_scale*cap_scale}
Cw154 pm1_22 vss {wire_cap*wire_scale*cap_scale}
Cw155 pm1_23 vss {wire_cap*wire_scale*cap_scale}
Cw156 pm1_24 vss {wire_cap*wire_scale*cap_scale}
Cw157 pm1_25 vss {wire_cap*wire_scale*cap_scale}
Cw158 pm1_26 vss {wire_cap*wire_scale*cap_scale}
Cw159 pm1_27 vss {wire_cap*wire_scale*cap_scale}
Cw160 pm1_28 vss {wire_cap*wire_scale*cap_scale}
Cw161 pm1_29 vss {wire_cap*wire_scale*cap_scale}
Cw162 pm1_30 vss {wire_cap*wire_scale*cap_scale}
Cw163 pm1_31 vss {wire_cap*wire_scale*cap_scale}
Cw164 pm2_0 vss {wire_cap*wire_scale*cap_scale}
Cw165 pm2_1 vss {wire_cap*wire_scale*cap_scale}
Cw166 pm2_2 vss {wire_cap*wire_scale*cap_scale}
Cw167 pm2_3 vss {wire_cap*wire_scale*cap_scale}
Cw168 pm2_4 vss {wire_cap*wire_scale*cap_scale}
Cw169 pm2_5 vss {wire_cap*wire_scale*cap_scale}
Cw170 pm2_6 vss {wire_cap*wire_scale*cap_scale}
Cw171 pm2_7 vss {wire_cap*wire_scale*cap_scale}
Cw172 pm2_8 vss {wire_cap*wire_scale*cap_scale}
Cw173 pm2_9 vss {wire_cap*wire_scale*cap_scale}
Cw174 pm2_10 vss {wire_cap*wire_scale*cap_scale}
Cw175 pm2_11 vss {wire_cap*wire_scale*cap_scale}
Cw176 pm2_12 vss {wire_cap*wire_scale*cap_scale}
Cw177 pm2_13 vss {wire_cap*wire_scale*cap_scale}
Cw178 pm2_14 vss {wire_cap*wire_scale*cap_scale}
Cw179 pm2_15 vss {wire_cap*wire_scale*cap_scale}
Cw180 pm3_0 vss {wire_cap*wire_scale*cap_scale}
Cw181 pm3_1 vss {wire_cap*wire_scale*cap_scale}
Cw182 pm3_2 vss {wire_cap*wire_scale*cap_scale}
Cw183 pm3_3 vss {wire_cap*wire_scale*cap_scale}
Cw184 pm3_4 vss {wire_cap*wire_scale*cap_scale}
Cw185 pm3_5 vss {wire_cap*wire_scale*cap_scale}
Cw186 pm3_6 vss {wire_cap*wire_scale*cap_scale}
Cw187 pm3_7 vss {wire_cap*wire_scale*cap_scale}
Cw188 pm4_0 vss {wire_cap*wire_scale*cap_scale}
Cw189 pm4_1 vss {wire_cap*wire_scale*cap_scale}
Cw190 pm4_2 vss {wire_cap*wire_scale*cap_scale}
Cw191 pm4_3 vss {wire_cap*wire_scale*cap_scale}
Cw192 pm5_0 vss {wire_cap*wire_scale*cap_scale}
Cw193 pm5_1 vss {wire_cap*wire_scale*cap_scale}
Cw194 nm1_0 vss {wire_cap*wire_scale*cap_scale}
Cw195 nm1_1 vss {wire_cap*wire_scale*cap_scale}
Cw196 nm1_2 vss {wire_cap*wire_scale*cap_scale}
Cw197 nm1_3 vss {wire_cap*wire_scale*cap_scale}
Cw198 nm1_4 vss {wire_cap*wire_scale*cap_scale}
Cw199 nm1_5 vss {wire_cap*wire_scale*cap_scale}
Cw200 nm1_6 vss {wire_cap*wire_scale*cap_scale}
Cw201 nm1_7 vss {wire_cap*wire_scale*cap_scale}
Cw202 nm1_8 vss {wire_cap*wire_scale*cap_scale}
Cw203 nm1_9 vss {wire_cap*wire_scale*cap_scale}
Cw204 nm1_10 vss {wire_cap*wire_scale*cap_scale}
Cw205 nm1_11 vss {wire_cap*wire_scale*cap_scale}
Cw206 nm1_12 vss {wire_cap*wire_scale*cap_scale}
Cw207 nm1_13 vss {wire_cap*wire_scale*cap_scale}
Cw208 nm1_14 vss {wire_cap*wire_scale*cap_scale}
Cw209 nm1_15 vss {wire_cap*wire_scale*cap_scale}
Cw210 nm1_16 vss {wire_cap*wire_scale*cap_scale}
Cw211 nm1_17 vss {wire_cap*wire_scale*cap_scale}
Cw212 nm1_18 vss {wire_cap*wire_scale*cap_scale}
Cw213 nm1_19 vss {wire_cap*wire_scale*cap_scale}
Cw214 nm1_20 vss {wire_cap*wire_scale*cap_scale}
Cw215 nm1_21 vss {wire_cap*wire_scale*cap_scale}
Cw216 nm1_22 vss {wire_cap*wire_scale*cap_scale}
Cw217 nm1_23 vss {wire_cap*wire_scale*cap_scale}
Cw218 nm1_24 vss {wire_cap*wire_scale*cap_scale}
Cw219 nm1_25 vss {wire_cap*wire_scale*cap_scale}
Cw220 nm1_26 vss {wire_cap*wire_scale*cap_scale}
Cw221 nm1_27 vss {wire_cap*wire_scale*cap_scale}
Cw222 nm1_28 vss {wire_cap*wire_scale*cap_scale}
Cw223 nm1_29 vss {wire_cap*wire_scale*cap_scale}
Cw224 nm1_30 vss {wire_cap*wire_scale*cap_scale}
Cw225 nm1_31 vss {wire_cap*wire_scale*cap_scale}
Cw226 nm2_0 vss {wire_cap*wire_scale*cap_scale}
Cw227 nm2_1 vss {wire_cap*wire_scale*cap_scale}
Cw228 nm2_2 vss {wire_cap*wire_scale*cap_scale}
Cw229 nm2_3 vss {wire_cap*wire_scale*cap_scale}
Cw230 nm2_4 vss {wire_cap*wire_scale*cap_scale}
Cw231 nm2_5 vss {wire_cap*wire_scale*cap_scale}
Cw232 nm2_6 vss {wire_cap*wire_scale*cap_scale}
Cw233 nm2_7 vss {wire_cap*wire_scale*cap_scale}
Cw234 nm2_8 vss {wire_cap*wire_scale*cap_scale}
Cw235 nm2_9 vss {wire_cap*wire_scale*cap_scale}
Cw236 nm2_10 vss {wire_cap*wire_scale*cap_scale}
Cw237 nm2_11 vss {wire_cap*wire_scale*cap_scale}
Cw238 nm2_12 vss {wire_cap*wire_scale*cap_scale}
Cw239 nm2_13 vss {wire_cap*wire_scale*cap_scale}
Cw240 nm2_14 vss {wire_cap*wire_scale*cap_scale}
Cw241 nm2_15 vss {wire_cap*wire_scale*cap_scale}
Cw242 nm3_0 vss {wire_cap*wire_scale*cap_scale}
Cw243 nm3_1 vss {wire_cap*wire_scale*cap_scale}
Cw244 nm3_2 vss {wire_cap*wire_scale*cap_scale}
Cw245 nm3_3 vss {wire_cap*wire_scale*cap_scale}
Cw246 nm3_4 vss {wire_cap*wire_scale*cap_scale}
Cw247 nm3_5 vss {wire_cap*wire_scale*cap_scale}
Cw248 nm3_6 vss {wire_cap*wire_scale*cap_scale}
Cw249 nm3_7 vss {wire_cap*wire_scale*cap_scale}
Cw250 nm4_0 vss {wire_cap*wire_scale*cap_scale}
Cw251 nm4_1 vss {wire_cap*wire_scale*cap_scale}
Cw252 nm4_2 vss {wire_cap*wire_scale*cap_scale}
Cw253 nm4_3 vss {wire_cap*wire_scale*cap_scale}
Cw254 nm5_0 vss {wire_cap*wire_scale*cap_scale}
Cw255 nm5_1 vss {wire_cap*wire_scale*cap_scale}
.ends thresh_dac
