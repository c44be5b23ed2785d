* two-inverter local clock buffer, one per phase
.subckt clkbuf in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=21n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} delvtrand={agauss(0, vthsigma, 1)} $ small input load on the bench phase
Nn1 mid in vss vss nmos_rvt l=21n nfin=3 asej={jarea(3)} adej={jarea(3)} psej={jperim(3)} pdej={jperim(3)} delvtrand={agauss(0, vthsigma, 1)} $ rise and fall matched to 1 ps at tt
Np2 out mid vdd vdd pmos_rvt l=21n nfin=16 asej={jarea(16)} adej={jarea(16)} psej={jperim(16)} pdej={jperim(16)} delvtrand={agauss(0, vthsigma, 1)} $ fan-out 4 of the first stage, drives about 8 fF
Nn2 out mid vss vss nmos_rvt l=21n nfin=12 asej={jarea(12)} adej={jarea(12)} psej={jperim(12)} pdej={jperim(12)} delvtrand={agauss(0, vthsigma, 1)} $ keeps the edge under 15 ps at ss
Cmid mid vss {cwire}
Cout out vss {cwire*wireload}
.ends clkbuf
