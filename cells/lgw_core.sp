.include lgw_divider.sp
.include lgw_comparator.sp

.subckt lgw_core vref trim4 trim3 trim2 trim1 trim0 hyst_sel hyst_on preset_int en pbias nbias cmp_good vdd vss

* enable
Menable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Menable_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* divider supply switch
* hvt 12/0.15 is 620 Ohm at 1.4 V, ss, -20 C and leaks under 0.1 nA at ff, 85 C.
Mdivider_switch top en_b vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

Xdivider top tap ladder_top trim4 trim3 trim2 trim1 trim0 vdd vss lgw_divider
Xcomparator tap vref en pbias nbias good vdd vss lgw_comparator

* hysteresis control
Mhyst_inv_n hyst_on_b hyst_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mhyst_inv_p hyst_on_b hyst_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Msink_on_n0 sink_on hyst_on_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msink_on_n1 sink_on preset_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msink_on_n2 sink_on en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msink_on_p0 sink_on_p0 hyst_on_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Msink_on_p1 sink_on_p1 preset_int sink_on_p0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Msink_on_p2 sink_on en_b sink_on_p1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* hysteresis sink switches
* The sink current is steered to the rail while the hysteresis is off, so the strings keep their
* node voltages and turning them on does not kick nbias. Both paths are off while en is low.
* The dump gate swings only to level, which parks sink at the cascode's own operating point, about
* 0.4 to 0.5 V and below ladder_top. A dump gate at the rail parked sink near 0.8 V, and closing
* the switch then drove that charge into ladder_top and lifted the tap by up to 15 mV.
Mdump_n0 sink_dump sink_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mdump_n1 sink_dump en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mdump_p0 dump_p0 sink_on level vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mdump_p1 sink_dump en_b dump_p0 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Msink_dump vdd sink_dump sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Msink_switch cascode sink_on sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mstep_switch sink hyst_sel step_sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The cascode on ladder_top keeps a steady gate, so no switching edge couples into the divider,
* and in saturation it only ever draws current out of ladder_top.
Msink_cascode ladder_top level cascode vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dump and cascode gate level
* One bias unit through a copy of the dump device and a wide lvt diode sets level to the dump's
* gate-source voltage plus 0.3 to 0.46 V, which leaves the cascode about 0.13 V of drain room or more.
Mlevel_source level pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mlevel_replica level level level_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mlevel_lvt_0 level_foot level_foot vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mlevel_lvt_1 level_foot level_foot vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mlevel_lvt_2 level_foot level_foot vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mlevel_lvt_3 level_foot level_foot vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* base sink, 29 mV
* Half of each sink is a standard string, whose current rises with temperature like the bias, and
* half an lvt string, whose current falls with temperature because it runs in strong inversion on
* nbias. The sum moves by about a fifth over the corners and -20 to 85 C, where the standard string
* alone moves by half. Each string holds about 100 um2 of gate for its mismatch.
Mbase_standard_0 sink nbias base_standard_1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mbase_standard_1 base_standard_1 nbias base_standard_2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mbase_standard_2 base_standard_2 nbias base_standard_3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mbase_standard_3 base_standard_3 nbias base_standard_4 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mbase_standard_4 base_standard_4 nbias base_standard_5 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mbase_standard_5 base_standard_5 nbias base_standard_6 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mbase_standard_6 base_standard_6 nbias base_standard_7 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mbase_standard_7 base_standard_7 nbias base_standard_8 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mbase_standard_8 base_standard_8 nbias base_standard_9 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mbase_standard_9 base_standard_9 nbias base_standard_10 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mbase_standard_10 base_standard_10 nbias base_standard_11 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mbase_standard_11 base_standard_11 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mbase_lvt_0 sink nbias base_lvt_1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mbase_lvt_1 base_lvt_1 nbias base_lvt_2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mbase_lvt_2 base_lvt_2 nbias base_lvt_3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mbase_lvt_3 base_lvt_3 nbias base_lvt_4 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mbase_lvt_4 base_lvt_4 nbias base_lvt_5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mbase_lvt_5 base_lvt_5 nbias base_lvt_6 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mbase_lvt_6 base_lvt_6 nbias base_lvt_7 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mbase_lvt_7 base_lvt_7 nbias base_lvt_8 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mbase_lvt_8 base_lvt_8 nbias base_lvt_9 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mbase_lvt_9 base_lvt_9 nbias base_lvt_10 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mbase_lvt_10 base_lvt_10 nbias base_lvt_11 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mbase_lvt_11 base_lvt_11 nbias base_lvt_12 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mbase_lvt_12 base_lvt_12 nbias base_lvt_13 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mbase_lvt_13 base_lvt_13 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* step sink, a quarter of the base for 7 mV more
Mstep_standard_0 step_sink nbias step_standard_1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_1 step_standard_1 nbias step_standard_2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_2 step_standard_2 nbias step_standard_3 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_3 step_standard_3 nbias step_standard_4 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_4 step_standard_4 nbias step_standard_5 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_5 step_standard_5 nbias step_standard_6 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_6 step_standard_6 nbias step_standard_7 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_7 step_standard_7 nbias step_standard_8 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_8 step_standard_8 nbias step_standard_9 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_9 step_standard_9 nbias step_standard_10 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_10 step_standard_10 nbias step_standard_11 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_11 step_standard_11 nbias step_standard_12 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_12 step_standard_12 nbias step_standard_13 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_13 step_standard_13 nbias step_standard_14 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_14 step_standard_14 nbias step_standard_15 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_15 step_standard_15 nbias step_standard_16 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_16 step_standard_16 nbias step_standard_17 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_17 step_standard_17 nbias step_standard_18 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_18 step_standard_18 nbias step_standard_19 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_19 step_standard_19 nbias step_standard_20 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_20 step_standard_20 nbias step_standard_21 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_21 step_standard_21 nbias step_standard_22 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_standard_22 step_standard_22 nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mstep_lvt_0 step_sink nbias step_lvt_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_1 step_lvt_1 nbias step_lvt_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_2 step_lvt_2 nbias step_lvt_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_3 step_lvt_3 nbias step_lvt_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_4 step_lvt_4 nbias step_lvt_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_5 step_lvt_5 nbias step_lvt_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_6 step_lvt_6 nbias step_lvt_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_7 step_lvt_7 nbias step_lvt_8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_8 step_lvt_8 nbias step_lvt_9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_9 step_lvt_9 nbias step_lvt_10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_10 step_lvt_10 nbias step_lvt_11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_11 step_lvt_11 nbias step_lvt_12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_12 step_lvt_12 nbias step_lvt_13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_13 step_lvt_13 nbias step_lvt_14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_14 step_lvt_14 nbias step_lvt_15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_15 step_lvt_15 nbias step_lvt_16 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_16 step_lvt_16 nbias step_lvt_17 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_17 step_lvt_17 nbias step_lvt_18 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_18 step_lvt_18 nbias step_lvt_19 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_19 step_lvt_19 nbias step_lvt_20 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_20 step_lvt_20 nbias step_lvt_21 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_21 step_lvt_21 nbias step_lvt_22 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_22 step_lvt_22 nbias step_lvt_23 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mstep_lvt_23 step_lvt_23 nbias vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sink row dummies, one of its neighbour's size at each end of every sink row
Mdummy_lvt_0 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mdummy_lvt_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdummy_lvt_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdummy_lvt_3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mdummy_lvt_4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mdummy_lvt_5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdummy_lvt_6 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdummy_lvt_7 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mdummy_lvt_8 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mdummy_lvt_9 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdummy_lvt_10 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdummy_lvt_11 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mdummy_standard_0 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mdummy_standard_1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mdummy_standard_2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mdummy_standard_3 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mdummy_standard_4 vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mdummy_standard_5 vss vss vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output, sized for a buf_2 input and 20 fF
Mor_n0 good_b preset_int vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mor_n1 good_b good vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
Mor_p0 or_mid preset_int vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mor_p1 good_b good or_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mout_n cmp_good good_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
Mout_p cmp_good good_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

.ends lgw_core
