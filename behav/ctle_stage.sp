* ctle_stage, behavioural view: the same ports as blocks/ctle_stage.sp.
* A zero-pole network on the differential input: Rz in series with Rl, Rz bridged by a base capacitor and a binary
* bank 1:2:4:8 switched by b[3:0]; so the DC gain is the same at every code (fixed Rs, R2) and the zero moves down
* as the code rises (R5). Gain g0 restores unity DC gain; a 20 GHz output pole and a tanh limit follow. Output
* common mode 0.53 V, the transistor stage's at tt (blocks/ctle_stage.sp's header); it does not follow the corner.
* Ports: inp inn outp outn b3 b2 b1 b0 vbn vdd vss
.subckt ctle_stage inp inn outp outn b3 b2 b1 b0 vbn vdd vss dvtp=0 dvtn=0
.param rz=1.5k rl=1k cu=12f
Ein nid vss inp inn 1
Voff noff nid {dvtn-dvtp}
Rz noff nz {rz}
Rl nz vss {rl}
Cb noff nz {cu}
C0 noff s0 {1*cu}
C1 noff s1 {2*cu}
C2 noff s2 {4*cu}
C3 noff s3 {8*cu}
S0 s0 nz b0 vss swb
S1 s1 nz b1 vss swb
S2 s2 nz b2 vss swb
S3 s3 nz b3 vss swb
.model swb sw vt=0.35 vh=0.01 ron=1 roff=1e9
Bx nx vss V = 0.25 * tanh(v(nz) * ({rz}+{rl}) / {rl} / 0.25)
Rp nx ny 1k
Cp ny vss {1/(2*3.14159*1k*20g)}
Bop outp vss V = 0.53 + v(ny)/2
Bon outn vss V = 0.53 - v(ny)/2
.ends ctle_stage
