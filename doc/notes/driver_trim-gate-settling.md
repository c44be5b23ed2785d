# Pre-driver trim gates did not settle at ss with doubled wire loads

The trim gates turn their leg on through a stack of two devices, the one on d next to the gate and a wider static one at the rail. With a 1-fin d device in the gn1 and gn0 stacks, gn1 reached only 0.78 of the rail within half a UI for an isolated bit at ss with doubled wire loads, gn0 0.84 and gn2 0.86 (datapath bench with trial cells, not committed, schematic, codes 15 and 15).

Each d device of the gn stacks grew by one fin (gn0 and gn1 to 2 fins, gn2 to 3, gn3 to 4) with its static partner, and each fast turn-off device on d stays one fin wider than the stack's d device. That turned gn0 on 3 ps before gp0 turned off, so the devices on d that turn the gp gates off grew as well (gp0 2 fins, gp1 3, gp2 4). The datapath bench prints the smallest of these leads as leg_order_min_ps. On commit 39e64d7 it is 0.56 ps at ss and 0.91 ps at ss with doubled wire loads. At tt it is 0.00 ps and at ff -0.25 ps, both on the base leg, whose devices did not change, and the cells as they stood gave -0.48 ps at tt. The d input carries 11 fins more, which the tap selector's 10p/7n output drivers take without a change.
