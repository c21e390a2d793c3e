lagrailwatch whole-circuit sequence

.include fixture.sp
.include ../cells/lagrailwatch.sp

* rail
Vrail rail_base 0 pwl(0 0 10u 1.62 50u 1.62 51u 1.50 106u 1.50 107u {vdd} 116u {vdd} 117u 1.62
+ 135u 1.62 135.001u 1.57 142u 1.57 142.001u 1.62
+ 145u 1.62 145.1u 1.40 147.1u 1.40 147.2u 1.62
+ 157u 1.62 159u 0 165u 0 175u 1.62 216u 1.62 217u 1.53 247u 1.47 249u 1.47 250u 2.10 304u 2.10 305u {vdd}
+ 310u {vdd} 310.1u 2.2 311.9u 2.2 312u {vdd})
Vripple_slow rail_slow rail_base pulse(0 0.1 135u 1n 1n 499n 1u 5)
Vripple_fast rail_source rail_slow pulse(0 0.1 140u 1n 1n 9n 20n 100)
Rrail rail_source vdd 1

* reference and tester inputs
* A reference set 1.6 % high gives a part that needs a code near +4, whose trip would be 1.524 V
* if the code were lost.
.param vref_level=0.600
Vref_source vref_source 0 {vref_level}
Rref vref_source vref 20k
Ven en_source 0 pwl(0 1.8 120u 1.8 120.005u 0 125u 0 125.005u 1.8)
xen en_source en vdd 0 pin_driver
Vhyst hyst_source 0 0
xhyst hyst_source hyst_sel vdd 0 pin_driver

* trim logic and its store
* The logic's 2 MHz clock is a digital oscillator, because it reaches only the trim logic in
* Icarus, and each corner of an analog clock source was a breakpoint that cost the whole macro
* about 20 time points.
Vclock_control clock_control 0 0
Aclock clock_control clock_d oscillator
.model oscillator d_osc(cntl_array=[0 1] freq_array=[2e6 2e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n)
Vstart start_source 0 pwl(0 0 55u 0 55.005u 1.8 57u 1.8 57.005u 0 252u 0 252.005u 1.8 254u 1.8 254.005u 0)
Rstart start_source start 1k
Cstart start 0 20f
* target rises after the brown-out search and the checks that follow it, so the overvoltage
* code is searched last with the rail forced to 2.10 V
Vtarget target_source 0 pwl(0 0 249u 0 249.005u 1.8)
Rtarget target_source target 1k
Ctarget target 0 20f
Vload_store load_store 0 0
Vstore store 0 0
Adigitise [por_sensed start target cmp_sensed ovcmp_sensed store load_store store store store store store
+ store store store store store]
+ [por_d start_d target_d cmp_d ovcmp_d tester_preset_d load_d store4_d store3_d store2_d store1_d store0_d
+ ovstore4_d ovstore3_d ovstore2_d ovstore1_d ovstore0_d] digitise
.model digitise adc_bridge(in_low=0.7 in_high=0.7)
Atrim [clock_d por_d start_d target_d cmp_d ovcmp_d tester_preset_d load_d store4_d store3_d store2_d store1_d store0_d
+ ovstore4_d ovstore3_d ovstore2_d ovstore1_d ovstore0_d]
+ [trim4_d trim3_d trim2_d trim1_d trim0_d ovtrim4_d ovtrim3_d ovtrim2_d ovtrim1_d ovtrim0_d preset_d done_d] harness
* The logic's outputs leave 250 ns after the event that makes them, longer than the largest time
* step, so that d_cosim never has to cut back a step that has already passed a clock edge.
.model harness d_cosim delay=250n simulation="ivlng" sim_args=["$ROOT/build/rtl/trim_harness.vvp"]
Adrive [trim4_d trim3_d trim2_d trim1_d trim0_d ovtrim4_d ovtrim3_d ovtrim2_d ovtrim1_d ovtrim0_d preset_d done_d]
+ [trim4_logic trim3_logic trim2_logic trim1_logic trim0_logic ovtrim4_logic ovtrim3_logic ovtrim2_logic ovtrim1_logic
+ ovtrim0_logic preset_logic done] drive
.model drive dac_bridge(out_low=0 out_high=1.8 t_rise=1n t_fall=1n)
Rdone done 0 1meg
xtrim4 trim4_logic trim4 vdd 0 pin_driver
xtrim3 trim3_logic trim3 vdd 0 pin_driver
xtrim2 trim2_logic trim2 vdd 0 pin_driver
xtrim1 trim1_logic trim1 vdd 0 pin_driver
xtrim0 trim0_logic trim0 vdd 0 pin_driver
xovtrim4 ovtrim4_logic ovtrim4 vdd 0 pin_driver
xovtrim3 ovtrim3_logic ovtrim3 vdd 0 pin_driver
xovtrim2 ovtrim2_logic ovtrim2 vdd 0 pin_driver
xovtrim1 ovtrim1_logic ovtrim1 vdd 0 pin_driver
xovtrim0 ovtrim0_logic ovtrim0 vdd 0 pin_driver
xpreset preset_logic preset vdd 0 pin_driver

* macro and its loads

xdut vdd 0 vref en hyst_sel trim4 trim3 trim2 trim1 trim0 preset cmp_out rst_n por_n
+ ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 ovcmp_out ov lagrailwatch
xcmp_load cmp_out cmp_sensed vdd 0 sensed_output_load
xrst_load rst_n vdd 0 output_load
xpor_load por_n por_sensed vdd 0 sensed_output_load
xovcmp_load ovcmp_out ovcmp_sensed vdd 0 sensed_output_load
xov_load ov vdd 0 output_load

* This bench solves with Sparse, because under KLU its first 60 us took over three times as long.
.option sparse
.tran 100n 330u

.control
run

* waveforms for the demo plot, written into the run's folder
set wr_singlescale
set wr_vecnames
wrdata waveforms.txt v(vdd) v(rst_n) v(por_n) v(cmp_out) v(done)

let errors = 0

* code 00000 releases reset at 1.62 V
meas tran rst_a find v(rst_n) at=48u
meas tran por_a find v(por_n) at=48u
meas tran done_a find v(done) at=48u
meas tran code_a_max max v(trim4) from=44u to=48u
if rst_a < 1.2 or por_a < 1.2 or done_a > 0.9 or code_a_max > 0.5
  let errors = errors + 1
  echo step untrimmed_release failed
end

* search at the forced 1.50 V
meas tran done_b find v(done) at=105u
meas tran preset_b max v(preset) from=52u to=105u
if done_b < 0.9 or preset_b < 1.0
  let errors = errors + 1
  echo step search failed
end
meas tran code4 find v(trim4) at=105u
meas tran code3 find v(trim3) at=105u
meas tran code2 find v(trim2) at=105u
meas tran code1 find v(trim1) at=105u
meas tran code0 find v(trim0) at=105u
let code = 16 * (code4 gt 0.75) + 8 * (code3 gt 0.75) + 4 * (code2 gt 0.75) + 2 * (code1 gt 0.75) + (code0 gt 0.75)
let trim_code = code - 32 * (code gt 15)
print trim_code

* release at the corner's rail
meas tran rst_c find v(rst_n) at=115u
if rst_c < 1.1
  let errors = errors + 1
  echo step trimmed_release failed
end

* en dropped and raised at 1.62 V
meas tran rst_d min v(rst_n) from=119u to=135u
if rst_d < 1.3
  let errors = errors + 1
  echo step enable_toggle failed
end

* ripple at 1 and 50 MHz
meas tran rst_e min v(rst_n) from=135u to=144u
if rst_e < 1.3
  let errors = errors + 1
  echo step ripple failed
end

* dip to 1.40 V asserts within 1 us and recovers
meas tran rst_f min v(rst_n) from=145u to=146u
meas tran rst_g find v(rst_n) at=155u
if rst_f > 0.42 or rst_g < 1.3
  let errors = errors + 1
  echo step dip failed
end

* power cycle keeps the stored code
meas tran por_h find v(por_n) at=164u
meas tran rst_h max v(rst_n) from=159u to=165u
meas tran stored4 find v(trim4) at=214u
meas tran stored3 find v(trim3) at=214u
meas tran stored2 find v(trim2) at=214u
meas tran stored1 find v(trim1) at=214u
meas tran stored0 find v(trim0) at=214u
let stored = 16 * (stored4 gt 0.81) + 8 * (stored3 gt 0.81) + 4 * (stored2 gt 0.81) + 2 * (stored1 gt 0.81) + (stored0 gt 0.81)
meas tran rst_i find v(rst_n) at=214u
if por_h > 0.3 or rst_h > 0.5 or stored ne code or rst_i < 1.3
  let errors = errors + 1
  echo step power_cycle failed
end

* release after the power cycle comes above the falling limit
let release_after_cycle = 0
meas tran release_after_cycle find v(vdd) when v(rst_n)=0.81 rise=1 from=165u
if release_after_cycle < 1.50
  let errors = errors + 1
  echo step release_after_cycle failed
end

* falling trip with the stored code
let trip_after_cycle = 0
meas tran trip_after_cycle find v(vdd) when v(rst_n)=0.75 fall=1 from=217u
if trip_after_cycle < 1.48 or trip_after_cycle > 1.52
  let errors = errors + 1
  echo step trip_after_cycle failed
end

* overvoltage search at the forced 2.10 V, which leaves the brown-out code as it was
meas tran done_j find v(done) at=302u
meas tran preset_j max v(preset) from=253u to=302u
meas tran ovcode4 find v(ovtrim4) at=302u
meas tran ovcode3 find v(ovtrim3) at=302u
meas tran ovcode2 find v(ovtrim2) at=302u
meas tran ovcode1 find v(ovtrim1) at=302u
meas tran ovcode0 find v(ovtrim0) at=302u
meas tran kept4 find v(trim4) at=302u
meas tran kept3 find v(trim3) at=302u
meas tran kept2 find v(trim2) at=302u
meas tran kept1 find v(trim1) at=302u
meas tran kept0 find v(trim0) at=302u
let kept = 16 * (kept4 gt 1.05) + 8 * (kept3 gt 1.05) + 4 * (kept2 gt 1.05) + 2 * (kept1 gt 1.05) + (kept0 gt 1.05)
let ovcode = 16 * (ovcode4 gt 1.05) + 8 * (ovcode3 gt 1.05) + 4 * (ovcode2 gt 1.05) + 2 * (ovcode1 gt 1.05) + (ovcode0 gt 1.05)
let ov_trim_code = ovcode - 32 * (ovcode gt 15)
print ov_trim_code
if done_j < 0.9 or preset_j < 1.0 or kept ne code
  let errors = errors + 1
  echo step ov_search failed
end

* a surge to 2.20 V raises ov within 1 us, and ov falls again after it
meas tran ov_quiet max v(ov) from=306u to=310u
meas tran ov_surge max v(ov) from=310u to=311u
meas tran ov_after find v(ov) at=329u
if ov_quiet > 0.3 or ov_surge < 1.3 or ov_after > 0.3
  let errors = errors + 1
  echo step surge failed
end

let sequence_errors = errors
print sequence_errors
shell python3 $ROOT/lagrailwatch/cpu.py
.endc

.end
