.subckt lgw_por vref bias_ok pbias nbias por_ok vdd vss

* rail detector
* Every term of the release is an nmos one, so sf and fs move its terms together. Two lvt nmos
* diodes, each in its own p-well over deep n-well with its body at its source, hang from the rail
* into a native pull-down. The trigger's input is an lvt nmos loaded by a copy of the stack's own
* current, so release sits near three lvt drops at the native's current plus nVt times the log of
* a size ratio. The diodes are wide (8/0.5) so that each drops only 0.29 to 0.39 V.
Mdiode1 vdd vdd mid mid sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
Mdiode2 mid mid detect detect sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* bias-free pull-down
* Thirty natives of 0.42/0.5 in series with their gates at vss act as one depletion channel of
* 15 um, a current source of 7 nA (fs, -20 C) to 290 nA (sf, 85 C) that needs no bias. At l = 0.5
* the native's threshold is below zero at every corner and temperature, so the channel conducts
* with its gate at its source. Its current is largest where the lvt diodes are fastest, which
* keeps the process spread of release near 0.1 V. Thirty segments keep the stack near 80 nA at tt.
Mpulldown1 detect vss pd1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown2 pd1 vss pd2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown3 pd2 vss pd3 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown4 pd3 vss pd4 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown5 pd4 vss pd5 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown6 pd5 vss pd6 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown7 pd6 vss pd7 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown8 pd7 vss pd8 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown9 pd8 vss pd9 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown10 pd9 vss pd10 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown11 pd10 vss pd11 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown12 pd11 vss pd12 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown13 pd12 vss pd13 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown14 pd13 vss pd14 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown15 pd14 vss pd15 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown16 pd15 vss pd16 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown17 pd16 vss pd17 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown18 pd17 vss pd18 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown19 pd18 vss pd19 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown20 pd19 vss pd20 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown21 pd20 vss pd21 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown22 pd21 vss pd22 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown23 pd22 vss pd23 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown24 pd23 vss pd24 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown25 pd24 vss pd25 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown26 pd25 vss pd26 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown27 pd26 vss pd27 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown28 pd27 vss pd28 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown29 pd28 vss pd29 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpulldown30 pd29 vss vss vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* copy of the stack current
* An equal chain feeds an lvt pmos diode, whose mirrors load the trigger. Both chains saturate, the
* stack's at 0.3 to 0.5 V and this one near the rail, and the copy is within 2 % of the stack.
Mcopy1 copy_gate vss cp1 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy2 cp1 vss cp2 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy3 cp2 vss cp3 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy4 cp3 vss cp4 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy5 cp4 vss cp5 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy6 cp5 vss cp6 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy7 cp6 vss cp7 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy8 cp7 vss cp8 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy9 cp8 vss cp9 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy10 cp9 vss cp10 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy11 cp10 vss cp11 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy12 cp11 vss cp12 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy13 cp12 vss cp13 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy14 cp13 vss cp14 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy15 cp14 vss cp15 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy16 cp15 vss cp16 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy17 cp16 vss cp17 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy18 cp17 vss cp18 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy19 cp18 vss cp19 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy20 cp19 vss cp20 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy21 cp20 vss cp21 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy22 cp21 vss cp22 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy23 cp22 vss cp23 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy24 cp23 vss cp24 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy25 cp24 vss cp25 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy26 cp25 vss cp26 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy27 cp26 vss cp27 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy28 cp27 vss cp28 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy29 cp28 vss cp29 vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy30 cp29 vss vss vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcopy_diode copy_gate copy_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* schmitt trigger
* rail_low falls when the input nmos carries more than the mirrored load. While the rail reads bad,
* nine more units join the load, so release needs ten times the input current of the fall, about
* nVt ln 10 of detect and of rail. The units are separate 1/2 devices, because one 9/2 device sits
* in another width bin and gave a third less hysteresis. The 6/0.5 input centres release in its
* window. The switch is a regular pmos of 3/0.5, wide enough for nine units at sf and 85 C.
Mtrigger rail_low detect vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
Mload rail_low copy_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mload_bad1 load_bad copy_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mload_bad2 load_bad copy_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mload_bad3 load_bad copy_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mload_bad4 load_bad copy_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mload_bad5 load_bad copy_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mload_bad6 load_bad copy_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mload_bad7 load_bad copy_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mload_bad8 load_bad copy_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mload_bad9 load_bad copy_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mload_switch rail_low rail_good load_bad vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* fall assist
* On a 2 us power-down the natives carry too little at cold for detect to follow the rail, and the
* mirrored load is too weak to lift rail_low before the buffer loses its supply. The 7x7 MIM from
* the rail carries detect down with it. The hold node keeps the rail's level through a short lvt
* diode and sinks back to it through 80 um of always-on lvt pmos, so it lags a fast fall but follows
* a slow sweep. The assist from it has its gate on mid, one diode below the rail, so it lifts
* rail_low once the lag exceeds its threshold less that drop. It is a regular pmos, because an lvt
* one conducts at zero gate drive at fs and 85 C and moved the fall on the slow sweep.
Ccouple vdd detect sky130_fd_pr__cap_mim_m3_1 w=7 l=7
Mhold_charge hold hold vdd hold sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mhold_sink1 hold vss hold_sink1 hold sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mhold_sink2 hold_sink1 vss hold_sink2 hold sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mhold_sink3 hold_sink2 vss hold_sink3 hold sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mhold_sink4 hold_sink3 vss vdd hold sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Chold hold vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Massist rail_low mid hold hold sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* detector buffer
Mbufp rail_good rail_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mbufn rail_good rail_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* weak pull-up of the good chain
* About 40 nA at 1.8 V, so the biased sink below wins by six times at every corner.
Mpull1 pull1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull2 pull2 vss pull1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull3 pull3 vss pull2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull4 pull4 vss pull3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull5 pull5 vss pull4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull6 pull6 vss pull5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull7 pull7 vss pull6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull8 pull8 vss pull7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull9 pull9 vss pull8 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull10 pull10 vss pull9 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull11 pull11 vss pull10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull12 pull12 vss pull11 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull13 pull13 vss pull12 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull14 pull14 vss pull13 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull15 pull15 vss pull14 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull16 pull16 vss pull15 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull17 pull17 vss pull16 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull18 pull18 vss pull17 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull19 pull19 vss pull18 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull20 bad vss pull19 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* bad starts at the rail on fast ramps and follows a collapsing rail detector
Cbad vdd bad sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Mbadrail bad rail_good vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vref detector
* vref_good needs vref above the lvt gate voltage plus the drop of one bias unit of current on
* Rvs, about 0.54 V. That drop is PTAT and the gate voltage falls with temperature, so at a 1.62 V
* rail the threshold stays within 0.52 to 0.56 V at tt, ss and ff from -20 to 85 C. The 16/2 size
* and the nine units came from a sweep of sizes and lengths for the flattest threshold near the
* middle of the window. Rvs is built of bias resistor units, so the drop follows Rb over the
* resistor corners. Without bias nothing pulls vref_low up and vref_good can read good, which the
* bias_ok device in the good chain covers.
Mvload vref_low pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mvin vref_low vref vsource vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Rvs1 vsource vs1 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvs2 vs1 vs2 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvs3 vs2 vs3 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvs4 vs3 vs4 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvs5 vs4 vs5 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvs6 vs5 vs6 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvs7 vs6 vs7 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvs8 vs7 vs8 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvs9 vs8 vss vss sky130_fd_pr__res_high_po w=0.35 l=66
Mvgp vref_good vref_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mvgn vref_good vref_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* good chain
* por_ok needs the rail, bias_ok, vref_good and a biased sink at once.
Mcrail bad rail_good c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcbias c1 bias_ok c2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcvref c2 vref_good c3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mcsink c3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
Moutp por_ok bad vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Moutn por_ok bad vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
Cwire_detect detect vss 4f
Cwire_mid mid vss 2f
Cwire_copy_gate copy_gate vss 2f
Cwire_load_bad load_bad vss 1f
Cwire_hold hold vss 2f
Cwire_rail_low rail_low vss 2f
Cwire_rail_good rail_good vss 2f
Cwire_bad bad vss 2f
Cwire_vref_low vref_low vss 2f
Cwire_vref_good vref_good vss 1f
Cwire_por_ok por_ok vss 3f

.ends lgw_por
