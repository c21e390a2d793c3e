lagrailwatch dip response

.include fixture.sp
.include ../cells/lagrailwatch.sp

* 2 us dips with 100 ns edges, first to 1.40 V, then to 1.20 and 1.15 V
* The deep dips lie below every trip and near the highest falls of the rail detector, so rst_n has
* to release once on the return, whichever path held it.
Vrail rail_source 0 pwl(0 0 10u {vdd} 50u {vdd} 50.1u 1.40 52.1u 1.40 52.2u {vdd}
+ 70u {vdd} 70.1u 1.20 72.1u 1.20 72.2u {vdd} 100u {vdd} 100.1u 1.15 102.1u 1.15 102.2u {vdd})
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

.tran 20n 130u

.meas tran ready find v(rst_n) at=49.9u
.meas tran asserted_time when v(rst_n)=0.7 fall=1 from=50u
.meas tran reset_delay_us param='(asserted_time - 50u) * 1e6'
.meas tran recovered find v(rst_n) at=61.9u

* headroom of the pmos bias line through both edges
* The window runs from just before the falling edge to 2 us after the rising edge.
.meas tran headroom_before find par('v(vdd) - v(xdut.pbias)') at=49.9u
.meas tran headroom_high max par('v(vdd) - v(xdut.pbias)') from=49.9u to=54.2u
.meas tran headroom_low min par('v(vdd) - v(xdut.pbias)') from=49.9u to=54.2u
.meas tran headroom_floor find par('v(vdd) - v(xdut.pbias)') at=52.05u
.meas tran bias_step_ratio param='max(headroom_high - headroom_before, headroom_before - headroom_low) / (vdd - 1.40)'

* The deck quits from its control block, because ngspice otherwise evaluates the measures a second
* time as it leaves and fails every param measure there.
.control
run

* resets after the first release that follows each deep dip
* A dip whose reset does not release before the next dip leaves both rows with no figure at all, so
* they fail rather than pass on the other dip.
let points = length(time)
let rst_margin = v(rst_n) - 0.5 * v(vdd)
let rst_low = rst_margin lt 0
let por_low = v(por_n) lt 0.5 * v(vdd)
let rst_falls = (rst_low[1,points-1] - rst_low[0,points-2]) gt 0
let por_falls = (por_low[1,points-1] - por_low[0,points-2]) gt 0
let later_time = time[1,points-1]
set repeat_values = ( )
set pulse_values = ( )
set release_found = 1
foreach start 70e-6 100e-6
  let release_time = -1
  let window_end = $start + 30e-6
  meas tran release_time when rst_margin=0 rise=1 from=$start to=$&window_end
  if release_time > 0
    let after = (later_time gt release_time) * (later_time lt window_end)
    let repeat_resets = mean(rst_falls * after) * (points - 1)
    let por_pulses = mean(por_falls * after) * (points - 1)
    set repeat_values = ( $repeat_values $&repeat_resets )
    set pulse_values = ( $pulse_values $&por_pulses )
  else
    set release_found = 0
  end
end
if $release_found = 1
  foreach value $repeat_values
    echo "deep_dip_repeat_resets = $value"
  end
  foreach value $pulse_values
    echo "deep_dip_por_pulses = $value"
  end
end
shell python3 $ROOT/lagrailwatch/cpu.py
quit
.endc

.end
