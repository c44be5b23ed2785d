# Pre-driver overlap of the two legs

With symmetric final inverters the base pull-down gate (gn4) fell 5.9 ps after the pull-up gate (gp4) and rose 6.0 ps before it, so on every edge both legs of a side conducted together for several picoseconds. Both legs of a side switch in the same direction, so the overlap depends on the fall of one gate against the rise of the other.

The gp4 driver was skewed to rise fast and fall slowly (10 p fins, 5 n fins) and the gn4 driver the other way (5 p fins, 6 n fins), with 2-fin p devices on the db inputs of the pull-down NAND gates. In the one-slice check at tt (schematic) gn4 now falls 1.5 ps before gp4 and rises 0.1 ps after it, so a leg turns off just before the other turns on. Every gate edge stays under 12 ps.
