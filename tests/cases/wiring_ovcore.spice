.subckt lgw_core vref trim4 vdd vss
Cw0 tap vss 5e-15
Cw1 vref vss 1e-15
.ends
.subckt lgw_ovcore vref ovtrim4 ov_good vdd vss
Cw0 tap vss 1.8e-15
Cw1 vref vss 1.75e-15
Cw2 tap vref 0.1f
Cw3 ov_good vss 2e-15
.ends
