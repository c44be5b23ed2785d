* offset trim reference, resistor ladder with a tgate selector, written by cells/trimdac.py
.subckt trimdac ref trim5 trim4 trim3 trim2 trim1 trim0 out vdd vss
* bit complements
Xinv0 trim0 trim0b vdd vss inv
Xinv1 trim1 trim1b vdd vss inv
Xinv2 trim2 trim2b vdd vss inv
Xinv3 trim3 trim3b vdd vss inv
Xinv4 trim4 trim4b vdd vss inv
Xinv5 trim5 trim5b vdd vss inv

* ladder, 280 units across the supply with 64 taps around the middle
* the middle tap is the ref node, so the refdiv and the ladder share it
Rbottom vss tap0 {108*100*rspread} $ 100 ohm units keep the ladder near 25 ua
Rstep0 tap0 tap1 {100*rspread}
Rstep1 tap1 tap2 {100*rspread}
Rstep2 tap2 tap3 {100*rspread}
Rstep3 tap3 tap4 {100*rspread}
Rstep4 tap4 tap5 {100*rspread}
Rstep5 tap5 tap6 {100*rspread}
Rstep6 tap6 tap7 {100*rspread}
Rstep7 tap7 tap8 {100*rspread}
Rstep8 tap8 tap9 {100*rspread}
Rstep9 tap9 tap10 {100*rspread}
Rstep10 tap10 tap11 {100*rspread}
Rstep11 tap11 tap12 {100*rspread}
Rstep12 tap12 tap13 {100*rspread}
Rstep13 tap13 tap14 {100*rspread}
Rstep14 tap14 tap15 {100*rspread}
Rstep15 tap15 tap16 {100*rspread}
Rstep16 tap16 tap17 {100*rspread}
Rstep17 tap17 tap18 {100*rspread}
Rstep18 tap18 tap19 {100*rspread}
Rstep19 tap19 tap20 {100*rspread}
Rstep20 tap20 tap21 {100*rspread}
Rstep21 tap21 tap22 {100*rspread}
Rstep22 tap22 tap23 {100*rspread}
Rstep23 tap23 tap24 {100*rspread}
Rstep24 tap24 tap25 {100*rspread}
Rstep25 tap25 tap26 {100*rspread}
Rstep26 tap26 tap27 {100*rspread}
Rstep27 tap27 tap28 {100*rspread}
Rstep28 tap28 tap29 {100*rspread}
Rstep29 tap29 tap30 {100*rspread}
Rstep30 tap30 tap31 {100*rspread}
Rstep31 tap31 ref {100*rspread}
Rstep32 ref tap33 {100*rspread}
Rstep33 tap33 tap34 {100*rspread}
Rstep34 tap34 tap35 {100*rspread}
Rstep35 tap35 tap36 {100*rspread}
Rstep36 tap36 tap37 {100*rspread}
Rstep37 tap37 tap38 {100*rspread}
Rstep38 tap38 tap39 {100*rspread}
Rstep39 tap39 tap40 {100*rspread}
Rstep40 tap40 tap41 {100*rspread}
Rstep41 tap41 tap42 {100*rspread}
Rstep42 tap42 tap43 {100*rspread}
Rstep43 tap43 tap44 {100*rspread}
Rstep44 tap44 tap45 {100*rspread}
Rstep45 tap45 tap46 {100*rspread}
Rstep46 tap46 tap47 {100*rspread}
Rstep47 tap47 tap48 {100*rspread}
Rstep48 tap48 tap49 {100*rspread}
Rstep49 tap49 tap50 {100*rspread}
Rstep50 tap50 tap51 {100*rspread}
Rstep51 tap51 tap52 {100*rspread}
Rstep52 tap52 tap53 {100*rspread}
Rstep53 tap53 tap54 {100*rspread}
Rstep54 tap54 tap55 {100*rspread}
Rstep55 tap55 tap56 {100*rspread}
Rstep56 tap56 tap57 {100*rspread}
Rstep57 tap57 tap58 {100*rspread}
Rstep58 tap58 tap59 {100*rspread}
Rstep59 tap59 tap60 {100*rspread}
Rstep60 tap60 tap61 {100*rspread}
Rstep61 tap61 tap62 {100*rspread}
Rstep62 tap62 tap63 {100*rspread}
Rtop tap63 vdd {109*100*rspread}

* selector tree, lsb at the taps
Xsel0_0a tap0 sel0_0 trim0b trim0 vdd vss tgate
Xsel0_0b tap1 sel0_0 trim0 trim0b vdd vss tgate
Xsel0_1a tap2 sel0_1 trim0b trim0 vdd vss tgate
Xsel0_1b tap3 sel0_1 trim0 trim0b vdd vss tgate
Xsel0_2a tap4 sel0_2 trim0b trim0 vdd vss tgate
Xsel0_2b tap5 sel0_2 trim0 trim0b vdd vss tgate
Xsel0_3a tap6 sel0_3 trim0b trim0 vdd vss tgate
Xsel0_3b tap7 sel0_3 trim0 trim0b vdd vss tgate
Xsel0_4a tap8 sel0_4 trim0b trim0 vdd vss tgate
Xsel0_4b tap9 sel0_4 trim0 trim0b vdd vss tgate
Xsel0_5a tap10 sel0_5 trim0b trim0 vdd vss tgate
Xsel0_5b tap11 sel0_5 trim0 trim0b vdd vss tgate
Xsel0_6a tap12 sel0_6 trim0b trim0 vdd vss tgate
Xsel0_6b tap13 sel0_6 trim0 trim0b vdd vss tgate
Xsel0_7a tap14 sel0_7 trim0b trim0 vdd vss tgate
Xsel0_7b tap15 sel0_7 trim0 trim0b vdd vss tgate
Xsel0_8a tap16 sel0_8 trim0b trim0 vdd vss tgate
Xsel0_8b tap17 sel0_8 trim0 trim0b vdd vss tgate
Xsel0_9a tap18 sel0_9 trim0b trim0 vdd vss tgate
Xsel0_9b tap19 sel0_9 trim0 trim0b vdd vss tgate
Xsel0_10a tap20 sel0_10 trim0b trim0 vdd vss tgate
Xsel0_10b tap21 sel0_10 trim0 trim0b vdd vss tgate
Xsel0_11a tap22 sel0_11 trim0b trim0 vdd vss tgate
Xsel0_11b tap23 sel0_11 trim0 trim0b vdd vss tgate
Xsel0_12a tap24 sel0_12 trim0b trim0 vdd vss tgate
Xsel0_12b tap25 sel0_12 trim0 trim0b vdd vss tgate
Xsel0_13a tap26 sel0_13 trim0b trim0 vdd vss tgate
Xsel0_13b tap27 sel0_13 trim0 trim0b vdd vss tgate
Xsel0_14a tap28 sel0_14 trim0b trim0 vdd vss tgate
Xsel0_14b tap29 sel0_14 trim0 trim0b vdd vss tgate
Xsel0_15a tap30 sel0_15 trim0b trim0 vdd vss tgate
Xsel0_15b tap31 sel0_15 trim0 trim0b vdd vss tgate
Xsel0_16a ref sel0_16 trim0b trim0 vdd vss tgate
Xsel0_16b tap33 sel0_16 trim0 trim0b vdd vss tgate
Xsel0_17a tap34 sel0_17 trim0b trim0 vdd vss tgate
Xsel0_17b tap35 sel0_17 trim0 trim0b vdd vss tgate
Xsel0_18a tap36 sel0_18 trim0b trim0 vdd vss tgate
Xsel0_18b tap37 sel0_18 trim0 trim0b vdd vss tgate
Xsel0_19a tap38 sel0_19 trim0b trim0 vdd vss tgate
Xsel0_19b tap39 sel0_19 trim0 trim0b vdd vss tgate
Xsel0_20a tap40 sel0_20 trim0b trim0 vdd vss tgate
Xsel0_20b tap41 sel0_20 trim0 trim0b vdd vss tgate
Xsel0_21a tap42 sel0_21 trim0b trim0 vdd vss tgate
Xsel0_21b tap43 sel0_21 trim0 trim0b vdd vss tgate
Xsel0_22a tap44 sel0_22 trim0b trim0 vdd vss tgate
Xsel0_22b tap45 sel0_22 trim0 trim0b vdd vss tgate
Xsel0_23a tap46 sel0_23 trim0b trim0 vdd vss tgate
Xsel0_23b tap47 sel0_23 trim0 trim0b vdd vss tgate
Xsel0_24a tap48 sel0_24 trim0b trim0 vdd vss tgate
Xsel0_24b tap49 sel0_24 trim0 trim0b vdd vss tgate
Xsel0_25a tap50 sel0_25 trim0b trim0 vdd vss tgate
Xsel0_25b tap51 sel0_25 trim0 trim0b vdd vss tgate
Xsel0_26a tap52 sel0_26 trim0b trim0 vdd vss tgate
Xsel0_26b tap53 sel0_26 trim0 trim0b vdd vss tgate
Xsel0_27a tap54 sel0_27 trim0b trim0 vdd vss tgate
Xsel0_27b tap55 sel0_27 trim0 trim0b vdd vss tgate
Xsel0_28a tap56 sel0_28 trim0b trim0 vdd vss tgate
Xsel0_28b tap57 sel0_28 trim0 trim0b vdd vss tgate
Xsel0_29a tap58 sel0_29 trim0b trim0 vdd vss tgate
Xsel0_29b tap59 sel0_29 trim0 trim0b vdd vss tgate
Xsel0_30a tap60 sel0_30 trim0b trim0 vdd vss tgate
Xsel0_30b tap61 sel0_30 trim0 trim0b vdd vss tgate
Xsel0_31a tap62 sel0_31 trim0b trim0 vdd vss tgate
Xsel0_31b tap63 sel0_31 trim0 trim0b vdd vss tgate
Xsel1_0a sel0_0 sel1_0 trim1b trim1 vdd vss tgate
Xsel1_0b sel0_1 sel1_0 trim1 trim1b vdd vss tgate
Xsel1_1a sel0_2 sel1_1 trim1b trim1 vdd vss tgate
Xsel1_1b sel0_3 sel1_1 trim1 trim1b vdd vss tgate
Xsel1_2a sel0_4 sel1_2 trim1b trim1 vdd vss tgate
Xsel1_2b sel0_5 sel1_2 trim1 trim1b vdd vss tgate
Xsel1_3a sel0_6 sel1_3 trim1b trim1 vdd vss tgate
Xsel1_3b sel0_7 sel1_3 trim1 trim1b vdd vss tgate
Xsel1_4a sel0_8 sel1_4 trim1b trim1 vdd vss tgate
Xsel1_4b sel0_9 sel1_4 trim1 trim1b vdd vss tgate
Xsel1_5a sel0_10 sel1_5 trim1b trim1 vdd vss tgate
Xsel1_5b sel0_11 sel1_5 trim1 trim1b vdd vss tgate
Xsel1_6a sel0_12 sel1_6 trim1b trim1 vdd vss tgate
Xsel1_6b sel0_13 sel1_6 trim1 trim1b vdd vss tgate
Xsel1_7a sel0_14 sel1_7 trim1b trim1 vdd vss tgate
Xsel1_7b sel0_15 sel1_7 trim1 trim1b vdd vss tgate
Xsel1_8a sel0_16 sel1_8 trim1b trim1 vdd vss tgate
Xsel1_8b sel0_17 sel1_8 trim1 trim1b vdd vss tgate
Xsel1_9a sel0_18 sel1_9 trim1b trim1 vdd vss tgate
Xsel1_9b sel0_19 sel1_9 trim1 trim1b vdd vss tgate
Xsel1_10a sel0_20 sel1_10 trim1b trim1 vdd vss tgate
Xsel1_10b sel0_21 sel1_10 trim1 trim1b vdd vss tgate
Xsel1_11a sel0_22 sel1_11 trim1b trim1 vdd vss tgate
Xsel1_11b sel0_23 sel1_11 trim1 trim1b vdd vss tgate
Xsel1_12a sel0_24 sel1_12 trim1b trim1 vdd vss tgate
Xsel1_12b sel0_25 sel1_12 trim1 trim1b vdd vss tgate
Xsel1_13a sel0_26 sel1_13 trim1b trim1 vdd vss tgate
Xsel1_13b sel0_27 sel1_13 trim1 trim1b vdd vss tgate
Xsel1_14a sel0_28 sel1_14 trim1b trim1 vdd vss tgate
Xsel1_14b sel0_29 sel1_14 trim1 trim1b vdd vss tgate
Xsel1_15a sel0_30 sel1_15 trim1b trim1 vdd vss tgate
Xsel1_15b sel0_31 sel1_15 trim1 trim1b vdd vss tgate
Xsel2_0a sel1_0 sel2_0 trim2b trim2 vdd vss tgate
Xsel2_0b sel1_1 sel2_0 trim2 trim2b vdd vss tgate
Xsel2_1a sel1_2 sel2_1 trim2b trim2 vdd vss tgate
Xsel2_1b sel1_3 sel2_1 trim2 trim2b vdd vss tgate
Xsel2_2a sel1_4 sel2_2 trim2b trim2 vdd vss tgate
Xsel2_2b sel1_5 sel2_2 trim2 trim2b vdd vss tgate
Xsel2_3a sel1_6 sel2_3 trim2b trim2 vdd vss tgate
Xsel2_3b sel1_7 sel2_3 trim2 trim2b vdd vss tgate
Xsel2_4a sel1_8 sel2_4 trim2b trim2 vdd vss tgate
Xsel2_4b sel1_9 sel2_4 trim2 trim2b vdd vss tgate
Xsel2_5a sel1_10 sel2_5 trim2b trim2 vdd vss tgate
Xsel2_5b sel1_11 sel2_5 trim2 trim2b vdd vss tgate
Xsel2_6a sel1_12 sel2_6 trim2b trim2 vdd vss tgate
Xsel2_6b sel1_13 sel2_6 trim2 trim2b vdd vss tgate
Xsel2_7a sel1_14 sel2_7 trim2b trim2 vdd vss tgate
Xsel2_7b sel1_15 sel2_7 trim2 trim2b vdd vss tgate
Xsel3_0a sel2_0 sel3_0 trim3b trim3 vdd vss tgate
Xsel3_0b sel2_1 sel3_0 trim3 trim3b vdd vss tgate
Xsel3_1a sel2_2 sel3_1 trim3b trim3 vdd vss tgate
Xsel3_1b sel2_3 sel3_1 trim3 trim3b vdd vss tgate
Xsel3_2a sel2_4 sel3_2 trim3b trim3 vdd vss tgate
Xsel3_2b sel2_5 sel3_2 trim3 trim3b vdd vss tgate
Xsel3_3a sel2_6 sel3_3 trim3b trim3 vdd vss tgate
Xsel3_3b sel2_7 sel3_3 trim3 trim3b vdd vss tgate
Xsel4_0a sel3_0 sel4_0 trim4b trim4 vdd vss tgate
Xsel4_0b sel3_1 sel4_0 trim4 trim4b vdd vss tgate
Xsel4_1a sel3_2 sel4_1 trim4b trim4 vdd vss tgate
Xsel4_1b sel3_3 sel4_1 trim4 trim4b vdd vss tgate
Xsel5_0a sel4_0 out trim5b trim5 vdd vss tgate
Xsel5_0b sel4_1 out trim5 trim5b vdd vss tgate

* internal nets
Ctrim0b trim0b vss {cwire}
Ctrim1b trim1b vss {cwire}
Ctrim2b trim2b vss {cwire}
Ctrim3b trim3b vss {cwire}
Ctrim4b trim4b vss {cwire}
Ctrim5b trim5b vss {cwire}
Ctap0 tap0 vss {cwire}
Ctap1 tap1 vss {cwire}
Ctap2 tap2 vss {cwire}
Ctap3 tap3 vss {cwire}
Ctap4 tap4 vss {cwire}
Ctap5 tap5 vss {cwire}
Ctap6 tap6 vss {cwire}
Ctap7 tap7 vss {cwire}
Ctap8 tap8 vss {cwire}
Ctap9 tap9 vss {cwire}
Ctap10 tap10 vss {cwire}
Ctap11 tap11 vss {cwire}
Ctap12 tap12 vss {cwire}
Ctap13 tap13 vss {cwire}
Ctap14 tap14 vss {cwire}
Ctap15 tap15 vss {cwire}
Ctap16 tap16 vss {cwire}
Ctap17 tap17 vss {cwire}
Ctap18 tap18 vss {cwire}
Ctap19 tap19 vss {cwire}
Ctap20 tap20 vss {cwire}
Ctap21 tap21 vss {cwire}
Ctap22 tap22 vss {cwire}
Ctap23 tap23 vss {cwire}
Ctap24 tap24 vss {cwire}
Ctap25 tap25 vss {cwire}
Ctap26 tap26 vss {cwire}
Ctap27 tap27 vss {cwire}
Ctap28 tap28 vss {cwire}
Ctap29 tap29 vss {cwire}
Ctap30 tap30 vss {cwire}
Ctap31 tap31 vss {cwire}
Ctap33 tap33 vss {cwire}
Ctap34 tap34 vss {cwire}
Ctap35 tap35 vss {cwire}
Ctap36 tap36 vss {cwire}
Ctap37 tap37 vss {cwire}
Ctap38 tap38 vss {cwire}
Ctap39 tap39 vss {cwire}
Ctap40 tap40 vss {cwire}
Ctap41 tap41 vss {cwire}
Ctap42 tap42 vss {cwire}
Ctap43 tap43 vss {cwire}
Ctap44 tap44 vss {cwire}
Ctap45 tap45 vss {cwire}
Ctap46 tap46 vss {cwire}
Ctap47 tap47 vss {cwire}
Ctap48 tap48 vss {cwire}
Ctap49 tap49 vss {cwire}
Ctap50 tap50 vss {cwire}
Ctap51 tap51 vss {cwire}
Ctap52 tap52 vss {cwire}
Ctap53 tap53 vss {cwire}
Ctap54 tap54 vss {cwire}
Ctap55 tap55 vss {cwire}
Ctap56 tap56 vss {cwire}
Ctap57 tap57 vss {cwire}
Ctap58 tap58 vss {cwire}
Ctap59 tap59 vss {cwire}
Ctap60 tap60 vss {cwire}
Ctap61 tap61 vss {cwire}
Ctap62 tap62 vss {cwire}
Ctap63 tap63 vss {cwire}
Csel0_0 sel0_0 vss {cwire}
Csel0_1 sel0_1 vss {cwire}
Csel0_2 sel0_2 vss {cwire}
Csel0_3 sel0_3 vss {cwire}
Csel0_4 sel0_4 vss {cwire}
Csel0_5 sel0_5 vss {cwire}
Csel0_6 sel0_6 vss {cwire}
Csel0_7 sel0_7 vss {cwire}
Csel0_8 sel0_8 vss {cwire}
Csel0_9 sel0_9 vss {cwire}
Csel0_10 sel0_10 vss {cwire}
Csel0_11 sel0_11 vss {cwire}
Csel0_12 sel0_12 vss {cwire}
Csel0_13 sel0_13 vss {cwire}
Csel0_14 sel0_14 vss {cwire}
Csel0_15 sel0_15 vss {cwire}
Csel0_16 sel0_16 vss {cwire}
Csel0_17 sel0_17 vss {cwire}
Csel0_18 sel0_18 vss {cwire}
Csel0_19 sel0_19 vss {cwire}
Csel0_20 sel0_20 vss {cwire}
Csel0_21 sel0_21 vss {cwire}
Csel0_22 sel0_22 vss {cwire}
Csel0_23 sel0_23 vss {cwire}
Csel0_24 sel0_24 vss {cwire}
Csel0_25 sel0_25 vss {cwire}
Csel0_26 sel0_26 vss {cwire}
Csel0_27 sel0_27 vss {cwire}
Csel0_28 sel0_28 vss {cwire}
Csel0_29 sel0_29 vss {cwire}
Csel0_30 sel0_30 vss {cwire}
Csel0_31 sel0_31 vss {cwire}
Csel1_0 sel1_0 vss {cwire}
Csel1_1 sel1_1 vss {cwire}
Csel1_2 sel1_2 vss {cwire}
Csel1_3 sel1_3 vss {cwire}
Csel1_4 sel1_4 vss {cwire}
Csel1_5 sel1_5 vss {cwire}
Csel1_6 sel1_6 vss {cwire}
Csel1_7 sel1_7 vss {cwire}
Csel1_8 sel1_8 vss {cwire}
Csel1_9 sel1_9 vss {cwire}
Csel1_10 sel1_10 vss {cwire}
Csel1_11 sel1_11 vss {cwire}
Csel1_12 sel1_12 vss {cwire}
Csel1_13 sel1_13 vss {cwire}
Csel1_14 sel1_14 vss {cwire}
Csel1_15 sel1_15 vss {cwire}
Csel2_0 sel2_0 vss {cwire}
Csel2_1 sel2_1 vss {cwire}
Csel2_2 sel2_2 vss {cwire}
Csel2_3 sel2_3 vss {cwire}
Csel2_4 sel2_4 vss {cwire}
Csel2_5 sel2_5 vss {cwire}
Csel2_6 sel2_6 vss {cwire}
Csel2_7 sel2_7 vss {cwire}
Csel3_0 sel3_0 vss {cwire}
Csel3_1 sel3_1 vss {cwire}
Csel3_2 sel3_2 vss {cwire}
Csel3_3 sel3_3 vss {cwire}
Csel4_0 sel4_0 vss {cwire}
Csel4_1 sel4_1 vss {cwire}
.ends trimdac
