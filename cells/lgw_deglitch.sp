.subckt lgw_deglitch cmp_good en preset por_ok pbias nbias clear_level bor_good hyst_on preset_int vdd vss
+ delay_side=5.3

* input inverters
Mcmp_n cmp_bad cmp_good vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mcmp_p cmp_bad cmp_good vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Men_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Men_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mpor_n por_b por_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mpor_p por_b por_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mpre_n preset_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mpre_p preset_b preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* local starve lines
* The starved sources below switch their drains rail to rail, so they take their gate voltage from
* unit legs of their own that copy the pbias and nbias diodes, and the switching charge stays off
* the shared lines. A quarter-current leg with 1 pF took about 40 us to charge its line at ss_cold,
* so each leg runs at the full unit with 0.4 pF.
Mpstarve_diode pstarve pstarve vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mpstarve_sink pstarve nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cpstarve pstarve vdd sky130_fd_pr__cap_mim_m3_1 w=14 l=14
Mnstarve_diode nstarve nstarve vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnstarve_source nstarve pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cnstarve nstarve vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* starved charge and discharge of the delay node
* One bias unit each way swings 56 fF to the Schmitt thresholds in about 300 ns at tt.
Mup_source up_mid pstarve vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mup_switch delay cmp_bad up_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdown_switch delay cmp_bad down_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mdown_source down_mid nstarve vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cdelay delay vss sky130_fd_pr__cap_mim_m3_1 w={delay_side} l={delay_side}

* clear to clear_level while por_ok is low, hold good while en is low
* The instance ties clear_level to vss to clear its input's state to bad, or to vdd to clear it
* to good, and the gate passes either level while por_ok is low.
Mclear_n delay por_b clear_level vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mclear_p delay por_ok clear_level vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mhold_nand_p1 hold_b en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mhold_nand_p2 hold_b por_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mhold_nand_n1 hold_b en_b hold_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mhold_nand_n2 hold_mid por_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mhold delay hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* schmitt trigger
Mschmitt_n1 schmitt_n delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mschmitt_n2 schmitt delay schmitt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mschmitt_n3 vdd schmitt schmitt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mschmitt_p1 schmitt_p delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Mschmitt_p2 schmitt delay schmitt_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Mschmitt_p3 vss schmitt schmitt_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* outputs
Mgood_n bor_good schmitt vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Mgood_p bor_good schmitt vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Mhyst_n hyst_on bor_good vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Mhyst_p hyst_on bor_good vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* enable settle window
* Four units in series give about a quarter of the bias. After en rises at a 1.62 V rail the
* divider and the comparator take 1.5 us (ff_hot) to 3.5 us (ss_cold) to settle, and 0.5 pF keeps
* the window open for 2.9 to 7.2 us.
Msettle_source1 settle_s1 pstarve vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msettle_source2 settle_s2 pstarve settle_s1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msettle_source3 settle_s3 pstarve settle_s2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msettle_source4 settle_s4 pstarve settle_s3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Msettle_switch settle en_b settle_s4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Csettle settle vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* The window opens only when en rises while por_ok is high, so power-up never presets the
* comparator good.
Msettle_arm_n1 settle en_b settle_arm vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msettle_arm_n2 settle_arm por_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msettle_done settle por_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A weak keeper holds the closed window as the rail rises, since the quarter-unit charge lags a
* fast ramp.
Msettle_keep settle settle_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* window and preset merge
Msettle_inv_n settle_b settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Msettle_inv_p settle_b settle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mwindow_p1 window_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mwindow_p2 window_b settle_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mwindow_n1 window_b en window_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mwindow_n2 window_mid settle_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mpreset_p1 preset_int preset_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Mpreset_p2 preset_int window_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Mpreset_n1 preset_int preset_b preset_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Mpreset_n2 preset_mid window_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
Cwire_pstarve pstarve vss 3f
Cwire_nstarve nstarve vss 3f
Cwire_delay delay vss 2f
Cwire_settle settle vss 2f
Cwire_bor_good bor_good vss 3f
Cwire_hyst_on hyst_on vss 5f
Cwire_preset_int preset_int vss 5f

.ends lgw_deglitch
