# Lane: ser_d at the flow's arrival

The lane bench launches each word's ser_d so that it crosses mid-supply at the flow's arrival after the clk_ser edge that launches it (279.1 ps at tt and ss). Two decks of ser16to4 and ffemux, run in the same bench before the lane, give those edges. The first carries a ser_d pulse that is over before clk_ser starts, and gives the first two edges and the delay from the start of a ser_d source edge to its mid-supply crossing (11.1 ps at tt). The second carries the lane's own words on the grid of the first and gives the edge of every word. After the run, every ser_d edge of the lane is checked against the lane's own clk_ser edges and must lie within 2 ps of the arrival. The figures below are from the schematic at tt.

## The clk_ser edges move with the words

With the words launched on a grid of one word period from the second edge, the first lane run (with the 16:8 stage of the next section) failed its launch check. Its clk_ser edges moved from 0.2 ps late to 3.5 ps early against that grid, so one ser_d edge lay 3.56 ps after its arrival. The serialiser's latches and muxes on ck_ser and ck_div2 load the dividers differently with each word. A diagnostic deck of ser16to4 and ffemux with the same words gave the lane's edges within 0.1 ps (−1.04, −1.57 and −3.33 ps against −1.05, −1.65 and −3.39 ps on the fourth to sixth edge), and so does the second deck of the bench. With it the launches landed at 279.2 ps with a spread of 0.27 ps. The two decks cost about 110 CPU s of the bench's 1,200 s.

## The 16:8 stage misses ser_d at 279.1 ps

The first ser16to4 stage captures on the falling edge of ck_ser, which comes 289 to 294 ps after the clk_ser edge at tt because ck_ser leads clk_ser by the clock buffer. A diagnostic sweep on the first deck, one ser_d bit every 3 ps from 255 ps after the edge, was captured up to 261 ps, half-way at 264 ps (the latch at 0.47 V) and lost from 267 ps. At 279.1 ps every word is taken at the next capture. In the lane run at tt (`python3 -m benches.lane --corner tt`) main carried the stream 16 bits late with no error, and the far end held the compared bits beyond the end of the run, so the bench failed with 60 bit errors and a latency 0.99 UI from the prediction. This is the hand-off fault of the design review (V4), which the serialiser fixes by capturing on clock buffers matched to the one that drives clk_ser.

The same lane with that serialiser (the 16:8 stage of commit f172f8d) and its clk_ser load of 4.48 fF gave 0 errors in 127 bits, a 103.9 mV and 0.775 UI eye, the latency 59.58 UI against 59.56 UI predicted, and ser_d at 279.4 ps with a spread of 0.52 ps. The words moved its clk_ser edges by 1.16 ps. The same state at the other corners gave these figures, with ser_d at the flow's arrival for the corner (the fast Liberty's earliest, 106.4 ps, at ff).

| Corner | Bit errors | Eye | Latency, measured and predicted | ser_d after clk_ser, spread | CPU |
|---|---|---|---|---|---|
| tt | 0 | 103.9 mV, 0.775 UI | 59.58, 59.56 UI | 279.4 ps, 0.52 ps | 1,200 s |
| ss | 0 | 55.9 mV, 0.575 UI | 59.76, 59.84 UI | 279.1 ps, 0.24 ps | 1,251 s |
| ff | 0 | 110.2 mV, 0.8 UI | 59.33, 59.38 UI | 107.0 ps, 1.11 ps | 1,748 s |

The two decks were later replaced by a delay line from clk_ser inside the lane deck (design note "Lane: launches from clk_ser in the lane deck").
