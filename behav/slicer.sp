* slicer, behavioural view: the same ports and parameters as blocks/slicer.sp.
* Samples (inp - inn) - (nth/4)(thp - thn) - (trp - trn) at clk rising: a track-and-hold transparent while clk is
* low, an ideal decision on the held value, and a second track-and-hold transparent while clk is high, so q changes
* only after the rising edge and holds until the next one; an RC gives about 25 ps of clock-to-q.
* trp, trn: gates of the trim pair (voltages), referred 1:1 as in the transistor slicer.
* Ports: inp inn thp thn clk q qb trp trn vdd vss ; parameters dvtp=0 dvtn=0 nth=4
.subckt slicer inp inn thp thn clk q qb trp trn vdd vss dvtp=0 dvtn=0 nth=4
Bd nd vss V = v(inp,inn) - {nth/4}*v(thp,thn) - v(trp,trn) + (dvtp - dvtn)
S1 nd h1 vss clk swlo
C1 h1 vss 5f
Bdec nb vss V = tanh(v(h1,vss) * 1e4)
S2 nb h2 clk vss swhi
C2 h2 vss 5f
Bq nq vss V = v(vdd,vss) * (0.5 + 0.5 * tanh(v(h2,vss) * 20))
Rq nq q 1k
Cq q vss 15f
Bqb nqb vss V = v(vdd,vss) - v(nq,vss)
Rqb nqb qb 1k
Cqb qb vss 15f
.model swlo sw vt=-0.35 vh=0.01 ron=10 roff=1e12
.model swhi sw vt=0.35 vh=0.01 ron=10 roff=1e12
.ends slicer
