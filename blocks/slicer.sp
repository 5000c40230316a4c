* slicer -- StrongARM latch with a threshold pair and a NAND SR output latch
*
* What it does: samples the differential input on the rising edge of clk and decides
*   q = 1 when (inp - inn) > (thp - thn) + trim offset,
* where the trim offset is set by a current sunk from the integrating nodes through trp / trn (the trim DAC).
* clk low precharges the four internal nodes to vdd; clk high evaluates: the signal pair (inp, inn) and the
* threshold pair (thn, thp) discharge the integrating nodes xa / xb from one clocked tail, the cross-coupled
* pair regenerates, and the NAND SR latch holds q, qb at CMOS levels from 32 to 42 ps after the rising edge until
* the next decision. Both pairs are the same size, so the threshold pair is referred 1:1 to the input
* (vth 50 mV gives a 50.0 mV threshold at tt, ramp bench).
*   Trim: a current sunk from trp (wired to xb, the inn / thp side) raises the threshold, one sunk from trn
*   (xa, the inp / thn side) lowers it. The response grows with the current (the current also lowers the
*   node's precharge level and acts through regeneration): with the lane's trim_dac, 1.4 mV for code 1,
*   94.6 mV at code 64, 296 mV at code 127 (sgn = 0, trim bench at tt). The current flows in both phases;
*   the precharge devices carry it while clk is low.
*   Mismatch: the signal pair devices take delvtrand = dvtp (inp) and dvtn (inn).
*
* Ports: inp inn thp thn clk q qb trp trn vdd vss ; parameters dvtp=0 dvtn=0
*   inp, inn  signal, common mode 0.45 to 0.55 V       thp, thn  threshold (vmid for data slicers)
*   clk       rail-to-rail 8 GHz, evaluate on rising    q, qb     CMOS, held until the next rising edge
*   trp, trn  trim current inputs (integrating nodes)
* Budget: 0.2 mW at 8 GHz. Figures at tt with the trim DAC attached at code 0 and thp = thn = vmid from the
* threshold DAC (benches/slicer_char.sp, 1 fF on q and qb, pattern + - + + - -):
*   supply 18.8 uW at 8 GHz (2 mV input); 0 errors in 11 decisions at +-2 mV, q and qb at CMOS levels by
*   the clock's falling edge; clk-to-q (50 % clk to 50 % q) 32 ps rising / 42 ps falling at 2 mV, 27 / 37 ps
*   at 10 mV, 23 / 33 ps at 50 mV (q falls one gate later than it rises: the SR latch's second NAND);
*   input common mode 0.45 / 0.55 V: 33 / 43 and 31 / 41 ps at 2 mV, no errors;
*   threshold at zero input 0.0 mV, decision memory +-0.4 mV (a decision after a 1 needs 0.4 mV more);
*   clock 0.97 fF switched per rising edge (0.75 fF small-signal with clk low, 0.87 fF high);
*   input 0.09 fF (precharge) to 0.25 fF (evaluated) small-signal per input;
*   kickback through 300 Ohm per side: 0.43 mV pp differential, 6.0 mV pp common mode.
*   At ss (0.665 V, 100 C) the same bench decides +-2 mV right but q settles only at 43 / 57 ps; ff: 25 / 33 ps.
* Sized at: tt (7nm_TT, 0.70 V, 25 C), first cut from own sweeps (sizing sweep of clk-to-q and power in the
* block's scratch runs); not tuned for corners.
*
.subckt slicer inp inn thp thn clk q qb trp trn vdd vss dvtp=0 dvtn=0
* --- clocked tail: 10 fins; 6 fins gave 41 ps clk-to-q at 2 mV, 10 fins 38 ps; more fins load the clock
Ntail ns clk vss vss nmos_lvt nfin=10
* --- signal pair: 4 fins each; 2 fins cost +3 ps clk-to-q at 2 mV; 4 fins keep the input at 0.25 fF
* (Cgg 54 aF per fin at Vgs 0.50 V, sizing/tables/tt/gmid_summary.csv)
Ninp xa inp ns vss nmos_lvt nfin=4 delvtrand={dvtp}
Ninn xb inn ns vss nmos_lvt nfin=4 delvtrand={dvtn}
* --- threshold pair: same size as the signal pair, so dlev at thp - thn is referred 1:1 to the input
Nthn xa thn ns vss nmos_lvt nfin=4
Nthp xb thp ns vss nmos_lvt nfin=4
* --- trim injection: the DAC's current sinks straight from the integrating nodes (ports into xa / xb)
Rtrn xa trn {1*res_scale}
Rtrp xb trp {1*res_scale}
* --- regeneration: NMOS 4 fins (3 fins: +0.5 ps), PMOS 2 fins (3 fins slowed the fall of the losing side);
* latch tau 5.5 ps for 2+2 fins into 1 fF (sizing/tables/tt/delay.csv): 2 mV resolves in the half period
Nla outn outp xa vss nmos_lvt nfin=4
Nlb outp outn xb vss nmos_lvt nfin=4
Npla outn outp vdd vdd pmos_lvt nfin=2
Nplb outp outn vdd vdd pmos_lvt nfin=2
* --- precharge: 2 fins each restore all four nodes within the 47 ps low phase, also with the trim current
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
