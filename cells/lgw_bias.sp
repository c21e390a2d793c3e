.subckt lgw_bias pbias nbias bias_ok vdd vss

* pmos mirror
* Both legs use the distribution unit, so pbias carries exactly the unit gate voltage.
Mpdiode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mpmirror gate pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* weak-inversion pair
* 32 um2 per device keeps the 1:8 offset error near 2 % of the pair voltage at 1 sigma.
M1 gate gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
M2a pbias gate tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
M2b pbias gate tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
M2c pbias gate tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
M2d pbias gate tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
M2e pbias gate tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
M2f pbias gate tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
M2g pbias gate tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
M2h pbias gate tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* bias resistor
* Four units of 66 um are 266 kOhm at tt and 27 C, which sets 0.25 uA. The pair runs at 67 mV,
* above VT*ln(8), because the devices sit in moderate rather than deep weak inversion, so Rb is
* larger than the 215 kOhm that VT*ln(8) alone would need.
Rb1 tail rb1 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=66
Rb4 rb3 vss vss sky130_fd_pr__res_high_po w=0.35 l=66

* nbias legs
* Four units in series on both sides run each leg at a quarter of the unit current and still give
* the unit gate voltage on nbias. The second leg is there to charge Cnbias at start-up.
Mnp1 np1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnp2 np2 pbias np1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnp3 np3 pbias np2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnp4 nbias pbias np3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnn1 nbias nbias nn1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnn2 nn1 nbias nn2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnn3 nn2 nbias nn3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnn4 nn3 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnp5 np5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnp6 np6 pbias np5 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnp7 np7 pbias np6 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnp8 nbias pbias np7 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnn5 nbias nbias nn5 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnn6 nn5 nbias nn6 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnn7 nn6 nbias nn7 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mnn8 nn7 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* bias line decoupling
* pbias hangs from the rail and nbias from vss, so that a 100 ns rail edge keeps every source's
* gate-source voltage. The four pbias plates give 5 pF, 4.4 pF at the low cap corner, and hold
* vdd minus pbias to about 3 % of the edge at ff_hot. nbias couples to the rail through about
* 80 fF and moves by 5.6 % of that edge on its own gate load, and 1.25 pF brings it to 3 %.
Cpbias1 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Cpbias2 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Cpbias3 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Cpbias4 pbias vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
Cnbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* start-up sense
* The half-size copy of M1 beats the lvt pull-up stack (30 to 110 nA) once the core conducts.
* The stack is lvt so that it still wins at a steady 0.6 V rail, where the core carries only pA.
* Csense lifts sense with the rail on fast ramps, before the stack has charged its own gates.
Msense sense gate vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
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
Mpull20 pull20 vss pull19 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull21 pull21 vss pull20 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull22 pull22 vss pull21 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull23 pull23 vss pull22 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mpull24 sense vss pull23 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
Csense vdd sense sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* start-up injector
* Pulling pbias low turns the whole core on; sense falls to about 10 mV once it conducts,
* which leaves the injector fully off. It must also pull the pbias decoupling away from a rising
* rail, about 1 uA on a 10 us ramp, hence 2/0.5.
Minject pbias sense vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* headroom reference leg
* A quarter-size copy of M1 draws a quarter of the core current through four pmos units in
* series, which puts hgate at the pbias level. The wide lvt gate below loads this leg and not pbias.
Mhcopy hgate gate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Mhg1 hg1 hgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mhg2 hg2 hgate hg1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mhg3 hg3 hgate hg2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mhg4 hgate hgate hg3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The injector's sense also holds hgate low, so the detector reads bad until the core runs on its own.
Mhinject hgate sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* headroom detector
* hgate rises above the lvt threshold only once M2 is well in saturation, about 0.15 V above
* the core's knee. The pull-up is cut while ready is high, so a dip to 1.40 V keeps bias_ok.
Mhp1 hp1 hgate vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mhp2 hp2 hgate hp1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mhp3 hp3 hgate hp2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mhp4 hp4 hgate hp3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mhold headroom ready hp4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mhead headroom hgate vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* ready gate
Mrdyp1 rdyp sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mrdyp2 ready headroom rdyp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mrdyn1 ready sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mrdyn2 ready headroom vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* nbias clear
* Cnbias keeps about 0.47 V through 10 us at 0 V at tt. This device empties it while sense is high,
* before the core conducts, so each start-up fills nbias from 0 V as on a cold rail, whatever the
* line kept. It releases as soon as the core runs, because headroom can come 17 us later at ss
* and -20 C on a 1.5 V rail, and nbias must serve the comparator before then.
Mnclear nbias sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* release delay
* The delay capacitor hangs from vdd so that it starts at the rail on any ramp. An eighth of the
* unit current discharges 0.2 pF in 4 to 8 us, which covers the settling after a 10 us ramp
* and keeps the release within about 20 us of the rail.
Mreset delay ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mstart delay ready ds0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mdsink1 ds0 nbias ds1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mdsink2 ds1 nbias ds2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mdsink3 ds2 nbias ds3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mdsink4 ds3 nbias ds4 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mdsink5 ds4 nbias ds5 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mdsink6 ds5 nbias ds6 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mdsink7 ds6 nbias ds7 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Mdsink8 ds7 nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cdelay vdd delay sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* output inverter
Moutp bias_ok delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Moutn bias_ok delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* estimated wire loads
Cwire_gate gate vss 3f
Cwire_tail tail vss 2f
Cwire_sense sense vss 2f
Cwire_hgate hgate vss 2f
Cwire_headroom headroom vss 1f
Cwire_ready ready vss 2f
Cwire_delay delay vss 2f
Cwire_bias_ok bias_ok vss 3f

.ends lgw_bias
