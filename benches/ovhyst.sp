lagrailwatch overvoltage hysteresis at three codes and three temperatures

.include fixture.sp
.include ../cells/lagrailwatch.sp

* rail up to the corner's supply for the bias to settle, then parked at 2.22 V, above the
* overvoltage trip of every code
Vrail rail_source 0 pwl(0 0 10u {vdd} 50u {vdd} 52u 2.22)
Rrail rail_source vdd 1

Vref_source vref_source 0 0.600
Rref vref_source vref 20k
Ven en_source 0 1.8
xen en_source en vdd 0 pin_driver
Vhyst hyst_source 0 0
xhyst hyst_source hyst_sel vdd 0 pin_driver
Vtrim trim_source 0 0
xtrim4 trim_source trim4 vdd 0 pin_driver
xtrim3 trim_source trim3 vdd 0 pin_driver
xtrim2 trim_source trim2 vdd 0 pin_driver
xtrim1 trim_source trim1 vdd 0 pin_driver
xtrim0 trim_source trim0 vdd 0 pin_driver

* For each code in turn preset holds the source off while the tap is read, then lets the
* overvoltage state turn it on: codes 10000 from 52 us, 00000 from 66.5 us and 01111 from 86.5 us.
Vpreset preset_source 0 pwl(0 0 49.5u 0 49.505u 1.8 56u 1.8 56.005u 0 66u 0 66.005u 1.8 76u 1.8
+ 76.005u 0 86u 0 86.005u 1.8 96u 1.8 96.005u 0)
xpreset preset_source preset vdd 0 pin_driver
Vovtrim_msb ovtrim_msb 0 pwl(0 1.8 66.5u 1.8 66.505u 0)
Vovtrim_rest ovtrim_rest 0 pwl(0 0 86.5u 0 86.505u 1.8)
xovtrim4 ovtrim_msb ovtrim4 vdd 0 pin_driver
xovtrim3 ovtrim_rest ovtrim3 vdd 0 pin_driver
xovtrim2 ovtrim_rest ovtrim2 vdd 0 pin_driver
xovtrim1 ovtrim_rest ovtrim1 vdd 0 pin_driver
xovtrim0 ovtrim_rest ovtrim0 vdd 0 pin_driver

xdut vdd 0 vref en hyst_sel trim4 trim3 trim2 trim1 trim0 preset cmp_out rst_n por_n
+ ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 ovcmp_out ov lagrailwatch
xcmp_load cmp_out vdd 0 output_load
xrst_load rst_n vdd 0 output_load
xpor_load por_n vdd 0 output_load
xovcmp_load ovcmp_out vdd 0 output_load
xov_load ov vdd 0 output_load

* The hysteresis is the tap's static shift with the source on, referred to the rail through the
* divider ratio read with it off at the same rail, as for the brown-out path. A ramp would add the
* comparator's and the deglitch's lag to the reading.
.control
save v(vdd) v(xdut.xovcore.tap)
set values = ( )
foreach temperature -20 27 85
  option temp=$temperature
  tran 100n 106u
  meas tran rail_high find v(vdd) at=55.5u
  meas tran off_high find v(xdut.xovcore.tap) at=55.5u
  meas tran on_high find v(xdut.xovcore.tap) at=65.5u
  meas tran rail_nominal find v(vdd) at=75.5u
  meas tran off_nominal find v(xdut.xovcore.tap) at=75.5u
  meas tran on_nominal find v(xdut.xovcore.tap) at=85.5u
  meas tran rail_low find v(vdd) at=95.5u
  meas tran off_low find v(xdut.xovcore.tap) at=95.5u
  meas tran on_low find v(xdut.xovcore.tap) at=105.5u
  let high = (on_high - off_high) / off_high * rail_high * 1000
  let nominal = (on_nominal - off_nominal) / off_nominal * rail_nominal * 1000
  let low = (on_low - off_low) / off_low * rail_low * 1000
  set values = ( $values $&high $&nominal $&low )
  destroy all
end

* figures, one for each code and temperature
foreach value $values
  echo "ov_hysteresis_mv = $value"
end
shell python3 $ROOT/lagrailwatch/cpu.py
.endc

.end
