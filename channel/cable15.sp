* Dabrel channel cable15: the project's cable model at 15 dB at 8 GHz.
* WRITTEN BY channel/fit.py --set -- do not edit by hand; rebuild with `python3 channel/fit.py --set` from the project root.
*
* Ports: txp txn (transmitter side, ahead of the board's AC coupling), rxp rxn (receiver pads); ground is node 0.
* p and n are uncoupled 50 ohm lines (100 ohm differential), so Sdd21 = each line's S21.
* Passive and off-chip: no corner parameter acts on it. The ladder and its fit are those of channel.sp (channel/README.md).
* Per side a 25.0 mm trace on each board (the set's), 3521.8 mm of 30 AWG twinax.
* Loss at 8 GHz: model 15.00 dB, this ladder 15.00 dB (fit, ABCD). Delay 15.172 ns at infinite f (cable 14.850 ns).
* Fit error 10 MHz to 25 GHz: 0.201 dB, 0.017 rad after the delay. DC resistance 1.678 ohm a side.

.subckt cable15_section a b rk=1 lk=1n rdc=0.1
Ls  a  x1 1.000000e-10
Rdc x1 x2 {rdc}
Rk  x2 b  {rk}
Lk  x2 b  {lk}
Ca  a  0  2.000000e-14
Cb  b  0  2.000000e-14
Rg  b  x3 {2500.0/rk}
Cg  x3 0  {lk/2500.0}
.ends cable15_section

.subckt cable15 txp txn rxp rxn
Cacp txp p0 1.000e-07
Cacn txn n0 1.000e-07
* ladder, p side: 24 sections, then 15.1318 ns of lossless 50 ohm line
Xpl01 p0 pl1 cable15_section rk=1.454775e+00 lk=7.717821e-09 rdc=6.989740e-02
Xpl02 pl1 pl2 cable15_section rk=1.441596e+00 lk=1.578879e-09 rdc=6.989740e-02
Xpl03 pl2 pl3 cable15_section rk=4.080945e+00 lk=9.227247e-10 rdc=6.989740e-02
Xpl04 pl3 pl4 cable15_section rk=1.033036e+01 lk=4.822064e-10 rdc=6.989740e-02
Xpl05 pl4 pl5 cable15_section rk=2.600556e+01 lk=2.506052e-10 rdc=6.989740e-02
Xpl06 pl5 pl6 cable15_section rk=6.393698e+01 lk=1.271986e-10 rdc=6.989740e-02
Xpl07 pl6 pl7 cable15_section rk=1.454775e+00 lk=7.717821e-09 rdc=6.989740e-02
Xpl08 pl7 pl8 cable15_section rk=1.441596e+00 lk=1.578879e-09 rdc=6.989740e-02
Xpl09 pl8 pl9 cable15_section rk=4.080945e+00 lk=9.227247e-10 rdc=6.989740e-02
Xpl10 pl9 pl10 cable15_section rk=1.033036e+01 lk=4.822064e-10 rdc=6.989740e-02
Xpl11 pl10 pl11 cable15_section rk=2.600556e+01 lk=2.506052e-10 rdc=6.989740e-02
Xpl12 pl11 pl12 cable15_section rk=6.393698e+01 lk=1.271986e-10 rdc=6.989740e-02
Xpl13 pl12 pl13 cable15_section rk=1.454775e+00 lk=7.717821e-09 rdc=6.989740e-02
Xpl14 pl13 pl14 cable15_section rk=1.441596e+00 lk=1.578879e-09 rdc=6.989740e-02
Xpl15 pl14 pl15 cable15_section rk=4.080945e+00 lk=9.227247e-10 rdc=6.989740e-02
Xpl16 pl15 pl16 cable15_section rk=1.033036e+01 lk=4.822064e-10 rdc=6.989740e-02
Xpl17 pl16 pl17 cable15_section rk=2.600556e+01 lk=2.506052e-10 rdc=6.989740e-02
Xpl18 pl17 pl18 cable15_section rk=6.393698e+01 lk=1.271986e-10 rdc=6.989740e-02
Xpl19 pl18 pl19 cable15_section rk=1.454775e+00 lk=7.717821e-09 rdc=6.989740e-02
Xpl20 pl19 pl20 cable15_section rk=1.441596e+00 lk=1.578879e-09 rdc=6.989740e-02
Xpl21 pl20 pl21 cable15_section rk=4.080945e+00 lk=9.227247e-10 rdc=6.989740e-02
Xpl22 pl21 pl22 cable15_section rk=1.033036e+01 lk=4.822064e-10 rdc=6.989740e-02
Xpl23 pl22 pl23 cable15_section rk=2.600556e+01 lk=2.506052e-10 rdc=6.989740e-02
Xpl24 pl23 pl24 cable15_section rk=6.393698e+01 lk=1.271986e-10 rdc=6.989740e-02
Tpl pl24 0 rxp 0 z0=50 td=1.513178e-08 rel=10
* ladder, n side: 24 sections, then 15.1318 ns of lossless 50 ohm line
Xnl01 n0 nl1 cable15_section rk=1.454775e+00 lk=7.717821e-09 rdc=6.989740e-02
Xnl02 nl1 nl2 cable15_section rk=1.441596e+00 lk=1.578879e-09 rdc=6.989740e-02
Xnl03 nl2 nl3 cable15_section rk=4.080945e+00 lk=9.227247e-10 rdc=6.989740e-02
Xnl04 nl3 nl4 cable15_section rk=1.033036e+01 lk=4.822064e-10 rdc=6.989740e-02
Xnl05 nl4 nl5 cable15_section rk=2.600556e+01 lk=2.506052e-10 rdc=6.989740e-02
Xnl06 nl5 nl6 cable15_section rk=6.393698e+01 lk=1.271986e-10 rdc=6.989740e-02
Xnl07 nl6 nl7 cable15_section rk=1.454775e+00 lk=7.717821e-09 rdc=6.989740e-02
Xnl08 nl7 nl8 cable15_section rk=1.441596e+00 lk=1.578879e-09 rdc=6.989740e-02
Xnl09 nl8 nl9 cable15_section rk=4.080945e+00 lk=9.227247e-10 rdc=6.989740e-02
Xnl10 nl9 nl10 cable15_section rk=1.033036e+01 lk=4.822064e-10 rdc=6.989740e-02
Xnl11 nl10 nl11 cable15_section rk=2.600556e+01 lk=2.506052e-10 rdc=6.989740e-02
Xnl12 nl11 nl12 cable15_section rk=6.393698e+01 lk=1.271986e-10 rdc=6.989740e-02
Xnl13 nl12 nl13 cable15_section rk=1.454775e+00 lk=7.717821e-09 rdc=6.989740e-02
Xnl14 nl13 nl14 cable15_section rk=1.441596e+00 lk=1.578879e-09 rdc=6.989740e-02
Xnl15 nl14 nl15 cable15_section rk=4.080945e+00 lk=9.227247e-10 rdc=6.989740e-02
Xnl16 nl15 nl16 cable15_section rk=1.033036e+01 lk=4.822064e-10 rdc=6.989740e-02
Xnl17 nl16 nl17 cable15_section rk=2.600556e+01 lk=2.506052e-10 rdc=6.989740e-02
Xnl18 nl17 nl18 cable15_section rk=6.393698e+01 lk=1.271986e-10 rdc=6.989740e-02
Xnl19 nl18 nl19 cable15_section rk=1.454775e+00 lk=7.717821e-09 rdc=6.989740e-02
Xnl20 nl19 nl20 cable15_section rk=1.441596e+00 lk=1.578879e-09 rdc=6.989740e-02
Xnl21 nl20 nl21 cable15_section rk=4.080945e+00 lk=9.227247e-10 rdc=6.989740e-02
Xnl22 nl21 nl22 cable15_section rk=1.033036e+01 lk=4.822064e-10 rdc=6.989740e-02
Xnl23 nl22 nl23 cable15_section rk=2.600556e+01 lk=2.506052e-10 rdc=6.989740e-02
Xnl24 nl23 nl24 cable15_section rk=6.393698e+01 lk=1.271986e-10 rdc=6.989740e-02
Tnl nl24 0 rxn 0 z0=50 td=1.513178e-08 rel=10
.ends cable15
