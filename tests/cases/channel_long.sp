* Test case for the lane bench's windows (review of first light, F6): the project's channel (channel/channel.sp) with
* its lossless delay line doubled, 3.3206 ns -> 6.6412 ns a side (same loss, about 6.7 ns of delay in all), and its
* subcircuits renamed so that the bench must find the channel's name in the file. Written by the lane bench's author
* with sed from channel/channel.sp of 2026-12-20; ports txp txn rxp rxn as channel/channel.sp.
* Ports: txp txn (transmitter side, ahead of the board's AC coupling), rxp rxn (receiver pads); ground is node 0.
* Each side: 100 nF AC coupling, then a 24-section ladder that carries the loss, then a lossless T line
* that carries the delay. p and n are uncoupled 50 ohm lines (100 ohm differential), so Sdd21 = each line's S21.
* Passive and off-chip: no corner parameter acts on it.
*
* Physical model (see channel/fit.py): per side a 162.4 mm trace on each board (100 um stripline,
* FR-4 class, eps_r 4.0, tan(d) 0.02) and 300 mm of 30 AWG twinax (eps_r 1.6,
* tan(d) 0.0004). Loss at 8 GHz: model 15.30 dB, this ladder 15.30 dB (fit, ABCD).
* Delay: 6.681 ns at infinite frequency (this test case) (cable 1.265 ns); DC resistance 3.29 ohm per side.
* Fit error 10 MHz to 25 GHz: 0.130 dB, 0.029 rad after the delay.
*
* One ladder section: series Ls + Rdc + (Rk || Lk), a skin-effect rung: inductive below f_k = Rk/(2 pi Lk),
* resistive above; shunt Cs + the rung's dual G-C branch (Z0^2/Rk in series with Lk/Z0^2), a Debye term.
* Dual pairs keep the image impedance at Z0 (Heaviside), so the ladder can be short: the T line holds the delay.
* Ls, Cs: 2 ps of 50 ohm line a section (Bragg cutoff 159 GHz).
*   rung 0: f_k =   0.0300 GHz, R_k =    1.510 ohm a line, 4 sections of 0.3775 ohm
*   rung 1: f_k =   0.1453 GHz, R_k =    4.359 ohm a line, 4 sections of 1.0898 ohm
*   rung 2: f_k =   0.7039 GHz, R_k =   11.141 ohm a line, 4 sections of 2.7854 ohm
*   rung 3: f_k =   3.4096 GHz, R_k =   41.957 ohm a line, 4 sections of 10.4893 ohm
*   rung 4: f_k =  16.5157 GHz, R_k =  150.082 ohm a line, 4 sections of 37.5206 ohm
*   rung 5: f_k =  80.0000 GHz, R_k =  439.087 ohm a line, 4 sections of 109.7717 ohm

.subckt channel_long_section a b rk=1 lk=1n
* series arm: 2 ps of the ladder's own inductance, 1/24 of the DC resistance, one skin rung
Ls  a  x1 1.000000e-10
Rdc x1 x2 1.371896e-01
Rk  x2 b  {rk}
Lk  x2 b  {lk}
* shunt arm: half the section's own capacitance at each end, and the rung's dual G-C branch at b
Ca  a  0  2.000000e-14
Cb  b  0  2.000000e-14
Rg  b  x3 {2500.0/rk}
Cg  x3 0  {lk/2500.0}
.ends channel_long_section

.subckt channel_long txp txn rxp rxn
* board AC coupling at the transmitter end, 100 nF a side
Cacp txp p0 1.000e-07
Cacn txn n0 1.000e-07
* ladder, p side: rung i mod 6 in section i
Xp01 p0 p1 channel_long_section rk=3.775078e-01 lk=2.002741e-09
Xp02 p1 p2 channel_long_section rk=1.089810e+00 lk=1.193592e-09
Xp03 p2 p3 channel_long_section rk=2.785356e+00 lk=6.297846e-10
Xp04 p3 p4 channel_long_section rk=1.048928e+01 lk=4.896248e-10
Xp05 p4 p5 channel_long_section rk=3.752059e+01 lk=3.615710e-10
Xp06 p5 p6 channel_long_section rk=1.097717e+02 lk=2.183839e-10
Xp07 p6 p7 channel_long_section rk=3.775078e-01 lk=2.002741e-09
Xp08 p7 p8 channel_long_section rk=1.089810e+00 lk=1.193592e-09
Xp09 p8 p9 channel_long_section rk=2.785356e+00 lk=6.297846e-10
Xp10 p9 p10 channel_long_section rk=1.048928e+01 lk=4.896248e-10
Xp11 p10 p11 channel_long_section rk=3.752059e+01 lk=3.615710e-10
Xp12 p11 p12 channel_long_section rk=1.097717e+02 lk=2.183839e-10
Xp13 p12 p13 channel_long_section rk=3.775078e-01 lk=2.002741e-09
Xp14 p13 p14 channel_long_section rk=1.089810e+00 lk=1.193592e-09
Xp15 p14 p15 channel_long_section rk=2.785356e+00 lk=6.297846e-10
Xp16 p15 p16 channel_long_section rk=1.048928e+01 lk=4.896248e-10
Xp17 p16 p17 channel_long_section rk=3.752059e+01 lk=3.615710e-10
Xp18 p17 p18 channel_long_section rk=1.097717e+02 lk=2.183839e-10
Xp19 p18 p19 channel_long_section rk=3.775078e-01 lk=2.002741e-09
Xp20 p19 p20 channel_long_section rk=1.089810e+00 lk=1.193592e-09
Xp21 p20 p21 channel_long_section rk=2.785356e+00 lk=6.297846e-10
Xp22 p21 p22 channel_long_section rk=1.048928e+01 lk=4.896248e-10
Xp23 p22 p23 channel_long_section rk=3.752059e+01 lk=3.615710e-10
Xp24 p23 p24 channel_long_section rk=1.097717e+02 lk=2.183839e-10
* ladder, n side: rung i mod 6 in section i
Xn01 n0 n1 channel_long_section rk=3.775078e-01 lk=2.002741e-09
Xn02 n1 n2 channel_long_section rk=1.089810e+00 lk=1.193592e-09
Xn03 n2 n3 channel_long_section rk=2.785356e+00 lk=6.297846e-10
Xn04 n3 n4 channel_long_section rk=1.048928e+01 lk=4.896248e-10
Xn05 n4 n5 channel_long_section rk=3.752059e+01 lk=3.615710e-10
Xn06 n5 n6 channel_long_section rk=1.097717e+02 lk=2.183839e-10
Xn07 n6 n7 channel_long_section rk=3.775078e-01 lk=2.002741e-09
Xn08 n7 n8 channel_long_section rk=1.089810e+00 lk=1.193592e-09
Xn09 n8 n9 channel_long_section rk=2.785356e+00 lk=6.297846e-10
Xn10 n9 n10 channel_long_section rk=1.048928e+01 lk=4.896248e-10
Xn11 n10 n11 channel_long_section rk=3.752059e+01 lk=3.615710e-10
Xn12 n11 n12 channel_long_section rk=1.097717e+02 lk=2.183839e-10
Xn13 n12 n13 channel_long_section rk=3.775078e-01 lk=2.002741e-09
Xn14 n13 n14 channel_long_section rk=1.089810e+00 lk=1.193592e-09
Xn15 n14 n15 channel_long_section rk=2.785356e+00 lk=6.297846e-10
Xn16 n15 n16 channel_long_section rk=1.048928e+01 lk=4.896248e-10
Xn17 n16 n17 channel_long_section rk=3.752059e+01 lk=3.615710e-10
Xn18 n17 n18 channel_long_section rk=1.097717e+02 lk=2.183839e-10
Xn19 n18 n19 channel_long_section rk=3.775078e-01 lk=2.002741e-09
Xn20 n19 n20 channel_long_section rk=1.089810e+00 lk=1.193592e-09
Xn21 n20 n21 channel_long_section rk=2.785356e+00 lk=6.297846e-10
Xn22 n21 n22 channel_long_section rk=1.048928e+01 lk=4.896248e-10
Xn23 n22 n23 channel_long_section rk=3.752059e+01 lk=3.615710e-10
Xn24 n23 n24 channel_long_section rk=1.097717e+02 lk=2.183839e-10
* the delay: 6.6412 ns (doubled for this test case) of lossless 50 ohm line (ladder's own part excluded)
Tp p24 0 rxp 0 z0=50 td=6.641194e-09 rel=10
Tn n24 0 rxn 0 z0=50 td=6.641194e-09 rel=10
.ends channel_long
