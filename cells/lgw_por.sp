.subckt lgw_por vref bias_ok pbias nbias por_ok vdd vss

* rail detector
* Two lvt pmos diodes, each in its own n-well with its body at its source, hang from the rail. At a
* fixed current their drop moves by about 0.4 V from ss_cold to ff_hot, so the pull-down's current
* must rise several hundred times over the same span for the drop to stay put. A native nmos with
* its gate at its source does most of that and needs no bias. The 1/0.5 diodes drop about 0.3 V
* each at every corner, and release sits near two drops plus the Schmitt trigger's rising point.
Mdiode1 mid mid vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mdiode2 detect detect mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias-free pull-down
* At 0.42 um the native device's current rises about 300 times from ss_cold to ff_hot, against
* about 40 times at 1 um, and l = 0.9 is the longest that its model covers. It still carries about
* 2 nA at ss_cold, enough for detect to follow a falling rail. The wide lvt pmos, held off with its
* gate at its source, adds leakage that counts only at ff_hot and lifts release there by about
* 0.15 V.
Mpulldown detect vss vss vss sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mleak vss detect detect detect sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

* schmitt trigger
* rail_low falls when the rail is good. The pmos side sees both diode drops, so its lvt inputs are
* long (0.42/15) to keep its current small in the good state. The nmos inputs are short lvt
* devices. The long feedback nmos (0.42/15) keeps the rising point low enough at ss_cold, and the
* feedback pmos (0.42/4) sets the falling point.
Mschmitt_n1 schmitt_n detect vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mschmitt_n2 rail_low detect schmitt_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mschmitt_n3 vdd rail_low schmitt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mschmitt_p1 schmitt_p detect vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mschmitt_p2 rail_low detect schmitt_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mschmitt_p3 vss rail_low schmitt_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fall assist
* On a fast power-down detect lags the rail, and the Schmitt trigger's supply collapses before it
* can flip. A MIM node charged through an lvt diode keeps the rail's last level, and a pmos from it
* pulls rail_low up once detect has fallen well below that level. The assist is a regular pmos,
* because an lvt one conducts on the two diode drops in normal operation and took the hysteresis
* at ff_hot from 118 to 69 mV. To turn the regular device on early enough, the charging diode is a
* short 2/0.35 device, which holds the node closer to the rail than a 0.42/1 one, and the assist
* is 1/0.5. Both devices sit in a well of the held node's own.
Mhold_charge hold hold vdd hold sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Chold hold vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Massist rail_low detect hold hold sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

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
Cwire_detect detect vss 2f
Cwire_mid mid vss 1f
Cwire_schmitt_n schmitt_n vss 1f
Cwire_schmitt_p schmitt_p vss 1f
Cwire_rail_low rail_low vss 2f
Cwire_rail_good rail_good vss 2f
Cwire_bad bad vss 2f
Cwire_hold hold vss 1f
Cwire_vref_low vref_low vss 2f
Cwire_vref_good vref_good vss 1f
Cwire_por_ok por_ok vss 3f

.ends lgw_por
