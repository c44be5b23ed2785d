# Tap selector: latch on the polarity nodes

A tap selector with one gated path per polarity node was tried, where only the node of the selected stream was driven and a cross-coupled pair of minimum inverters on a and b set the other node. With a one-fin main inverter behind a two-fin transmission gate, a stopped at about 0.2 V when main rose, because the gated path could not overcome the latch pull-up. With the main inverter at 2 fins a fell, but it rose to only 0.3 V on the next edge, because the p path was weaker than the latch n device. Even where the write succeeded the node took about 40 ps. The next version (a trial deck, not committed) drives both polarity nodes in every mode, the main stream through mainb and mainbb and the pre or post stream through tb and tbb, and the cross-coupled pair sits on y and yb as before. The present selector keeps a minimum cross-coupled pair on the nodes ahead of the output drivers instead (see the note on the tap selector bandwidth at ss).
