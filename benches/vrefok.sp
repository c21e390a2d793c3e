lagrailwatch reference detector window

.include fixture.sp
.include ../cells/lagrailwatch.sp

Vrail rail_source 0 pwl(0 0 10u {vdd})
Rrail rail_source vdd 1

* Hold vref at 0.40 V until 100 us, well past the latest power-on release (37 us at ss_cold), so
* that the low start is read on the detector and not on the POR's own delay. The sweep of 1 mV/us
* is far slower than the detector.
Vref_source vref_source 0 pwl(0 0.40 100u 0.40 350u 0.65 370u 0.65 620u 0.40)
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

Vovtrim ovtrim_source 0 0
xovtrim4 ovtrim_source ovtrim4 vdd 0 pin_driver
xovtrim3 ovtrim_source ovtrim3 vdd 0 pin_driver
xovtrim2 ovtrim_source ovtrim2 vdd 0 pin_driver
xovtrim1 ovtrim_source ovtrim1 vdd 0 pin_driver
xovtrim0 ovtrim_source ovtrim0 vdd 0 pin_driver

xdut vdd 0 vref en hyst_sel trim4 trim3 trim2 trim1 trim0 preset cmp_out rst_n por_n
+ ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 ovcmp_out ov lagrailwatch
xcmp_load cmp_out vdd 0 output_load
xrst_load rst_n vdd 0 output_load
xpor_load por_n vdd 0 output_load
xovcmp_load ovcmp_out vdd 0 output_load
xov_load ov vdd 0 output_load

.control
save v(vref) v(por_n) v(vdd)
tran 100n 630u

* por_n must still be low just before the sweep
let rail = v(vdd)
let half = 0.5 * rail[length(rail) - 1]
let rise_time = 0
let fall_time = 0
let por_before = 1
meas tran por_before find v(por_n) at=99u
meas tran rise_time when v(por_n)=$&half rise=1 from=100u to=370u
meas tran fall_time when v(por_n)=$&half fall=1 from=370u to=620u
meas tran vref_rise_v find v(vref) at=$&rise_time
meas tran vref_fall_v find v(vref) at=$&fall_time
let low_por_n = por_before / (2 * half)
print vref_rise_v vref_fall_v low_por_n
shell python3 $ROOT/lagrailwatch/cpu.py
.endc

.end
