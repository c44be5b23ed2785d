# Comparator kickback on the trim reference

In the block bench the comparator decided q = 1 both at trim code 31 and at code 33, although the lone comparator resolved 1 mV. The input pair kicked both inputs by about 60 mV at the rising clock edge. The trim reference comes through six series transmission gates (about 50 kohm) and the other input through two gates from the reference divider (a few kohm), so the two inputs recovered at different rates and the difference at the decision was about 7 mV.

Equal 20 fF capacitors were placed on both comparator inputs inside the strongarm cell, and the transmission gates were changed to lvt, which halves their resistance at mid-rail. The kick fell to about 5 mV and is common to both inputs, and the block decided codes 31 and 33 correctly on every cycle at 1 GHz.
