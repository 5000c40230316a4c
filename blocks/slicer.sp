* slicer -- StrongARM latch with a threshold pair, a trim pair and a NAND SR output latch
*
* What it does: samples the differential input on the rising edge of clk and decides
*   q = 1 when (inp - inn) > g x (thp - thn) + (trp - trn),   g = nth / 4 (1 for the data slicers, 2 for the error)
* clk low precharges the four internal nodes to vdd; clk high evaluates: three pairs discharge the integrating nodes
* xa / xb from one clocked tail -- the signal pair (inp, inn), the threshold pair (thn, thp) and the trim pair
* (trn, trp) -- the cross-coupled pair regenerates, and the NAND SR latch holds q, qb at CMOS levels until the next
* decision. A pair's gates facing the signal pair's (same size, same common mode) balance it exactly at any
* amplitude, so a threshold or a trim applied as a symmetric voltage about the signal's common mode is referred
* linearly; applied one-sided (the common mode moving with it) it compresses (design notes).
*   Threshold (dlev): the data slicers take thp = thn = vmid; the error slicers take nth = 8, so vthp - vthn from the
*     threshold DAC is referred 2:1 and the DAC stays inside the rails for dlev up to 0.5 V.
*   Trim (offset calibration, F3): trp, trn are the trim DAC's output voltages about vmid; the trim pair draws no
*     current from anything and no current reaches the integrating nodes in either phase, so precharge is the
*     same at every trim code.
*   Mismatch: the signal pair devices take delvtrand = dvtp (inp) and dvtn (inn).
*
* Ports: inp inn thp thn clk q qb trp trn vdd vss ; parameters dvtp=0 dvtn=0 nth=4
*   inp, inn  signal, common mode 0.44 to 0.56 V (the gain buffer's output)
*   thp, thn  threshold pair gates: vmid (data slicers) or vthp / vthn (error slicers, nth = 8)
*   clk       rail-to-rail 8 GHz, evaluate on rising
*   q, qb     CMOS, held from the decision until the next rising edge
*   trp, trn  trim pair gates, from the trim DAC (must be driven: tie them to vmid where no trim DAC is present)
* Budget: 0.2 mW at 8 GHz.
* Measured (benches/slicer_char.sp at tt, and the same deck with the ss and ff header lines, 2026-12-20; data slicer
* with its trim DAC at code 0 and thp = thn = vmid, 1 fF on q and qb), tt / ss / ff:
*   clk-to-q (50 % clk to 50 % q), rising / falling q: 50 mV 19.8 / 29.8, 27.0 / 40.8, 15.6 / 23.4 ps;
*     10 mV 23.7 / 33.6, 32.3 / 45.8, 18.7 / 26.2 ps; 2 mV 27.8 / 37.0, 37.8 / 49.9, 22.3 / 28.8 ps;
*     1 mV 29.4 / 38.1, 39.8 / 51.0, 24.1 / 29.5 ps (q falls one gate later than it rises: the SR latch's second NAND);
*   regeneration time constant 3.5 / 5.0 / 2.7 ps; smallest input whose clk-to-q still ends by the half period
*     (extrapolated from 1 mV) 1 uV / 0.1 mV / under 1 nV;
*   effective sampling instant 1.7 / 3.7 / 1.7 ps after the clock's 50 % crossing, aperture (10 to 90 % of the
*     weight) 4 / 6 / 4 ps (2 ps grid);
*   decisions: 17 of 17 right at 2, 50, 10 and 1 mV at tt and ff; at ss 15 of 17: +2 mV after a 1 decides 0 on both
*     such edges (decision memory, next line); q or qb short of 10 / 90 % at the clock's falling edge on 9 of 19 edges at
*     ss (decisions of 2 mV and less), none at tt and ff;
*   decision memory: after a 1 the threshold rises by 1 to 2 mV at tt and ff and by 2 to 4 mV at ss (edge pairs
*     +-50 mV then +-a, scratch runs, 2026-12-20; design notes);
*   supply 15.2 / 14.5 / 20.0 uW at 8 GHz; clock 0.98 / 0.86 / 1.17 fF switched per rising edge; kickback through
*     300 Ohm per side 0.71 / 0.45 / 1.00 mV pp differential, 6.2 / 4.0 / 9.6 mV pp common mode.
* Thresholds through the threshold and trim pairs: benches/thresh.py (dlev) and the trim DAC's header.
* Sized at: tt (7nm_TT, 0.70 V, 25 C); decisions and timing checked at ss and ff.
*
.subckt slicer inp inn thp thn clk q qb trp trn vdd vss dvtp=0 dvtn=0 nth=4
* --- clocked tail: 10 fins; 6 fins gave 41 ps clk-to-q at 2 mV, 10 fins 38 ps (two pairs); with the third pair
* 12 fins gained 0.6 ps at 2 mV, 14 fins 1.0 ps (own sweep at tt): not worth the clock load
Ntail ns clk vss vss nmos_lvt nfin=10
* --- signal pair: 4 fins each; 2 fins cost +3 ps clk-to-q at 2 mV; 4 fins keep the input at about 0.25 fF
* (Cgg 54 aF per fin at Vgs 0.50 V, sizing/tables/tt/gmid_summary.csv)
Ninp xa inp ns vss nmos_lvt nfin=4 delvtrand={dvtp}
Ninn xb inn ns vss nmos_lvt nfin=4 delvtrand={dvtn}
* --- threshold pair: nth fins; 4 refers thp - thn 1:1 (data slicers, gates at vmid), 8 refers it 2:1 (error
* slicers), so a 0.5 V dlev needs only +-0.15 V about vmid from the threshold DAC
Nthn xa thn ns vss nmos_lvt nfin={nth}
Nthp xb thp ns vss nmos_lvt nfin={nth}
* --- trim pair: the signal pair's size, so trp - trn is referred 1:1 and the trim step is the DAC's own step
Ntrn xa trn ns vss nmos_lvt nfin=4
Ntrp xb trp ns vss nmos_lvt nfin=4
* --- regeneration: NMOS 4 fins (3 fins: +0.5 ps), PMOS 2 fins (3 fins slowed the fall of the losing side);
* latch tau 5.5 ps for 2+2 fins into 1 fF (sizing/tables/tt/delay.csv): 2 mV resolves in the half period
Nla outn outp xa vss nmos_lvt nfin=4
Nlb outp outn xb vss nmos_lvt nfin=4
Npla outn outp vdd vdd pmos_lvt nfin=2
Nplb outp outn vdd vdd pmos_lvt nfin=2
* --- precharge: 2 fins each restore all four nodes within the 47 ps low phase
Npoa outn clk vdd vdd pmos_lvt nfin=2
Npob outp clk vdd vdd pmos_lvt nfin=2
Npxa xa clk vdd vdd pmos_lvt nfin=2
Npxb xb clk vdd vdd pmos_lvt nfin=2
* --- NAND SR latch (active-low set = outn, reset = outp). The StrongARM outputs drive the bottom NMOS of each
* stack (source at vss, drain pulled to vss while the output is high), so their load does not depend on the
* latch state: driving the top device instead gave 51 mV of hysteresis (see notes). PMOS 3 / NMOS 4 fins:
* 1 / 2 fins gave 53 ps clk-to-q into 1 fF, 2 / 3 fins 43 ps, 3 / 4 fins 38 ps.
Nq1 q outn vdd vdd pmos_lvt nfin=3
Nq2 q qb vdd vdd pmos_lvt nfin=3
Nq3 q qb nq vss nmos_lvt nfin=4
Nq4 nq outn vss vss nmos_lvt nfin=4
Nb1 qb outp vdd vdd pmos_lvt nfin=3
Nb2 qb q vdd vdd pmos_lvt nfin=3
Nb3 qb q nb vss nmos_lvt nfin=4
Nb4 nb outp vss vss nmos_lvt nfin=4
* --- wire loads on the local nets
Cw1 ns vss {wire_cap*wire_scale*cap_scale}
Cw2 xa vss {wire_cap*wire_scale*cap_scale}
Cw3 xb vss {wire_cap*wire_scale*cap_scale}
Cw4 outp vss {wire_cap*wire_scale*cap_scale}
Cw5 outn vss {wire_cap*wire_scale*cap_scale}
Cw6 nq vss {wire_cap*wire_scale*cap_scale}
Cw7 nb vss {wire_cap*wire_scale*cap_scale}
.ends slicer
