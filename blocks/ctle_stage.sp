.subckt ctle_stage inp inn outp outn b3 b2 b1 b0 vbn vdd vss dvtp=0 dvtn=0

* LOADS
RLp vdd outp {200*res_scale} $ 200 Ohm: output common mode 0.48 V at ss leaves the next tail 0.25 V
RLn vdd outn {200*res_scale} $ matches RLp

* INPUT PAIR
N1 outn inp sp vss nmos_slvt nfin=384 delvtrand={dvtp} $ 384 fins at 2.2 uA/fin: Vgs 0.23 V, tail headroom at ss
N2 outp inn sn vss nmos_slvt nfin=384 delvtrand={dvtn} $ matches N1

* TAILS
Nt1 sp vbn vss vss nmos_lvt nfin=88 $ 88 mirror fins: 0.84 mA a side, 1.17 mW a stage at tt
Nt2 sn vbn vss vss nmos_lvt nfin=88 $ matches Nt1

* DEGENERATION
Rs sp sn {550*res_scale} $ 550 Ohm sets the DC gain at every code (R2) and the linear range

* MID-BAND SHELF
* On with b3 only: the shelf lifts 0.3 to 8 GHz by about 3.4 dB over two stages at tt.
Clfp sp lp {1p*cap_scale} $ 1 pF a side is 500 fF across: shelf corners 205 and 318 MHz
Clfn sn ln {1p*cap_scale} $ matches Clfp
Rlfp lp mp {420*res_scale} $ 2 x 420 Ohm plus the switch's 165 Ohm keeps the branch at 1 kOhm
Rlfn ln mn {420*res_scale} $ matches Rlfp
Nls mp b3 mn vss nmos_lvt nfin=32 $ 32 fins: 165 Ohm on at tt, small beside the 840 Ohm
Rlmp mp vss {1meg*res_scale} $ DC tie only, no shelf from it
Rlmn mn vss {1meg*res_scale} $ matches Rlmp

* BOOST BANK
* Branch k: a capacitor from each source to its own node and one switch between the nodes (16 fins per 30 fF,
* a 5 ps RC in every branch). Weights 12, 25, 52 and 85 fF are not binary: the shelf on b3 adds peaking, so the
* upper half needs less capacitor, and the small low branches give steps near 1 dB where short cables land.
C0p sp c0p {12f*cap_scale} $ 12 fF: code 1 adds 0.7 dB at tt (bench ctle)
C0n sn c0n {12f*cap_scale} $ matches C0p
N0s c0p b0 c0n vss nmos_lvt nfin=6 $ 6 fins: 16 per 30 fF
R0p c0p vss {1meg*res_scale} $ DC tie only
R0n c0n vss {1meg*res_scale} $ DC tie only
C1p sp c1p {25f*cap_scale} $ 25 fF: steps of 1.0 to 1.1 dB at codes 1 to 3, tt
C1n sn c1n {25f*cap_scale} $ matches C1p
N1s c1p b1 c1n vss nmos_lvt nfin=13 $ 13 fins: 16 per 30 fF
R1p c1p vss {1meg*res_scale} $ DC tie only
R1n c1n vss {1meg*res_scale} $ DC tie only
C2p sp c2p {52f*cap_scale} $ 52 fF: step 3 to 4 near 1.5 dB at tt, 1.7 dB at ss
C2n sn c2n {52f*cap_scale} $ matches C2p
N2s c2p b2 c2n vss nmos_lvt nfin=28 $ 28 fins: 16 per 30 fF
R2p c2p vss {1meg*res_scale} $ DC tie only
R2n c2n vss {1meg*res_scale} $ DC tie only
C3p sp c3p {85f*cap_scale} $ 85 fF with the shelf: step 7 to 8 at least 1.2 dB at ss
C3n sn c3n {85f*cap_scale} $ matches C3p
N3s c3p b3 c3n vss nmos_lvt nfin=45 $ 45 fins: 16 per 30 fF
R3p c3p vss {1meg*res_scale} $ DC tie only
R3n c3n vss {1meg*res_scale} $ DC tie only

* UPPER-HALF BANK
* Branch k again at 1.5 times its weight, closed only when both bk and b3 are high (two switches in series,
* each twice as wide). The upper half's steps then grow with the saturating boost, and code 15 reaches 16.7 dB
* at ff.
C4p sp c4p {18f*cap_scale} $ 1.5 x 12 fF
C4n sn c4n {18f*cap_scale} $ matches C4p
N4s c4p b0 c4m vss nmos_lvt nfin=20 $ 20 fins: 32 per 30 fF, two in series
N4t c4m b3 c4n vss nmos_lvt nfin=20 $ matches N4s
R4p c4p vss {1meg*res_scale} $ DC tie only
R4m c4m vss {1meg*res_scale} $ DC tie only
R4n c4n vss {1meg*res_scale} $ DC tie only
C5p sp c5p {38f*cap_scale} $ 1.5 x 25 fF
C5n sn c5n {38f*cap_scale} $ matches C5p
N5s c5p b1 c5m vss nmos_lvt nfin=40 $ 40 fins: 32 per 30 fF, two in series
N5t c5m b3 c5n vss nmos_lvt nfin=40 $ matches N5s
R5p c5p vss {1meg*res_scale} $ DC tie only
R5m c5m vss {1meg*res_scale} $ DC tie only
R5n c5n vss {1meg*res_scale} $ DC tie only
C6p sp c6p {78f*cap_scale} $ 1.5 x 52 fF
C6n sn c6n {78f*cap_scale} $ matches C6p
N6s c6p b2 c6m vss nmos_lvt nfin=84 $ 84 fins: 32 per 30 fF, two in series
N6t c6m b3 c6n vss nmos_lvt nfin=84 $ matches N6s
R6p c6p vss {1meg*res_scale} $ DC tie only
R6m c6m vss {1meg*res_scale} $ DC tie only
R6n c6n vss {1meg*res_scale} $ DC tie only

* WIRE LOADS
Cw_sp sp vss {wire_cap*wire_scale*cap_scale}
Cw_sn sn vss {wire_cap*wire_scale*cap_scale}
Cw_lp lp vss {wire_cap*wire_scale*cap_scale}
Cw_ln ln vss {wire_cap*wire_scale*cap_scale}
Cw_mp mp vss {wire_cap*wire_scale*cap_scale}
Cw_mn mn vss {wire_cap*wire_scale*cap_scale}
Cw_c0p c0p vss {wire_cap*wire_scale*cap_scale}
Cw_c0n c0n vss {wire_cap*wire_scale*cap_scale}
Cw_c1p c1p vss {wire_cap*wire_scale*cap_scale}
Cw_c1n c1n vss {wire_cap*wire_scale*cap_scale}
Cw_c2p c2p vss {wire_cap*wire_scale*cap_scale}
Cw_c2n c2n vss {wire_cap*wire_scale*cap_scale}
Cw_c3p c3p vss {wire_cap*wire_scale*cap_scale}
Cw_c3n c3n vss {wire_cap*wire_scale*cap_scale}
Cw_c4p c4p vss {wire_cap*wire_scale*cap_scale}
Cw_c4m c4m vss {wire_cap*wire_scale*cap_scale}
Cw_c4n c4n vss {wire_cap*wire_scale*cap_scale}
Cw_c5p c5p vss {wire_cap*wire_scale*cap_scale}
Cw_c5m c5m vss {wire_cap*wire_scale*cap_scale}
Cw_c5n c5n vss {wire_cap*wire_scale*cap_scale}
Cw_c6p c6p vss {wire_cap*wire_scale*cap_scale}
Cw_c6m c6m vss {wire_cap*wire_scale*cap_scale}
Cw_c6n c6n vss {wire_cap*wire_scale*cap_scale}
.ends ctle_stage
