lagrailwatch overvoltage surge

.include fixture.sp
.include ../cells/lagrailwatch.sp

* rail at the corner's supply, then a 2 us surge to 2.20 V with 100 ns edges
.param surge_at=60u
Vrail rail_source 0 pwl(0 0 10u {vdd} {surge_at} {vdd} {surge_at + 0.1u} 2.2 {surge_at + 1.9u} 2.2
+ {surge_at + 2u} {vdd})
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

* ovtrim 11100 (-4) puts the trip near 2.12 V, the highest that a trimmed part may have
Vovtrim_high ovtrim_high 0 1.8
Vovtrim_low ovtrim_low 0 0
xovtrim4 ovtrim_high ovtrim4 vdd 0 pin_driver
xovtrim3 ovtrim_high ovtrim3 vdd 0 pin_driver
xovtrim2 ovtrim_high ovtrim2 vdd 0 pin_driver
xovtrim1 ovtrim_low ovtrim1 vdd 0 pin_driver
xovtrim0 ovtrim_low ovtrim0 vdd 0 pin_driver

xdut vdd 0 vref en hyst_sel trim4 trim3 trim2 trim1 trim0 preset cmp_out rst_n por_n
+ ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 ovcmp_out ov lagrailwatch
xcmp_load cmp_out vdd 0 output_load
xrst_load rst_n vdd 0 output_load
xpor_load por_n vdd 0 output_load
xovcmp_load ovcmp_out vdd 0 output_load
xov_load ov vdd 0 output_load

.tran 10n 70u

* The response runs from the start of the surge to ov at half the rail. The comparator's crossing
* is its output ov_good falling through half the rail, and the deglitch delay is the rest.
.meas tran quiet max v(ov) from=50u to={surge_at}
.meas tran crossing when par('v(xdut.ov_good) - 0.5 * v(vdd)')=0 fall=1 from={surge_at}
.meas tran asserted when par('v(ov) - 0.5 * v(vdd)')=0 rise=1 from={surge_at}
.meas tran cleared when par('v(ov) - 0.5 * v(vdd)')=0 fall=1 from={surge_at}
.meas tran surge_response_us param='(asserted - surge_at) * 1e6'
.meas tran comparator_us param='(crossing - surge_at) * 1e6'
.meas tran deglitch_us param='(asserted - crossing) * 1e6'

* The deck quits from its control block, because ngspice otherwise evaluates the measures a second
* time as it leaves and fails every param measure there.
.control
run
shell python3 $ROOT/lagrailwatch/cpu.py
quit
.endc

.end
