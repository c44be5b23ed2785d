# Flow: derate report

The flow is timed with a derate of 5% (0.95 early, 1.05 late) on every cell and net delay. At first flow/sta.tcl printed the derate that flow.py handed it, next to the set_timing_derate calls, so derate_pct stayed at 5 whether or not OpenSTA applied it, and the flow_derate row could not fail.

OpenSTA in this OpenROAD has no report of the derates in force, and report_checks shows derated delays but not the factor. The timing now writes the SDC back from the timer (write_sdc, sta/slow.sdc and sta/fast.sdc) after the derate is set, and copies its set_timing_derate lines into the timing report, between the lines `timing derate` and `end timing derate`. write_sdc gives a derate of every cell and net delay, clock and data, rising and falling, in the bare form `set_timing_derate -late 1.0500`. A narrower derate keeps its qualifiers, for example `set_timing_derate -cell_delay -late 1.0500` for cell delays alone or `-late -data` for data paths alone, and an instance derate names its cells. flow.py takes derate_pct from the bare early and late lines only. It fails on a missing section, a missing or repeated side, any other derate line, and early and late factors that are not the same distance from 1.

The run of `signoff sim signoff/thrisk.toml flow -j 1` on ec81c53 reported 0.9500 early and 1.0500 late at both corners (routed layout), and derate_pct = 5.
