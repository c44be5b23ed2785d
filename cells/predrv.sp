* pre-driver with trim gating for one side of a slice
.subckt predrv d pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 gp4 gp3 gp2 gp1 gp0 gn4 gn3 gn2 gn1 gn0 vdd vss

* base switch drivers
* gp4 rises fast and falls slowly, gn4 the other way, so a leg turns off before the other turns on
Npg4 gp4 d vdd vdd pmos_rvt l=21n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} delvtrand={agauss(0, vthsigma, 1)} $ 55-fin switch, about 2.5 fF, fast turn-off
Nng4 gp4 d vss vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ slow turn-on, still a 12 ps edge
Nph4 gn4 d vdd vdd pmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ 40-fin switch, about 1.7 fF, slow turn-on
Nnh4 gn4 d vss vss nmos_rvt l=21n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} delvtrand={agauss(0, vthsigma, 1)} $ fast turn-off

* pull-up trim gates, gp = not (d and pu)
* the static pu device sits at the rail so that the d device switches only the output node
Npd3 gp3 d vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ 16-fin switch, turns off ahead of gn3
Nps3 gp3 pu3 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ holds a disabled branch off
Nnd3 gp3 d xp3 vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ stack of two, slow turn-on like gp4
Nns3 xp3 pu3 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ same as its stack partner
Npd2 gp2 d vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 8-fin switch, turns off ahead of gn2
Nps2 gp2 pu2 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnd2 gp2 d xp2 vss nmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ stack of two, 2 fins for a 10 ps edge
Nns2 xp2 pu2 vss vss nmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ same as its stack partner
Npd1 gp1 d vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 4-fin switch, turns off ahead of gn1
Nps1 gp1 pu1 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnd1 gp1 d xp1 vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum, the static partner is wider
Nns1 xp1 pu1 vss vss nmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ static, 2 fins speed the stack without loading d
Npd0 gp0 d vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ 3-fin switch, minimum
Nps0 gp0 pu0 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnd0 gp0 d xp0 vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nns0 xp0 pu0 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum

* pull-down enable complements
Npe3 pdb3 pd3 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nne3 pdb3 pd3 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Npe2 pdb2 pd2 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nne2 pdb2 pd2 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Npe1 pdb1 pd1 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nne1 pdb1 pd1 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Npe0 pdb0 pd0 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nne0 pdb0 pd0 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum

* pull-down trim gates, gn = not (d or pdb)
Nps3n xn3 pdb3 vdd vdd pmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ 12-fin switch, stack of two, slow turn-on like gn4
Npd3n gn3 d xn3 vdd pmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ same as its stack partner
Nnd3n gn3 d vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ fast turn-off
Nns3n gn3 pdb3 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ holds a disabled branch off
Nps2n xn2 pdb2 vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 6-fin switch, stack of two, 2 fins for a 12 ps edge
Npd2n gn2 d xn2 vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ same as its stack partner
Nnd2n gn2 d vss vss nmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ turns off ahead of gp2
Nns2n gn2 pdb2 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nps1n xn1 pdb1 vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 3-fin switch, stack of two, 2 fins for an 8 ps edge
Npd1n gn1 d xn1 vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ same as its stack partner
Nnd1n gn1 d vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum, turns off ahead of gp1
Nns1n gn1 pdb1 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nps0n xn0 pdb0 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ 2-fin switch, minimum
Npd0n gn0 d xn0 vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnd0n gn0 d vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nns0n gn0 pdb0 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum

Cxp3 xp3 vss {cwire*wireload}
Cxp2 xp2 vss {cwire*wireload}
Cxp1 xp1 vss {cwire*wireload}
Cxp0 xp0 vss {cwire*wireload}
Cxn3 xn3 vss {cwire*wireload}
Cxn2 xn2 vss {cwire*wireload}
Cxn1 xn1 vss {cwire*wireload}
Cxn0 xn0 vss {cwire*wireload}
Cpdb3 pdb3 vss {cwire*wireload}
Cpdb2 pdb2 vss {cwire*wireload}
Cpdb1 pdb1 vss {cwire*wireload}
Cpdb0 pdb0 vss {cwire*wireload}
Cgp4 gp4 vss {cwire*wireload}
Cgp3 gp3 vss {cwire*wireload}
Cgp2 gp2 vss {cwire*wireload}
Cgp1 gp1 vss {cwire*wireload}
Cgp0 gp0 vss {cwire*wireload}
Cgn4 gn4 vss {cwire*wireload}
Cgn3 gn3 vss {cwire*wireload}
Cgn2 gn2 vss {cwire*wireload}
Cgn1 gn1 vss {cwire*wireload}
Cgn0 gn0 vss {cwire*wireload}
.ends predrv
