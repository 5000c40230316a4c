.subckt pi cki ckib ckq ckqb sel_i sel_q th15 th14 th13 th12 th11 th10 th9 th8 th7 th6 th5 th4 th3 th2 th1 th0
+ ck ckb vbn vdd vss
* INPUT RC
Bi ni vss V = v(cki,ckib)
Ri ni fi 1k $ 15 ps with Ci: the clocks reach the mixer as near-sines
Ci fi vss 15f $ as Ri
Bq nq vss V = v(ckq,ckqb)
Rq nq fq 1k $ as Ri
Cq fq vss 15f $ as Ri
* CELLS ON THE Q PAIR
Bn nn vss V = u(v(th15)-0.35)+u(v(th14)-0.35)+u(v(th13)-0.35)+u(v(th12)-0.35)+u(v(th11)-0.35)+u(v(th10)-0.35)
+ +u(v(th9)-0.35)+u(v(th8)-0.35)+u(v(th7)-0.35)+u(v(th6)-0.35)+u(v(th5)-0.35)+u(v(th4)-0.35)+u(v(th3)-0.35)
+ +u(v(th2)-0.35)+u(v(th1)-0.35)+u(v(th0)-0.35)
Rn nn vss 1meg
* MIXER
Bm nm vss V = (16 - v(nn)) * (1 - 2*u(v(sel_i)-0.35)) * v(fi) + v(nn) * (1 - 2*u(v(sel_q)-0.35)) * v(fq)
* COMPARATOR AND DRIVERS
Bo no vss V = v(vdd,vss) * (0.5 + 0.5 * tanh(v(nm) * 10))
Ro no ck 1k $ 3 ps with Co: the output drivers' edge
Co ck vss 3f $ as Ro
Bob nob vss V = v(vdd,vss) - v(no,vss)
Rob nob ckb 1k $ as Ro
Cob ckb vss 3f $ as Ro
.ends pi
