.subckt lgw_reset por_ok bor_good en cmp_good ov_ok ov_good rst_n por_n cmp_out ov ovcmp_out vdd vss

* enable inverter
Menp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Menn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset hold gate
* The hold nodes pull up through lvt pmos, which still conduct at a 0.6 V rail where the
* ordinary pmos of the output drivers are off, so every output starts low.
Mrhp1 rst_hold por_ok vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mrhp2 rst_mid bor_good vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mrhp3 rst_hold en_b rst_mid vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mrhn1 rst_hold por_ok rst_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mrhn2 rst_low bor_good vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mrhn3 rst_low en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* power-on hold gate
Mphp por_hold por_ok vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mphn por_hold por_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* comparator hold gate
* cmp_out also waits for por_ok, because before the bias runs the comparator's output is no
* decision (a runt of about 0.67 V at ss_cold on the way up).
Mchp1 cmp_hold cmp_good vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mchp2 cmp_hold por_ok vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mchn1 cmp_hold cmp_good cmp_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Mchn2 cmp_low por_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* overvoltage hold gate
* ov_hold is low only while por_ok and en are high and ov_ok reads over, and its lvt pull-ups keep
* ov low from a 0.6 V rail as rst_n is.
Movok_p ov_over ov_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Movok_n ov_over ov_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Movhp1 ov_hold por_ok vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Movhp2 ov_hold en vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Movhp3 ov_hold ov_over vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Movhn1 ov_hold por_ok ov_low1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Movhn2 ov_low1 en ov_low2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Movhn3 ov_low2 ov_over vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* overvoltage comparator hold gate, as for cmp_out
Movchp1 ovcmp_hold ov_good vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Movchp2 ovcmp_hold por_ok vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Movchn1 ovcmp_hold ov_good ovcmp_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
Movchn2 ovcmp_low por_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output drivers
Mrstnp rst_n rst_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mrstnn rst_n rst_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mpornp por_n por_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mpornn por_n por_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mcmpoutp cmp_out cmp_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Mcmpoutn cmp_out cmp_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Movp ov ov_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Movn ov ov_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Movcmpoutp ovcmp_out ovcmp_hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
Movcmpoutn ovcmp_out ovcmp_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cwire_en_b en_b vss 1f
Cwire_rst_hold rst_hold vss 1f
Cwire_por_hold por_hold vss 1f
Cwire_cmp_hold cmp_hold vss 1f
Cwire_rst_n rst_n vss 3f
Cwire_por_n por_n vss 3f
Cwire_cmp_out cmp_out vss 3f
Cwire_ov_over ov_over vss 1f
Cwire_ov_hold ov_hold vss 1f
Cwire_ovcmp_hold ovcmp_hold vss 1f
Cwire_ov ov vss 3f
Cwire_ovcmp_out ovcmp_out vss 3f

.ends lgw_reset
