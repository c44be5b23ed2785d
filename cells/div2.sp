* divide-by-two flip-flop with asynchronous reset and matched q, qb
* every device is slvt, because ck_div2 sets the lane edges and with rvt at ss the lanes moved so late
* that the ffemux masters, which close on c90 falling, caught them mid-transition.
.subckt div2 ck rst q qb vdd vss
* local clock complement
Npi ckb ck vdd vdd pmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ fast, the falls of q and qb wait for ckb
Nni ckb ck vss vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins against 3 p fins

* master, transparent while ck is low
Npm1 m1 sa vdd vdd pmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum, half a period to settle
Npm2 mb ck m1 vdd pmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnm2 mb ckb m2 vss nmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnm1 m2 sa vss vss nmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum
Npm3 m3 m vdd vdd pmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Npm4 mb ckb m3 vdd pmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnm4 mb ck m4 vss nmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnm3 m4 m vss vss nmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper

* m is nor of mb and rst, held low in reset
* The reset is asynchronous because the second divider gets no clock edge while the first one is held.
Npr1 m5 rst vdd vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins in a stack of two
Npr2 m mb m5 vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ same
Nnr1 m mb vss vss nmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum
Nnr2 m rst vss vss nmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum

* slave, both rails driven while ck is high
Nps1 s1 m vdd vdd pmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ 4 fins, so q falls within 3 ps of its rise at tt
Nps2 sa ckb s1 vdd pmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ same
Nns2 sa ck s2 vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins, drives the output inverter
Nns1 s2 m vss vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ same
Nps3 s3 mb vdd vdd pmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ mirror of the sa branch
Nps4 sb ckb s3 vdd pmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ mirror of the sa branch
Nns4 sb ck s4 vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ mirror of the sa branch
Nns3 s4 mb vss vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ mirror of the sa branch

* slave hold while ck is low, sb cleared by rst
Nph1 h1 sb vdd vdd pmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nph2 sa ck h1 vdd pmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnh2 sa ckb h2 vss nmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnh1 h2 sb vss vss nmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nph3 h3 rst vdd vdd pmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nph4 h4 sa h3 vdd pmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nph5 sb ck h4 vdd pmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnh5 sb ckb h5 vss nmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum, clears sb in reset
Nnh3 h5 sa vss vss nmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum keeper
Nnh4 h5 rst vss vss nmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ minimum, clears sb in reset

* outputs
Npq q sa vdd vdd pmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ about 50 latch and select fins on each output
Nnq q sa vss vss nmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ rise and fall near equal
Npqb qb sb vdd vdd pmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ same as q
Nnqb qb sb vss vss nmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ same as q

Cckb ckb vss {cwire}
Cmb mb vss {cwire}
Cm m vss {cwire}
Csa sa vss {cwire}
Csb sb vss {cwire}
Cm1 m1 vss {cwire}
Cm2 m2 vss {cwire}
Cm3 m3 vss {cwire}
Cm4 m4 vss {cwire}
Cm5 m5 vss {cwire}
Cs1 s1 vss {cwire}
Cs2 s2 vss {cwire}
Cs3 s3 vss {cwire}
Cs4 s4 vss {cwire}
Ch1 h1 vss {cwire}
Ch2 h2 vss {cwire}
Ch3 h3 vss {cwire}
Ch4 h4 vss {cwire}
Ch5 h5 vss {cwire}
.ends div2
