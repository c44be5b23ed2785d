* pre-driver with trim gating for one side of a slice
.subckt predrv d pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 gp4 gp3 gp2 gp1 gp0 gn4 gn3 gn2 gn1 gn0 vdd vss

* input inverter
Npin db d vdd vdd pmos_rvt l=21n nfin=4 delvtrand={agauss(0, vthsigma, 1)} $ drives ten gate inputs, about 35 fins
Nnin db d vss vss nmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)}

* pull-up enables
Npe0 pub0 pu0 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nne0 pub0 pu0 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npe1 pub1 pu1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nne1 pub1 pu1 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npe2 pub2 pu2 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nne2 pub2 pu2 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npe3 pub3 pu3 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nne3 pub3 pu3 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}

* pull-up gating, a = d and pu
* the static enable sits at the rail so that the db device switches only the output node
Npa3s xa3 pub3 vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npa3d a3 db xa3 vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Nna3d a3 db vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nna3s a3 pub3 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npa2s xa2 pub2 vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npa2d a2 db xa2 vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Nna2d a2 db vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nna2s a2 pub2 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npa1s xa1 pub1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npa1d a1 db xa1 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nna1d a1 db vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nna1s a1 pub1 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npa0s xa0 pub0 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npa0d a0 db xa0 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nna0d a0 db vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nna0s a0 pub0 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npa4 a4 db vdd vdd pmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ drives the 15-fin base driver
Nna4 a4 db vss vss nmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)}

* pull-up switch drivers
* each gate falls slower than it rises, and each gn the other way, so a leg turns off before the other turns on
Npg4 gp4 a4 vdd vdd pmos_rvt l=21n nfin=10 delvtrand={agauss(0, vthsigma, 1)} $ 55-fin switch, about 2.5 fF
Nng4 gp4 a4 vss vss nmos_rvt l=21n nfin=5 delvtrand={agauss(0, vthsigma, 1)}
Npg3 gp3 a3 vdd vdd pmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ 16-fin switch
Nng3 gp3 a3 vss vss nmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npg2 gp2 a2 vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Nng2 gp2 a2 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npg1 gp1 a1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nng1 gp1 a1 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npg0 gp0 a0 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nng0 gp0 a0 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}

* pull-down gating, b = not (db and pd)
Npb3d b3 db vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npb3s b3 pd3 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnb3d b3 db xb3 vss nmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Nnb3s xb3 pd3 vss vss nmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npb2d b2 db vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npb2s b2 pd2 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnb2d b2 db xb2 vss nmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Nnb2s xb2 pd2 vss vss nmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npb1d b1 db vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npb1s b1 pd1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnb1d b1 db xb1 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnb1s xb1 pd1 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npb0d b0 db vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Npb0s b0 pd0 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnb0d b0 db xb0 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnb0s xb0 pd0 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Npb4 b4 db vdd vdd pmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)}
Nnb4 b4 db vss vss nmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}

* pull-down switch drivers
Nph4 gn4 b4 vdd vdd pmos_rvt l=21n nfin=5 delvtrand={agauss(0, vthsigma, 1)} $ 40-fin switch, about 1.7 fF
Nnh4 gn4 b4 vss vss nmos_rvt l=21n nfin=6 delvtrand={agauss(0, vthsigma, 1)}
Nph3 gn3 b3 vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)} $ 12-fin switch
Nnh3 gn3 b3 vss vss nmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Nph2 gn2 b2 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnh2 gn2 b2 vss vss nmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)}
Nph1 gn1 b1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnh1 gn1 b1 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nph0 gn0 b0 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}
Nnh0 gn0 b0 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)}

Cdb db vss {cwire*wireload}
Cpub0 pub0 vss {cwire*wireload}
Cpub1 pub1 vss {cwire*wireload}
Cpub2 pub2 vss {cwire*wireload}
Cpub3 pub3 vss {cwire*wireload}
Cxa0 xa0 vss {cwire*wireload}
Cxa1 xa1 vss {cwire*wireload}
Cxa2 xa2 vss {cwire*wireload}
Cxa3 xa3 vss {cwire*wireload}
Cxb0 xb0 vss {cwire*wireload}
Cxb1 xb1 vss {cwire*wireload}
Cxb2 xb2 vss {cwire*wireload}
Cxb3 xb3 vss {cwire*wireload}
Ca0 a0 vss {cwire*wireload}
Ca1 a1 vss {cwire*wireload}
Ca2 a2 vss {cwire*wireload}
Ca3 a3 vss {cwire*wireload}
Ca4 a4 vss {cwire*wireload}
Cb0 b0 vss {cwire*wireload}
Cb1 b1 vss {cwire*wireload}
Cb2 b2 vss {cwire*wireload}
Cb3 b3 vss {cwire*wireload}
Cb4 b4 vss {cwire*wireload}
Cgp0 gp0 vss {cwire*wireload}
Cgp1 gp1 vss {cwire*wireload}
Cgp2 gp2 vss {cwire*wireload}
Cgp3 gp3 vss {cwire*wireload}
Cgp4 gp4 vss {cwire*wireload}
Cgn0 gn0 vss {cwire*wireload}
Cgn1 gn1 vss {cwire*wireload}
Cgn2 gn2 vss {cwire*wireload}
Cgn3 gn3 vss {cwire*wireload}
Cgn4 gn4 vss {cwire*wireload}
.ends predrv
