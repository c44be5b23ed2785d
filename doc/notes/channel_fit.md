# Channel ladder fit failed with a band-edge T line

The T lines were first given the inductance and capacitance that the line has at 25 GHz or 40 GHz, with the R-L and R-C branches fitted to what was left. Above that frequency the leftover capacitance is negative, and near it the leftover loss keeps rising while its reactive part goes to zero, which no sum of R-L or R-C branches can follow. The fit missed the attenuation by up to 40% near 12.5 GHz, and the ladder loss was about 0.45 dB high however many sections were used.

The T lines now take the external inductance and the optical capacitance of each mode (the wideband Debye permittivity far above the band), so the leftover is positive everywhere. The fit is made on the odd-mode propagation constant, and the even mode follows from the same branches. A plain series delay term in the fit absorbs the in-band excess and is added back to the T-line delay, which is the same for both modes. With four branches and poles searched on a log scale, the attenuation of the branches alone is within 3% of the line from 100 MHz to 40 GHz. Three branches would save 70 elements, but they put the ladder's differential loss 0.12 dB above the network's at 12.5 GHz.
