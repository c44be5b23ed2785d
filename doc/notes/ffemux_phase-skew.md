# Bank clock load skewed c90 and c270

Banks a and b clock all twelve of their latches from c90 and c270, which adds 42 fins of gate to each of those phases and none to c0 and c180. In the block run (benches/ffemux.sp, tt, schematic) c90 and c270 switched 1.4 ps after c0 and c180. Every slot boundary is set by one of the two phase pairs, so slots 0 and 2 widened and slots 1 and 3 narrowed, and the single bits at the main output were 38.1 ps to 42.0 ps wide.

Twelve idle latches (d tied to vss) now carry the same clock load on c0 and c180, with ck and ckb swapped in every other one as in the banks. The phase pairs then match within 0.3 ps and the bits are 39.6 ps to 40.5 ps wide at tt. The divider load on ck0_local would have skewed c0 in the same way, so ck0_local has its own clkbuf.
