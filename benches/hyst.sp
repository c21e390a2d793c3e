lagrailwatch hysteresis for both presets

.include fixture.sp
.include ../cells/lagrailwatch.sp

* rail parked above the trip with preset held, then parked below it with the hysteresis on
Vrail rail_source 0 pwl(0 0 10u {vdd} 50u {vdd} 51u 1.53 58u 1.53 59u 1.46)
Rrail rail_source vdd 1

Vref_source vref_source 0 0.600
Rref vref_source vref 20k
Ven en_source 0 1.8
xen en_source en vdd 0 pin_driver
Vhyst hyst_source 0 pwl(0 0 70u 0 70.005u 1.8)
xhyst hyst_source hyst_sel vdd 0 pin_driver
Vpreset preset_source 0 pwl(0 0 49.5u 0 49.505u 1.8 56u 1.8 56.005u 0)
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

.tran 100n 80u

* The hysteresis is the tap's static shift with the sink on, referred to the rail through the
* divider ratio. A ramp would add the comparator's and the deglitch's lag to the reading.
.meas tran rail_off find v(vdd) at=55.5u
.meas tran tap_off find v(xdut.xcore.tap) at=55.5u
.meas tran rail_on0 find v(vdd) at=69.5u
.meas tran tap_on0 find v(xdut.xcore.tap) at=69.5u
.meas tran rail_on1 find v(vdd) at=79.5u
.meas tran tap_on1 find v(xdut.xcore.tap) at=79.5u
.meas tran reset_on0 find v(rst_n) at=69.5u
.meas tran reset_on1 find v(rst_n) at=79.5u
.meas tran hysteresis_mv param='(rail_on0 - tap_on0 * rail_off / tap_off) * 1000'
.meas tran hysteresis_mv param='(rail_on1 - tap_on1 * rail_off / tap_off) * 1000'

* The deck quits from its control block, because ngspice otherwise evaluates the measures a second
* time as it leaves and fails every param measure there.
.control
run
shell python3 $ROOT/lagrailwatch/cpu.py
quit
.endc

.end
