* quarter-rate 4:1 mux with slot pulses and transmission gates
.subckt mux4 d0 d1 d2 d3 c0 c90 c180 c270 y vdd vss

* slot k is open while c(k*90) and c(k*90-90) are high. Its pulse pair turns on through the series
* devices and off through the parallel ones. The series devices and the parallel device that ends the
* slot are sized against each other, so that a pulse is 40 to 42 ps wide at half supply at every corner.
* Weaker parallel devices widened the pulses to 50 ps at ss, and the gates of neighbouring slots fought on x.

* slot 0 pulse
Nps0a s0 c180 ps0 vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ series pair sets the slot start, 6 fins against the 4-fin parallel n
Nps0b ps0 c90 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ other half of the series pair, same 6 fins
Nns0a s0 c180 vss vss nmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ holds the pulse low after the slot
Nns0b s0 c90 vss vss nmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ ends the slot, 4 fins for a 41 ps pulse at ss
Nnb0a sb0 c0 nb0 vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ series pair sets the slot start, 5 fins against the 6-fin p
Nnb0b nb0 c270 vss vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ other half of the series pair, same 5 fins
Npb0a sb0 c0 vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ holds the pulse high after the slot, small to keep the clock load down
Npb0b sb0 c270 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ ends the slot, 6 fins for a 40.6 ps pulse at ss

* slot 1 pulse
Nps1a s1 c270 ps1 vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ series pair sets the slot start, as slot 0
Nps1b ps1 c180 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ other half of the series pair, same 6 fins
Nns1a s1 c270 vss vss nmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ holds the pulse low after the slot, as slot 0
Nns1b s1 c180 vss vss nmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ ends the slot, as slot 0
Nnb1a sb1 c90 nb1 vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ series pair sets the slot start, as slot 0
Nnb1b nb1 c0 vss vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ other half of the series pair, same 5 fins
Npb1a sb1 c90 vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ holds the pulse high after the slot, as slot 0
Npb1b sb1 c0 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ ends the slot, as slot 0

* slot 2 pulse
Nps2a s2 c0 ps2 vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ series pair sets the slot start, as slot 0
Nps2b ps2 c270 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ other half of the series pair, same 6 fins
Nns2a s2 c0 vss vss nmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ holds the pulse low after the slot, as slot 0
Nns2b s2 c270 vss vss nmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ ends the slot, as slot 0
Nnb2a sb2 c180 nb2 vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ series pair sets the slot start, as slot 0
Nnb2b nb2 c90 vss vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ other half of the series pair, same 5 fins
Npb2a sb2 c180 vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ holds the pulse high after the slot, as slot 0
Npb2b sb2 c90 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ ends the slot, as slot 0

* slot 3 pulse
Nps3a s3 c90 ps3 vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ series pair sets the slot start, as slot 0
Nps3b ps3 c0 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ other half of the series pair, same 6 fins
Nns3a s3 c90 vss vss nmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ holds the pulse low after the slot, as slot 0
Nns3b s3 c0 vss vss nmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ ends the slot, as slot 0
Nnb3a sb3 c270 nb3 vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ series pair sets the slot start, as slot 0
Nnb3b nb3 c180 vss vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ other half of the series pair, same 5 fins
Npb3a sb3 c270 vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ holds the pulse high after the slot, as slot 0
Npb3b sb3 c180 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ ends the slot, as slot 0

* data inverters and gates onto x
* each gate is fed from a static inverter, so no floating stack node shares charge with x
* the data path from here to y is slvt, because in rvt an isolated bit reached only 0.73 of the rail on x at ss
Npi0 db0 d0 vdd vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ charges x and the closed gates through one gate
Nni0 db0 d0 vss vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ 4 fins against the 5 p fins for equal edges
Nnt0 db0 s0 x vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ x reaches 0.9 of the rail within half a UI at ss with doubled wire loads
Npt0 db0 sb0 x vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ 5 p fins pass about what the 4 n fins do
Npi1 db1 d1 vdd vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as input 0
Nni1 db1 d1 vss vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as input 0
Nnt1 db1 s1 x vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as input 0
Npt1 db1 sb1 x vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as input 0
Npi2 db2 d2 vdd vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as input 0
Nni2 db2 d2 vss vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as input 0
Nnt2 db2 s2 x vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as input 0
Npt2 db2 sb2 x vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as input 0
Npi3 db3 d3 vdd vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as input 0
Nni3 db3 d3 vss vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as input 0
Nnt3 db3 s3 x vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as input 0
Npt3 db3 sb3 x vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as input 0

* output chain
Npo1 x1 x vdd vdd pmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ 3 and 3 fins balance the rising and falling bit edges at every corner
Nno1 x1 x vss vss nmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ 3 fins, the balance set on the p side
Npo2 x2 x1 vdd vdd pmos_slvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ fan-out 5 into the output stage
Nno2 x2 x1 vss vss nmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ 5 fins against 6 p fins
Npo3 y x2 vdd vdd pmos_slvt l=21n nfin=18 asej={jarea(18)} adej={jarea(18)} psej={jperim(18)} pdej={jperim(18)} delvtrand={agauss(0, vthsigma, 1)} $ 16 tap selectors and the stream wire, sharp edges so the tap selectors add little intersymbol interference
Nno3 y x2 vss vss nmos_slvt l=21n nfin=13 asej={jarea(13)} adej={jarea(13)} psej={jperim(13)} pdej={jperim(13)} delvtrand={agauss(0, vthsigma, 1)} $ 13 fins against 18 p fins on the same load

* mux nets
Cx x vss {cwire*wireload}
Cx1 x1 vss {cwire*wireload}
Cx2 x2 vss {cwire*wireload}
Cs0 s0 vss {cwire*wireload}
Csb0 sb0 vss {cwire*wireload}
Cps0 ps0 vss {cwire*wireload}
Cnb0 nb0 vss {cwire*wireload}
Cdb0 db0 vss {cwire*wireload}
Cs1 s1 vss {cwire*wireload}
Csb1 sb1 vss {cwire*wireload}
Cps1 ps1 vss {cwire*wireload}
Cnb1 nb1 vss {cwire*wireload}
Cdb1 db1 vss {cwire*wireload}
Cs2 s2 vss {cwire*wireload}
Csb2 sb2 vss {cwire*wireload}
Cps2 ps2 vss {cwire*wireload}
Cnb2 nb2 vss {cwire*wireload}
Cdb2 db2 vss {cwire*wireload}
Cs3 s3 vss {cwire*wireload}
Csb3 sb3 vss {cwire*wireload}
Cps3 ps3 vss {cwire*wireload}
Cnb3 nb3 vss {cwire*wireload}
Cdb3 db3 vss {cwire*wireload}
.ends mux4
