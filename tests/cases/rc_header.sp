* corner header for the RC strike cases
.temp 27
.param vdd=1.8
