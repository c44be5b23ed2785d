* one side of one sst slice, pull-up and pull-down legs
.subckt sstslice gp4 gp3 gp2 gp1 gp0 gn4 gn3 gn2 gn1 gn0 out vdd vss

* pull-up leg
Np4 su4 gp4 vdd vdd pmos_rvt l=21n nfin=55 asej={jarea(55)} adej={jarea(55)} psej={jperim(55)} pdej={jperim(55)} delvtrand={agauss(0, vthsigma, 1)} $ about 150 ohm, 15% of the base branch
Np3 su3 gp3 vdd vdd pmos_rvt l=21n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} delvtrand={agauss(0, vthsigma, 1)} $ 8x branch, about 520 ohm
Np2 su2 gp2 vdd vdd pmos_rvt l=21n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} delvtrand={agauss(0, vthsigma, 1)} $ 4x branch, about 1 kohm
Np1 su1 gp1 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ 2x branch, about 2 kohm
Np0 su0 gp0 vdd vdd pmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ 1x branch, 3 fins to sit near the 2-fin n switch
Rp4 su4 out {860*rspread}
Rp3 su3 out {2726*rspread}
Rp2 su2 out {5452*rspread}
Rp1 su1 out {10903*rspread}
Rp0 su0 out {22906*rspread}

* pull-down leg
Nn4 sd4 gn4 vss vss nmos_rvt l=21n nfin=40 asej={jarea(40)} adej={jarea(40)} psej={jperim(40)} pdej={jperim(40)} delvtrand={agauss(0, vthsigma, 1)} $ matched to the 55-fin p switch
Nn3 sd3 gn3 vss vss nmos_rvt l=21n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} delvtrand={agauss(0, vthsigma, 1)} $ matched to 16 p fins
Nn2 sd2 gn2 vss vss nmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ matched to 8 p fins
Nn1 sd1 gn1 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ matched to 4 p fins
Nn0 sd0 gn0 vss vss nmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ matched to 3 p fins
Rn4 sd4 out {860*rspread}
Rn3 sd3 out {2726*rspread}
Rn2 sd2 out {5452*rspread}
Rn1 sd1 out {10903*rspread}
Rn0 sd0 out {22906*rspread}

Csu4 su4 vss {cwire}
Csu3 su3 vss {cwire}
Csu2 su2 vss {cwire}
Csu1 su1 vss {cwire}
Csu0 su0 vss {cwire}
Csd4 sd4 vss {cwire}
Csd3 sd3 vss {cwire}
Csd2 sd2 vss {cwire}
Csd1 sd1 vss {cwire}
Csd0 sd0 vss {cwire}
.ends sstslice
