* ctle_stage, behavioural view: the same ports as blocks/ctle_stage.sp.
* The transistor stage's gain is gm*RL/(1 + gm*Zs/2), with Zs the degeneration between the sources. Here the same
* Zs (Rz = 550 Ohm, the bank at half its per-side capacitors, the shelf) sits in series with Rl = 2/gm = 115 Ohm,
* and g0 restores unity DC gain, so the DC gain is the same at every code (R2) and the boost follows the code as
* in the block: branches 12, 25, 52, 85 fF per side on b0..b3, the same branches at 1.5 times when b3 is also
* high, and the 1 kOhm + 500 fF shelf on b3. A 20 GHz output pole and a tanh limit follow. Output common mode
* 0.53 V, the transistor stage's at tt; it does not follow the corner.
* Ports: inp inn outp outn b3 b2 b1 b0 vbn vdd vss
.subckt ctle_stage inp inn outp outn b3 b2 b1 b0 vbn vdd vss dvtp=0 dvtn=0
.param rz=550 rl=115
Ein nid vss inp inn 1
Voff noff nid {dvtn-dvtp}
Rz noff nz {rz}
Rl nz vss {rl}
C0 noff s0 6f
C1 noff s1 12.5f
C2 noff s2 26f
C3 noff s3 42.5f
* switches as B-source conductances (1 S on, 1 nS off): with ngspice's sw every code gave the same .ac gain
Bs0 s0 nz I = v(s0,nz) * (v(b0,vss) > 0.35 ? 1 : 1n)
Bs1 s1 nz I = v(s1,nz) * (v(b1,vss) > 0.35 ? 1 : 1n)
Bs2 s2 nz I = v(s2,nz) * (v(b2,vss) > 0.35 ? 1 : 1n)
Bs3 s3 nz I = v(s3,nz) * (v(b3,vss) > 0.35 ? 1 : 1n)
C4 noff s4 9f
C5 noff s5 19f
C6 noff s6 39f
Bs4 s4 nz I = v(s4,nz) * (v(b0,vss) > 0.35 && v(b3,vss) > 0.35 ? 1 : 1n)
Bs5 s5 nz I = v(s5,nz) * (v(b1,vss) > 0.35 && v(b3,vss) > 0.35 ? 1 : 1n)
Bs6 s6 nz I = v(s6,nz) * (v(b2,vss) > 0.35 && v(b3,vss) > 0.35 ? 1 : 1n)
Rsh noff h1 1k
Csh h1 h2 500f
Bsh h2 nz I = v(h2,nz) * (v(b3,vss) > 0.35 ? 1 : 1n)
Bx nx vss V = 0.25 * tanh(v(nz) * ({rz}+{rl}) / {rl} / 0.25)
Rp nx ny 1k
Cp ny vss {1/(2*3.14159*1k*20g)}
Bop outp vss V = 0.53 + v(ny)/2
Bon outn vss V = 0.53 - v(ny)/2
.ends ctle_stage
