# Bank clock load skewed c90 and c270

Banks a and b clock all twelve of their latches from c90 and c270, which adds 42 fins of gate to each of those phases and none to c0 and c180. In the block run (benches/ffemux.sp, tt, schematic) c90 and c270 switched 1.4 ps after c0 and c180. Every slot boundary is set by one of the two phase pairs, so slots 0 and 2 widened and slots 1 and 3 narrowed, and the single bits at the main output were 38.1 ps to 42.0 ps wide.

Twelve idle latches (d tied to vss) on c0 and c180 matched the phase pairs within 0.3 ps and gave bits of 39.6 ps to 40.5 ps at tt, at a cost of 120 devices. Four idle latches were not enough (c90 and c270 still 0.97 ps late). Ten inverter cells on each of c0 and c180 now carry the load, with the outputs of each group joined. A latch loads the rising clock edge more than the falling one, as the bank latches do, while an inverter loads both about equally, so the count is a compromise. With ten (the block bench with the four buffer delays added, a trial deck not committed, schematic), the pair averages match within 0.23 ps on the rising edge and 0.10 ps on the falling edge at tt (0.26 ps at ss, 0.15 ps at ff), and the bits are 39.4 ps to 40.7 ps wide at tt (38.5 ps to 41.3 ps at ss, 39.5 ps to 40.6 ps at ff). With twelve the rising edges matched within 0.04 ps but the falling edges were 0.14 ps apart and the bits spread to 38.97 ps to 41.10 ps. The divider load on ck0_local would have skewed c0 in the same way, so ck0_local has its own clkbuf.
