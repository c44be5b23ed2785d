* reset synchroniser, two flops and a seven-flop delay chain, all cleared by rst_n
.subckt rstsync rst_n ck q vdd vss
* local clock complement
Npc ckb ck vdd vdd pmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ 36 clocked gates
Nnc ckb ck vss vss nmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)} $ 2 fins against 3 p fins

* flop 1, synchroniser
Nnb1 mb1 ckb b1 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nna1 b1 vdd f1 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ d is tied high, so the master needs no pull-up
Npm1 m1 mb1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnm1 m1 mb1 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npc1 c1 m1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npd1 mb1 ckb c1 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnd1 mb1 ck e1 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnc1 e1 m1 f1 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npr1 mb1 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets mb in reset
Npg1 g1 m1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nph1 sb1 ckb g1 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnh1 sb1 ck h1 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nng1 h1 m1 f1 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npq1 q1 sb1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnq1 q1 sb1 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npj1 j1 q1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npk1 sb1 ck j1 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnk1 sb1 ckb k1 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnj1 k1 q1 f1 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nps1 sb1 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets sb in reset
Nnf1 f1 rst_n vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, opens every pull-down in reset

* flop 2, synchroniser
Npa2 a2 q1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npb2 mb2 ck a2 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnb2 mb2 ckb b2 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nna2 b2 q1 f2 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npm2 m2 mb2 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnm2 m2 mb2 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npc2 c2 m2 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npd2 mb2 ckb c2 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnd2 mb2 ck e2 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnc2 e2 m2 f2 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npr2 mb2 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets mb in reset
Npg2 g2 m2 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nph2 sb2 ckb g2 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnh2 sb2 ck h2 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nng2 h2 m2 f2 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npq2 q2 sb2 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnq2 q2 sb2 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npj2 j2 q2 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npk2 sb2 ck j2 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnk2 sb2 ckb k2 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnj2 k2 q2 f2 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nps2 sb2 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets sb in reset
Nnf2 f2 rst_n vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, opens every pull-down in reset

* flop 3, delay chain
Npa3 a3 q2 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npb3 mb3 ck a3 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnb3 mb3 ckb b3 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nna3 b3 q2 f3 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npm3 m3 mb3 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnm3 m3 mb3 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npc3 c3 m3 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npd3 mb3 ckb c3 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnd3 mb3 ck e3 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnc3 e3 m3 f3 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npr3 mb3 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets mb in reset
Npg3 g3 m3 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nph3 sb3 ckb g3 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnh3 sb3 ck h3 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nng3 h3 m3 f3 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npq3 q3 sb3 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnq3 q3 sb3 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npj3 j3 q3 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npk3 sb3 ck j3 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnk3 sb3 ckb k3 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnj3 k3 q3 f3 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nps3 sb3 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets sb in reset
Nnf3 f3 rst_n vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, opens every pull-down in reset

* flop 4
Npa4 a4 q3 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npb4 mb4 ck a4 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnb4 mb4 ckb b4 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nna4 b4 q3 f4 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npm4 m4 mb4 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnm4 m4 mb4 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npc4 c4 m4 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npd4 mb4 ckb c4 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnd4 mb4 ck e4 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnc4 e4 m4 f4 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npr4 mb4 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets mb in reset
Npg4 g4 m4 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nph4 sb4 ckb g4 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnh4 sb4 ck h4 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nng4 h4 m4 f4 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npq4 q4 sb4 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnq4 q4 sb4 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npj4 j4 q4 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npk4 sb4 ck j4 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnk4 sb4 ckb k4 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnj4 k4 q4 f4 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nps4 sb4 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets sb in reset
Nnf4 f4 rst_n vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, opens every pull-down in reset

* flop 5
Npa5 a5 q4 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npb5 mb5 ck a5 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnb5 mb5 ckb b5 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nna5 b5 q4 f5 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npm5 m5 mb5 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnm5 m5 mb5 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npc5 c5 m5 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npd5 mb5 ckb c5 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnd5 mb5 ck e5 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnc5 e5 m5 f5 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npr5 mb5 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets mb in reset
Npg5 g5 m5 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nph5 sb5 ckb g5 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnh5 sb5 ck h5 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nng5 h5 m5 f5 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npq5 q5 sb5 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnq5 q5 sb5 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npj5 j5 q5 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npk5 sb5 ck j5 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnk5 sb5 ckb k5 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnj5 k5 q5 f5 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nps5 sb5 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets sb in reset
Nnf5 f5 rst_n vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, opens every pull-down in reset

* flop 6
Npa6 a6 q5 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npb6 mb6 ck a6 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnb6 mb6 ckb b6 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nna6 b6 q5 f6 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npm6 m6 mb6 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnm6 m6 mb6 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npc6 c6 m6 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npd6 mb6 ckb c6 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnd6 mb6 ck e6 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnc6 e6 m6 f6 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npr6 mb6 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets mb in reset
Npg6 g6 m6 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nph6 sb6 ckb g6 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnh6 sb6 ck h6 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nng6 h6 m6 f6 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npq6 q6 sb6 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnq6 q6 sb6 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npj6 j6 q6 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npk6 sb6 ck j6 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnk6 sb6 ckb k6 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnj6 k6 q6 f6 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nps6 sb6 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets sb in reset
Nnf6 f6 rst_n vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, opens every pull-down in reset

* flop 7
Npa7 a7 q6 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npb7 mb7 ck a7 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnb7 mb7 ckb b7 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nna7 b7 q6 f7 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npm7 m7 mb7 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnm7 m7 mb7 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npc7 c7 m7 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npd7 mb7 ckb c7 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnd7 mb7 ck e7 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnc7 e7 m7 f7 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npr7 mb7 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets mb in reset
Npg7 g7 m7 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nph7 sb7 ckb g7 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnh7 sb7 ck h7 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nng7 h7 m7 f7 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npq7 q7 sb7 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnq7 q7 sb7 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npj7 j7 q7 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npk7 sb7 ck j7 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnk7 sb7 ckb k7 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnj7 k7 q7 f7 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nps7 sb7 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets sb in reset
Nnf7 f7 rst_n vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, opens every pull-down in reset

* flop 8
Npa8 a8 q7 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npb8 mb8 ck a8 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnb8 mb8 ckb b8 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nna8 b8 q7 f8 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npm8 m8 mb8 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnm8 m8 mb8 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npc8 c8 m8 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npd8 mb8 ckb c8 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnd8 mb8 ck e8 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnc8 e8 m8 f8 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npr8 mb8 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets mb in reset
Npg8 g8 m8 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nph8 sb8 ckb g8 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnh8 sb8 ck h8 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nng8 h8 m8 f8 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npq8 q8 sb8 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnq8 q8 sb8 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npj8 j8 q8 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npk8 sb8 ck j8 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnk8 sb8 ckb k8 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnj8 k8 q8 f8 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nps8 sb8 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets sb in reset
Nnf8 f8 rst_n vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, opens every pull-down in reset

* flop 9
Npa9 a9 q8 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npb9 mb9 ck a9 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnb9 mb9 ckb b9 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nna9 b9 q8 f9 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npm9 m9 mb9 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnm9 m9 mb9 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npc9 c9 m9 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npd9 mb9 ckb c9 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnd9 mb9 ck e9 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnc9 e9 m9 f9 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npr9 mb9 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets mb in reset
Npg9 g9 m9 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nph9 sb9 ckb g9 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnh9 sb9 ck h9 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nng9 h9 m9 f9 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npq9 q9 sb9 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnq9 q9 sb9 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npj9 j9 q9 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npk9 sb9 ck j9 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnk9 sb9 ckb k9 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnj9 k9 q9 f9 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nps9 sb9 rst_n vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, sets sb in reset
Nnf9 f9 rst_n vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum, opens every pull-down in reset

* output, high in reset
Npo q q9 vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)} $ drives the reset of both dividers
Nno q q9 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum

Cckb ckb vss {cwire}
Cb1 b1 vss {cwire}
Cmb1 mb1 vss {cwire}
Cm1 m1 vss {cwire}
Cc1 c1 vss {cwire}
Ce1 e1 vss {cwire}
Cf1 f1 vss {cwire}
Cg1 g1 vss {cwire}
Ch1 h1 vss {cwire}
Csb1 sb1 vss {cwire}
Cq1 q1 vss {cwire}
Cj1 j1 vss {cwire}
Ck1 k1 vss {cwire}
Ca2 a2 vss {cwire}
Cb2 b2 vss {cwire}
Cmb2 mb2 vss {cwire}
Cm2 m2 vss {cwire}
Cc2 c2 vss {cwire}
Ce2 e2 vss {cwire}
Cf2 f2 vss {cwire}
Cg2 g2 vss {cwire}
Ch2 h2 vss {cwire}
Csb2 sb2 vss {cwire}
Cq2 q2 vss {cwire}
Cj2 j2 vss {cwire}
Ck2 k2 vss {cwire}
Ca3 a3 vss {cwire}
Cb3 b3 vss {cwire}
Cmb3 mb3 vss {cwire}
Cm3 m3 vss {cwire}
Cc3 c3 vss {cwire}
Ce3 e3 vss {cwire}
Cf3 f3 vss {cwire}
Cg3 g3 vss {cwire}
Ch3 h3 vss {cwire}
Csb3 sb3 vss {cwire}
Cq3 q3 vss {cwire}
Cj3 j3 vss {cwire}
Ck3 k3 vss {cwire}
Ca4 a4 vss {cwire}
Cb4 b4 vss {cwire}
Cmb4 mb4 vss {cwire}
Cm4 m4 vss {cwire}
Cc4 c4 vss {cwire}
Ce4 e4 vss {cwire}
Cf4 f4 vss {cwire}
Cg4 g4 vss {cwire}
Ch4 h4 vss {cwire}
Csb4 sb4 vss {cwire}
Cq4 q4 vss {cwire}
Cj4 j4 vss {cwire}
Ck4 k4 vss {cwire}
Ca5 a5 vss {cwire}
Cb5 b5 vss {cwire}
Cmb5 mb5 vss {cwire}
Cm5 m5 vss {cwire}
Cc5 c5 vss {cwire}
Ce5 e5 vss {cwire}
Cf5 f5 vss {cwire}
Cg5 g5 vss {cwire}
Ch5 h5 vss {cwire}
Csb5 sb5 vss {cwire}
Cq5 q5 vss {cwire}
Cj5 j5 vss {cwire}
Ck5 k5 vss {cwire}
Ca6 a6 vss {cwire}
Cb6 b6 vss {cwire}
Cmb6 mb6 vss {cwire}
Cm6 m6 vss {cwire}
Cc6 c6 vss {cwire}
Ce6 e6 vss {cwire}
Cf6 f6 vss {cwire}
Cg6 g6 vss {cwire}
Ch6 h6 vss {cwire}
Csb6 sb6 vss {cwire}
Cq6 q6 vss {cwire}
Cj6 j6 vss {cwire}
Ck6 k6 vss {cwire}
Ca7 a7 vss {cwire}
Cb7 b7 vss {cwire}
Cmb7 mb7 vss {cwire}
Cm7 m7 vss {cwire}
Cc7 c7 vss {cwire}
Ce7 e7 vss {cwire}
Cf7 f7 vss {cwire}
Cg7 g7 vss {cwire}
Ch7 h7 vss {cwire}
Csb7 sb7 vss {cwire}
Cq7 q7 vss {cwire}
Cj7 j7 vss {cwire}
Ck7 k7 vss {cwire}
Ca8 a8 vss {cwire}
Cb8 b8 vss {cwire}
Cmb8 mb8 vss {cwire}
Cm8 m8 vss {cwire}
Cc8 c8 vss {cwire}
Ce8 e8 vss {cwire}
Cf8 f8 vss {cwire}
Cg8 g8 vss {cwire}
Ch8 h8 vss {cwire}
Csb8 sb8 vss {cwire}
Cq8 q8 vss {cwire}
Cj8 j8 vss {cwire}
Ck8 k8 vss {cwire}
Ca9 a9 vss {cwire}
Cb9 b9 vss {cwire}
Cmb9 mb9 vss {cwire}
Cm9 m9 vss {cwire}
Cc9 c9 vss {cwire}
Ce9 e9 vss {cwire}
Cf9 f9 vss {cwire}
Cg9 g9 vss {cwire}
Ch9 h9 vss {cwire}
Csb9 sb9 vss {cwire}
Cq9 q9 vss {cwire}
Cj9 j9 vss {cwire}
Ck9 k9 vss {cwire}
.ends rstsync
