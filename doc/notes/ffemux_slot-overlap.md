# mux4 slot pulses overlapped by up to 10 ps

The slot pulse gates of mux4 had 6-fin series p devices against 2-fin parallel n devices on the n-gate pulse, and 3-fin series n devices against 2-fin parallel p devices on the p-gate pulse. Each pulse therefore turned on quickly and off slowly. The pulses were 46 to 50 ps wide at half supply for a 40 ps slot, and the gates of neighbouring slots were both on for up to 10.4 ps a cycle, so two data inverters fought on x. The datapath bench gave these figures at ss with doubled wire loads (schematic), before on the cells as they stood and after on commit 39e64d7.

| Slot pulses | Width at half supply | Neighbour overlap |
|---|---|---|
| before (n 2 fins, p 2 fins) | 46.5 to 50.4 ps | 10.4 ps |
| after (n 4 fins, p 6 fins) | 40.0 to 42.1 ps | 1.9 ps, no gap |

The device that ends a slot now has about the strength of the series pair that starts it. The n-gate pulse has 4-fin parallel n devices against the 6-fin series p pair, and the p-gate pulse a 6-fin p device on the ending clock against a 5-fin series n pair. The other parallel p device only holds the pulse high after the slot and keeps 2 fins, which keeps the clock load down. Trial sizes were compared on ffemux alone with static lanes (a diagnostic deck, not committed, schematic). There the n-gate pulses are 41.0 to 41.9 ps wide and the p-gate pulses 40.5 to 40.8 ps at tt, ss, ff and ss with doubled wire loads, with no gap at any of them. With 4-fin series n devices, a 5-fin ending p device left a gap of 0.1 ps at ff and 0.45 ps at ss with doubled wire loads, and a 4-fin one an overlap of 2.2 ps.

Every phase drives the same set of pulse gate devices across the four slots, so the pulse gates load c0, c90, c180 and c270 equally and the load matching on c0 and c180 in ffemux stays as it is.
