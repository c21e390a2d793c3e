.subckt lgw_bias pbias nbias bias_ok vdd vss
Cw0 tap vss 9.0e-15
.ends
.subckt lgw_core vref trim4 tap_unused vdd vss
Cw0 tap vss 1.5e-15
Cw1 vref vss 1.2e-15
Cw2 tap vref
+ 0.5f
Cw3 vdd vss 4e-14
Cw4 tap nbias 0.2e-15
Xdevice tap vref vdd vss model
.ends
