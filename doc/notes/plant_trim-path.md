# Drop across the trim selector

The StrongARM's input devices draw gate current, which flows through the six series transmission gates of the trim selector (about 50 kΩ). At tt the trimmed reference sits 0.21 mV below its ladder tap at trim 32, and the VS/2 reference node sits 0.8 mV below half the supply in the same operating point.

The plant takes the 64 ladder taps and the drop of the selected path at trim 32 from one operating point at each temperature and supply, and takes the same drop off every tap. Direct operating points at trims 0 and 63 differ from this by at most 0.14 mV at tt. Near trim 32, where the offset trim lands at every corner, the error is smaller.
