* ffe tap selector with complementary outputs
.subckt tapsel main mainb pre preb post postb sel1 sel0 y yb vdd vss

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

* polarity select, main is passed true and the taps inverted
* every stream arrives in both polarities from its mux, so y and yb each follow one gate and two inverters.
* With a stream inverter ahead of the gates one output was a stage longer than the other, and the crossings
* spread by 6.3 ps at the routing corner.
* main carries the select nodes of the main slices (11 of 16 with pre 1 and post 4) and a tap stream those of
* 1 to 4 slices. With 2-fin gates on every stream the main slices trailed the tap slices by 4 to 5.5 ps at ss,
* and the 127-bit eye at ss fell by 6.5 mV, so the tap gates have 1 fin.
Nnym ysel enmain main vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins, the stream's own driver charges the select node through it
Npym ysel enmainb main vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins like the n side
Nnyr ysel enpre preb vss nmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ 1 fin, so that a tap slice lags its stream as a main slice lags the more heavily loaded main stream
Npyr ysel enpreb preb vdd pmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ 1 fin like the n side
Nnyo ysel enpost postb vss nmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ as for pre
Npyo ysel enpostb postb vdd pmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ as for pre
Nnybm ybsel enmain mainb vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as for ysel
Npybm ybsel enmainb mainb vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as for ysel
Nnybr ybsel enpre pre vss nmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ as for ysel
Npybr ybsel enpreb pre vdd pmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ as for ysel
Nnybo ybsel enpost post vss nmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ as for ysel
Npybo ybsel enpostb post vdd pmos_slvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ as for ysel

* output buffers and cross-coupled pair
Npyi ymid ysel vdd vdd pmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ light, so that the select nodes settle within the bit
Nnyi ymid ysel vss vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins against 3 p fins
Npybi ybmid ybsel vdd vdd pmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as for y
Nnybi ybmid ybsel vss vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as for y
Npky ymid ybmid vdd vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins align the mid nodes, without them the crossings spread by 4.9 ps at the routing corner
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
Cysel ysel vss {cwire*wireload}
Cybsel ybsel vss {cwire*wireload}
Cymid ymid vss {cwire*wireload}
Cybmid ybmid vss {cwire*wireload}
Cy y vss {cwire*wireload}
Cyb yb vss {cwire*wireload}
.ends tapsel
