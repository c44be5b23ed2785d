* impedance calibration, replicas, comparator and offset trim
.subckt zcal pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 trim5 trim4 trim3 trim2 trim1 trim0
+ cmp_clk cal_sel1 cal_sel0 rep_en cmp_out rext vdd_drv vdd_cal vss

* enable and select complements
xinvrep rep_en rep_enb vdd_cal vss inv
xinvsel0 cal_sel0 cal_sel0b vdd_cal vss inv
xinvsel1 cal_sel1 cal_sel1b vdd_cal vss inv

* replica 1, pull-up against rext
xpre1 rep_en pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 gpa4 gpa3 gpa2 gpa1 gpa0 gna4 gna3 gna2 gna1 gna0 vdd_cal vss predrv
xrep1a gpa4 gpa3 gpa2 gpa1 gpa0 vss vss vss vss vss rext vdd_drv vss sstslice
xrep1b gpa4 gpa3 gpa2 gpa1 gpa0 vss vss vss vss vss rext vdd_drv vss sstslice
xrep1c gpa4 gpa3 gpa2 gpa1 gpa0 vss vss vss vss vss rext vdd_drv vss sstslice
xrep1d gpa4 gpa3 gpa2 gpa1 gpa0 vss vss vss vss vss rext vdd_drv vss sstslice
xpad rext vss pad

* replica 2, pull-up over pull-down
xpre2 rep_en pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 gpb4 gpb3 gpb2 gpb1 gpb0 gnb4 gnb3 gnb2 gnb1 gnb0 vdd_cal vss predrv
xrep2a gpb4 gpb3 gpb2 gpb1 gpb0 vss vss vss vss vss pdmid vdd_drv vss sstslice
xrep2b gpb4 gpb3 gpb2 gpb1 gpb0 vss vss vss vss vss pdmid vdd_drv vss sstslice
xrep2c gpb4 gpb3 gpb2 gpb1 gpb0 vss vss vss vss vss pdmid vdd_drv vss sstslice
xrep2d gpb4 gpb3 gpb2 gpb1 gpb0 vss vss vss vss vss pdmid vdd_drv vss sstslice
xpre3 rep_enb pu3 pu2 pu1 pu0 pd3 pd2 pd1 pd0 gpc4 gpc3 gpc2 gpc1 gpc0 gnc4 gnc3 gnc2 gnc1 gnc0 vdd_cal vss predrv
xrep2e vdd_drv vdd_drv vdd_drv vdd_drv vdd_drv gnc4 gnc3 gnc2 gnc1 gnc0 pdmid vdd_drv vss sstslice
xrep2f vdd_drv vdd_drv vdd_drv vdd_drv vdd_drv gnc4 gnc3 gnc2 gnc1 gnc0 pdmid vdd_drv vss sstslice
xrep2g vdd_drv vdd_drv vdd_drv vdd_drv vdd_drv gnc4 gnc3 gnc2 gnc1 gnc0 pdmid vdd_drv vss sstslice
xrep2h vdd_drv vdd_drv vdd_drv vdd_drv vdd_drv gnc4 gnc3 gnc2 gnc1 gnc0 pdmid vdd_drv vss sstslice

* reference and trim
xref ref vdd_drv vss refdiv
xtrim ref trim5 trim4 trim3 trim2 trim1 trim0 trimref vdd_drv vss trimdac

* comparator input select
xsel0a ref selmid cal_sel0b cal_sel0 vdd_cal vss tgate
xsel0b rext selmid cal_sel0 cal_sel0b vdd_cal vss tgate
xsel1a selmid cmp_in cal_sel1b cal_sel1 vdd_cal vss tgate
xsel1b pdmid cmp_in cal_sel1 cal_sel1b vdd_cal vss tgate

* comparator
xcmp cmp_in trimref cmp_clk cmp_out vdd_cal vss strongarm

* block nets
Cref ref vss {cwire}
Ctrimref trimref vss {cwire}
Cselmid selmid vss {cwire}
Ccmpin cmp_in vss {cwire}
Cpdmid pdmid vss {cwire}
Crepenb rep_enb vss {cwire}
Csel0b cal_sel0b vss {cwire}
Csel1b cal_sel1b vss {cwire}
.ends zcal
