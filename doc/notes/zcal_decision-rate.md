# zcal bench: decision rates and clock-to-output

The block bench (benches/zcal.sp) clocked the block comparator and the lone comparator at 1 GHz and called that the fastest rate the loop may use. The logic never decides that fast. The trim search decides at word/8 (10.24 ns) and the loop at word/2 (2.56 ns), and the trim input settles through 20 to 50 kohm into 20 fF, so at 1 GHz the threshold of a decision still depends on the decisions before it.

The block comparator now makes its four trimmed decisions at word/8, with the clock high for four words and the trim stepping between codes 31 and 33 0.2 ns after each falling edge. The lone comparator makes its four decisions at ±1 mV at word/2, the highest comparator rate in the design. Each decision is read just before the next rising edge, where the logic reads it.

clk_to_q_ps once counted both edges from the start of the run, and the first output fall it found was the output latch settling from the operating point at about 0.14 ns, which gave −1364 ps at ss. A start time of 1.5 ns on the output edge alone gave 82.4 ps at ss, but it still paired the edges by counting. Both edges are now searched from the same time, just before the clock edge of the second trimmed decision, whose output falls. clk_to_q_rise_ps does the same for the third decision, whose output rises.

With a maximum step of 2 ps the transient stopped on a time step too small at 15.86 ns at tt, where cmp_clk falls after the second decision. The bench therefore takes steps of 1 ps, about 6 CPU minutes a corner.

The runs were `python3 -m benches.deck benches/zcal.sp --corner CORNER`, on the schematic.

| Corner | Trimmed decisions right | Lone decisions right | Clock to output, fall and rise | CPU |
|---|---|---|---|---|
| tt | 4 of 4 | 4 of 4 | 57.5 ps, 69.1 ps | 348 s |
| ss | 4 of 4 | 4 of 4 | 78.3 ps, 94.2 ps | 353 s |
| ff | 4 of 4 | 4 of 4 | 42.8 ps, 51.6 ps | 346 s |
