* one driver slice, tap selector to both sides
.subckt slice main mainb pre preb post postb sel1 sel0 pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 txp txn vdd_drv vdd_pre vss
xtap main mainb pre preb post postb sel1 sel0 y yb vdd_pre vss tapsel

* p side
xprep y pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 gpp4 gpp3 gpp2 gpp1 gpp0 gnp4 gnp3 gnp2 gnp1 gnp0 vdd_pre vss predrv
xsstp gpp4 gpp3 gpp2 gpp1 gpp0 gnp4 gnp3 gnp2 gnp1 gnp0 txp vdd_drv vss sstslice

* n side
xpren yb pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 gpn4 gpn3 gpn2 gpn1 gpn0 gnn4 gnn3 gnn2 gnn1 gnn0 vdd_pre vss predrv
xsstn gpn4 gpn3 gpn2 gpn1 gpn0 gnn4 gnn3 gnn2 gnn1 gnn0 txn vdd_drv vss sstslice
.ends slice
