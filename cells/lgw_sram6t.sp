.subckt lgw_sram6t wl bl blb q qb vdd vss

* pull-down pair
* twice the access width keeps a cell ratio of 2 for read stability
Mpd_q q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Mpd_qb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-up pair
* minimum width, so the access device overpowers it on a write
Mpu_q q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mpu_qb qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* access devices
* minimum width, half the pull-down and as wide as the pull-up
Mpg_q bl wl q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Mpg_qb blb wl qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads
* about 4 um of local route through the cross-couple on each storage node
Cq q vss 0.4f
Cqb qb vss 0.4f
.ends lgw_sram6t
