# Pre-driver overlap of the two legs

With symmetric final inverters the base pull-down gate (gn4) fell 5.9 ps after the pull-up gate (gp4) and rose 6.0 ps before it, so on every edge both legs of a side conducted together for several picoseconds. Both legs of a side switch in the same direction, so the overlap depends on the fall of one gate against the rise of the other.

Every switch gate is now driven from d in one stage. The gp4 inverter is skewed to rise fast and fall slowly (12 p fins, 5 n fins) and the gn4 inverter the other way (5 p fins, 8 n fins). In the trim gates the device on d that turns a branch off is as wide as or wider than the stack that turns the other leg on, and the static partner of each stack sits at the rail. In the one-slice check at tt (a diagnostic deck of one slice, not committed, schematic) every gn gate falls 0.2 ps to 1.6 ps before its gp gate, and every gp gate rises at most 0.6 ps after its gn gate. Every gate edge stays under 12.8 ps.
