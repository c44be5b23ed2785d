* quarter-rate 4:1 mux with slot pulses and transmission gates
.subckt mux4 d0 d1 d2 d3 c0 c90 c180 c270 y vdd vss

* slot k is open while c(k*90) and c(k*90-90) are high. Its n-gate pulse is a nand of those phases and
* its p-gate pulse a nor of the other two, each followed by an inverter that gives the gates a sharp edge.
* The pulses are sized where the gates start to conduct (0.3 of the supply on s, 0.7 on sb), not at half
* supply, so that neighbouring slots overlap there by under 2 ps. At half supply they are 35 to 39 ps wide.

* slot 0 pulses
Nna0a ns0 c0 ns0_stack vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ opens the slot, 3 fins against the 4-fin closing p
Nna0b ns0_stack c270 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ other half of the series pair, same 3 fins
Npa0a ns0 c0 vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ holds ns0 high after the slot, 2 fins delay the opening edge and take 0.5 ps off the pulse at the routing corner
Npa0b ns0 c270 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ closes the slot, 4 fins because 5 took 3 ps off the pulse at the routing corner
Nps0 s0 ns0 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ opening edge into the n gates, 3 fins here and on the n widened the pulse by 0.8 ps at the routing corner
Nns0 s0 ns0 vss vss nmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ closing edge, 4 fins like the p
Npo0a nsb0 c180 nsb0_stack vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ opens the slot, 4 fins against the 3-fin closing n
Npo0b nsb0_stack c90 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ other half of the series pair, same 4 fins
Nno0a nsb0 c180 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ holds nsb0 low after the slot, minimum
Nno0b nsb0 c90 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ closes the slot, 3 fins because 4 took 3.5 ps off the pulse at the routing corner
Npsb0 sb0 nsb0 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ closing edge into the p gates, 7 fins here and 6 on the n narrowed the pulse by 0.8 ps at the routing corner
Nnsb0 sb0 nsb0 vss vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ opening edge, 6 fins widened the pulse by 0.7 ps at the routing corner

* slot 1 pulses
Nna1a ns1 c90 ns1_stack vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nna1b ns1_stack c0 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npa1a ns1 c90 vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npa1b ns1 c0 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nps1 s1 ns1 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nns1 s1 ns1 vss vss nmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npo1a nsb1 c270 nsb1_stack vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npo1b nsb1_stack c180 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nno1a nsb1 c270 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nno1b nsb1 c180 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npsb1 sb1 nsb1 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nnsb1 sb1 nsb1 vss vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0

* slot 2 pulses
Nna2a ns2 c180 ns2_stack vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nna2b ns2_stack c90 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npa2a ns2 c180 vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npa2b ns2 c90 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nps2 s2 ns2 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nns2 s2 ns2 vss vss nmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npo2a nsb2 c0 nsb2_stack vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npo2b nsb2_stack c270 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nno2a nsb2 c0 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nno2b nsb2 c270 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npsb2 sb2 nsb2 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nnsb2 sb2 nsb2 vss vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0

* slot 3 pulses
Nna3a ns3 c270 ns3_stack vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nna3b ns3_stack c180 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npa3a ns3 c270 vdd vdd pmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npa3b ns3 c180 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nps3 s3 ns3 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nns3 s3 ns3 vss vss nmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npo3a nsb3 c90 nsb3_stack vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npo3b nsb3_stack c0 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nno3a nsb3 c90 vss vss nmos_rvt l=21n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nno3b nsb3 c0 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npsb3 sb3 nsb3 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nnsb3 sb3 nsb3 vss vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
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
Cns0 ns0 vss {cwire*wireload}
Cns0_stack ns0_stack vss {cwire*wireload}
Cnsb0 nsb0 vss {cwire*wireload}
Cnsb0_stack nsb0_stack vss {cwire*wireload}
Cdb0 db0 vss {cwire*wireload}
Cs1 s1 vss {cwire*wireload}
Csb1 sb1 vss {cwire*wireload}
Cns1 ns1 vss {cwire*wireload}
Cns1_stack ns1_stack vss {cwire*wireload}
Cnsb1 nsb1 vss {cwire*wireload}
Cnsb1_stack nsb1_stack vss {cwire*wireload}
Cdb1 db1 vss {cwire*wireload}
Cs2 s2 vss {cwire*wireload}
Csb2 sb2 vss {cwire*wireload}
Cns2 ns2 vss {cwire*wireload}
Cns2_stack ns2_stack vss {cwire*wireload}
Cnsb2 nsb2 vss {cwire*wireload}
Cnsb2_stack nsb2_stack vss {cwire*wireload}
Cdb2 db2 vss {cwire*wireload}
Cs3 s3 vss {cwire*wireload}
Csb3 sb3 vss {cwire*wireload}
Cns3 ns3 vss {cwire*wireload}
Cns3_stack ns3_stack vss {cwire*wireload}
Cnsb3 nsb3 vss {cwire*wireload}
Cnsb3_stack nsb3_stack vss {cwire*wireload}
Cdb3 db3 vss {cwire*wireload}
.ends mux4
