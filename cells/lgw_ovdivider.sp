* typed out by lgw_ovdivider.py
.subckt lgw_ovdivider top tap ladder_top ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 vdd vss

* upper string
* The big units are lgw_core's, so both cores drift alike. 28 upper and 11 lower units put the
* nominal tap at 2.090 V. Three ladder units at the foot of the upper string lift it to 2.099 V,
* where four would give 2.102 V.
Rtop0 top upper1 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop1 upper1 upper2 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop2 upper2 upper3 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop3 upper3 upper4 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop4 upper4 upper5 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop5 upper5 upper6 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop6 upper6 upper7 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop7 upper7 upper8 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop8 upper8 upper9 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop9 upper9 upper10 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop10 upper10 upper11 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop11 upper11 upper12 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop12 upper12 upper13 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop13 upper13 upper14 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop14 upper14 upper15 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop15 upper15 upper16 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop16 upper16 upper17 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop17 upper17 upper18 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop18 upper18 upper19 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop19 upper19 upper20 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop20 upper20 upper21 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop21 upper21 upper22 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop22 upper22 upper23 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop23 upper23 upper24 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop24 upper24 upper25 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop25 upper25 upper26 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop26 upper26 upper27 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rtop27 upper27 upper28 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rfine0 upper28 fine1 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rfine1 fine1 fine2 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rfine2 fine2 ladder_top vss sky130_fd_pr__res_high_po w=0.35 l=0.96

* trim ladder, tap31 is ladder_top
* Each step is two of lgw_core's ladder units in parallel, 0.96 kOhm, because a single unit that
* short would be mostly head resistance and drift against the strings with temperature.
Rstep31a ladder_top tap30 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep31b ladder_top tap30 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep30a tap30 tap29 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep30b tap30 tap29 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep29a tap29 tap28 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep29b tap29 tap28 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep28a tap28 tap27 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep28b tap28 tap27 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep27a tap27 tap26 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep27b tap27 tap26 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep26a tap26 tap25 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep26b tap26 tap25 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep25a tap25 tap24 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep25b tap25 tap24 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep24a tap24 tap23 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep24b tap24 tap23 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep23a tap23 tap22 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep23b tap23 tap22 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep22a tap22 tap21 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep22b tap22 tap21 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep21a tap21 tap20 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep21b tap21 tap20 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep20a tap20 tap19 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep20b tap20 tap19 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep19a tap19 tap18 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep19b tap19 tap18 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep18a tap18 tap17 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep18b tap18 tap17 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep17a tap17 tap16 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep17b tap17 tap16 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep16a tap16 tap15 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep16b tap16 tap15 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep15a tap15 tap14 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep15b tap15 tap14 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep14a tap14 tap13 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep14b tap14 tap13 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep13a tap13 tap12 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep13b tap13 tap12 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep12a tap12 tap11 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep12b tap12 tap11 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep11a tap11 tap10 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep11b tap11 tap10 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep10a tap10 tap9 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep10b tap10 tap9 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep9a tap9 tap8 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep9b tap9 tap8 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep8a tap8 tap7 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep8b tap8 tap7 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep7a tap7 tap6 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep7b tap7 tap6 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep6a tap6 tap5 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep6b tap6 tap5 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep5a tap5 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep5b tap5 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep4a tap4 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep4b tap4 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep3a tap3 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep3b tap3 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep2a tap2 tap1 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep2b tap2 tap1 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep1a tap1 tap0 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep1b tap1 tap0 vss sky130_fd_pr__res_high_po w=0.35 l=0.96

* lower string
Rlow0 tap0 lower1 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rlow1 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rlow2 lower2 lower3 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rlow3 lower3 lower4 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rlow4 lower4 lower5 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rlow5 lower5 lower6 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rlow6 lower6 lower7 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rlow7 lower7 lower8 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rlow8 lower8 lower9 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rlow9 lower9 lower10 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rlow10 lower10 vss vss sky130_fd_pr__res_high_po w=0.35 l=33.74

* two shorted dummies of each unit size at each end of its group
* The ladder's dummies have both ends on their neighbour's outer node so that they carry no current.
Rdummy_unit0 upper28 upper28 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rdummy_unit1 upper28 upper28 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rdummy_unit2 tap0 tap0 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rdummy_unit3 tap0 tap0 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rdummy_string0 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rdummy_string1 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rdummy_string2 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rdummy_string3 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=33.74

* select lines, tap index u = {~ovtrim4, ovtrim3..ovtrim0}
Movtrim0_n ovtrim0_b ovtrim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Movtrim0_p ovtrim0_b ovtrim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Movtrim1_n ovtrim1_b ovtrim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Movtrim1_p ovtrim1_b ovtrim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Movtrim2_n ovtrim2_b ovtrim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Movtrim2_p ovtrim2_b ovtrim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Movtrim3_n ovtrim3_b ovtrim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Movtrim3_p ovtrim3_b ovtrim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Movtrim4_n ovtrim4_b ovtrim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Movtrim4_p ovtrim4_b ovtrim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* tap tree, lsb next to the ladder
* lvt 0.42/0.5 as in lgw_divider, with the taps near 0.6 V and a rail of 1.62 V or more.
Msel1_0 tap0 ovtrim0_b branch1_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_1 tap1 ovtrim0 branch1_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_2 tap2 ovtrim0_b branch1_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_3 tap3 ovtrim0 branch1_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_4 tap4 ovtrim0_b branch1_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_5 tap5 ovtrim0 branch1_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_6 tap6 ovtrim0_b branch1_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_7 tap7 ovtrim0 branch1_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_8 tap8 ovtrim0_b branch1_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_9 tap9 ovtrim0 branch1_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_10 tap10 ovtrim0_b branch1_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_11 tap11 ovtrim0 branch1_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_12 tap12 ovtrim0_b branch1_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_13 tap13 ovtrim0 branch1_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_14 tap14 ovtrim0_b branch1_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_15 tap15 ovtrim0 branch1_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_16 tap16 ovtrim0_b branch1_8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_17 tap17 ovtrim0 branch1_8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_18 tap18 ovtrim0_b branch1_9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_19 tap19 ovtrim0 branch1_9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_20 tap20 ovtrim0_b branch1_10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_21 tap21 ovtrim0 branch1_10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_22 tap22 ovtrim0_b branch1_11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_23 tap23 ovtrim0 branch1_11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_24 tap24 ovtrim0_b branch1_12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_25 tap25 ovtrim0 branch1_12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_26 tap26 ovtrim0_b branch1_13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_27 tap27 ovtrim0 branch1_13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_28 tap28 ovtrim0_b branch1_14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_29 tap29 ovtrim0 branch1_14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_30 tap30 ovtrim0_b branch1_15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_31 ladder_top ovtrim0 branch1_15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

Msel2_0 branch1_0 ovtrim1_b branch2_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_1 branch1_1 ovtrim1 branch2_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_2 branch1_2 ovtrim1_b branch2_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_3 branch1_3 ovtrim1 branch2_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_4 branch1_4 ovtrim1_b branch2_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_5 branch1_5 ovtrim1 branch2_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_6 branch1_6 ovtrim1_b branch2_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_7 branch1_7 ovtrim1 branch2_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_8 branch1_8 ovtrim1_b branch2_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_9 branch1_9 ovtrim1 branch2_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_10 branch1_10 ovtrim1_b branch2_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_11 branch1_11 ovtrim1 branch2_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_12 branch1_12 ovtrim1_b branch2_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_13 branch1_13 ovtrim1 branch2_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_14 branch1_14 ovtrim1_b branch2_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_15 branch1_15 ovtrim1 branch2_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

Msel3_0 branch2_0 ovtrim2_b branch3_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel3_1 branch2_1 ovtrim2 branch3_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel3_2 branch2_2 ovtrim2_b branch3_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel3_3 branch2_3 ovtrim2 branch3_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel3_4 branch2_4 ovtrim2_b branch3_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel3_5 branch2_5 ovtrim2 branch3_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel3_6 branch2_6 ovtrim2_b branch3_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel3_7 branch2_7 ovtrim2 branch3_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

Msel4_0 branch3_0 ovtrim3_b branch4_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel4_1 branch3_1 ovtrim3 branch4_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel4_2 branch3_2 ovtrim3_b branch4_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel4_3 branch3_3 ovtrim3 branch4_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

Msel5_0 branch4_0 ovtrim4 tap vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel5_1 branch4_1 ovtrim4_b tap vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lgw_ovdivider
