* Dabrel channel cable_refl: cable07 with a connector at each end of its cable (reflections).
* WRITTEN BY channel/fit.py --set -- do not edit by hand; rebuild with `python3 channel/fit.py --set` from the project root.
*
* Ports: txp txn (transmitter side, ahead of the board's AC coupling), rxp rxn (receiver pads); ground is node 0.
* p and n are uncoupled 50 ohm lines (100 ohm differential), so Sdd21 = each line's S21.
* Passive and off-chip: no corner parameter acts on it. The ladder and its fit are those of channel.sp (channel/README.md).
* Per side: 25.0 mm trace, connector, 1322.2 mm of 30 AWG twinax, connector, 25.0 mm trace.
* Connector: 40 ps of 40 ohm line (reflection -0.111 at each of its edges). Each trace and the cable fitted alone.
* Loss at 8 GHz: model 7.52 dB, this netlist 7.48 dB (ABCD). Delay 5.978 ns at infinite f.
* Netlist against model 10 MHz to 25 GHz: 0.105 dB (trace fit 0.014 dB, cable fit 0.078 dB).

.subckt cable_refl_section a b rk=1 lk=1n rdc=0.1
Ls  a  x1 1.000000e-10
Rdc x1 x2 {rdc}
Rk  x2 b  {rk}
Lk  x2 b  {lk}
Ca  a  0  2.000000e-14
Cb  b  0  2.000000e-14
Rg  b  x3 {2500.0/rk}
Cg  x3 0  {lk/2500.0}
.ends cable_refl_section

.subckt cable_refl txp txn rxp rxn
Cacp txp p0 1.000e-07
Cacn txn n0 1.000e-07
* trace on the TX board, p side: 12 sections, then 0.1376 ns of lossless 50 ohm line
Xpt01 p0 pt1 cable_refl_section rk=4.175311e-02 lk=2.215071e-10 rdc=2.047619e-02
Xpt02 pt1 pt2 cable_refl_section rk=1.478501e-01 lk=1.619298e-10 rdc=2.047619e-02
Xpt03 pt2 pt3 cable_refl_section rk=3.877918e-01 lk=8.768191e-11 rdc=2.047619e-02
Xpt04 pt3 pt4 cable_refl_section rk=1.463727e+00 lk=6.832471e-11 rdc=2.047619e-02
Xpt05 pt4 pt5 cable_refl_section rk=5.680438e+00 lk=5.474012e-11 rdc=2.047619e-02
Xpt06 pt5 pt6 cable_refl_section rk=1.916609e+01 lk=3.812972e-11 rdc=2.047619e-02
Xpt07 pt6 pt7 cable_refl_section rk=4.175311e-02 lk=2.215071e-10 rdc=2.047619e-02
Xpt08 pt7 pt8 cable_refl_section rk=1.478501e-01 lk=1.619298e-10 rdc=2.047619e-02
Xpt09 pt8 pt9 cable_refl_section rk=3.877918e-01 lk=8.768191e-11 rdc=2.047619e-02
Xpt10 pt9 pt10 cable_refl_section rk=1.463727e+00 lk=6.832471e-11 rdc=2.047619e-02
Xpt11 pt10 pt11 cable_refl_section rk=5.680438e+00 lk=5.474012e-11 rdc=2.047619e-02
Xpt12 pt11 pt12 cable_refl_section rk=1.916609e+01 lk=3.812972e-11 rdc=2.047619e-02
Tpt pt12 0 pj1 0 z0=50 td=1.376212e-10 rel=10
* connector, p side
Tpk1 pj1 0 pj2 0 z0=40 td=4.000000e-11 rel=10
* cable, p side: 24 sections, then 5.5296 ns of lossless 50 ohm line
Xpc01 pj2 pc1 cable_refl_section rk=5.368327e-01 lk=2.847986e-09 rdc=1.855478e-02
Xpc02 pc1 pc2 cable_refl_section rk=4.685625e-01 lk=5.131835e-10 rdc=1.855478e-02
Xpc03 pc2 pc3 cable_refl_section rk=1.419263e+00 lk=3.209034e-10 rdc=1.855478e-02
Xpc04 pc3 pc4 cable_refl_section rk=3.237120e+00 lk=1.511041e-10 rdc=1.855478e-02
Xpc05 pc4 pc5 cable_refl_section rk=8.099228e+00 lk=7.804903e-11 rdc=1.855478e-02
Xpc06 pc5 pc6 cable_refl_section rk=1.591084e+01 lk=3.165360e-11 rdc=1.855478e-02
Xpc07 pc6 pc7 cable_refl_section rk=5.368327e-01 lk=2.847986e-09 rdc=1.855478e-02
Xpc08 pc7 pc8 cable_refl_section rk=4.685625e-01 lk=5.131835e-10 rdc=1.855478e-02
Xpc09 pc8 pc9 cable_refl_section rk=1.419263e+00 lk=3.209034e-10 rdc=1.855478e-02
Xpc10 pc9 pc10 cable_refl_section rk=3.237120e+00 lk=1.511041e-10 rdc=1.855478e-02
Xpc11 pc10 pc11 cable_refl_section rk=8.099228e+00 lk=7.804903e-11 rdc=1.855478e-02
Xpc12 pc11 pc12 cable_refl_section rk=1.591084e+01 lk=3.165360e-11 rdc=1.855478e-02
Xpc13 pc12 pc13 cable_refl_section rk=5.368327e-01 lk=2.847986e-09 rdc=1.855478e-02
Xpc14 pc13 pc14 cable_refl_section rk=4.685625e-01 lk=5.131835e-10 rdc=1.855478e-02
Xpc15 pc14 pc15 cable_refl_section rk=1.419263e+00 lk=3.209034e-10 rdc=1.855478e-02
Xpc16 pc15 pc16 cable_refl_section rk=3.237120e+00 lk=1.511041e-10 rdc=1.855478e-02
Xpc17 pc16 pc17 cable_refl_section rk=8.099228e+00 lk=7.804903e-11 rdc=1.855478e-02
Xpc18 pc17 pc18 cable_refl_section rk=1.591084e+01 lk=3.165360e-11 rdc=1.855478e-02
Xpc19 pc18 pc19 cable_refl_section rk=5.368327e-01 lk=2.847986e-09 rdc=1.855478e-02
Xpc20 pc19 pc20 cable_refl_section rk=4.685625e-01 lk=5.131835e-10 rdc=1.855478e-02
Xpc21 pc20 pc21 cable_refl_section rk=1.419263e+00 lk=3.209034e-10 rdc=1.855478e-02
Xpc22 pc21 pc22 cable_refl_section rk=3.237120e+00 lk=1.511041e-10 rdc=1.855478e-02
Xpc23 pc22 pc23 cable_refl_section rk=8.099228e+00 lk=7.804903e-11 rdc=1.855478e-02
Xpc24 pc23 pc24 cable_refl_section rk=1.591084e+01 lk=3.165360e-11 rdc=1.855478e-02
Tpc pc24 0 pj3 0 z0=50 td=5.529603e-09 rel=10
* connector, p side
Tpk2 pj3 0 pj4 0 z0=40 td=4.000000e-11 rel=10
* trace on the RX board, p side: 12 sections, then 0.1376 ns of lossless 50 ohm line
Xpr01 pj4 pr1 cable_refl_section rk=4.175311e-02 lk=2.215071e-10 rdc=2.047619e-02
Xpr02 pr1 pr2 cable_refl_section rk=1.478501e-01 lk=1.619298e-10 rdc=2.047619e-02
Xpr03 pr2 pr3 cable_refl_section rk=3.877918e-01 lk=8.768191e-11 rdc=2.047619e-02
Xpr04 pr3 pr4 cable_refl_section rk=1.463727e+00 lk=6.832471e-11 rdc=2.047619e-02
Xpr05 pr4 pr5 cable_refl_section rk=5.680438e+00 lk=5.474012e-11 rdc=2.047619e-02
Xpr06 pr5 pr6 cable_refl_section rk=1.916609e+01 lk=3.812972e-11 rdc=2.047619e-02
Xpr07 pr6 pr7 cable_refl_section rk=4.175311e-02 lk=2.215071e-10 rdc=2.047619e-02
Xpr08 pr7 pr8 cable_refl_section rk=1.478501e-01 lk=1.619298e-10 rdc=2.047619e-02
Xpr09 pr8 pr9 cable_refl_section rk=3.877918e-01 lk=8.768191e-11 rdc=2.047619e-02
Xpr10 pr9 pr10 cable_refl_section rk=1.463727e+00 lk=6.832471e-11 rdc=2.047619e-02
Xpr11 pr10 pr11 cable_refl_section rk=5.680438e+00 lk=5.474012e-11 rdc=2.047619e-02
Xpr12 pr11 pr12 cable_refl_section rk=1.916609e+01 lk=3.812972e-11 rdc=2.047619e-02
Tpr pr12 0 rxp 0 z0=50 td=1.376212e-10 rel=10
* trace on the TX board, n side: 12 sections, then 0.1376 ns of lossless 50 ohm line
Xnt01 n0 nt1 cable_refl_section rk=4.175311e-02 lk=2.215071e-10 rdc=2.047619e-02
Xnt02 nt1 nt2 cable_refl_section rk=1.478501e-01 lk=1.619298e-10 rdc=2.047619e-02
Xnt03 nt2 nt3 cable_refl_section rk=3.877918e-01 lk=8.768191e-11 rdc=2.047619e-02
Xnt04 nt3 nt4 cable_refl_section rk=1.463727e+00 lk=6.832471e-11 rdc=2.047619e-02
Xnt05 nt4 nt5 cable_refl_section rk=5.680438e+00 lk=5.474012e-11 rdc=2.047619e-02
Xnt06 nt5 nt6 cable_refl_section rk=1.916609e+01 lk=3.812972e-11 rdc=2.047619e-02
Xnt07 nt6 nt7 cable_refl_section rk=4.175311e-02 lk=2.215071e-10 rdc=2.047619e-02
Xnt08 nt7 nt8 cable_refl_section rk=1.478501e-01 lk=1.619298e-10 rdc=2.047619e-02
Xnt09 nt8 nt9 cable_refl_section rk=3.877918e-01 lk=8.768191e-11 rdc=2.047619e-02
Xnt10 nt9 nt10 cable_refl_section rk=1.463727e+00 lk=6.832471e-11 rdc=2.047619e-02
Xnt11 nt10 nt11 cable_refl_section rk=5.680438e+00 lk=5.474012e-11 rdc=2.047619e-02
Xnt12 nt11 nt12 cable_refl_section rk=1.916609e+01 lk=3.812972e-11 rdc=2.047619e-02
Tnt nt12 0 nj1 0 z0=50 td=1.376212e-10 rel=10
* connector, n side
Tnk1 nj1 0 nj2 0 z0=40 td=4.000000e-11 rel=10
* cable, n side: 24 sections, then 5.5296 ns of lossless 50 ohm line
Xnc01 nj2 nc1 cable_refl_section rk=5.368327e-01 lk=2.847986e-09 rdc=1.855478e-02
Xnc02 nc1 nc2 cable_refl_section rk=4.685625e-01 lk=5.131835e-10 rdc=1.855478e-02
Xnc03 nc2 nc3 cable_refl_section rk=1.419263e+00 lk=3.209034e-10 rdc=1.855478e-02
Xnc04 nc3 nc4 cable_refl_section rk=3.237120e+00 lk=1.511041e-10 rdc=1.855478e-02
Xnc05 nc4 nc5 cable_refl_section rk=8.099228e+00 lk=7.804903e-11 rdc=1.855478e-02
Xnc06 nc5 nc6 cable_refl_section rk=1.591084e+01 lk=3.165360e-11 rdc=1.855478e-02
Xnc07 nc6 nc7 cable_refl_section rk=5.368327e-01 lk=2.847986e-09 rdc=1.855478e-02
Xnc08 nc7 nc8 cable_refl_section rk=4.685625e-01 lk=5.131835e-10 rdc=1.855478e-02
Xnc09 nc8 nc9 cable_refl_section rk=1.419263e+00 lk=3.209034e-10 rdc=1.855478e-02
Xnc10 nc9 nc10 cable_refl_section rk=3.237120e+00 lk=1.511041e-10 rdc=1.855478e-02
Xnc11 nc10 nc11 cable_refl_section rk=8.099228e+00 lk=7.804903e-11 rdc=1.855478e-02
Xnc12 nc11 nc12 cable_refl_section rk=1.591084e+01 lk=3.165360e-11 rdc=1.855478e-02
Xnc13 nc12 nc13 cable_refl_section rk=5.368327e-01 lk=2.847986e-09 rdc=1.855478e-02
Xnc14 nc13 nc14 cable_refl_section rk=4.685625e-01 lk=5.131835e-10 rdc=1.855478e-02
Xnc15 nc14 nc15 cable_refl_section rk=1.419263e+00 lk=3.209034e-10 rdc=1.855478e-02
Xnc16 nc15 nc16 cable_refl_section rk=3.237120e+00 lk=1.511041e-10 rdc=1.855478e-02
Xnc17 nc16 nc17 cable_refl_section rk=8.099228e+00 lk=7.804903e-11 rdc=1.855478e-02
Xnc18 nc17 nc18 cable_refl_section rk=1.591084e+01 lk=3.165360e-11 rdc=1.855478e-02
Xnc19 nc18 nc19 cable_refl_section rk=5.368327e-01 lk=2.847986e-09 rdc=1.855478e-02
Xnc20 nc19 nc20 cable_refl_section rk=4.685625e-01 lk=5.131835e-10 rdc=1.855478e-02
Xnc21 nc20 nc21 cable_refl_section rk=1.419263e+00 lk=3.209034e-10 rdc=1.855478e-02
Xnc22 nc21 nc22 cable_refl_section rk=3.237120e+00 lk=1.511041e-10 rdc=1.855478e-02
Xnc23 nc22 nc23 cable_refl_section rk=8.099228e+00 lk=7.804903e-11 rdc=1.855478e-02
Xnc24 nc23 nc24 cable_refl_section rk=1.591084e+01 lk=3.165360e-11 rdc=1.855478e-02
Tnc nc24 0 nj3 0 z0=50 td=5.529603e-09 rel=10
* connector, n side
Tnk2 nj3 0 nj4 0 z0=40 td=4.000000e-11 rel=10
* trace on the RX board, n side: 12 sections, then 0.1376 ns of lossless 50 ohm line
Xnr01 nj4 nr1 cable_refl_section rk=4.175311e-02 lk=2.215071e-10 rdc=2.047619e-02
Xnr02 nr1 nr2 cable_refl_section rk=1.478501e-01 lk=1.619298e-10 rdc=2.047619e-02
Xnr03 nr2 nr3 cable_refl_section rk=3.877918e-01 lk=8.768191e-11 rdc=2.047619e-02
Xnr04 nr3 nr4 cable_refl_section rk=1.463727e+00 lk=6.832471e-11 rdc=2.047619e-02
Xnr05 nr4 nr5 cable_refl_section rk=5.680438e+00 lk=5.474012e-11 rdc=2.047619e-02
Xnr06 nr5 nr6 cable_refl_section rk=1.916609e+01 lk=3.812972e-11 rdc=2.047619e-02
Xnr07 nr6 nr7 cable_refl_section rk=4.175311e-02 lk=2.215071e-10 rdc=2.047619e-02
Xnr08 nr7 nr8 cable_refl_section rk=1.478501e-01 lk=1.619298e-10 rdc=2.047619e-02
Xnr09 nr8 nr9 cable_refl_section rk=3.877918e-01 lk=8.768191e-11 rdc=2.047619e-02
Xnr10 nr9 nr10 cable_refl_section rk=1.463727e+00 lk=6.832471e-11 rdc=2.047619e-02
Xnr11 nr10 nr11 cable_refl_section rk=5.680438e+00 lk=5.474012e-11 rdc=2.047619e-02
Xnr12 nr11 nr12 cable_refl_section rk=1.916609e+01 lk=3.812972e-11 rdc=2.047619e-02
Tnr nr12 0 rxn 0 z0=50 td=1.376212e-10 rel=10
.ends cable_refl
