* pi, behavioural view: the same ports as blocks/pi.sp.
* Each bench clock pair is slowed by an RC of 15 ps to a near-sinusoid; the mixer weighs +-I by the cells on the
* I pair (16 - n_q) and +-Q by the cells on the Q pair (n_q = the th bits set); an ideal comparator makes ck, ckb,
* and an RC of 3 ps stands for the output drivers. The code mapping is doc/interfaces.md's.
* Ports: cki ckib ckq ckqb sel_i sel_q th15 ... th0 ck ckb vbn vdd vss
.subckt pi cki ckib ckq ckqb sel_i sel_q th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ ck ckb vbn vdd vss
Bi ni vss V = v(cki,ckib)
Ri ni fi 1k
Ci fi vss 15f
Bq nq vss V = v(ckq,ckqb)
Rq nq fq 1k
Cq fq vss 15f
Bn nn vss V = u(v(th15)-0.35)+u(v(th14)-0.35)+u(v(th13)-0.35)+u(v(th12)-0.35)+u(v(th11)-0.35)+u(v(th10)-0.35)
+ +u(v(th9)-0.35)+u(v(th8)-0.35)+u(v(th7)-0.35)+u(v(th6)-0.35)+u(v(th5)-0.35)+u(v(th4)-0.35)+u(v(th3)-0.35)
+ +u(v(th2)-0.35)+u(v(th1)-0.35)+u(v(th0)-0.35)
Rn nn vss 1meg
Bm nm vss V = (16 - v(nn)) * (1 - 2*u(v(sel_i)-0.35)) * v(fi) + v(nn) * (1 - 2*u(v(sel_q)-0.35)) * v(fq)
Bo no vss V = v(vdd,vss) * (0.5 + 0.5 * tanh(v(nm) * 10))
Ro no ck 1k
Co ck vss 3f
Bob nob vss V = v(vdd,vss) - v(no,vss)
Rob nob ckb 1k
Cob ckb vss 3f
.ends pi
