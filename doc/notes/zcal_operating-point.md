# Calibration search: operating point at ff

At ff 0 C the operating point of the zcal deck failed for some codes (pull-up code 1, pull-down code 5) with a singular matrix and "timestep too small" at node rext, after gmin and source stepping had both failed. The nodes named were the middle nodes of stacked devices in the pre-drivers that are both off, which are held by leakage alone at the cold fast corner.

Every search deck now sets `.options klu rshunt=1e9`, a 1 Gohm shunt from every node to ground. The shunt draws under 1 nA at half supply, against 1.75 mA in a replica. The failing ff deck converges with it.
