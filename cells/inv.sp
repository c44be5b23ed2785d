* static inverter for select and enable complements
.subckt inv a y vdd vss
Np y a vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)} $ drives a few tgate gates, speed is not needed
Nn y a vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ minimum n
.ends inv
