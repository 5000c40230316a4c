* gain_buf, behavioural view: the same ports as blocks/gain_buf.sp.
* Differential gain of 2 with a 25 GHz pole and a tanh limit of +-0.3 V; output common mode 0.5 V.
* Ports: inp inn outp outn vbn vdd vss
.subckt gain_buf inp inn outp outn vbn vdd vss
Bx nx vss V = 0.3 * tanh(2 * v(inp,inn) / 0.3)
Rp nx ny 1k
Cp ny vss {1/(2*3.14159*1k*25g)}
Bop outp vss V = 0.5 + v(ny)/2
Bon outn vss V = 0.5 - v(ny)/2
.ends gain_buf
