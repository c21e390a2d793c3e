lgw_ovcore hysteresis at one overvoltage code

.include fixture.sp

* code is the two's-complement ovtrim value, 0 for the nominal tap, -16 for 10000 and 15 for 01111
.param code = 0
.param tap_index = {code + 16}
.param bit4 = {1 - floor(tap_index / 16)}
.param bit3 = {floor(tap_index / 8) - 2 * floor(tap_index / 16)}
.param bit2 = {floor(tap_index / 4) - 2 * floor(tap_index / 8)}
.param bit1 = {floor(tap_index / 2) - 2 * floor(tap_index / 4)}
.param bit0 = {tap_index - 2 * floor(tap_index / 2)}

* the code's rising trip from the nominal unit resistances, in kOhm
.param r_low = {11 * 34.53}
.param r_total = {28 * 34.53 + 3 * 1.918 + 31 * 0.959 + r_low}
.param trip = {0.6 * r_total / (r_low + tap_index * 0.959)}

* rail up to the corner's supply, parked between the code's two trips, then 100 mV either side
* The untrimmed rising trip spreads by about 31 mV at one sigma of mismatch, mostly the comparator's
* offset, so the decisions stand 100 mV from the nominal trip.
Vrail rail_source 0 pwl(0 0 10u {vdd} 20u {vdd} 21u {trip - 0.017} 80u {trip - 0.017}
+ 81u {trip - 0.1} 90u {trip - 0.1} 91u {trip + 0.1})
Rrail rail_source vdd 1

Vref_source vref_source 0 0.600
Rref vref_source vref 20k
Vlogic logic 0 1.8
xen logic en vdd 0 pin_driver
Vtrim4 trim4_source 0 {1.8 * bit4}
Vtrim3 trim3_source 0 {1.8 * bit3}
Vtrim2 trim2_source 0 {1.8 * bit2}
Vtrim1 trim1_source 0 {1.8 * bit1}
Vtrim0 trim0_source 0 {1.8 * bit0}
xtrim4 trim4_source ovtrim4 vdd 0 pin_driver
xtrim3 trim3_source ovtrim3 vdd 0 pin_driver
xtrim2 trim2_source ovtrim2 vdd 0 pin_driver
xtrim1 trim1_source ovtrim1 vdd 0 pin_driver
xtrim0 trim0_source ovtrim0 vdd 0 pin_driver
Vpreset preset_source 0 0
xpreset preset_source preset_int vdd 0 pin_driver
Vhyst_on hyst_on_source 0 pwl(0 0 60u 0 60.005u 1.8 80u 1.8 80.005u 0)
xhyst_on hyst_on_source ov_hyst_on vdd 0 pin_driver

xbias pbias nbias bias_ok vdd 0 lgw_bias
xovcore vref ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 ov_hyst_on preset_int en pbias nbias ov_good vdd 0 lgw_ovcore
xgood_load ov_good vdd 0 output_load

.tran 100n 100u

* The tap's static shift with the source on, referred to the rail through the divider ratio.
.meas tran rail find v(vdd) at=59.5u
.meas tran tap_off find v(xovcore.tap) at=59.5u
.meas tran tap_on find v(xovcore.tap) at=79.5u
.meas tran tap_ratio param='tap_off / rail'
.meas tran divider_trip_v param='0.6 / tap_ratio'
.meas tran hysteresis_mv param='(tap_on / tap_off - 1) * rail * 1000'

* ov_good as a share of the rail, below and above the trip with the source off
.meas tran good_below find v(ov_good) at=89.5u
.meas tran rail_below find v(vdd) at=89.5u
.meas tran good_above find v(ov_good) at=99.5u
.meas tran rail_above find v(vdd) at=99.5u
.meas tran ov_good_below param='good_below / rail_below'
.meas tran ov_good_above param='good_above / rail_above'

* The deck quits from its control block, because ngspice otherwise evaluates the measures a second
* time as it leaves and fails every param measure there.
.control
run
shell python3 $ROOT/lagrailwatch/cpu.py
quit
.endc

.end
