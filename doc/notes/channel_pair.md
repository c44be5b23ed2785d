# Channel as a coupled pair

The channel is a symmetric coupled pair from the driver pads to the bench receiver. A short package trace pair is followed by the BGA ball and the board via as lumped sections, and then by the board stripline pair. Each line pair is described by its per-unit-length coupled RLGC. The self and mutual inductance and capacitance follow from the even- and odd-mode impedances of the geometry, which are taken from Cohn's formulas for edge-coupled stripline with strips of zero thickness. The dielectric is homogeneous, so both modes travel at the same speed. Skin loss sits in each conductor with no mutual resistance, and dielectric loss follows the capacitance through a wideband Debye (Djordjevic-Sarkar) permittivity with corners at 1 MHz and 1 THz. The model (model/channel.py) builds the 4-port in scikit-rf from the even- and odd-mode 2-ports, with ports inp, inn, outp and outn at 50 Ω.

## Geometry and materials

The impedances follow from the geometry. The copper thickness counts in the resistance only. Every figure that is not derived is an estimate for the class of part and was not taken from a datasheet.

| Figure | Package pair | Board pair | Source |
|---|---|---|---|
| Strip width | 25 µm | 100 µm | estimate (build-up trace, 4 mil stripline) |
| Spacing between strips | 30 µm | 125 µm | estimate |
| Distance between ground planes | 55 µm | 210 µm | chosen for 50 Ω odd mode |
| Copper thickness | 15 µm | 17 µm | estimate (build-up plating, half-ounce foil) |
| Relative permittivity at 10 GHz | 3.9 | 3.8 | estimate |
| Loss tangent at 10 GHz | 0.015 | 0.018 | estimate |
| Length | 9 mm | 196.2 mm | package estimate, board length set for 14.25 dB |
| Even- and odd-mode impedance | 56.8, 50.1 Ω | 55.6, 50.1 Ω | Cohn's formulas |

The skin resistance of a conductor is taken as the surface resistance over the strip width, which counts both faces of the strip and the plane return. This is an estimate. The resistivity of copper is 1.72e-8 Ω·m.

The BGA transition is estimated for a 1 mm pitch ball and a 0.25 mm drilled via down to the stripline layer. Its pads are kept small so that the transition sits near 45 Ω in the odd mode (59 Ω even) with about 12.5 ps of delay. The resistances are the skin resistances of the solder ball and the plated barrel at 12.5 GHz.

| Section | To ground, each conductor | Mutual | Series R |
|---|---|---|---|
| Package ball pad | 60 fF | 5 fF | |
| Ball | 0.30 nH | 0.06 nH | 20 mΩ |
| Board ball pad and via top | 120 fF | 10 fF | |
| Via | 0.40 nH | 0.08 nH | 30 mΩ |
| Inner pad and via stub | 60 fF | 5 fF | |

## ngspice ladder

Each line pair is cut into equal sections (one for the package, six for the board). A section is a coupled T-line carrier with a loss lump in its middle. The carrier is two T lines from each conductor to ground at the even-mode impedance and one T line between the conductors at 2·Ze·Zo/(Ze − Zo), all of the same delay and with rel=10. Together they form the admittance matrix of a lossless homogeneous pair. The T lines take the external inductance and the optical capacitance, and the lump holds the series loss in each conductor and the shunt loss, which is shared between ground and the partner conductor as the capacitance is. The ball and via appear as the same lumped elements as in the network, with the two inductors of each coupled by a K element. The fit of the lump is described in the notes on the ladder fit and on the lump ripple.

The ladder has 313 elements and 27 T lines, against 238 and 16 in the uncoupled ladder that it replaced. The driver pulse-response deck of the lane (16 slices into the channel, tt) took 52.9 CPU s with it and 49.9 CPU s with the uncoupled ladder. The lane holds about 4,300 transistors beside the same ladder, so its share there is smaller.

## Results

All figures are from `python3 -m benches.channel_bench`. The network is the model in scikit-rf, and the ladder is simulated in ngspice (AC for the transmission and a 40 ps pulse with 10 ps edges in transient).

| Figure | Limit | Network | Ladder |
|---|---|---|---|
| Differential loss at 12.5 GHz (loss_db, ladder_loss_db) | 14 to 14.5 dB | 14.25 dB | 14.25 dB |
| Scc21 at 12.5 GHz (scc21_db, ladder_scc21_db) | | −13.61 dB | −13.49 dB |
| Even- and odd-mode impedance of the board pair (even_ohm, odd_ohm) | | 55.6, 50.1 Ω | |
| Ladder pulse against the network's FFT (pulse_error_pct) | ≤ 5% | | 1.35% |

The common mode loses about 0.6 dB less than the differential mode at 12.5 GHz because the conductor loss goes as R/2Z and the even mode has the higher impedance. For the same reason a pulse on one line alone gives a far-end crosstalk pulse of the same polarity on the board pair (2.4% of the through pulse), since the two modes arrive together and only their loss differs. The coupled inductors of the ball and via give far-end crosstalk of the opposite polarity on each edge. Through the whole channel the far-end crosstalk peaks at 2.6% of the through pulse.
