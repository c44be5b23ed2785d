# mux4 edge timing depended on the data pattern

With two-deep stacks (slot pulse next to the shared node, data device at the rail) the output edges of the mux alone still moved by 1.5 ps with the data pattern at tt (a diagnostic deck, not committed, schematic). The node between the pulse device and a data device that is off keeps the level of an earlier frame. When the slot opens, that charge is shared with the shared node and delays the edge by an amount that depends on the previous bit of the same input. Putting the data device next to the shared node made it worse (3.4 ps), because the stack nodes then follow the shared node.

Each input now drives a static inverter, and a transmission gate (n gate on the slot pulse, p gate on its complement) passes the inverted bit to the shared node. No stack node floats, and the edge spread in the same deck fell below 0.1 ps. The output chain (3/3, 5/4 and 14/10 fins p/n) balances the rising and falling edges to within 0.5 ps at tt, ss and ff.
