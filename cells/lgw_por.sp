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
* vref_good needs vref above vref_th, about 0.54 V, made of a fraction of a pnp base-emitter voltage
* and a PTAT drop, neither of which rests on a mos threshold. Two matched lvt pmos compare vref with
* vref_th, so their own threshold cancels at every corner, sf and fs included.

* reference
* vref_th is 27/60 of vref_vbe plus one bias unit on the 33 and 27 units in parallel. The PTAT drop
* rises as fast as that fraction of vbe falls, so vref_th stays within 1 mV from -20 to 85 C at tt.
* Every term is a ratio of bias resistor units, so the resistor corner cancels. One unit each keeps
* the detector near 0.6 uA. The divider takes about 0.09 uA of the pnp's unit at -20 C.
Mvthsrc vref_th pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mvbesrc vref_vbe pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the larger kit pnp, whose vbe stays within 8 mV over the five process corners
Qvbe vss vss vref_vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
* upper divider, 33 units
Rvbe1 vref_vbe vbe1 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe2 vbe1 vbe2 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe3 vbe2 vbe3 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe4 vbe3 vbe4 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe5 vbe4 vbe5 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe6 vbe5 vbe6 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe7 vbe6 vbe7 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe8 vbe7 vbe8 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe9 vbe8 vbe9 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe10 vbe9 vbe10 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe11 vbe10 vbe11 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe12 vbe11 vbe12 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe13 vbe12 vbe13 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe14 vbe13 vbe14 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe15 vbe14 vbe15 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe16 vbe15 vbe16 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe17 vbe16 vbe17 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe18 vbe17 vbe18 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe19 vbe18 vbe19 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe20 vbe19 vbe20 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe21 vbe20 vbe21 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe22 vbe21 vbe22 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe23 vbe22 vbe23 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe24 vbe23 vbe24 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe25 vbe24 vbe25 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe26 vbe25 vbe26 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe27 vbe26 vbe27 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe28 vbe27 vbe28 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe29 vbe28 vbe29 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe30 vbe29 vbe30 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe31 vbe30 vbe31 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe32 vbe31 vbe32 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvbe33 vbe32 vref_th vss sky130_fd_pr__res_high_po w=0.35 l=66
* lower divider, 27 units
Rvth1 vref_th vth1 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth2 vth1 vth2 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth3 vth2 vth3 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth4 vth3 vth4 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth5 vth4 vth5 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth6 vth5 vth6 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth7 vth6 vth7 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth8 vth7 vth8 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth9 vth8 vth9 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth10 vth9 vth10 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth11 vth10 vth11 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth12 vth11 vth12 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth13 vth12 vth13 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth14 vth13 vth14 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth15 vth14 vth15 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth16 vth15 vth16 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth17 vth16 vth17 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth18 vth17 vth18 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth19 vth18 vth19 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth20 vth19 vth20 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth21 vth20 vth21 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth22 vth21 vth22 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth23 vth22 vth23 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth24 vth23 vth24 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth25 vth24 vth25 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth26 vth25 vth26 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rvth27 vth26 vss vss sky130_fd_pr__res_high_po w=0.35 l=66
* The comparator's input below sits in a well at vdd, and a 100 ns rail edge couples into vref_th
* through its gate, which the divider's 1 MOhm can't hold. Without this plate a return from 1.20 to
* 1.98 V lifted vref_th by 0.25 V at ff_hot, above vref for 0.15 us. 1.25 pF keeps that lift to
* 32 mV and adds a time constant of about 1.3 us at start-up, well inside the bias_ok delay.
Cth vref_th vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* comparator
* A quarter unit in the tail, four units in series as in the nbias legs, is enough for a reference
* that moves at 1 mV/us.
Mvtail1 vref_tail1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mvtail2 vref_tail2 pbias vref_tail1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mvtail3 vref_tail3 pbias vref_tail2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mvtail4 vref_tail pbias vref_tail3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The pair is 16/2 like the bias pair, for a small offset. Its body at vdd raises its sources by
* about 0.15 V, which keeps it in saturation above the mirror at fs and 85 C and still leaves 0.4 V
* of tail headroom at sf, -20 C and 1.62 V.
Mvin vref_mirror vref vref_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
Mvref vref_diff vref_th vref_tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* mirror of bias units
Mvmirror vref_mirror vref_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mvcopy vref_diff vref_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* second stage
* The 1/1 input on a quarter-unit load runs at the mirror devices' current density, so this stage
* switches where vref_diff sits when the pair is balanced. Its gate is an eighth of theirs, which
* keeps the lag on a 1 mV/us sweep near 4 mV.
Mvgain vref_low vref_diff vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mvload1 vref_load1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mvload2 vref_load2 pbias vref_load1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mvload3 vref_load3 pbias vref_load2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mvload4 vref_low pbias vref_load3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Without bias nothing drives vref_low and vref_good can read good, which the bias_ok device in the
* good chain covers.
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
Cwire_vref_th vref_th vss 3f
Cwire_vref_vbe vref_vbe vss 2f
Cwire_vref_tail vref_tail vss 2f
Cwire_vref_mirror vref_mirror vss 2f
Cwire_vref_diff vref_diff vss 2f
Cwire_por_ok por_ok vss 3f

.ends lgw_por
