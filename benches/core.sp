lgw_core hysteresis for both presets

.include fixture.sp

* rail up to the corner's supply, then parked at 1.52 V between the trips of the nominal code
Vrail rail_source 0 pwl(0 0 10u {vdd} 20u {vdd} 21u 1.52)
Rrail rail_source vdd 1

Vref_source vref_source 0 0.600
Rref vref_source vref 20k
Vlogic logic 0 1.8
xen logic en vdd 0 pin_driver
Vtrim trim_source 0 0
xtrim4 trim_source trim4 vdd 0 pin_driver
xtrim3 trim_source trim3 vdd 0 pin_driver
xtrim2 trim_source trim2 vdd 0 pin_driver
xtrim1 trim_source trim1 vdd 0 pin_driver
xtrim0 trim_source trim0 vdd 0 pin_driver
Vpreset preset_source 0 0
xpreset preset_source preset_int vdd 0 pin_driver
Vhyst_on hyst_on_source 0 pwl(0 0 60u 0 60.005u 1.8)
xhyst_on hyst_on_source hyst_on vdd 0 pin_driver
Vhyst_sel hyst_sel_source 0 pwl(0 0 80u 0 80.005u 1.8)
xhyst_sel hyst_sel_source hyst_sel vdd 0 pin_driver

xbias pbias nbias bias_ok vdd 0 lgw_bias
xcore vref trim4 trim3 trim2 trim1 trim0 hyst_sel hyst_on preset_int en pbias nbias cmp_good vdd 0 lgw_core
xcmp_load cmp_good vdd 0 output_load

.tran 100n 100u

* nbias carries the sinks' gates and settles about 50 us after power-up.
* The tap's static shift with the sink on, referred to the rail through the divider ratio.
.meas tran rail find v(vdd) at=59.5u
.meas tran tap_off find v(xcore.tap) at=59.5u
.meas tran tap_on0 find v(xcore.tap) at=79.5u
.meas tran tap_on1 find v(xcore.tap) at=99.5u
.meas tran hysteresis_mv param='(1 - tap_on0 / tap_off) * rail * 1000'
.meas tran hysteresis_mv param='(1 - tap_on1 / tap_off) * rail * 1000'

* The tap's highest point within 1.5 us of hyst_on rising, above its value just before.
.meas tran tap_before find v(xcore.tap) at=59.9u
.meas tran tap_peak max v(xcore.tap) from=60u to=61.5u
.meas tran sink_kick_mv param='(tap_peak - tap_before) * 1000'

* The deck quits from its control block, because ngspice otherwise evaluates the measures a second
* time as it leaves and fails every param measure there.
.control
run
shell python3 $ROOT/lagrailwatch/cpu.py
quit
.endc

.end
