* typed out by lgw_divider.py
.subckt lgw_divider top tap ladder_top trim4 trim3 trim2 trim1 trim0 vdd vss

* upper string
* Each unit equals 18 ladder steps, and both strings use it so that they drift together.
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
Rtop19 upper19 ladder_top vss sky130_fd_pr__res_high_po w=0.35 l=33.74

* trim ladder, 1.92 kOhm a step, tap31 is ladder_top
* Each dummy has both ends on its neighbour so that it carries no current.
Rdummy_top ladder_top ladder_top vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep31 ladder_top tap30 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep30 tap30 tap29 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep29 tap29 tap28 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep28 tap28 tap27 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep27 tap27 tap26 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep26 tap26 tap25 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep25 tap25 tap24 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep24 tap24 tap23 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep23 tap23 tap22 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep22 tap22 tap21 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep21 tap21 tap20 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep20 tap20 tap19 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep19 tap19 tap18 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep18 tap18 tap17 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep17 tap17 tap16 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep16 tap16 tap15 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep15 tap15 tap14 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep14 tap14 tap13 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep13 tap13 tap12 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep12 tap12 tap11 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep11 tap11 tap10 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep10 tap10 tap9 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep9 tap9 tap8 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep8 tap8 tap7 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep7 tap7 tap6 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep6 tap6 tap5 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep5 tap5 tap4 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep4 tap4 tap3 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep3 tap3 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep2 tap2 tap1 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rstep1 tap1 tap0 vss sky130_fd_pr__res_high_po w=0.35 l=0.96
Rdummy_bottom tap0 tap0 vss sky130_fd_pr__res_high_po w=0.35 l=0.96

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
Rlow10 lower10 lower11 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rlow11 lower11 lower12 vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rlow12 lower12 vss vss sky130_fd_pr__res_high_po w=0.35 l=33.74

* two shorted dummies at each end of the string row
Rdummy_string0 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rdummy_string1 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rdummy_string2 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=33.74
Rdummy_string3 vss vss vss sky130_fd_pr__res_high_po w=0.35 l=33.74

* select lines, tap index u = {~trim4, trim3..trim0}
Mtrim0_n trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mtrim0_p trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mtrim1_n trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mtrim1_p trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mtrim2_n trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mtrim2_p trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mtrim3_n trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mtrim3_p trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mtrim4_n trim4_b trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mtrim4_p trim4_b trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* tap tree, lsb next to the ladder
* lvt 0.42/0.5 passes 0.6 V at a 1.4 V rail, ss, -20 C with 40 kOhm and leaks under 1 pA between taps.
Msel1_0 tap0 trim0_b branch1_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_1 tap1 trim0 branch1_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_2 tap2 trim0_b branch1_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_3 tap3 trim0 branch1_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_4 tap4 trim0_b branch1_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_5 tap5 trim0 branch1_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_6 tap6 trim0_b branch1_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_7 tap7 trim0 branch1_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_8 tap8 trim0_b branch1_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_9 tap9 trim0 branch1_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_10 tap10 trim0_b branch1_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_11 tap11 trim0 branch1_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_12 tap12 trim0_b branch1_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_13 tap13 trim0 branch1_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_14 tap14 trim0_b branch1_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_15 tap15 trim0 branch1_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_16 tap16 trim0_b branch1_8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_17 tap17 trim0 branch1_8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_18 tap18 trim0_b branch1_9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_19 tap19 trim0 branch1_9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_20 tap20 trim0_b branch1_10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_21 tap21 trim0 branch1_10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_22 tap22 trim0_b branch1_11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_23 tap23 trim0 branch1_11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_24 tap24 trim0_b branch1_12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_25 tap25 trim0 branch1_12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_26 tap26 trim0_b branch1_13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_27 tap27 trim0 branch1_13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_28 tap28 trim0_b branch1_14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_29 tap29 trim0 branch1_14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_30 tap30 trim0_b branch1_15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel1_31 ladder_top trim0 branch1_15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

Msel2_0 branch1_0 trim1_b branch2_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_1 branch1_1 trim1 branch2_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_2 branch1_2 trim1_b branch2_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_3 branch1_3 trim1 branch2_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_4 branch1_4 trim1_b branch2_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_5 branch1_5 trim1 branch2_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_6 branch1_6 trim1_b branch2_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_7 branch1_7 trim1 branch2_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_8 branch1_8 trim1_b branch2_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_9 branch1_9 trim1 branch2_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_10 branch1_10 trim1_b branch2_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_11 branch1_11 trim1 branch2_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_12 branch1_12 trim1_b branch2_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_13 branch1_13 trim1 branch2_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_14 branch1_14 trim1_b branch2_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel2_15 branch1_15 trim1 branch2_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

Msel3_0 branch2_0 trim2_b branch3_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel3_1 branch2_1 trim2 branch3_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel3_2 branch2_2 trim2_b branch3_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel3_3 branch2_3 trim2 branch3_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel3_4 branch2_4 trim2_b branch3_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel3_5 branch2_5 trim2 branch3_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel3_6 branch2_6 trim2_b branch3_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel3_7 branch2_7 trim2 branch3_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

Msel4_0 branch3_0 trim3_b branch4_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel4_1 branch3_1 trim3 branch4_0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel4_2 branch3_2 trim3_b branch4_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel4_3 branch3_3 trim3 branch4_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

Msel5_0 branch4_0 trim4 tap vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msel5_1 branch4_1 trim4_b tap vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lgw_divider
