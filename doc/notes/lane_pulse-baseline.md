# Lane: pulse response against a ramped start

The pulse response for the tap choice was first taken from a run that ramps the supplies from zero, as the lane does. The far end then sits at 0 V until the ramp has crossed the channel (about 1.4 ns), so the level read before the pulse was not the settled low level, and every cursor came out about 300 mV too low. The chosen taps were meaningless (predicted eye of -582 mV).

The pulse run now starts from the operating point, with `.options klu rshunt=1e9` so that it converges, and the settled low level is read just before the pulse. The lane run keeps the ramp, because its compared bits arrive several nanoseconds after the channel has settled.
