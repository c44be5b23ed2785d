* static inverter for select and enable complements
.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ drives a few tgate gates, speed is not needed
Nn y a vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum n
.ends inv
