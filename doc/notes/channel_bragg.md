# Channel ladder with physical lumps rippled

The first ladder put each section's own series R (skin effect) in the series branches and its own G (dielectric loss) in the shunt branches, with lossless T lines between the lumps. Because R/Z0 and G*Z0 differ at most frequencies, every lump reflected a few percent, and the equally spaced lumps added these reflections at multiples of about 2.3 GHz. With six board sections the ABCD model of that ladder was up to 3 dB off the network below 25 GHz, and its 40 ps pulse differed by 3.3% of the peak.

The lumps now split the odd-mode loss evenly between the series R-L branches in each conductor and the shunt R-C branches, with the same corners in both, so each lump is matched to the odd mode to first order. The shunt branches are shared between ground and the partner conductor as the capacitance is, which leaves the even mode mismatched by (Ze − Zo)/Zo of the series part, about 11% on the board. The line's own R and G stay in the scikit-rf network, and the DC resistance stays in a plain series resistor in each conductor.

With the coupled carrier and six board sections, the ladder follows the network within 1.1 dB in Sdd21 and 0.7 dB in Scc21 up to 25 GHz. At 12.5 GHz the differential losses agree within 0.01 dB and the common-mode losses within 0.13 dB, and the pulse differs by 1.35% of the peak (`python3 -m benches.channel_bench`). Five board sections put the ladder's differential loss 0.24 dB above the network's at 12.5 GHz.
