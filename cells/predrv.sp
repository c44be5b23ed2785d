* pre-driver with trim gating for one side of a slice
.subckt predrv d pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 gp4 gp3 gp2 gp1 gp0 gn4 gn3 gn2 gn1 gn0 vdd vss

* base switch drivers
* gp4 rises fast and falls slowly, gn4 the other way, so a leg turns off before the other turns on
* the devices on d are slvt, so that the larger switches get their edges back without a matching growth of
* the load on d, which slows the tap selector output and widens its pattern-dependent jitter
* turn-on devices with swing to spare are lvt: they start to conduct later on the d edge than the slvt
* turn-off devices, which moves the order of the legs further than sizing can for the same load on d
Npg4 gp4 d vdd vdd pmos_slvt l=21n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} delvtrand={agauss(0, vthsigma, 1)} $ 78-fin switch, about 3.5 fF, fast turn-off, 16 fins against the lvt turn-on of gn4
Nng4 gp4 d vss vss nmos_slvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ slow turn-on, a 15 ps edge at ss, stays slvt because lvt cost gp4 its swing at ss with doubled wire loads
Nph4 gn4 d vdd vdd pmos_lvt l=21n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} delvtrand={agauss(0, vthsigma, 1)} $ 57-fin switch, about 2.6 fF, lvt turn-on starts later on the falling d edge, 7 fins keep the isolated bit at ss
Nnh4 gn4 d vss vss nmos_slvt l=21n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} delvtrand={agauss(0, vthsigma, 1)} $ fast turn-off

* pull-up trim gates, gp = not (d and pu)
* the static pu device sits at the rail so that the d device switches only the output node
* it is wider than the d device, which keeps the load on d down
Npd3 gp3 d vdd vdd pmos_slvt l=21n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} delvtrand={agauss(0, vthsigma, 1)} $ 28-fin switch, turns off ahead of gn3, one fin over the lvt turn-on of gn3
Nps3 gp3 pu3 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ holds a disabled branch off
Nnd3 gp3 d xp3 vss nmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ stack of two, slow turn-on like gp4
Nns3 xp3 pu3 vss vss nmos_slvt l=21n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} delvtrand={agauss(0, vthsigma, 1)} $ static, wide so that the 3-fin device on d sets the edge
Npd2 gp2 d vdd vdd pmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ 14-fin switch, turns off ahead of gn2, 4 fins against its 3-fin gn stack
Nps2 gp2 pu2 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnd2 gp2 d xp2 vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ stack of two with its wide static partner
Nns2 xp2 pu2 vss vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ static, twice the d device
Npd1 gp1 d vdd vdd pmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ 7-fin switch, turns off ahead of gn1, 3 fins against its 2-fin gn stack
Nps1 gp1 pu1 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnd1 gp1 d xp1 vss nmos_lvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins, with 1 fin an isolated bit reached 0.89 of the rail at ss with doubled wire loads, lvt for a later turn-on
Nns1 xp1 pu1 vss vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ static, twice the d device
Npd0 gp0 d vdd vdd pmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ 4-fin switch, turns off ahead of gn0, 3 fins for the drain load of the 2-fin stack
Nps0 gp0 pu0 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnd0 gp0 d xp0 vss nmos_lvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins and lvt, as for gp1
Nns0 xp0 pu0 vss vss nmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ static, as in the gn0 stack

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
Nps3n xn3 pdb3 vdd vdd pmos_slvt l=21n nfin=14 asej={jarea(14)} adej={jarea(14)} psej={jperim(14)} pdej={jperim(14)} delvtrand={agauss(0, vthsigma, 1)} $ 21-fin switch, static half of the stack, 14 fins give back the edge of the lvt d device without loading d
Npd3n gn3 d xn3 vdd pmos_lvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ stack of two, lvt so gn3 turns on after gp3 turns off, 4 fins so an isolated bit settles at ss
Nnd3n gn3 d vss vss nmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ fast turn-off, one fin over the d device of the stack
Nns3n gn3 pdb3 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ holds a disabled branch off
Nps2n xn2 pdb2 vdd vdd pmos_slvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ 10-fin switch, static half of the stack, twice the d device
Npd2n gn2 d xn2 vdd pmos_lvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ stack of two with its wide static partner, lvt as for gn3, 3 fins so an isolated bit settles at ss
Nnd2n gn2 d vss vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ turns off ahead of gp2, one fin over the stack's d device
Nns2n gn2 pdb2 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nps1n xn1 pdb1 vdd vdd pmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ 5-fin switch, static half of the stack, twice the d device
Npd1n gn1 d xn1 vdd pmos_lvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins, with 1 fin an isolated bit reached 0.78 of the rail at ss with doubled wire loads, lvt as for gn3
Nnd1n gn1 d vss vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ turns off ahead of gp1, as wide as the lvt turn-on of gp1
Nns1n gn1 pdb1 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nps0n xn0 pdb0 vdd vdd pmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ 3-fin switch, static half of the stack
Npd0n gn0 d xn0 vdd pmos_lvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins and lvt, as for gn1
Nnd0n gn0 d vss vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ turns off ahead of gp0, as for gn1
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
