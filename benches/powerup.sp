lagrailwatch power-up, late reference, brown-out and static rising trip

.include fixture.sp
.include ../cells/lagrailwatch.sp

* rail
* The rail rises from 0 V at the slope of a ramp of ramp_time to vdd, but crosses slow_start to
* slow_end, which holds every corner's rising trip, at 0.2 mV/us. It then drops to 0.6 V for 20 us
* and recovers the same way at the slope of recovery_time from 0.6 V to vdd. Last, a dip to 1.45 V
* sets the hysteresis again, and the rail crosses the rising trip once more at 0.2 mV/us, where
* the comparator gives the static rising trip. slow_held 0 drops the slow segments.
.param ramp_time=10u
.param recovery_time=10u
.param slow_held=1
.param slow_start=1.51
.param slow_end=1.56
.param slow_time={slow_held ? (slow_end - slow_start) / 200 : (slow_end - slow_start) * ramp_time / vdd}
.param powerup_slow={ramp_time * slow_start / vdd}
.param powerup_end={powerup_slow + slow_time + ramp_time * (vdd - slow_end) / vdd}
.param brownout_after=30u
.param brownout_at={powerup_end + brownout_after}
.param recovery_at={brownout_at + 25.8u}
.param recovery_slow={recovery_at + recovery_time * (slow_start - 0.6) / (vdd - 0.6)}
.param recovery_end={recovery_slow + slow_time + recovery_time * (vdd - slow_end) / (vdd - 0.6)}
.param dip_at={recovery_end + 30u}
.param static_slow={dip_at + 7u}

Vrail rail_source powerdown pwl(0 0 {powerup_slow} {slow_start} {powerup_slow + slow_time} {slow_end} {powerup_end} {vdd}
+ {brownout_at} {vdd} {brownout_at + 1u} 1.62 {brownout_at + 5u} 1.62 {brownout_at + 5.8u} 0.6 {recovery_at} 0.6
+ {recovery_slow} {slow_start} {recovery_slow + slow_time} {slow_end} {recovery_end} {vdd}
+ {dip_at} {vdd} {dip_at + 1u} 1.45 {dip_at + 6u} 1.45 {static_slow} {slow_start} {static_slow + 250u} {slow_end}
+ {static_slow + 251u} {vdd})
Rrail rail_source vdd 1

* power-down to 0 V
* A second source in series takes the rail from vdd to 0 V in 10 us at powerdown_at, holds it
* there for 10 us and gives it back in 10 us. Its default time lies beyond every run.
.param powerdown_at=1
Vpowerdown 0 powerdown pwl(0 0 {powerdown_at} 0 {powerdown_at + 10u} {vdd} {powerdown_at + 20u} {vdd}
+ {powerdown_at + 30u} 0)

* crossing resolution
* A triangle on a node of its own puts a breakpoint every resolve_step on each slow segment, so
* that the solver can't stride over a crossing there. At 0.2 mV/us a step of 12.5 ns is 0.0025 mV
* of rail. The step alone does not settle the crossings. With the default tolerances halving it
* moved them by up to 0.06 mV at ff_hot, so the deck sets reltol and trtol of its own, with which
* halving it moves no crossing by more than 0.002 mV.
.option reltol=1e-5 trtol=1
.param resolve_step=12.5n
.param resolve_count={floor(slow_time / (2 * resolve_step)) + 1}
Vresolve_powerup resolve_powerup 0 pulse(0 1 {powerup_slow} {resolve_step} {resolve_step} 0 {2 * resolve_step} {resolve_count})
Vresolve_recovery resolve_recovery 0 pulse(0 1 {recovery_slow} {resolve_step} {resolve_step} 0 {2 * resolve_step} {resolve_count})
Vresolve_static resolve_static 0 pulse(0 1 {static_slow} {resolve_step} {resolve_step} 0 {2 * resolve_step} {floor(250u / (2 * resolve_step)) + 1})
Rresolve_powerup resolve_powerup 0 1k
Rresolve_recovery resolve_recovery 0 1k
Rresolve_static resolve_static 0 1k

* segment marker for the measures
* 1 while the rail rises from 0 V, 2 while it recovers, 3 on the slow segment after the dip
Vphase phase 0 pwl(0 1 {powerup_end} 1 {powerup_end + 1n} 0 {recovery_at} 0 {recovery_at + 1n} 2
+ {recovery_end} 2 {recovery_end + 1n} 0 {static_slow} 0 {static_slow + 1n} 3 {static_slow + 250u} 3
+ {static_slow + 250u + 1n} 0)

* reference, held at vref_low until vref_late after the rail has reached vdd
.param vref_low=0.6
.param vref_late=20u
Vref_source vref_source 0 pwl(0 {vref_low} {powerup_end + vref_late} {vref_low} {powerup_end + vref_late + 1u} 0.6)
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

* a unit mirror of the bias shows its current
* Its drain sits 0.4 V below the rail, so that the reading does not drift with the rail's own rise.
xbias_probe probe xdut.pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vprobe probe probe_level 0
Bprobe_level probe_level 0 v = max(v(vdd) - 0.4, 0)
xnbias_probe nprobe xdut.nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vnprobe nprobe 0 0.4

.control
save v(vdd) v(rail_source) v(phase) v(rst_n) v(cmp_out) v(ov) i(Vprobe) i(Vnprobe)

* static rising trip, power-up and recovery on 10 us ramps
* The first case alone runs on to the dip and the last slow segment, and every release margin of
* the run is taken against the trip that it reads there.
tran 500n 880u
meas tran powerup_done when v(phase)=0.5 fall=1
meas tran recovery_from when v(phase)=1.5 rise=1
meas tran static_from when v(phase)=2.5 rise=1
meas tran static_to when v(phase)=2.5 fall=1
meas tran static_time when v(cmp_out)=0.75 rise=1 from=$&static_from to=$&static_to
meas tran static_trip_v find v(vdd) at=$&static_time

* The margins compare two instants of the forced ramp, read before the source resistor, because
* each edge's own load current dips the pin by tens of microvolts as it is timed.
meas tran static_ramp_v find v(rail_source) at=$&static_time
set static_ramp = "$&static_ramp_v"
print static_trip_v

foreach case 1 2 3 4
  if $case = 2
    alterparam ramp_time=1m
    alterparam recovery_time=1m
    reset
    tran 500n 2.52m
    meas tran powerup_done when v(phase)=0.5 fall=1
    meas tran recovery_from when v(phase)=1.5 rise=1
  end
  if $case = 3
    alterparam ramp_time=10u
    alterparam slow_held=0
    alterparam brownout_after=1
    alterparam vref_low=0
    reset

    * The last two cases read no crossing on a slow segment, so they return to the default
    * tolerances, which saves about a quarter of the bench's time.
    option reltol=1e-3 trtol=7
    tran 100n 80u
    meas tran powerup_done when v(phase)=0.5 fall=1
  end
  if $case = 4
    alterparam ramp_time=1m
    alterparam vref_low=0.45
    alterparam vref_late=50u
    reset
    option reltol=1e-3 trtol=7
    tran 500n 1.15m
    meas tran powerup_done when v(phase)=0.5 fall=1
  end

  * highest rst_n over rail from 0.6 to 1.50 V on every rise of the rail
  let rising = (v(phase) gt 0.5) * (v(phase) lt 2.5) * (v(vdd) ge 0.6) * (v(vdd) le 1.5)
  let hold_ratio = vecmax(rising * v(rst_n) / (v(vdd) + 1e-3))

  * release from 0 V
  meas tran release_time when v(rst_n)=0.75 rise=1
  meas tran release_v find v(vdd) at=$&release_time

  * bias settled within 10 % of its current 25 us after the ramp
  * A bias still outside the band after release moves the settling past it, so the lead goes negative.
  let bias = abs(i(Vprobe))
  let final_at = powerup_done + 25u
  meas tran bias_at_final find i(Vprobe) at=$&final_at
  let bias_final = abs(bias_at_final)
  let unsettled = (abs(bias - bias_final) gt 0.1 * bias_final) * (time le final_at)
  let bias_settled_time = vecmax(time * unsettled)
  let bias_lead_us = (release_time - bias_settled_time) * 1e6

  * ov pulses above half the rail once the rail is at 0.6 V or above
  let over = (v(ov) gt 0.5 * v(vdd)) * (v(vdd) ge 0.6)
  let points = length(time)
  let over_later = over[1,points-1]
  let over_earlier = over[0,points-2]
  let ov_pulses = mean((over_later - over_earlier) gt 0) * (points - 1) + over[0]

  echo case $case
  echo "ov_pulses = $&ov_pulses"
  if $case le 2
    meas tran recovery_time when v(rst_n)=0.75 rise=1 from=$&recovery_from
    meas tran recovery_release_v find v(vdd) at=$&recovery_time
    meas tran release_ramp_v find v(rail_source) at=$&release_time
    meas tran recovery_ramp_v find v(rail_source) at=$&recovery_time
    let release_margin_mv = (release_ramp_v - $static_ramp) * 1000
    let recovery_margin_mv = (recovery_ramp_v - $static_ramp) * 1000
    print hold_ratio release_v bias_lead_us
    echo "release_v = $&recovery_release_v"
    echo "release_margin_mv = $&release_margin_mv"
    echo "release_margin_mv = $&recovery_margin_mv"
  end
  if $case = 3
    print hold_ratio release_v bias_lead_us
  end
  if $case = 4
    let low_vref_release_v = release_v
    let low_vref_hold_ratio = hold_ratio
    print low_vref_release_v low_vref_hold_ratio
  end
end

* power-down to 0 V and back
* The rail rises from 0 V in 10 us, falls to 0 V in 10 us at 80 us, stays there for 10 us and rises
* again in 10 us. Each unit current is read against its value just before the fall.
alterparam ramp_time=10u
alterparam vref_low=0.6
alterparam vref_late=20u
alterparam powerdown_at=80u
reset
option reltol=1e-3 trtol=7
tran 100n 170u
meas tran restart_release when v(rst_n)=0.75 rise=1 from=100u
meas tran restart_release_v find v(vdd) at=$&restart_release
meas tran pbias_before find i(Vprobe) at=79.9u
meas tran nbias_before find i(Vnprobe) at=79.9u
let restarted = time ge 100u
let pbias_unsettled = (abs(abs(i(Vprobe)) - abs(pbias_before)) gt 0.1 * abs(pbias_before)) * restarted
let nbias_unsettled = (abs(abs(i(Vnprobe)) - abs(nbias_before)) gt 0.1 * abs(nbias_before)) * restarted
let pbias_lead_us = (restart_release - vecmax(time * pbias_unsettled)) * 1e6
let nbias_lead_us = (restart_release - vecmax(time * nbias_unsettled)) * 1e6
let restart_bias_lead_us = (pbias_lead_us lt nbias_lead_us) * pbias_lead_us + (pbias_lead_us ge nbias_lead_us) * nbias_lead_us
print restart_release_v pbias_lead_us nbias_lead_us restart_bias_lead_us
shell python3 $ROOT/lagrailwatch/cpu.py
.endc

.end
