# div2: q and qb fall late

In the first div2 the slave pull-ups were 2-fin stacks gated by the local ckb. Every fall of q or qb waits for ckb, so with 3 fF on each output q rose 27 ps after ck and fell 38 ps after it at tt. The lane muxes follow whichever select edge comes last, so the lane transitions came 40 ps or 56 ps after ck0 depending on the data. The slave pull-up stacks were raised to 4 fins and the ckb inverter to 3 p fins, which brings the edges to 28 ps and 31 ps at tt. The lane bench now gives transitions from 38 ps to 48 ps after ck0 at tt and 52 ps to 66 ps at ss.
