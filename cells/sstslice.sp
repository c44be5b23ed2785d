* one side of one sst slice, pull-up and pull-down legs
.subckt sstslice gp4 gp3 gp2 gp1 gp0 gn4 gn3 gn2 gn1 gn0 out vdd vss

* pull-up leg
* each trim step is 3.4% of the leg at typical, where the base leaves code 7.47
* that keeps the code above 2 at ff 0 C and below 13 at ss 100 C, so the pull-down, which follows
* the pull-up's dither pair, is never pushed a further code out at either end
Np4 su4 gp4 vdd vdd pmos_rvt l=21n nfin=78 asej={jarea(78)} adej={jarea(78)} psej={jperim(78)} pdej={jperim(78)} delvtrand={agauss(0, vthsigma, 1)} $ about 107 ohm, 10% of its branch, since more widens the code range and less slows the pad edge
Np3 su3 gp3 vdd vdd pmos_rvt l=21n nfin=28 asej={jarea(28)} adej={jarea(28)} psej={jperim(28)} pdej={jperim(28)} delvtrand={agauss(0, vthsigma, 1)} $ 8x branch, 10% share like the base
Np2 su2 gp2 vdd vdd pmos_rvt l=21n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)} delvtrand={agauss(0, vthsigma, 1)} $ 4x branch, half the 8x
Np1 su1 gp1 vdd vdd pmos_rvt l=21n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} delvtrand={agauss(0, vthsigma, 1)} $ 2x branch, half the 4x
Np0 su0 gp0 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ 1x branch, 9% share, the nearest whole fin count
Rp4 su4 out {965*rspread}
Rp3 su3 out {2643*rspread}
Rp2 su2 out {5286*rspread}
Rp1 su1 out {10570*rspread}
Rp0 su0 out {21450*rspread}

* pull-down leg
* the base leaves code 7.22 at typical, which puts the highest code at ss and the lowest at ff
* equally far from the rails
Nn4 sd4 gn4 vss vss nmos_rvt l=21n nfin=57 asej={jarea(57)} adej={jarea(57)} psej={jperim(57)} pdej={jperim(57)} delvtrand={agauss(0, vthsigma, 1)} $ about 106 ohm, 10% of its branch as in the pull-up
Nn3 sd3 gn3 vss vss nmos_rvt l=21n nfin=21 asej={jarea(21)} adej={jarea(21)} psej={jperim(21)} pdej={jperim(21)} delvtrand={agauss(0, vthsigma, 1)} $ 8x branch, 10% share like the base
Nn2 sd2 gn2 vss vss nmos_rvt l=21n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} delvtrand={agauss(0, vthsigma, 1)} $ 4x branch, about half the 8x
Nn1 sd1 gn1 vss vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ 2x branch, half the 4x
Nn0 sd0 gn0 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ 1x branch, 9% share, the nearest whole fin count
Rn4 sd4 out {954*rspread}
Rn3 sd3 out {2653*rspread}
Rn2 sd2 out {5277*rspread}
Rn1 sd1 out {10553*rspread}
Rn0 sd0 out {21521*rspread}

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
