lagrailwatch power-on detector thresholds

.include fixture.sp
.include ../cells/lagrailwatch.sp

* The rail rises to 0.6 V in 60 us and sweeps at 1 mV/us to 1.45 V, visits the corner's rail,
* holds at 1.57 V for 100 us and sweeps down at 1 mV/us to 0.55 V, below the lowest allowed
* falling switch point.
Vrail rail_source 0 pwl(0 0 60u 0.6 910u 1.45 930u {vdd} 980u {vdd} 1000u 1.57 1100u 1.57 2120u 0.55)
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
save v(vdd) v(xdut.xpor.rail_good) v(rst_n)

* one sweep at each temperature
* The figures are echoed after the last sweep, each once per temperature under its row's name. A
* switch point that one sweep does not cross leaves its row with no figure at all, so the row fails
* rather than pass on the other temperatures or read a default.
set release_values = ( )
set fall_values = ( )
set hysteresis_values = ( )
set reset_values = ( )
set reset_found = 1
set release_found = 1
set fall_found = 1
foreach temperature -20 27 85
  option temp=$temperature
  tran 1u 2120u

  * switch points at half the rail
  let good_margin = v(xdut.xpor.rail_good) - 0.5 * v(vdd)

  * falls of the detector with the rail at 1.57 V or above
  let high_rail = v(vdd) ge 1.57
  let flagged = good_margin lt 0
  let points = length(time)
  let later = flagged[1,points-1]
  let earlier = flagged[0,points-2]
  let high_later = high_rail[1,points-1]
  let high_rail_falls = mean(((later - earlier) gt 0) * high_later) * (points - 1)
  print high_rail_falls

  * first release of rst_n on the way up
  let reset_margin = v(rst_n) - 0.5 * v(vdd)
  let reset_time = -1
  meas tran reset_time when reset_margin=0 rise=1 from=60u to=1100u
  if reset_time > 0
    meas tran rail_at_reset find v(vdd) at=$&reset_time
    set reset_values = ( $reset_values $&rail_at_reset )
  else
    set reset_found = 0
  end

  let rise_time = -1
  let fall_time = -1
  meas tran rise_time when good_margin=0 rise=1 from=60u to=1100u
  meas tran fall_time when good_margin=0 fall=1 from=1100u to=2120u
  if rise_time > 0
    meas tran rail_at_rise find v(vdd) at=$&rise_time
    set release_values = ( $release_values $&rail_at_rise )
  else
    set release_found = 0
  end
  if fall_time > 0
    meas tran rail_at_fall find v(vdd) at=$&fall_time
    set fall_values = ( $fall_values $&rail_at_fall )
  else
    set fall_found = 0
  end
  if rise_time > 0 and fall_time > 0
    let hysteresis = (rail_at_rise - rail_at_fall) * 1000
    set hysteresis_values = ( $hysteresis_values $&hysteresis )
  end
  echo "temperature $temperature done"
  destroy all
end

* figures
if $release_found = 1
  foreach value $release_values
    echo "por_release_v = $value"
  end
end
if $fall_found = 1
  foreach value $fall_values
    echo "por_fall_v = $value"
  end
end
if $reset_found = 1
  foreach value $reset_values
    echo "sweep_reset_release_v = $value"
  end
end
if $release_found = 1 and $fall_found = 1
  foreach value $hysteresis_values
    echo "por_hysteresis_mv = $value"
  end
end
shell python3 $ROOT/lagrailwatch/cpu.py
.endc

.end
