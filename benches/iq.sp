lagrailwatch quiescent current

.include fixture.sp
.include ../cells/lagrailwatch.sp

Vrail rail_source 0 pwl(0 0 10u {vdd})
Rrail rail_source vdd 1
Vmeter vdd vdd_macro 0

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

Vovtrim ovtrim_source 0 0
xovtrim4 ovtrim_source ovtrim4 vdd 0 pin_driver
xovtrim3 ovtrim_source ovtrim3 vdd 0 pin_driver
xovtrim2 ovtrim_source ovtrim2 vdd 0 pin_driver
xovtrim1 ovtrim_source ovtrim1 vdd 0 pin_driver
xovtrim0 ovtrim_source ovtrim0 vdd 0 pin_driver

xdut vdd_macro 0 vref en hyst_sel trim4 trim3 trim2 trim1 trim0 preset cmp_out rst_n por_n
+ ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 ovcmp_out ov lagrailwatch
xcmp_load cmp_out vdd 0 output_load
xrst_load rst_n vdd 0 output_load
xpor_load por_n vdd 0 output_load
xovcmp_load ovcmp_out vdd 0 output_load
xov_load ov vdd 0 output_load

.tran 100n 70u

.meas tran rst_good find v(rst_n) at=60u
.meas tran iq_ua avg par('i(Vmeter) * 1e6') from=60u to=70u

* The deck quits from its control block, because ngspice otherwise evaluates the measures a second
* time as it leaves and fails every param measure there.
.control
run
shell python3 $ROOT/lagrailwatch/cpu.py
quit
.endc

.end
