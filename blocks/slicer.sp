.subckt slicer inp inn thp thn clk q qb trp trn vdd vss dvtp=0 dvtn=0 nth=4

* CLOCKED TAIL
Ntail ns clk vss vss nmos_lvt nfin=10 $ 10 fins: 12 fins gained 0.6 ps at 2 mV, not worth the clock load

* SIGNAL PAIR
Ninp xa inp ns vss nmos_lvt nfin=4 delvtrand={dvtp} $ 4 fins: about 0.25 fF an input (2 fins: +3 ps at 2 mV)
Ninn xb inn ns vss nmos_lvt nfin=4 delvtrand={dvtn} $ as Ninp

* THRESHOLD PAIR
* nth = 4 refers thp - thn 1:1 (data slicers), nth = 8 refers it 2:1 (error slicers).
Nthn xa thn ns vss nmos_lvt nfin={nth} $ 8 fins on the error slicers: a 0.5 V dlev needs only +-0.15 V about vmid
Nthp xb thp ns vss nmos_lvt nfin={nth} $ as Nthn

* TRIM PAIR
Ntrn xa trn ns vss nmos_lvt nfin=4 $ the signal pair's size: trp - trn referred 1:1
Ntrp xb trp ns vss nmos_lvt nfin=4 $ as Ntrn

* REGENERATION
Nla outn outp xa vss nmos_lvt nfin=4 $ 4 fins: 3 fins cost 0.5 ps
Nlb outp outn xb vss nmos_lvt nfin=4 $ as Nla
Npla outn outp vdd vdd pmos_lvt nfin=2 $ 2 fins: 3 fins slowed the losing side's fall
Nplb outp outn vdd vdd pmos_lvt nfin=2 $ as Npla

* PRECHARGE
Npoa outn clk vdd vdd pmos_lvt nfin=2 $ 2 fins restore all four nodes within the 47 ps low phase
Npob outp clk vdd vdd pmos_lvt nfin=2 $ as Npoa
Npxa xa clk vdd vdd pmos_lvt nfin=2 $ as Npoa
Npxb xb clk vdd vdd pmos_lvt nfin=2 $ as Npoa

* NAND SR LATCH
* The StrongARM outputs drive the bottom nmos of each stack, whose load changes little with the latch state.
Nq1 q outn vdd vdd pmos_lvt nfin=3 $ 3 / 4 fins: 38 ps into 1 fF (2 / 3 fins: 43 ps)
Nq2 q qb vdd vdd pmos_lvt nfin=1 $ 1 fin: holds q only while outn, outp are high
Nq3 q qb nq vss nmos_lvt nfin=4 $ as Nq1
Nq4 nq outn vss vss nmos_lvt nfin=4 $ as Nq1
Nb1 qb outp vdd vdd pmos_lvt nfin=3 $ as Nq1
Nb2 qb q vdd vdd pmos_lvt nfin=1 $ as Nq2
Nb3 qb q nb vss nmos_lvt nfin=4 $ as Nq1
Nb4 nb outp vss vss nmos_lvt nfin=4 $ as Nq1

* MEMORY DUMMIES
* A pmos capacitor from each StrongARM output to the opposite latch output balances the NAND input's gate charge,
* which depends on the last decision.
Ndqn qb outn qb vdd pmos_rvt nfin=1 $ rvt 1 fin: memory -0.25 to +0.75 mV (lvt 1 fin: -1.75 mV at ss)
Ndqp q outp q vdd pmos_rvt nfin=1 $ as Ndqn

* WIRE LOADS
Cw1 ns vss {wire_cap*wire_scale*cap_scale}
Cw2 xa vss {wire_cap*wire_scale*cap_scale}
Cw3 xb vss {wire_cap*wire_scale*cap_scale}
Cw4 outp vss {wire_cap*wire_scale*cap_scale}
Cw5 outn vss {wire_cap*wire_scale*cap_scale}
Cw6 nq vss {wire_cap*wire_scale*cap_scale}
Cw7 nb vss {wire_cap*wire_scale*cap_scale}
.ends slicer
