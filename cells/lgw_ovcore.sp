.include lgw_ovdivider.sp
.include lgw_comparator.sp

.subckt lgw_ovcore vref ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 ov_hyst_on preset_int en pbias nbias ov_good vdd vss

* enable
Menable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Menable_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* divider supply switch
* hvt 12/0.15 as in lgw_core, well below 1 kOhm at 1.62 V, ss, -20 C, and its resistance is a
* part of the upper string that the trip and the hysteresis both carry.
Mdivider_switch top en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

Xdivider top tap ladder_top ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 vdd vss lgw_ovdivider

* The comparator's inputs are exchanged, so good is 1 while the tap is below vref, that is while
* the rail is below the trip.
Xcomparator vref tap en pbias nbias good vdd vss lgw_comparator

* hysteresis control
Mhyst_inv_n hyst_on_b ov_hyst_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mhyst_inv_p hyst_on_b ov_hyst_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Msource_on_n0 source_on hyst_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msource_on_n1 source_on preset_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msource_on_n2 source_on en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msource_on_p0 source_on_p0 hyst_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Msource_on_p1 source_on_p1 preset_int source_on_p0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Msource_on_p2 source_on en_b source_on_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Msource_off_n source_off source_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msource_off_p source_off source_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mdump_off_n0 dump_off en dump_off_n0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mdump_off_n1 dump_off_n0 source_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mdump_off_p0 dump_off en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mdump_off_p1 dump_off source_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* hysteresis source switches
* The source current goes to vss while the hysteresis is off, so the strings keep their node
* voltages and turning them on does not kick pbias. Both switches sit in saturation with their
* gates at vss, which holds source_out near one threshold in either state. Both are off while en
* is low.
Msource_switch ladder_top source_off source_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_dump vss dump_off source_out vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hysteresis source, 34 mV
* A standard string's current rises with temperature like the bias, and an lvt string's falls,
* because it runs in strong inversion on pbias. About half of each keeps I_h*R_top within 20 to
* 50 mV over the corners. Each string holds over 100 um2 of gate for its mismatch.
Msource_standard_0 source_standard_1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msource_standard_1 source_standard_2 pbias source_standard_1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msource_standard_2 source_standard_3 pbias source_standard_2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msource_standard_3 source_standard_4 pbias source_standard_3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msource_standard_4 source_standard_5 pbias source_standard_4 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msource_standard_5 source_standard_6 pbias source_standard_5 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msource_standard_6 source_standard_7 pbias source_standard_6 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msource_standard_7 source_standard_8 pbias source_standard_7 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msource_standard_8 source_standard_9 pbias source_standard_8 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msource_standard_9 source_standard_10 pbias source_standard_9 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msource_standard_10 source_standard_11 pbias source_standard_10 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msource_standard_11 source_standard_12 pbias source_standard_11 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msource_standard_12 source_standard_13 pbias source_standard_12 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msource_standard_13 source_standard_14 pbias source_standard_13 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msource_standard_14 source_out pbias source_standard_14 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msource_lvt_0 source_lvt_1 pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_1 source_lvt_2 pbias source_lvt_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_2 source_lvt_3 pbias source_lvt_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_3 source_lvt_4 pbias source_lvt_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_4 source_lvt_5 pbias source_lvt_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_5 source_lvt_6 pbias source_lvt_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_6 source_lvt_7 pbias source_lvt_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_7 source_lvt_8 pbias source_lvt_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_8 source_lvt_9 pbias source_lvt_8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_9 source_lvt_10 pbias source_lvt_9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_10 source_lvt_11 pbias source_lvt_10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_11 source_lvt_12 pbias source_lvt_11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_12 source_lvt_13 pbias source_lvt_12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_13 source_lvt_14 pbias source_lvt_13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_14 source_lvt_15 pbias source_lvt_14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_15 source_lvt_16 pbias source_lvt_15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_16 source_lvt_17 pbias source_lvt_16 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_17 source_lvt_18 pbias source_lvt_17 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_18 source_lvt_19 pbias source_lvt_18 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_19 source_lvt_20 pbias source_lvt_19 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_20 source_lvt_21 pbias source_lvt_20 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_21 source_lvt_22 pbias source_lvt_21 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_22 source_lvt_23 pbias source_lvt_22 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_23 source_lvt_24 pbias source_lvt_23 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_24 source_lvt_25 pbias source_lvt_24 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_25 source_lvt_26 pbias source_lvt_25 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_26 source_lvt_27 pbias source_lvt_26 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_27 source_lvt_28 pbias source_lvt_27 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_28 source_lvt_29 pbias source_lvt_28 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msource_lvt_29 source_out pbias source_lvt_29 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* source row dummies, one of its neighbour's size at each end of every row
Mdummy_standard_0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mdummy_standard_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mdummy_lvt_0 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdummy_lvt_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdummy_lvt_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdummy_lvt_3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdummy_lvt_4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdummy_lvt_5 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdummy_lvt_6 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdummy_lvt_7 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdummy_lvt_8 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdummy_lvt_9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, sized for a buf_2 input and 20 fF
Mor_n0 good_b preset_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mor_n1 good_b good vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mor_p0 or_mid preset_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mor_p1 good_b good or_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mout_n ov_good good_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mout_p ov_good good_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends lgw_ovcore
