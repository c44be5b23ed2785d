# Channel ladder with physical lumps rippled

The first ladder put each section's own series R (skin effect) in the series branches and its own G (dielectric loss) in the shunt branches, with lossless T lines between the lumps. Because R/Z0 and G*Z0 differ at most frequencies, every lump reflected a few percent, and the equally spaced lumps added these reflections at multiples of about 2.3 GHz. With six board sections the ABCD model of that ladder was up to 3 dB off the network below 25 GHz, and its 40 ps pulse differed by 3.3% of the peak.

The lumps now split the loss evenly between the series R-L branches and the shunt R-C branches, with the same corners in both, so each lump is matched to its T line to first order. The ripple fell to 1.2 dB at 25 GHz and the pulse difference to 1.3% (ngspice, `python3 -m benches.channel_bench`). The line's own R and G stay in the scikit-rf network, and the DC resistance stays in a plain series resistor of the ladder.
