.subckt lgw_por vref bias_ok pbias nbias por_ok vdd vss

* rail detector
* One diode-connected nmos from the rail into a long lvt pull-down with its gate at the rail. The
* diode sits in its own p-well over deep n-well with its body at its source, so its drop carries no
* body effect. Release is the diode drop plus the Schmitt trigger's rising threshold. The lvt
* pull-down outruns the diode below about 0.7 V and holds detect near vss there.
Mdiode vdd vdd detect detect sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mpd1 detect vdd pd1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd2 pd1 vdd pd2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd3 pd2 vdd pd3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd4 pd3 vdd pd4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd5 pd4 vdd pd5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd6 pd5 vdd pd6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd7 pd6 vdd pd7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd8 pd7 vdd pd8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd9 pd8 vdd pd9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd10 pd9 vdd pd10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd11 pd10 vdd pd11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd12 pd11 vdd pd12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd13 pd12 vdd pd13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd14 pd13 vdd pd14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd15 pd14 vdd pd15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd16 pd15 vdd pd16 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd17 pd16 vdd pd17 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd18 pd17 vdd pd18 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd19 pd18 vdd pd19 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd20 pd19 vdd pd20 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd21 pd20 vdd pd21 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd22 pd21 vdd pd22 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd23 pd22 vdd pd23 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpd24 pd23 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* schmitt trigger
* rail_low falls when the rail is good. The pmos side sees only the diode drop, so its input
* devices are lvt and short, which flips rail_low back within about 11 us of a brown-out to 0.6 V
* at -20 C. The feedback pmos is long, which bounds the current of that side at 1.98 V. A strong
* lvt pmos side lifts the rising threshold at ff and hot, which takes up part of the diode's spread.
Mschmitt_n1 schmitt_n detect vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mschmitt_n2 rail_low detect schmitt_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mschmitt_n3 vdd rail_low schmitt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mschmitt_p1 schmitt_p detect vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mschmitt_p2 rail_low detect schmitt_p vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mschmitt_p3 vss rail_low schmitt_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* fall assist
* On a fast power-down the Schmitt trigger's pmos side sees only the diode drop, which at ss and
* -20 C is close to the lvt threshold, so rail_low stayed low down to 0 V on a 2 us fall. A MIM
* node charged through an lvt diode keeps the rail's last level, and a long lvt pmos from it pulls
* rail_low up once the rail has fallen well below that level. On a slow sweep the node follows the
* rail and the assist carries only leakage. Both devices sit in a well of the held node's own.
Mhold_charge hold hold vdd hold sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Chold hold vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
Massist rail_low detect hold hold sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42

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
