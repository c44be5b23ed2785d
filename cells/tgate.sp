* transmission gate, on while en is high
.subckt tgate a b en enb vdd vss
Nn a en b vss nmos_lvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ lvt, about 4 kohm with the p side at mid-rail
Np a enb b vdd pmos_lvt l=21n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} delvtrand={agauss(0, vthsigma, 1)} $ matches the n side near vdd/2
.ends tgate
