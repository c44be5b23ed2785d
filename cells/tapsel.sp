* ffe tap selector with complementary outputs
.subckt tapsel main pre post sel1 sel0 y yb vdd vss

* select decode
Nps1 sel1b sel1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nns1 sel1b sel1 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nps0 sel0b sel0 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nns0 sel0b sel0 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npeprea xepre sel1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npepreb enpre sel0b xepre vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nneprea enpre sel1 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnepreb enpre sel0b vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npeposta xepost sel1b vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npepostb enpost sel0 xepost vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nneposta enpost sel1b vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnepostb enpost sel0 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npemaina xemain enpre vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npemainb enmain enpost xemain vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnemaina enmain enpre vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnemainb enmain enpost vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npbpre enpreb enpre vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnbpre enpreb enpre vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npbpost enpostb enpost vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnbpost enpostb enpost vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npbmain enmainb enmain vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnbmain enmainb enmain vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}

* input inverters
Npim mainb main vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ with the tristate data devices, 5 fins on each stream
Nnim mainb main vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npir preb pre vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnir preb pre vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npio postb post vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnio postb post vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}

* tristate mux, u is the complement of y
* each stream reaches one output through two stages and the other through three, and the cross-coupled pair on y and yb pulls the two edges together
Npumd hum main vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)} $ 2 p fins and 3 n enable fins balance the rise and fall of u
Npume u enmainb hum vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Nnume u enmain lum vss nmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)}
Nnumd lum main vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npurd hur preb vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npure u enpreb hur vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Nnure u enpre lur vss nmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)}
Nnurd lur preb vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npuod huo postb vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npuoe u enpostb huo vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Nnuoe u enpost luo vss nmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)}
Nnuod luo postb vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npvmd hvm mainb vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npvme ub enmainb hvm vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Nnvme ub enmain lvm vss nmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)}
Nnvmd lvm mainb vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npvrd hvr pre vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npvre ub enpreb hvr vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Nnvre ub enpre lvr vss nmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)}
Nnvrd lvr pre vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npvod hvo post vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npvoe ub enpostb hvo vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Nnvoe ub enpost lvo vss nmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)}
Nnvod lvo post vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}

* output drivers and cross-coupled pair
Npoy y u vdd vdd pmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ drives a pre-driver input, 7 fins
Nnoy y u vss vss nmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npoyb yb ub vdd vdd pmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)}
Nnoyb yb ub vss vss nmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npky yb y vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)} $ strong enough to pull y and yb together, still weaker than the driver
Nnky yb y vss vss nmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npkyb y yb vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Nnkyb y yb vss vss nmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}

Csel1b sel1b vss {cwire*wireload}
Csel0b sel0b vss {cwire*wireload}
Cxepre xepre vss {cwire*wireload}
Cxepost xepost vss {cwire*wireload}
Cxemain xemain vss {cwire*wireload}
Cenpre enpre vss {cwire*wireload}
Cenpost enpost vss {cwire*wireload}
Cenmain enmain vss {cwire*wireload}
Cenpreb enpreb vss {cwire*wireload}
Cenpostb enpostb vss {cwire*wireload}
Cenmainb enmainb vss {cwire*wireload}
Cmainb mainb vss {cwire*wireload}
Cpreb preb vss {cwire*wireload}
Cpostb postb vss {cwire*wireload}
Cu u vss {cwire*wireload}
Cub ub vss {cwire*wireload}
Chum hum vss {cwire*wireload}
Clum lum vss {cwire*wireload}
Chur hur vss {cwire*wireload}
Clur lur vss {cwire*wireload}
Chuo huo vss {cwire*wireload}
Cluo luo vss {cwire*wireload}
Chvm hvm vss {cwire*wireload}
Clvm lvm vss {cwire*wireload}
Chvr hvr vss {cwire*wireload}
Clvr lvr vss {cwire*wireload}
Chvo hvo vss {cwire*wireload}
Clvo lvo vss {cwire*wireload}
Cy y vss {cwire*wireload}
Cyb yb vss {cwire*wireload}
.ends tapsel
