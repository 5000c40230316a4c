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
* Devices: 25 (23 before the memory dummies, design notes).
* Measured (benches/slicer_char.sp through benches/crossed.py's header at tt / ss / ff, 2026-12-20 17:40 to 17:44 UTC;
* data slicer with its trim DAC at word 0 and thp = thn = vmid, 1 fF on q and qb), tt / ss / ff:
*   clk-to-q (50 % clk to 50 % q), rising / falling q: 50 mV 19.7 / 29.3, 26.8 / 39.9, 15.4 / 23.0 ps;
*     10 mV 23.8 / 33.5, 32.5 / 45.7, 18.6 / 26.2 ps; 2 mV 28.3 / 38.0, 38.5 / 51.8, 22.3 / 29.9 ps;
*     1 mV 30.2 / 39.9, 41.0 / 54.2, 24.2 / 31.7 ps (q falls one gate later than it rises: the second NAND);
*   regeneration time constant 3.66 / 5.19 / 2.79 ps; smallest input whose clk-to-q still ends by the half period
*     (extrapolated from 1 mV) 2 uV / 0.2 mV / 0.02 uV;
*   effective sampling instant 1.7 / 3.7 / 1.7 ps after the clock's 50 % crossing, aperture (10 to 90 % of the
*     weight) 4 / 6 / 4 ps (2 ps grid);
*   decisions: 17 of 17 right (2, 50, 10 and 1 mV) at tt, ss, ff and at ss_cold, ff_hot_lowv, rc_hi_ff, rc_lo_ss
*     (17:46 to 17:54 UTC); q or qb short of 10 / 90 % at the clock's falling edge on 0 / 4 / 0 of 19 edges (2, 0, 0,
*     2 at the crossings; decisions of 2 mV and less);
*   decision memory (threshold after a 1 minus after a 0, edge pairs +-50 mV then a, 0.25 mV grid): 0.25 / 0.75 /
*     -0.25 mV; 0.25 ss_cold, 0 ff_hot_lowv, -0.25 rc_hi_ff, 0.75 rc_lo_ss (0.75 to 3.75 mV before the dummies);
*   supply 16.1 / 14.2 / 18.6 uW at 8 GHz; clock 0.98 / 0.86 / 1.17 fF switched per rising edge; kickback through
*     300 Ohm per side 0.71 / 0.46 / 1.01 mV pp differential, 6.2 / 4.0 / 9.6 mV pp common mode.
* Thresholds through the threshold and trim pairs: benches/thresh.py (dlev) and the trim DAC's header.
* Sized at: tt (7nm_TT, 0.70 V, 25 C); decisions, memory and timing checked at ss, ff and the four crossings.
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
* stack (source at vss, drain pulled to vss while the output is high), so that part of their load depends little
* on the latch state (the input PMOS's does: memory dummies below); driving the top device instead gave 51 mV of
* hysteresis (see notes). Input PMOS 3 / NMOS 4 fins:
* 1 / 2 fins gave 53 ps clk-to-q into 1 fF, 2 / 3 fins 43 ps, 3 / 4 fins 38 ps; the input PMOS at 1 fin (less
* memory) cost 19 ps at ss. The feedback PMOS (Nq2, Nb2) only holds q or qb while outn and outp are high: 1 fin.
* More fins load q and qb and slow them (2 mV, with the dummies below, tt: 28.8 / 39.1 ps at 3 fins, 28.5 / 38.6
* at 2, 28.3 / 38.0 at 1; q or qb short of 10 / 90 % at the half period on 11 of 19 edges at ss at 2 fins, 4 at 1
* fin); 1 fin draws 0.9 uW more at tt (16.1 against 15.2 uW at 2 and 3 fins), less at ss and ff.
Nq1 q outn vdd vdd pmos_lvt nfin=3
Nq2 q qb vdd vdd pmos_lvt nfin=1
Nq3 q qb nq vss nmos_lvt nfin=4
Nq4 nq outn vss vss nmos_lvt nfin=4
Nb1 qb outp vdd vdd pmos_lvt nfin=3
Nb2 qb q vdd vdd pmos_lvt nfin=1
Nb3 qb q nb vss nmos_lvt nfin=4
Nb4 nb outp vss vss nmos_lvt nfin=4
* --- memory dummies (design notes): while both StrongARM outputs fall together, the input PMOS of the NAND whose
* output is high (Nq1 after a 1: source and drain at vdd) forms its whole channel under outn, the other (drain at
* 0) only part of it, so the output that went low last time is the heavier, and the threshold after a 1 sat 0.75
* to 3.75 mV above the one after a 0. Each dummy is a PMOS capacitor (source = drain) from a StrongARM output to
* the opposite latch output: it forms its channel under outn only while qb is high, the state in which Nq1's is
* short. lvt 1 fin over-compensated (-1.75 mV at ss: the NAND's NMOS and the Miller charge of the rising low
* output act the other way); rvt 1 fin leaves -0.25 to +0.75 mV at the seven conditions (benches/slicer_char.sp,
* 17:40 to 17:54 UTC). No current flows in them. Two devices for the memory: an ideal buffer between the StrongARM
* and the NAND gave 0, so nothing cheaper that keeps the NAND's speed was found.
Ndqn qb outn qb vdd pmos_rvt nfin=1
Ndqp q outp q vdd pmos_rvt nfin=1
* --- wire loads on the local nets
Cw1 ns vss {wire_cap*wire_scale*cap_scale}
Cw2 xa vss {wire_cap*wire_scale*cap_scale}
Cw3 xb vss {wire_cap*wire_scale*cap_scale}
Cw4 outp vss {wire_cap*wire_scale*cap_scale}
Cw5 outn vss {wire_cap*wire_scale*cap_scale}
Cw6 nq vss {wire_cap*wire_scale*cap_scale}
Cw7 nb vss {wire_cap*wire_scale*cap_scale}
.ends slicer
