* quarter-rate 4:1 mux with slot pulses and transmission gates, true and complement outputs
.subckt mux4 d0 d1 d2 d3 c0 c90 c180 c270 y yb vdd vss

* slot k is open while c(k*90) and c(k*90-90) are high. Its n-gate pulse is a nand of those phases and
* its p-gate pulse a nor of the other two, each followed by an inverter that gives the gates a sharp edge.
* The pulses are sized where the gates start to conduct (0.3 of the supply on s, 0.7 on sb), not at half
* supply, so that neighbouring slots overlap there by under 2 ps. At half supply they are 35 to 39 ps wide.

* slot 0 pulses
Nna0a ns0 c0 ns0_stack vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ opens the slot, 3 fins against the 4-fin closing p
Nna0b ns0_stack c270 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ other half of the series pair, same 3 fins
Npa0a ns0 c0 vdd vdd pmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ holds ns0 high after the slot, 3 fins delay the opening edge and take 0.5 ps off the overlap against 2
Npa0b ns0 c270 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ closes the slot, a fifth fin takes about 3 ps off the pulse
Nps0 s0 ns0 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ opening edge into the two n gates, 6 fins where one gate took 4
Nns0 s0 ns0 vss vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ closing edge, 6 fins took 1.5 ps off the overlap at the routing corner
Npo0a nsb0 c180 nsb0_stack vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ opens the slot, 4 fins on the opening phase
Npo0b nsb0_stack c90 vdd vdd pmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ other half of the series pair, 5 fins because 4 and 4 left a 2 ps gap at the routing corner and 5 and 5 a 3 ps overlap
Nno0a nsb0 c180 vss vss nmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ holds nsb0 low after the slot, 2 fins delay the opening edge and take 0.4 ps off the overlap
Nno0b nsb0 c90 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ closes the slot, a fourth fin takes about 4 ps off the pulse
Npsb0 sb0 nsb0 vdd vdd pmos_rvt l=21n nfin=9 asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)} delvtrand={agauss(0, vthsigma, 1)} $ closing edge into the two p gates, 9 fins against the 8 n
Nnsb0 sb0 nsb0 vss vss nmos_rvt l=21n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} delvtrand={agauss(0, vthsigma, 1)} $ opening edge, 8 fins because 11 let the overlap grow by 2.3 ps from the routing corner to ff

* slot 1 pulses
Nna1a ns1 c90 ns1_stack vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nna1b ns1_stack c0 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npa1a ns1 c90 vdd vdd pmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npa1b ns1 c0 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nps1 s1 ns1 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nns1 s1 ns1 vss vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npo1a nsb1 c270 nsb1_stack vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npo1b nsb1_stack c180 vdd vdd pmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nno1a nsb1 c270 vss vss nmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nno1b nsb1 c180 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npsb1 sb1 nsb1 vdd vdd pmos_rvt l=21n nfin=9 asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nnsb1 sb1 nsb1 vss vss nmos_rvt l=21n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0

* slot 2 pulses
Nna2a ns2 c180 ns2_stack vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nna2b ns2_stack c90 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npa2a ns2 c180 vdd vdd pmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npa2b ns2 c90 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nps2 s2 ns2 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nns2 s2 ns2 vss vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npo2a nsb2 c0 nsb2_stack vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npo2b nsb2_stack c270 vdd vdd pmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nno2a nsb2 c0 vss vss nmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nno2b nsb2 c270 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npsb2 sb2 nsb2 vdd vdd pmos_rvt l=21n nfin=9 asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nnsb2 sb2 nsb2 vss vss nmos_rvt l=21n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0

* slot 3 pulses
Nna3a ns3 c270 ns3_stack vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nna3b ns3_stack c180 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npa3a ns3 c270 vdd vdd pmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npa3b ns3 c180 vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nps3 s3 ns3 vdd vdd pmos_rvt l=21n nfin=6 asej={jarea(6)} adej={jarea(6)} psej={jperim(6)} pdej={jperim(6)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nns3 s3 ns3 vss vss nmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npo3a nsb3 c90 nsb3_stack vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npo3b nsb3_stack c0 vdd vdd pmos_rvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nno3a nsb3 c90 vss vss nmos_rvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nno3b nsb3 c0 vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npsb3 sb3 nsb3 vdd vdd pmos_rvt l=21n nfin=9 asej={jarea(9)} adej={jarea(9)} psej={jperim(9)} pdej={jperim(9)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nnsb3 sb3 nsb3 vss vss nmos_rvt l=21n nfin=8 asej={jarea(8)} adej={jarea(8)} psej={jperim(8)} pdej={jperim(8)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0

* data inverters and gates onto x and xb
* each gate is fed from a static inverter, so no floating stack node shares charge with x or xb
* the data path from here to y and yb is slvt, because in rvt an isolated bit reached only 0.73 of the rail on x at ss
* xb carries the complement through gates on the same pulses, so that y and yb switch together. Its data
* inverters take the bit through small inverters of their own. Fed from db, they sagged while x shared its
* charge with db, and xb reached only 0.89 of the rail at the routing corner.
Npi0 db0 d0 vdd vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ charges x and the closed gates through one gate
Nni0 db0 d0 vss vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ 4 fins against the 5 p fins for equal edges
Nnt0 db0 s0 x vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ x reaches 0.9 of the rail within half a UI at ss with doubled wire loads
Npt0 db0 sb0 x vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ 5 p fins pass about what the 4 n fins do
Npe0 de0 d0 vdd vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ drives only the complement inverter, the bit is settled 40 ps ahead of the slot
Nne0 de0 d0 vss vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as the p side
Npc0 dc0 de0 vdd vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as the data inverter, so that xb moves as x does
Nnc0 dc0 de0 vss vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as the data inverter
Nntc0 dc0 s0 xb vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as the gate onto x
Nptc0 dc0 sb0 xb vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as the gate onto x
Npi1 db1 d1 vdd vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nni1 db1 d1 vss vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nnt1 db1 s1 x vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npt1 db1 sb1 x vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npe1 de1 d1 vdd vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nne1 de1 d1 vss vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npc1 dc1 de1 vdd vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nnc1 dc1 de1 vss vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nntc1 dc1 s1 xb vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nptc1 dc1 sb1 xb vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npi2 db2 d2 vdd vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nni2 db2 d2 vss vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nnt2 db2 s2 x vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npt2 db2 sb2 x vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npe2 de2 d2 vdd vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nne2 de2 d2 vss vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npc2 dc2 de2 vdd vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nnc2 dc2 de2 vss vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nntc2 dc2 s2 xb vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nptc2 dc2 sb2 xb vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npi3 db3 d3 vdd vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nni3 db3 d3 vss vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nnt3 db3 s3 x vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npt3 db3 sb3 x vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npe3 de3 d3 vdd vdd pmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nne3 de3 d3 vss vss nmos_slvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Npc3 dc3 de3 vdd vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nnc3 dc3 de3 vss vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nntc3 dc3 s3 xb vss nmos_slvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0
Nptc3 dc3 sb3 xb vdd pmos_slvt l=21n nfin=5 asej={jarea(5)} adej={jarea(5)} psej={jperim(5)} pdej={jperim(5)} delvtrand={agauss(0, vthsigma, 1)} $ as slot 0

* output chains
Npo1 x1 x vdd vdd pmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ 3 and 3 fins balance the rising and falling bit edges at every corner
Nno1 x1 x vss vss nmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ 3 fins, the balance set on the p side
Npo2 x2 x1 vdd vdd pmos_slvt l=21n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} delvtrand={agauss(0, vthsigma, 1)} $ fan-out 3 into the output stage
Nno2 x2 x1 vss vss nmos_slvt l=21n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} delvtrand={agauss(0, vthsigma, 1)} $ 10 fins against 12 p fins
Npo3 y x2 vdd vdd pmos_slvt l=21n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} delvtrand={agauss(0, vthsigma, 1)} $ the stream wire and 16 polarity gates, with 11 select nodes behind them on main, because 18 p and 13 n fins left main at 0.84 of the rail at the routing corner
Nno3 y x2 vss vss nmos_slvt l=21n nfin=26 asej={jarea(26)} adej={jarea(26)} psej={jperim(26)} pdej={jperim(26)} delvtrand={agauss(0, vthsigma, 1)} $ 26 fins against 36 p fins on the same load
Npo1c xb1 xb vdd vdd pmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as the true chain
Nno1c xb1 xb vss vss nmos_slvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ as the true chain
Npo2c xb2 xb1 vdd vdd pmos_slvt l=21n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} delvtrand={agauss(0, vthsigma, 1)} $ as the true chain
Nno2c xb2 xb1 vss vss nmos_slvt l=21n nfin=10 asej={jarea(10)} adej={jarea(10)} psej={jperim(10)} pdej={jperim(10)} delvtrand={agauss(0, vthsigma, 1)} $ as the true chain
Npo3c yb xb2 vdd vdd pmos_slvt l=21n nfin=36 asej={jarea(36)} adej={jarea(36)} psej={jperim(36)} pdej={jperim(36)} delvtrand={agauss(0, vthsigma, 1)} $ as the true chain
Nno3c yb xb2 vss vss nmos_slvt l=21n nfin=26 asej={jarea(26)} adej={jarea(26)} psej={jperim(26)} pdej={jperim(26)} delvtrand={agauss(0, vthsigma, 1)} $ as the true chain

* mux nets
Cx x vss {cwire*wireload}
Cx1 x1 vss {cwire*wireload}
Cx2 x2 vss {cwire*wireload}
Cxb xb vss {cwire*wireload}
Cxb1 xb1 vss {cwire*wireload}
Cxb2 xb2 vss {cwire*wireload}
Cs0 s0 vss {cwire*wireload}
Csb0 sb0 vss {cwire*wireload}
Cns0 ns0 vss {cwire*wireload}
Cns0_stack ns0_stack vss {cwire*wireload}
Cnsb0 nsb0 vss {cwire*wireload}
Cnsb0_stack nsb0_stack vss {cwire*wireload}
Cdb0 db0 vss {cwire*wireload}
Cde0 de0 vss {cwire*wireload}
Cdc0 dc0 vss {cwire*wireload}
Cs1 s1 vss {cwire*wireload}
Csb1 sb1 vss {cwire*wireload}
Cns1 ns1 vss {cwire*wireload}
Cns1_stack ns1_stack vss {cwire*wireload}
Cnsb1 nsb1 vss {cwire*wireload}
Cnsb1_stack nsb1_stack vss {cwire*wireload}
Cdb1 db1 vss {cwire*wireload}
Cde1 de1 vss {cwire*wireload}
Cdc1 dc1 vss {cwire*wireload}
Cs2 s2 vss {cwire*wireload}
Csb2 sb2 vss {cwire*wireload}
Cns2 ns2 vss {cwire*wireload}
Cns2_stack ns2_stack vss {cwire*wireload}
Cnsb2 nsb2 vss {cwire*wireload}
Cnsb2_stack nsb2_stack vss {cwire*wireload}
Cdb2 db2 vss {cwire*wireload}
Cde2 de2 vss {cwire*wireload}
Cdc2 dc2 vss {cwire*wireload}
Cs3 s3 vss {cwire*wireload}
Csb3 sb3 vss {cwire*wireload}
Cns3 ns3 vss {cwire*wireload}
Cns3_stack ns3_stack vss {cwire*wireload}
Cnsb3 nsb3 vss {cwire*wireload}
Cnsb3_stack nsb3_stack vss {cwire*wireload}
Cdb3 db3 vss {cwire*wireload}
Cde3 de3 vss {cwire*wireload}
Cdc3 dc3 vss {cwire*wireload}
.ends mux4
