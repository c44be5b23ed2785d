* half-supply reference
.subckt refdiv ref vdd vss
Rtop vdd ref {20k*rspread} $ 17.5 ua at 0.7 v, equal pair so the ratio holds at every corner
Rbottom ref vss {20k*rspread}
.ends refdiv
