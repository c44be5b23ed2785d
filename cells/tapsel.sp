* ffe tap selector with complementary outputs
.subckt tapsel main pre post sel1 sel0 y yb vdd vss

* select decode, x is high for the pre and post taps
Nps0 sel0b sel0 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nns0 sel0b sel0 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nps1 sel1b sel1 vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nns1 sel1b sel1 vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnxa x sel1b sel0 vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Npxa x sel1 sel0 vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnxb x sel1 sel0b vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Npxb x sel1b sel0b vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Npx xb x vdd vdd pmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnx xb x vss vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ static, minimum

* main stream, both polarities
Npm mainb main vdd vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)} $ 4 fins on the main stream
Nnm mainb main vss vss nmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)} $ same as the p side
Npmm mainbb mainb vdd vdd pmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ same as the tap inverter
Nnmm mainbb mainb vss vss nmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ same as the tap inverter

* pre or post stream, both polarities
* the static select device sits at the rail so that the stream device switches only the output node
Nprs xr sel0b vdd vdd pmos_rvt l=21n nfin=16 delvtrand={agauss(0, vthsigma, 1)} $ wide, so the stack keeps pace with the main inverter at ss
Nprd tb pre xr vdd pmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ 6 fins on each tap stream
Nnrd tb pre yr vss nmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ same as the p side
Nnrs yr sel0 vss vss nmos_rvt l=21n nfin=8 delvtrand={agauss(0, vthsigma, 1)} $ wide, so the stack keeps pace with the main inverter
Npos xo sel0 vdd vdd pmos_rvt l=21n nfin=16 delvtrand={agauss(0, vthsigma, 1)} $ as for pre
Npod tb post xo vdd pmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ as for pre
Nnod tb post yo vss nmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ as for pre
Nnos yo sel0b vss vss nmos_rvt l=21n nfin=8 delvtrand={agauss(0, vthsigma, 1)} $ as for pre
Nptt tbb tb vdd vdd pmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ same as the main inverter mainbb
Nntt tbb tb vss vss nmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ same as the p side

* polarity select, a is the complement of y
* every stream reaches one output through two inverters and the other through three
* the gate on the shorter path is the small one, so that both outputs switch within 1 ps and the cross-coupled pair only trims the rest
Nnam a xb mainb vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ short path, small
Npam a x mainb vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)} $ short path, 2 fins for the rising a
Nnat a x tbb vss nmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ long path
Npat a xb tbb vdd pmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ long path
Nnbm b xb mainbb vss nmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ long path
Npbm b x mainbb vdd pmos_rvt l=21n nfin=3 delvtrand={agauss(0, vthsigma, 1)} $ long path
Nnbt b x tb vss nmos_rvt l=21n nfin=1 delvtrand={agauss(0, vthsigma, 1)} $ short path, small
Npbt b xb tb vdd pmos_rvt l=21n nfin=2 delvtrand={agauss(0, vthsigma, 1)} $ short path, 2 fins for the rising b

* output drivers and cross-coupled pair
Npy y a vdd vdd pmos_rvt l=21n nfin=8 delvtrand={agauss(0, vthsigma, 1)} $ drives a pre-driver input, about 60 fins
Nny y a vss vss nmos_rvt l=21n nfin=6 delvtrand={agauss(0, vthsigma, 1)} $ 6 fins against 8 p fins
Npyb yb b vdd vdd pmos_rvt l=21n nfin=8 delvtrand={agauss(0, vthsigma, 1)} $ as for y
Nnyb yb b vss vss nmos_rvt l=21n nfin=6 delvtrand={agauss(0, vthsigma, 1)} $ as for y
Npky yb y vdd vdd pmos_rvt l=21n nfin=6 delvtrand={agauss(0, vthsigma, 1)} $ pulls y and yb together, weaker than the driver
Nnky yb y vss vss nmos_rvt l=21n nfin=5 delvtrand={agauss(0, vthsigma, 1)} $ weaker than the driver
Npkyb y yb vdd vdd pmos_rvt l=21n nfin=6 delvtrand={agauss(0, vthsigma, 1)} $ as for yb
Nnkyb y yb vss vss nmos_rvt l=21n nfin=5 delvtrand={agauss(0, vthsigma, 1)} $ as for yb

Csel0b sel0b vss {cwire*wireload}
Csel1b sel1b vss {cwire*wireload}
Cx x vss {cwire*wireload}
Cxb xb vss {cwire*wireload}
Cmainb mainb vss {cwire*wireload}
Cmainbb mainbb vss {cwire*wireload}
Cxr xr vss {cwire*wireload}
Cyr yr vss {cwire*wireload}
Cxo xo vss {cwire*wireload}
Cyo yo vss {cwire*wireload}
Ctb tb vss {cwire*wireload}
Ctbb tbb vss {cwire*wireload}
Ca a vss {cwire*wireload}
Cb b vss {cwire*wireload}
Cy y vss {cwire*wireload}
Cyb yb vss {cwire*wireload}
.ends tapsel
