# mux4 with three-deep clocked stacks was too slow

The first mux4 put four tristate branches on one node, each a series stack of the start clock, the end clock and the data (2 n fins, 3 p fins), followed by three inverters. The shared node carried eight stack drains, and every stack node its own wire capacitance, so its edges took about 40 ps and never settled within a slot. In the first block run (benches/ffemux.sp, tt, schematic) the bits at the main output were 21 ps to 47 ps wide.

Each slot now has its own pulse pair, a NOR of the two complement phases and a NAND of the two phases, which turns on through the series devices and off through the parallel ones. The branches became two-deep stacks (clock next to the shared node, then data), and the shared node edges fell to about 8 ps at tt in a characterisation deck of the mux alone (a diagnostic deck, not committed, schematic).
