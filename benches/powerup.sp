lagrailwatch power-up, late reference and brown-out

.include fixture.sp
.include ../cells/lagrailwatch.sp

* ramp_time is the rail's rise from 0 V, recovery_time the rise from a brown-out
.param ramp_time=10u
.param brownout_at=1
.param recovery_time=10u
.param vref_low=0.6
.param vref_at=0

Vrail rail_source 0 pwl(0 0 {ramp_time} {vdd} {brownout_at-5u} {vdd} {brownout_at-4u} 1.62 {brownout_at} 1.62 {brownout_at+0.8u} 0.6
+ {brownout_at+20.8u} 0.6 {brownout_at+20.8u+recovery_time} {vdd})
Rrail rail_source vdd 1

Vref_source vref_source 0 pwl(0 {vref_low} {vref_at+1n} {vref_low} {vref_at+1u} 0.6)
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

xdut vdd 0 vref en hyst_sel trim4 trim3 trim2 trim1 trim0 preset cmp_out rst_n por_n lagrailwatch
xcmp_load cmp_out vdd 0 output_load
xrst_load rst_n vdd 0 output_load
xpor_load por_n vdd 0 output_load

* a unit mirror of the bias shows its current
* Its drain sits 0.4 V below the rail, so that the reading does not drift with the rail's own rise.
xbias_probe probe xdut.pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vprobe probe probe_level 0
Bprobe_level probe_level 0 v = max(v(vdd) - 0.4, 0)

.control

* cases: 1 ramp of 10 us, 2 ramp of 1 ms, 3 vref late, 4 and 5 brown-out recovered on both ramps,
* 6 vref held at 0.45 V through a 1 ms ramp
foreach case 1 2 3 4 5 6
  if $case = 1
    alterparam ramp_time=10u
    alterparam brownout_at=1
    alterparam vref_low=0.6
    alterparam vref_at=0
    reset
    tran 100n 80u
    let rise_start = 0
    let rise_end = 10u
  end
  if $case = 2
    alterparam ramp_time=1m
    alterparam brownout_at=1
    alterparam vref_low=0.6
    alterparam vref_at=0
    reset
    tran 100n 1.1m
    let rise_start = 0
    let rise_end = 1m
  end
  if $case = 3
    alterparam ramp_time=10u
    alterparam brownout_at=1
    alterparam vref_low=0
    alterparam vref_at=10u
    reset
    tran 100n 80u
    let rise_start = 0
    let rise_end = 10u
  end
  if $case = 4
    alterparam ramp_time=10u
    alterparam brownout_at=70u
    alterparam recovery_time=10u
    alterparam vref_low=0.6
    alterparam vref_at=0
    reset
    tran 100n 160u
    let rise_start = 90.8u
    let rise_end = 100.8u
  end
  if $case = 5
    alterparam ramp_time=10u
    alterparam brownout_at=70u
    alterparam recovery_time=1m
    alterparam vref_low=0.6
    alterparam vref_at=0
    reset
    tran 100n 1.18m
    let rise_start = 90.8u
    let rise_end = 1.0908m
  end
  if $case = 6
    alterparam ramp_time=1m
    alterparam brownout_at=1
    alterparam vref_low=0.45
    alterparam vref_at=1.05m
    reset
    tran 100n 1.15m
    let rise_start = 0
    let rise_end = 1m
  end

  * highest rst_n over rail from 0.6 to 1.50 V on the rising part
  let rising = (time ge rise_start) * (time le rise_end) * (v(vdd) ge 0.6) * (v(vdd) le 1.5)
  let hold_ratio = vecmax(rising * v(rst_n) / (v(vdd) + 1e-3))

  * release, and the comparator's last rising crossing before it
  * The margin reads the ramp ahead of the 1 Ohm source. On the 10 us ramps both events come on
  * the flat rail, where v(vdd) would only compare the macro's own switching current at two instants.
  let release_time = 0
  let release_rail = 0
  let release_source = 0
  let compare_time = 1
  let compare_source = 10
  meas tran release_time when v(rst_n)=0.75 rise=1 from=$&rise_start
  meas tran release_rail find v(vdd) at=$&release_time
  meas tran release_source find v(rail_source) at=$&release_time
  meas tran compare_time when v(cmp_out)=0.75 rise=last from=$&rise_start to=$&release_time
  meas tran compare_source find v(rail_source) at=$&compare_time
  let release_v = release_rail
  let release_margin_mv = (release_source - compare_source) * 1000

  * bias settled within 10 % of its final current
  let bias = abs(i(Vprobe))
  let bias_final = bias[length(bias) - 1]
  let unsettled = (abs(bias - bias_final) gt 0.1 * bias_final) * (time le release_time)
  let bias_settled_time = vecmax(time * unsettled)
  let bias_lead_us = (release_time - bias_settled_time) * 1e6

  echo case $case
  if $case = 6
    let low_vref_release_v = release_rail
    let low_vref_hold_ratio = hold_ratio
    print low_vref_release_v low_vref_hold_ratio
  else
    print hold_ratio release_v release_margin_mv bias_lead_us
  end
end
.endc

.end
