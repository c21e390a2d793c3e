lagrailwatch ripple immunity

.include fixture.sp
.include ../cells/lagrailwatch.sp

* square ripple of 100 mV around 1.62 V with 1 ns edges, 1 MHz then 50 MHz, then the same around
* 1.98 V, whose peaks reach 2.03 V, for the overvoltage path
Vrail rail_base 0 pwl(0 0 10u 1.62 50u 1.62 50.001u 1.57 65u 1.57 67u 1.93)
Vripple_slow rail_slow rail_base pulse(0 0.1 50u 1n 1n 499n 1u 10)
Vripple_fast rail_fast rail_slow pulse(0 0.1 60u 1n 1n 9n 20n 250)
Vripple_high_slow rail_high_slow rail_fast pulse(0 0.1 75u 1n 1n 499n 1u 10)
Vripple_high_fast rail_source rail_high_slow pulse(0 0.1 85u 1n 1n 9n 20n 250)
Rrail rail_source vdd 1

Vref_source vref_source 0 0.600
Rref vref_source vref 20k
Ven en_source 0 1.8
xen en_source en vdd 0 pin_driver
Vhyst hyst_source 0 1.8
xhyst hyst_source hyst_sel vdd 0 pin_driver
Vpreset preset_source 0 0
xpreset preset_source preset vdd 0 pin_driver

* code 11101 (-3) sets the trip near 1.52 V, the highest that a trimmed part may have
Vtrim_high trim_high 0 1.8
Vtrim_low trim_low 0 0
xtrim4 trim_high trim4 vdd 0 pin_driver
xtrim3 trim_high trim3 vdd 0 pin_driver
xtrim2 trim_high trim2 vdd 0 pin_driver
xtrim1 trim_low trim1 vdd 0 pin_driver
xtrim0 trim_high trim0 vdd 0 pin_driver

* ovtrim 00100 (+4) sets the overvoltage trip near 2.08 V, the lowest that a trimmed part may have
Vovtrim_high ovtrim_high 0 1.8
Vovtrim_low ovtrim_low 0 0
xovtrim4 ovtrim_low ovtrim4 vdd 0 pin_driver
xovtrim3 ovtrim_low ovtrim3 vdd 0 pin_driver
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

.tran 5n 91u

.control
run
meas tran ready find v(rst_n) at=49.9u
let window = time ge 50u
let flagged = (v(cmp_out) lt 0.81) * window
let reset_flagged = (v(rst_n) lt 0.81) * window
let points = length(time)
let later = flagged[1,points-1]
let earlier = flagged[0,points-2]
let comparator_flips = mean(abs(later - earlier)) * (points - 1)
let later_reset = reset_flagged[1,points-1]
let earlier_reset = reset_flagged[0,points-2]
let false_resets = mean((later_reset - earlier_reset) gt 0) * (points - 1)
* a reset or a bad decision already standing when the ripple starts counts too
let false_resets = false_resets + (ready lt 0.81)
print comparator_flips
print false_resets

* overvoltage events and decisions from the start of the ripple around 1.98 V
meas tran ov_ready find v(ovcmp_out) at=74.9u
let high_window = time ge 75u
let over = (v(ov) gt 0.99) * high_window
let over_decided = (v(ovcmp_out) lt 0.99) * high_window
let later_over = over[1,points-1]
let earlier_over = over[0,points-2]
let ov_events = mean((later_over - earlier_over) gt 0) * (points - 1)
let later_decided = over_decided[1,points-1]
let earlier_decided = over_decided[0,points-2]
let ov_comparator_flips = mean(abs(later_decided - earlier_decided)) * (points - 1)
let ov_comparator_flips = ov_comparator_flips + (ov_ready lt 0.99)
print ov_events
print ov_comparator_flips
shell python3 $ROOT/lagrailwatch/cpu.py
.endc

.end
