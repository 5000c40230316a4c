* trim_dac -- signed 8-bit offset-trim current DAC for one slicer (sgn + 7-bit magnitude)
*
* What it does: sinks code x I_lsb (code = t6..t0, unsigned, t6 the MSB) from the slicer's trim input trp
* (sgn = 0) or trn (sgn = 1), I_lsb = 0.24 uA at tt. With this lane's slicer (trp on the inn/thp integrating
* node, trn on the inp/thn node) the sign convention is:
*   sgn = 0: threshold moves UP:   q = 1 when (inp - inn) > (thp - thn) + Vtrim(code)
*   sgn = 1: threshold moves DOWN: q = 1 when (inp - inn) > (thp - thn) - Vtrim(code)
* so a slicer whose untrimmed threshold sits at -V is corrected by sgn = 0 and Vtrim(code) = V.
* Vtrim(code) is monotonic and odd (code 0 gives 0.0 mV with either sign) but grows faster than the code,
* since the slicer's response to a current at its integrating node grows with the current:
*   sgn = 0 (trim bench at tt, slicer threshold in mV against code):
*     code   1    2    4    8   16   32   48   63   64   80   96  104  112  120  127
*     mV   1.4  2.4  4.5  9.4 19.7 42.1 66.4 92.7 94.6  128  169  195  224  259  297
*   mean step per code: 1.0 to 2.1 mV up to code 80, 2.6 (80..96), 3.1 (96..104), 3.7 (104..112), 4.4
*   (112..120), 5.3 (120..127): LSB <= 3 mV to +-169 mV, range +-297 mV (sgn = 0). sgn = 1: code 1
*   -1.4, 16 -20.4, 64 -99.3, 120 -300 mV (the negative side is up to 15 % stronger at the top codes).
* Structure: a vbn mirror (1 fin, 10 uA) and a PMOS 2:1 mirror put 5 uA into a stack of a cascode-bias
* diode (vcas) over a 17-fin unit diode (vbl): 0.29 uA per unit fin nominal, 0.24 uA average LSB (DC sweep).
* Binary units 1..64 fins on vbl, each behind a switch on its bit, join at tm; one cascode (vcas) carries the
* sum to tc. Four PMOS switches send tc to trp (sgn = 0) or trn (sgn = 1) and a current-free replica node tcd
* to the other side, so both integrating nodes always carry the same capacitance: with a plain two-switch
* steer the slicer moved by -27.5 mV at code 0 (notes). A 1-fin NMOS from vdd (gate vdd) holds tc (and tcd)
* near 0.4 V while the slicer node is low in evaluation, so the DAC's inner nodes never collapse and the
* current into the node is the same function of its voltage at every code; the PMOS switches then turn off by
* themselves as the node falls, and the trim fades with the input pair. Collapsing inner nodes made the
* threshold step back by 3.3 mV at the 63 -> 64 carry (notes). Two 1-fin keepers (one on tm, one on the
* replica's tmd) define those nodes for the operating point; they sink the same 0.27 uA from both slicer
* nodes, so they shift nothing.
* The trim current flows in both clock phases (not gated by clk): the DAC has no clock port (interfaces); a
* series clock switch lets the DAC side collapse during precharge and dump its charge into the integrating node
* at the rising edge; the slicer's precharge devices carry the trim current while clk is low.
*
* Ports: t6 t5 t4 t3 t2 t1 t0 sgn trp trn vbn vdd vss
* Budget: 0.05 mW. Reference branches 10 + 5 uA and keepers 0.5 uA (11 uW) plus the trim, 0 to 31 uA DC while
* the node is high (up to 22 uW): at most 33 uW.
* Sized at: tt (7nm_TT, 0.70 V, 25 C), first cut.
*
.subckt trim_dac t6 t5 t4 t3 t2 t1 t0 sgn trp trn vbn vdd vss
* --- reference: 1 fin on vbn = 10 uA (bias unit); PMOS 2:1 mirror gives 5 uA into the diode stack
Nref pg vbn vss vss nmos_lvt nfin=1
Npd pg pg vdd vdd pmos_lvt nfin=2
Npm vcas pg vdd vdd pmos_lvt nfin=1
* cascode-bias diode: 1 fin at 5 uA puts vcas about 0.33 V above vbl (0.54 V at tt, op)
Ncd vcas vcas vbl vss nmos_lvt nfin=1
* unit diode: 17 fins at 5 uA; 22 fins (0.19 uA LSB) reached only +-150 mV, 12 fins (0.33 uA) gave
* 2.6 mV for the first code and a slicer that stops deciding above code 100 (trim bench, tt)
Ndio vbl vbl vss vss nmos_lvt nfin=17
Cdec1 vbl vss {20f*cap_scale}
Cdec2 vcas vss {20f*cap_scale}
* --- binary-weighted unit sinks on vbl (1 ... 64 fins = 0.24 ... 16 uA)
Nu0 u0 vbl vss vss nmos_lvt nfin=1
Nu1 u1 vbl vss vss nmos_lvt nfin=2
Nu2 u2 vbl vss vss nmos_lvt nfin=4
Nu3 u3 vbl vss vss nmos_lvt nfin=8
Nu4 u4 vbl vss vss nmos_lvt nfin=16
Nu5 u5 vbl vss vss nmos_lvt nfin=32
Nu6 u6 vbl vss vss nmos_lvt nfin=64
* --- bit switches: 1 fin up to 2 uA; 2, 4, 8 fins for the top bits keep each drop under 10 mV so the units
* stay saturated (1-fin top switches compressed full scale by 27 %)
Ns0 tm t0 u0 vss nmos_lvt nfin=1
Ns1 tm t1 u1 vss nmos_lvt nfin=1
Ns2 tm t2 u2 vss nmos_lvt nfin=1
Ns3 tm t3 u3 vss nmos_lvt nfin=1
Ns4 tm t4 u4 vss nmos_lvt nfin=2
Ns5 tm t5 u5 vss nmos_lvt nfin=4
Ns6 tm t6 u6 vss nmos_lvt nfin=8
* --- keeper on tm: 1 unit fin, matched by the one on the replica (defines both nodes at the operating point)
Nkp tm vbl vss vss nmos_lvt nfin=1
* --- cascode: 16 fins keep Vgs low at full scale, so tm stays near 0.25 V and the units saturated
Ncas tc vcas tm vss nmos_lvt nfin=16
* --- replica: same cascode and keeper on a node with the bit switches' capacitance (18 fins, off)
Ncasd tcd vcas tmd vss nmos_lvt nfin=16
Nsd tmd vss vss vss nmos_lvt nfin=18
Nkpd tmd vbl vss vss nmos_lvt nfin=1
* --- hold-up: 1 fin, gate at vdd, takes the DAC current while the slicer node is low; 2 fins took 15 % of
* full scale even with the node high (DC), 1 fin with 4-fin switches takes under 1 %
Ndmp vdd vdd tc vss nmos_lvt nfin=1
Ndmpd vdd vdd tcd vss nmos_lvt nfin=1
* --- crossbar: PMOS 4 fins (small drop at 31 uA keeps tc above the hold-up's level with the node high);
* PMOS so that each switch turns itself off once the slicer node falls below the hold-up level
Nx1 trp sgn tc vdd pmos_lvt nfin=4
Nx2 trn sgnb tc vdd pmos_lvt nfin=4
Nx3 trp sgnb tcd vdd pmos_lvt nfin=4
Nx4 trn sgn tcd vdd pmos_lvt nfin=4
* --- sgn inverter: minimum size, static control
Nip sgnb sgn vdd vdd pmos_lvt nfin=1
Nin sgnb sgn vss vss nmos_lvt nfin=1
* --- wire loads on the local nets
Cw1 vbl vss {wire_cap*wire_scale*cap_scale}
Cw2 tm vss {wire_cap*wire_scale*cap_scale}
Cw3 sgnb vss {wire_cap*wire_scale*cap_scale}
Cw4 u0 vss {wire_cap*wire_scale*cap_scale}
Cw5 u1 vss {wire_cap*wire_scale*cap_scale}
Cw6 u2 vss {wire_cap*wire_scale*cap_scale}
Cw7 u3 vss {wire_cap*wire_scale*cap_scale}
Cw8 u4 vss {wire_cap*wire_scale*cap_scale}
Cw9 u5 vss {wire_cap*wire_scale*cap_scale}
Cw10 u6 vss {wire_cap*wire_scale*cap_scale}
Cw11 vcas vss {wire_cap*wire_scale*cap_scale}
Cw12 tc vss {wire_cap*wire_scale*cap_scale}
Cw13 tcd vss {wire_cap*wire_scale*cap_scale}
Cw14 tmd vss {wire_cap*wire_scale*cap_scale}
Cw15 pg vss {wire_cap*wire_scale*cap_scale}
.ends trim_dac
