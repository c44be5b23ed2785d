# mux4 data path in rvt did not settle at ss

With the data inverters, transmission gates and output chain of mux4 in rvt, x reached 0.84 of the rail within half a UI for an isolated bit at ss with doubled wire loads, and the stream output only 0.77. The tap selectors behind it lost the isolated bits entirely (y and yb moved by under 0.01 of the rail), so an isolated bit never reached the pads (datapath bench on the cells as they stood, ss, wireload 2, codes 7 and 7, schematic).

Every device from the data inverters to the stream output is now slvt. The slot pulse gates stay rvt because their width is set against the clocks (see the note on the slot pulse overlap), and mux4 has no static trim or select device. With slvt alone, x reached 0.895 and the stream output 0.94 at ss with doubled wire loads (a diagnostic run with trial cells, not committed, schematic). The transmission gates then grew to 4 n and 5 p fins and the data inverters to 5 p and 4 n fins, which brought x to 0.906, and the output stage grew to 18 p and 13 n fins, because the edges of the stream set how much intersymbol interference the 16 tap selectors add. With the tap selector and pre-driver changes that followed, the mux and pre-driver supplies draw 9.4 fJ a bit more at tt (see the note on the data path from the mux to the switch gates).
