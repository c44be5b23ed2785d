* clocked-inverter latch, transparent while ck is high
.subckt latch d ck ckb q vdd vss
* input stage
Npi1 p1 d vdd vdd pmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ stacked, 3 fins keeps the rise near the fall
Npi2 xb ckb p1 vdd pmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ same as its stack partner
Nni2 xb ck n1 vss nmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ stacked pull-down, 2 fins
Nni1 n1 d vss vss nmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ same as its stack partner
* output inverter
Npo q xb vdd vdd pmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ drives a mux input and 0.15 fF
Nno q xb vss vss nmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins against 3 p fins
* keeper, on while the latch holds
Npk1 p2 q vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ one fin, weak enough to overwrite
Npk2 xb ck p2 vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ one fin
Nnk2 xb ckb n2 vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ one fin
Nnk1 n2 q vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ one fin
* internal nets
Cxb xb vss {cwire}
Cp1 p1 vss {cwire}
Cn1 n1 vss {cwire}
Cp2 p2 vss {cwire}
Cn2 n2 vss {cwire}
.ends latch
