* ffe tap selector with complementary outputs
.subckt tapsel main pre post sel1 sel0 y yb vdd vss

* select decode, one enable per stream
* 00 and 11 select main, 01 pre, 10 post
Nps0 sel0b sel0 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nns0 sel0b sel0 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nps1 sel1b sel1 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nns1 sel1b sel1 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Npra pre_stack sel1 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nprb enpre sel0b pre_stack vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnra enpre sel1 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnrb enpre sel0b vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Npre enpreb enpre vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnre enpreb enpre vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Npoa post_stack sel0 vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Npob enpost sel1b post_stack vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnoa enpost sel0 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnob enpost sel1b vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Npoe enpostb enpost vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnoe enpostb enpost vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Npma main_stack enpre vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Npmb enmain enpost main_stack vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnma enmain enpre vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnmb enmain enpost vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Npme enmainb enmain vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum
Nnme enmainb enmain vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ static, minimum

* stream inverters
* the data path is slvt, because an rvt stage at ss left up to 2.5 ps of intersymbol interference in a 40 ps bit
Npm mainb main vdd vdd pmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ 7 fins on each stream, 16 selectors hang on it
Nnm mainb main vss vss nmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ 3 fins against 4 p fins
Npmm mainbb mainb vdd vdd pmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ same as the first inverter
Nnmm mainbb mainb vss vss nmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ same as the first inverter
Npr preb pre vdd vdd pmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as for main
Nnr preb pre vss vss nmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as for main
Nprr prebb preb vdd vdd pmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as for main
Nnrr prebb preb vss vss nmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as for main
Npo postb post vdd vdd pmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as for main
Nno postb post vss vss nmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as for main
Npoo postbb postb vdd vdd pmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as for main
Nnoo postbb postb vss vss nmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as for main

* polarity select, main is passed true and the taps inverted
* every stream reaches one output through one inverter less than the other. All gates are alike, and the
* cross-coupled pair on the mid nodes takes out that inverter's skew. A slow gate on the shorter path matched
* the skew instead, but left its node at 0.85 of the rail for an isolated bit at ss.
Nnsm ybsel enmain mainb vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ short path, 2 fins like the long path
Npsm ybsel enmainb mainb vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ short path, slvt like the long path
Nnlr ybsel enpre prebb vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ long path, 2 fins into the 5-fin buffer
Nplr ybsel enpreb prebb vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ long path, same as the n side
Nnlo ybsel enpost postbb vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ long path, as for pre
Nplo ybsel enpostb postbb vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ long path, as for pre
Nnlm ysel enmain mainbb vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ long path, as for pre
Nplm ysel enmainb mainbb vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ long path, as for pre
Nnsr ysel enpre preb vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ short path, as for main
Npsr ysel enpreb preb vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ short path, as for main
Nnso ysel enpost postb vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ short path, as for main
Npso ysel enpostb postb vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ short path, as for main

* output buffers and cross-coupled pair
Npyi ymid ysel vdd vdd pmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ light, so the polarity gates and the stream inverters settle within the bit
Nnyi ymid ysel vss vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ same ratio as the stream inverters
Npybi ybmid ybsel vdd vdd pmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as for y
Nnybi ybmid ybsel vss vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as for y
Npky ymid ybmid vdd vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins align the mid nodes, under the 3p/2n inverters that drive them from a full-swing select node
Nnky ymid ybmid vss vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as the p side
Npkyb ybmid ymid vdd vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as for ymid
Nnkyb ybmid ymid vss vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as for ymid
Npy y ymid vdd vdd pmos_slvt l=21n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} delvtrand={agauss(0, vthsigma, 1)} $ fan-out 4 into the 72-fin pre-driver input, no larger because a heavier load on the 5-fin buffer cost eye at ss
Nny y ymid vss vss nmos_slvt l=21n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} delvtrand={agauss(0, vthsigma, 1)} $ 7 fins against 10 p fins
Npyb yb ybmid vdd vdd pmos_slvt l=21n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} delvtrand={agauss(0, vthsigma, 1)} $ as for y
Nnyb yb ybmid vss vss nmos_slvt l=21n nfin=7 asej={jarea(7)} adej={jarea(7)} psej={jperim(7)} pdej={jperim(7)} delvtrand={agauss(0, vthsigma, 1)} $ as for y

Csel0b sel0b vss {cwire*wireload}
Csel1b sel1b vss {cwire*wireload}
Cpre_stack pre_stack vss {cwire*wireload}
Cenpre enpre vss {cwire*wireload}
Cenpreb enpreb vss {cwire*wireload}
Cpost_stack post_stack vss {cwire*wireload}
Cenpost enpost vss {cwire*wireload}
Cenpostb enpostb vss {cwire*wireload}
Cmain_stack main_stack vss {cwire*wireload}
Cenmain enmain vss {cwire*wireload}
Cenmainb enmainb vss {cwire*wireload}
Cmainb mainb vss {cwire*wireload}
Cmainbb mainbb vss {cwire*wireload}
Cpreb preb vss {cwire*wireload}
Cprebb prebb vss {cwire*wireload}
Cpostb postb vss {cwire*wireload}
Cpostbb postbb vss {cwire*wireload}
Cysel ysel vss {cwire*wireload}
Cybsel ybsel vss {cwire*wireload}
Cymid ymid vss {cwire*wireload}
Cybmid ybmid vss {cwire*wireload}
Cy y vss {cwire*wireload}
Cyb yb vss {cwire*wireload}
.ends tapsel
