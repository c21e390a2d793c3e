lagrailwatch hysteresis for both presets

.include fixture.sp
.include ../cells/lagrailwatch.sp

* rail ramps through the falling trip, then back up through the rising trip, once per preset
Vrail rail_source 0 pwl(0 0 10u {vdd} 50u {vdd} 51u 1.53 81u 1.47 126u 1.56
+ 128u 1.56 129u 1.53 159u 1.47 204u 1.56)
Rrail rail_source vdd 1

Vref_source vref_source 0 0.600
Rref vref_source vref 20k
Ven en_source 0 1.8
xen en_source en vdd 0 pin_driver
Vhyst hyst_source 0 pwl(0 0 127u 0 127.005u 1.8)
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

.tran 100n 206u

.control
run

* preset 0, 28 mV nominal
meas tran fall0_v find v(vdd) when v(rst_n)=0.75 fall=1 from=51u to=81u
meas tran rise0_v find v(vdd) when v(rst_n)=0.75 rise=1 from=81u to=126u
let hysteresis_mv = (rise0_v - fall0_v) * 1000
print hysteresis_mv

* preset 1, 36 mV nominal
meas tran fall1_v find v(vdd) when v(rst_n)=0.75 fall=1 from=129u to=159u
meas tran rise1_v find v(vdd) when v(rst_n)=0.75 rise=1 from=159u to=204u
let hysteresis_mv = (rise1_v - fall1_v) * 1000
print hysteresis_mv
.endc

.end
