lagrailwatch power-on detector thresholds

.include fixture.sp
.include ../cells/lagrailwatch.sp

* The rail rises to 0.7 V in 100 us and sweeps at 1 mV/us through the rising switch point, steps to the
* corner's rail, then steps to 1.2 V and sweeps down through the falling one. A switch point outside
* the slow part is still caught on the steps.
Vrail rail_source 0 pwl(0 0 100u 0.7 850u 1.45 870u {vdd} 900u {vdd} 920u 1.2 1420u 0.7)
Rrail rail_source vdd 1

Vref_source vref_source 0 0.600
Rref vref_source vref 20k
Ven en_source 0 1.8
xen en_source en vdd 0 pin_driver
Vhyst hyst_source 0 0
xhyst hyst_source hyst_sel vdd 0 pin_driver
Vpreset preset_source 0 0
xpreset preset_source preset vdd 0 pin_driver
Vtrim trim_source 0 0
xtrim4 trim_source trim4 vdd 0 pin_driver
xtrim3 trim_source trim3 vdd 0 pin_driver
xtrim2 trim_source trim2 vdd 0 pin_driver
xtrim1 trim_source trim1 vdd 0 pin_driver
xtrim0 trim_source trim0 vdd 0 pin_driver

xdut vdd 0 vref en hyst_sel trim4 trim3 trim2 trim1 trim0 preset cmp_out rst_n por_n lagrailwatch
xcmp_load cmp_out vdd 0 output_load
xrst_load rst_n vdd 0 output_load
xpor_load por_n vdd 0 output_load

.control
save v(vdd) v(xdut.xpor.rail_good)
tran 100n 1420u

* switch points at half the rail, a release below 0.7 V reads as 0
let good_margin = v(xdut.xpor.rail_good) - 0.5 * v(vdd)
let rise_time = 0
let fall_time = 0
meas tran rise_time when good_margin=0 rise=1 from=100u to=870u
meas tran fall_time when good_margin=0 fall=1 from=920u to=1420u
meas tran por_release_v find v(vdd) at=$&rise_time
meas tran por_fall_v find v(vdd) at=$&fall_time
let por_hysteresis_mv = (por_release_v - por_fall_v) * 1000
print por_release_v por_fall_v por_hysteresis_mv
.endc

.end
