* strongarm comparator with sr output latch
.subckt strongarm inp inn clk q vdd vss
* input pair and tail
Ntail tail clk vss vss nmos_rvt l=21n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} delvtrand={agauss(0, vthsigma, 1)} $ 8 fins as each input device, in triode once clk is high, so the tail node stays under 50 mV
Ninp xl inp tail vss nmos_lvt l=21n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} delvtrand={agauss(0, vthsigma, 1)} $ lvt, inputs sit only 0.33 v above the tail at ss
Ninn xr inn tail vss nmos_lvt l=21n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} delvtrand={agauss(0, vthsigma, 1)} $ 4 times the latch fins so the latch offset is divided down

* cross-coupled pair
Nnl outl outr xl vss nmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ small, its mismatch is divided by the input gain
Nnr outr outl xr vss nmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ same as its partner
Npl outl outr vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ small, its mismatch is divided by the input gain
Npr outr outl vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ same as its partner

* reset while clk is low
Nrxl xl clk vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ one fin, resets xl in well under half a period
Nrxr xr clk vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ one fin
Nrol outl clk vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ one fin
Nror outr clk vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ one fin

* output buffers
Nbpl setq outl vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ one fin, the buffer load on outl does not depend on q
Nbnl setq outl vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ one fin
Nbpr clrq outr vdd vdd pmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ same as the left buffer
Nbnr clrq outr vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ one fin

* sr latch, holds q while both buffers are low
Nps1 ps setq vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins in series against 1 n fin
Nps2 qb q ps vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins
Nns1 qb setq vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ one fin
Nns2 qb q vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ one fin
Npc1 pc clrq vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ mirror of the set nor
Npc2 q qb pc vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ 2 fins
Nnc1 q clrq vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ one fin
Nnc2 q qb vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ one fin

* input hold capacitors
* the input pair kicks its gates by about 60 mV at each clock edge, and a 50 kohm trim source cannot recover in time, so equal caps keep the kick small and common to both inputs
Cinp inp vss 20f
Cinn inn vss 20f

* internal nets
Ctail tail vss {cwire}
Cxl xl vss {cwire}
Cxr xr vss {cwire}
Coutl outl vss {cwire}
Coutr outr vss {cwire}
Csetq setq vss {cwire}
Cclrq clrq vss {cwire}
Cqb qb vss {cwire}
Cps ps vss {cwire}
Cpc pc vss {cwire}
.ends strongarm
