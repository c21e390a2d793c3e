# lagrailwatch

lagrailwatch is a trimmed brown-out and power-on-reset macro for the SKY130 process. It guards the
1.8 V rail of a frame-buffer SRAM on an image-sensor chip and is powered from that rail. Its reset
output `rst_n` is held low from a 0.6 V rail until the rail passes the rising trip, and falls again
within 1 us when the rail drops below 1.50 V. The falling trip is set once at 27 C by a 5-bit
two's-complement code, which a successive-approximation search finds while a tester forces the rail
to 1.50 V. An overvoltage trip, trimmed the same way to 2.10 V rising by a second code, raises `ov`
when the rail goes above it, so the macro closes the rail's window from both sides. The threshold
is proven against the cell that it protects: the critical charge of a 6T cell drawn under logic
rules is found by bisection across supply, fresh and with a gate-oxide breakdown, over the window
between the two trips. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the trim procedure, the characteristics and the
curves.

## Block diagram

```
 vdd (guarded rail and supply)
  |
  +-- lgw_bias ---- pbias, nbias ----------------------------+------------------+
  |   beta multiplier, start-up, bias_ok                     |                  |
  |        | bias_ok                                         v                  v
  |        v                          vref --> lgw_core --> cmp_good --> lgw_deglitch --> bor_good
  +-- lgw_por (detector, Schmitt,      trim[4:0] --> |  divider, 5-bit ladder,    | starved delay,
  |   AND bias_ok, AND vref_ok)        hyst_sel ---> |  tap tree, lvt comparator, | enable settle window,
  |        |                           en ---------> |  hysteresis sink           | cleared to bad
  |        | por_ok                    <-- hyst_on, preset_int -------------------+
  |        |
  |        |                          vref --> lgw_ovcore --> ov_good --> lgw_deglitch --> ov_ok
  |        |                        ovtrim[4:0] --> |  own divider and ladder,   | second instance,
  |        |                                        |  exchanged comparator,     | 36 fF, cleared
  |        |                                        |  hysteresis source         | to not over
  |        |                           <-- ov_hyst_on ---------------------------+
  |        v
  +-- lgw_reset: rst_n = por_ok AND (bor_good OR NOT en), por_n = por_ok, cmp_out = cmp_good AND por_ok,
                 ov = por_ok AND en AND NOT ov_ok, ovcmp_out = ov_good AND por_ok

 lgw_trim (SystemVerilog): clk, start, target, cmp_out, ovcmp_out, por_n --> trim[4:0], ovtrim[4:0], preset, done
```
## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit 7a71338, started on
2026-12-27 with an empty HOME. In that run signoff/lagrailwatch.toml, signoff/lgw_core.toml and
signoff/lgw_ovcore.toml all ended SIGNOFF PASS, with every row met and every planted fault
caught. The items that CI printed from `signoff/pending` were the overvoltage trim range against
the untrimmed spread, the reference detector's spread over mismatch, CI's own time, the
overvoltage crossings and the overvoltage path on a slow crossing. Later commits change documents,
`signoff/pending` and a comment in `cells/lgw_por.sp`. Each run writes its table to `build/signoff/NAME/spec/table.md`.

The Netlist column says what was simulated. In every bench of the macro, lgw_core and lgw_ovcore
are the Magic extractions of their drawn layouts and the other blocks are their schematics with
estimated wire loads (written "extracted cores"). signoff's own table words these rows "met on
the schematic", because not every block is drawn. The Qcrit rows simulate the 6T cell's
schematic alone. core_hysteresis and ovcore_hysteresis simulate each extracted core alone, with
lgw_bias's schematic for its bias. model_agreement and ov_model_agreement compare the
real-number model, with parameters from block simulations of the extracted cores, with the
transistors. The logic rows come from Icarus runs of the RTL around the model and from the routed
trim logic.

Rows marked with five corners in the Corners column run at sf_hot and fs_cold as well as at tt,
ss_cold and ff_hot, because the power-on path and the 6T cell weigh PMOS against NMOS devices.
The Other corners column gives the worst figure or the span over every corner of the row but tt.
The por rows read the rail detector at -20, 27 and 85 C in each corner's run, so each of their
figures spans three temperatures.

| Row | Limit | Corners | tt | Other corners | Netlist | Status |
|---|---|---|---|---|---|---|
| trip_fall_trimmed, falling trip after one trim at 27 C, at -20, 27 and 85 C, 10 mismatch samples | 1.48 to 1.52 V | 3 | 1.497 to 1.505 V | 1.498 to 1.507 V | extracted cores | met |
| trip_fall_untrimmed, falling trip at code 00000, 27 C, mean less and plus 3 sigma of 10 samples | reported | 3 | 1.435 to 1.556 V | 1.434 to 1.557 V | extracted cores | reported |
| hysteresis, both presets, static | 20 to 50 mV | 3 | 30.4 and 37.4 mV | 28.3 to 41.1 mV | extracted cores | met |
| sampled_hysteresis, both presets at -20, 27 and 85 C on the trim samples (project row) | 20 to 50 mV | 3 | 28.6 to 42.1 mV | 27.7 to 43.1 mV | extracted cores | met |
| core_hysteresis, both presets, lgw_core configuration | 20 to 50 mV | 3 | 30.6 and 37.3 mV | 28.5 to 41.0 mV | extracted core alone | met |
| core_sink_kick, tap's rise within 1.5 us of hyst_on rising, lgw_core configuration (project row, reported) | reported | 3 | 0.38 mV | 0.38 to 0.40 mV | extracted core alone | reported |
| ripple_immunity, resets at 1.62 V with 1 and 50 MHz ripple | 0 | 3 | 0 | 0 | extracted cores | met |
| ripple_flips, comparator flips in the same run (project row) | 0 | 3 | 0 | 0 | extracted cores | met |
| dip_response, reset after the start of a 2 us dip to 1.40 V | at most 1 us | 5 | 0.45 us | 0.58 us (ss_cold) | extracted cores | met |
| bias_step_ratio, largest step of vdd less pbias over the dip edge's height (project row) | at most 0.05 | 3 | 0.031 | 0.032 (ff_hot) | extracted cores | met |
| deep_dip_repeat_resets, falls of rst_n after its first release that follows a 2 us dip to 1.20 or 1.15 V (project row) | 0 | 5 | 0 | 0 | extracted cores | met |
| deep_dip_por_pulses, falls of por_n after that release (project row) | 0 | 5 | 0 | 0 | extracted cores | met |
| reset_hold, highest rst_n/vdd from 0.6 to 1.50 V | at most 0.3 | 5 | 1.1e-4 | 4.7e-4 (fs_cold) | extracted cores | met |
| reset_release, rail at release | at least 1.50 V | 5 | 1.532 V | 1.529 V (fs_cold) | extracted cores | met |
| release_margin, release less the static rising trip read in the same run, each crossing resolved to 0.0025 mV | at least 0 mV | 5 | 0.059 mV | 0.035 mV (ff_hot) | extracted cores | met |
| bias_startup, release after the bias settles within 10 %, on 10 us and 1 ms ramps that cross 1.51 to 1.56 V at 0.2 mV/us and on a 10 us ramp with vref 20 us late | at least 0 us | 5 | 17.6 us | 16.2 us (fs_cold) | extracted cores | met |
| bias_startup_restart, release after the pbias and nbias units settle within 10 % on a 10 us ramp back from 10 us at 0 V (project row) | at least 0 us | 5 | 5.2 us | 2.8 us (ff_hot) | extracted cores | met |
| reset_chatter, releases of rst_n after its first assertion on a fall at 0.1 mV/us and on a creep to 0.3 mV below the trip, both presets (project row) | 0 | 5 | 0 | 0 | extracted cores | met |
| chatter_comparator_edges, cmp_out edges after the first assertion in the same runs (project row, reported) | reported | 5 | 0 | 0 | extracted cores | reported |
| chatter_falling_trip, rail at the comparator's first fall on the 0.1 mV/us fall (project row, reported) | reported | 5 | 1.5007 V | 1.5004 to 1.5014 V | extracted cores | reported |
| late_reference, release with vref held at 0.45 V on a 1 ms ramp (project row) | at least 1.50 V | 3 | 1.80 V | 1.62 V (ss_cold) | extracted cores | met |
| vref_ok_rise, vref at which por_n rises on a slow sweep (project row) | 0.50 to 0.58 V | 5 | 0.544 V | 0.535 to 0.549 V | extracted cores | met |
| vref_ok_fall, vref at which por_n falls on the same sweep (project row) | 0.50 to 0.58 V | 5 | 0.536 V | 0.528 to 0.542 V | extracted cores | met |
| vref_ok_low_start, por_n over the rail with vref at 0.40 V (project row) | at most 0.1 | 5 | 2.9e-9 | 4.8e-9 (ff_hot) | extracted cores | met |
| por_release_v, rail at which the detector's Schmitt output rises on a slow sweep (project row) | 0.9 to 1.35 V | 5 | 1.022 to 1.224 V | 0.987 to 1.246 V | extracted cores | met |
| sweep_reset_release, rail at the first release of rst_n on the same rise, 1 mV/us from 0.6 V (project row) | at least 1.50 V | 5 | 1.541 to 1.654 V | 1.534 V (fs_cold) | extracted cores | met |
| por_fall_v, rail at which it falls on the same sweep down to 0.55 V (project row) | 0.65 to 1.30 V | 5 | 0.922 to 1.148 V | 0.884 to 1.171 V | extracted cores | met |
| por_high_rail_falls, falls of the detector with the rail held at 1.57 V (project row) | 0 | 5 | 0 | 0 | extracted cores | met |
| por_hysteresis_mv, rising less falling switch point of the detector (project row) | at least 50 mV | 5 | 76 mV | 74 mV (ss_cold) | extracted cores | met |
| qcrit_ratio, Qcrit at 1.48 V over Qcrit at 1.80 V | at least 0.65 | 5 | 0.743 | 0.716 (ff_hot) | schematic | met |
| qcrit_oxide_ratio, lowest Qcrit from 1.48 to 2.12 V with an oxide breakdown of 1e-6 A/V^5, over fresh Qcrit at 1.80 V (project row) | at least 0.65 | 3 | 0.724 | 0.700 (ff_hot) | schematic | met |
| cell_write_read, bits read wrong | 0 | 5 | 0 | 0 | schematic | met |
| quiescent_current, tt only | at most 12 uA | 1 | 8.04 uA | | extracted cores | met |
| function_typical, whole-circuit sequence errors | 0 | 1 | 0 | | extracted cores | met |
| function_corners, whole-circuit sequence errors | 0 | 3 | 0 | 0 | extracted cores | met |
| stored_code_trip, trip after a power cycle with code +4 restored from the store (project row) | 1.48 to 1.52 V | 3 | 1.499 V | 1.498 to 1.500 V | extracted cores | met |
| model_agreement, model's falling trip less the transistors' at code 00000 | -5 to 5 mV | 3 | -0.38 mV | -0.46 to -0.22 mV | model and extracted cores | met |
| trim_step_min and trim_step_max, fall of the trip from each code to the next, 32 tap ratios (project rows) | 3 to 9 mV | 3 | 5.36 to 6.82 mV | 5.33 to 6.87 mV | extracted cores | met |
| logic_bench, failed checks of the trim bench | 0 | 1 | 0 | | RTL and model in Icarus | met |
| logic_reset, output bits x or z after reset | 0 | 1 | 0 | | RTL in Icarus | met |
| logic_setup_slack, slow and fast, 5 % derate | at least 0 ns | 1 | 396.0 ns (slow) | | routed trim logic | met |
| logic_hold_slack, slow and fast, 5 % derate | at least 0 ns | 1 | 0.125 ns (fast) | | routed trim logic | met |
| logic_route_violations | 0 | 1 | 0 | | routed trim logic | met |
| ov_trip_trimmed, rising overvoltage trip after one trim at 27 C, at -20, 27 and 85 C, 10 mismatch samples (project row) | 2.08 to 2.12 V | 3 | 2.104 to 2.108 V | 2.102 to 2.109 V | extracted cores | met |
| ov_trip_untrimmed, overvoltage trip at code 00000, 27 C, mean less and plus 3 sigma of 10 samples (project row) | reported | 3 | 2.040 to 2.163 V | 2.039 to 2.163 V | extracted cores | reported |
| ov_hysteresis, static, codes 10000, 00000 and 01111 at -20, 27 and 85 C (project row) | 20 to 50 mV | 3 | 33.3 to 35.8 mV | 29.1 to 38.2 mV | extracted cores | met |
| ov_sampled_hysteresis, at -20, 27 and 85 C on the trim samples (project row) | 20 to 50 mV | 3 | 32.3 to 36.8 mV | 28.0 to 39.3 mV | extracted cores | met |
| ovcore_hysteresis, lgw_ovcore configuration (project row) | 20 to 50 mV | 3 | 33.7 mV | 28.8 to 38.0 mV | extracted overvoltage core alone | met |
| ov_ripple_immunity, ov events at 1.98 V with 1 and 50 MHz ripple, code near a 2.08 V trip (project row) | 0 | 3 | 0 | 0 | extracted cores | met |
| ov_ripple_flips, overvoltage comparator flips in the same run (project row) | 0 | 3 | 0 | 0 | extracted cores | met |
| ov_surge_response, ov after the start of a 2 us surge to 2.20 V, code near a 2.12 V trip (project row) | at most 1 us | 3 | 0.39 us | 0.52 us (ss_cold) | extracted cores | met |
| ov_quiet_powerup, ov pulses on the power-up ramps, brown-out and recovery (project row) | 0 | 5 | 0 | 0 | extracted cores | met |
| ov_model_agreement, model's rising overvoltage trip less the transistors' at codes 00000 and 11000 (project row) | -5 to 5 mV | 3 | -0.61 and -0.51 mV | -0.79 to -0.31 mV | model and extracted cores | met |
| ov_step_min and ov_step_max, fall of the overvoltage trip from each code to the next (project rows) | 3 to 9 mV | 3 | 4.75 to 5.50 mV | 4.73 to 5.54 mV | extracted cores | met |
| quiescent_current_corners, both paths enabled (project row, reported) | reported | 2 | | 6.14 uA (ss_cold), 11.86 uA (ff_hot) | extracted cores | reported |

The power-up bench crosses the rising trip at 0.2 mV/us on every ramp, and its first case ends with
a dip to 1.45 V and one more slow segment, where the comparator's rising crossing is the static
rising trip. release_margin is the forced rail at each release less the forced rail at that trip,
both read ahead of the rail's 1 Ohm source, so that no edge's own load current dips the reading.
A breakpoint every 12.5 ns on the slow segments resolves each crossing to 0.0025 mV of rail, and
the deck sets reltol to 1e-5 and trtol to 1. A run outside CI at half that step moved the four
margins at ff_hot by at most 0.001 mV. A correct release comes one deglitch delay after the
crossing, and the margins of 0.035 to 0.092 mV over the five corners are that delay at 0.2 mV/us.
bias_startup reads a unit mirror of pbias. The bias current settles within 10 % at least 86.7 us
(fs_cold) before each release on the 10 us and 1 ms ramps that cross 1.51 to 1.56 V at
0.2 mV/us, and at least 16.2 us (fs_cold) before the release on a 10 us ramp from 0 V with vref
held at 0 V until 20 us after it. Those margins come from what holds each release back, the slow
crossing of about 250 us and the late reference. On the ramp back from a power-down, with vref
present and no slow crossing, the margin is that of bias_startup_restart, 2.8 us (ff_hot).

The power-up bench's last case takes the rail to 0 V in 10 us, holds it there for 10 us and ramps
it back in 10 us with vref present. bias_startup_restart reads a unit mirror of pbias and one of
nbias against their currents just before the fall. The dip bench follows its dip to 1.40 V with
2 us dips to 1.20 and 1.15 V, both with 100 ns edges, and counts the falls of `rst_n` and of
`por_n` after the first release that follows each.

The chatter bench lets the rail fall through the trip at 0.1 mV/us, from 1.51 to 1.49 V, and in a
second case creep to 0.3 mV below the falling trip that the first case found and stay there for 40
us, each at code 00000 with both hyst_sel levels. It approaches with coarse steps, pauses where the
comparator's output first falls, and runs the next 10 us with a 2 ns maximum step from the node
voltages left there. reset_chatter counts releases of rst_n after its first assertion. With its
first window of 20 us, on the circuit before the sink's cascode (commit 12105b8, outside CI), the
bench counted one release at ff_hot and sf_hot in each case and two comparator edges at every
corner. In this run it counted no release and no comparator edge at any corner. Runs outside CI with
a 1 ns step in the 20 us window that the bench first had counted the same as with 2 ns, at ff_hot
and sf_hot on the redrawn core and at ff_hot on the earlier one, and the present 10 us window
counted the same one release and two comparator edges in each case on the earlier circuit at ff_hot.

The planted faults of `signoff/lagrailwatch.toml` and `signoff/lgw_core.toml` ran in the same run.
Swapped tap-tree select lines failed trim_step_min (-6.81 to -6.72 mV at the three corners). A
bypassed diode in the rail detector's stack failed por_release_v (0.603 to 0.795 V over the five
corners and three temperatures). The brown-out deglitch with its clear level tied to vdd, so that
it is cleared to good while `por_ok` is low, failed sweep_reset_release (1.007 V lowest, 10 of its
15 figures below 1.50 V). The overvoltage core given the brown-out hysteresis control failed
ov_hysteresis (at most 0.03 mV). An inverted kept bit in the trim logic failed logic_bench (12826
failed checks), and so did the overvoltage search given the brown-out search's polarity (6358
failed checks). A tap line that leaves one device of lgw_core's input pair open failed LVS.

The whole of `.ci/run` took 76.0 minutes of wall time on 8 cores, within the two hours after which
CI stops a run but against a target of 30 minutes, which it misses (open item `ci_time`, and the
design notes, Sign-off within two hours). The macro's rows took 57 minutes and its planted faults
19, each fault in a copy of the project running its row's corners one at a time. The three
sign-offs run side by side after the build and the tests. Every run prints its own CPU time,
which a deck reads from the ngspice process's counters and a command bench from its own and its
simulations' counters, and CI tabulates them per bench (`python3 -m lagrailwatch.cpu FOLDER`).
The macro's runs took 492 CPU minutes in all.

| Bench | Runs | CPU minutes | Longest run |
|---|---|---|---|
| trim | 30 | 166.1 | 6.2 |
| powerup | 5 | 63.2 | 13.6 |
| chatter | 5 | 59.7 | 12.4 |
| system | 6 | 54.2 | 10.1 |
| ripple | 3 | 28.9 | 9.7 |
| fault deglitch_cleared_good: por | 5 | 18.5 | 4.1 |
| fault shorted_por_diode: por | 5 | 18.1 | 3.8 |
| por | 5 | 17.4 | 3.9 |
| dip | 5 | 12.3 | 2.7 |
| vrefok | 5 | 10.2 | 2.1 |
| fault ov_hysteresis_control_copied: ovhyst | 3 | 8.5 | 3.1 |
| ovhyst | 3 | 8.4 | 3.0 |
| fault swapped_tap_select: model | 3 | 7.4 | 2.7 |
| model | 3 | 6.6 | 2.4 |
| surge | 3 | 6.3 | 2.2 |
| hyst | 3 | 2.4 | 0.8 |
| flow | 1 | 2.0 | 2.0 |
| iq | 3 | 1.5 | 0.6 |
| qcrit | 5 | 0.4 | 0.1 |
| fault ov_bit_polarity_copied: trimbench | 1 | 0.0 | 0.0 |
| fault kept_bit_inverted: trimbench | 1 | 0.0 | 0.0 |
| trimbench | 1 | 0.0 | 0.0 |
| total | 104 | 492.0 | |

## Records outside CI

Sweeps too long for CI are make targets whose results are kept in the datasheet, with the
commit that made them.

| Command | Record |
|---|---|
| `make records` | Runs the model bench at tt, ss_cold and ff_hot, then the real-number model alone: the trim transfer over all 32 codes at each corner, and 1000 model parts trimmed by the RTL of lgw_trim, before and after trim. Draws `doc/trim_records.png` |
| `make qcrit-curve` | Sweeps the 6T cell's Qcrit from 1.20 to 1.98 V at tt, ss_cold and ff_hot and draws `doc/qcrit_curve.png` |
| `make oxide` | Bisects on a log scale the largest K of the oxide breakdown for which qcrit_oxide_ratio stays at 0.65 or above (K_margin) and finds the supply at which the degraded Qcrit peaks (V_opt), at tt, ss_cold, ff_hot and fs at 85 C. Draws `doc/qcrit_oxide.png` |
| `make crossings` | Runs each block's shortest bench at the four crossings of process, temperature, rail and passives that the specification's ranges allow, and writes `doc/crossings.rst` |

The crossings were run at commit 1926310, before the power-on detector became a diode stack.
Every row was met there. The detector's por bench was run again at the two fast, hot, 1.62 V
crossings on the first stack, outside CI, and read the same switch points as at ff_hot (design
notes, Detector thresholds with the stack). The rail detector and the reference detector have
since been rebuilt for the skewed process corners, and neither has been run at the crossings. The
overvoltage path's surge bench was run once at ss, -20 C and 1.98 V with resistors and MIM high,
outside CI, and raised `ov` in 0.449 us (design notes, Surge from the highest rail at ss and -20 C).
Its other crossings and the whole record have not been run since the overvoltage path was added
(open item `ov_crossings`).

## Drawn cores

`layout/lgw_core.py` draws both cores, lgw_core and lgw_ovcore, with the klayout.db module in one
run. For each it writes `build/gds/CELL.gds` and, from the same shapes, `build/lef/CELL.lef`, which
the core's configuration names in its lef key. The script is the placement. Each block is a typed
table of strips with their rows and columns, followed by a typed wire list of net, layer, track
and ends, and the script reads no netlist. In both cores, from the top, are the resistor row with
the tap tree under its ladder, the comparator, and the hysteresis and control block. The vdd rail
runs along the top edge and the vss rail along the bottom, each in met2 and met3. The pictures are
drawn from the GDS by `layout/render.py` (`make render`).

### lgw_core

![lgw_core as drawn](doc/lgw_core.png)

| Structure | Arrangement |
|---|---|
| Resistor row | 70 res_high_po units of 0.35 um on a 1.2 um pitch. Two shorted dummies stand at each end, the upper and lower string units interleave on both sides, and the 31 ladder steps with their own two dummies sit in the middle. The script prints each group's centroid offset from the row's centre (upper and lower -0.5 slot, ladder +0.5 slot), and `tests/test_layout.py` holds each under one slot |
| Tap tree | One row a level under the ladder. From the second level on, each pair's inputs lie straight under the outputs of the level above. The select inverters sit under the tree |
| Input pair | An ABBA quad of the lvt devices, two fingers each, with a dummy at each end, in a well of its own inside an n-tap ring tied to tail. tap and vref reach it as mirror images about its axis |
| First-stage mirror | Mload_diode and Mload_out as ABBA half-width fingers with a dummy at each end, centred on the pair's axis, and the gain devices outside them |
| Hysteresis sinks | Nine rows of uncontacted series strips. Base and step of each flavour share each row and change sides from row to row, with a dummy at each end of each row |
| Sink switch and level | The cascode stands over the sink switch in the control logic, its source on the switch's drain. The level generator, a pbias unit over its own n-tap, the dump's replica and four lvt diodes in one strip, fills the corner right of the sink rows |
| Guard | A p-tap ring around the comparator and n-tap rings around its PMOS wells |
| Pins | trim0 to trim4, vref, nbias, pbias and en on met2 at the left edge, hyst_sel, preset_int, hyst_on and cmp_good at the right edge |

The cell is 85.60 by 87.90 um, and lgw_core.area_um2 is 7524 um² against a target of
12,000 um². In the run above it is clean in DRC, matches its schematic in LVS and passes the LEF
check, and its planted fault (tests/faults/open_tap_gate.patch, which leaves one device of the
input pair off the tap line) fails LVS as it must. The core bench prints the extracted wiring
capacitance of the comparator's two inputs, 14.15 fF on tap and 14.08 fF on vref, and fails if
they differ by more than 10 %. It also reports how far the tap rises as the hysteresis sink
switches in, 0.38 to 0.40 mV over its three corners, against 10.4 mV at tt on the core drawn
before the sink's cascode.

### lgw_ovcore

![lgw_ovcore as drawn](doc/lgw_ovcore.png)

lgw_ovcore has blocks and tables of its own. Its comparator is lgw_core's comparator block with
the tap and vref nets exchanged, as the schematic exchanges the instance's inputs, and its tap
tree is lgw_core's tree with its select lines on ovtrim.

| Structure | Arrangement |
|---|---|
| Resistor row | 78 slots on lgw_core's 1.2 um pitch. 43 slots hold one big res_high_po unit each and 35 hold two ladder-sized units, one over the other with their poly 0.5 um apart. Each ladder step is the two units of one slot in parallel, with the odd taps between them and the even taps at both ends. Two shorted big units stand at each end of the row, two shorted ladder units at the ladder's foot and two beside the three fine units at its top. The upper and lower string units interleave on both sides. The script prints each group's centroid offset from the row's centre, each unit weighted by its length and the fine units counted in the upper group (upper and lower -0.41 slot, ladder -0.50 slot), and `tests/test_layout.py` holds each under one slot |
| Tap tree | lgw_core's tree, three slots to the right and 5.62 um lower, under the stacked ladder |
| Input pair and mirror | lgw_core's comparator, centred on the cell. tap and vref reach it as mirror images about the pair's axis, and vref's line runs on, open, for as long as tap's line from its landing up to the tree. The poly plate, which carries vref here, is 16 um long against 8 um in lgw_core |
| Hysteresis source | The standard string in one row of 15 units and the lvt string in five rows of six beside the control logic, each row with a shorted dummy of its own size at both ends, in one n-well under the rows' n-taps |
| Guard | lgw_core's p-tap ring around the comparator and n-tap rings around its PMOS wells |
| Pins | ovtrim0 to ovtrim4, nbias, pbias and en on met2 at the left edge, vref, preset_int, ov_hyst_on and ov_good at the right edge |

The cell is 95.20 by 78.10 um, and lgw_ovcore.area_um2 is 7435 um² against a target of
10,000 um². In the run above it is clean in DRC, matches its schematic in LVS, passes the LEF
check and meets ovcore_hysteresis on its extraction with 28.84 mV at ss_cold, 33.71 mV at tt and
37.98 mV at ff_hot. The ovcore bench's post script prints 17.86 fF of extracted wiring on tap and
17.97 fF on vref, 0.6 % apart. lgw_ovcore has no planted layout fault of its own.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | Guarded rail, 1.62 to 1.98 V in operation, correct behaviour from 0.6 V |
| vss | ground | |
| vref | input | 0.60 V reference through its own source impedance. Reset is held while it is below 0.5 V |
| en | input | 1 enables the brown-out and overvoltage paths, 0 leaves the power-on reset alone |
| hyst_sel | input | Hysteresis preset, 0 for 30.5 mV and 1 for 37.5 mV at tt |
| trim[4:0] | input | Two's-complement trim code, 00000 for the nominal 1.50 V tap. Each step up lowers the trip by about 6 mV |
| ovtrim[4:0] | input | Two's-complement overvoltage trim code, 00000 for the nominal 2.10 V tap. Each step up lowers the overvoltage trip by about 5 mV |
| preset | input | 1 forces both comparators to their healthy states (rail good, not over) with both hystereses off |
| cmp_out | output | Comparator decision, 1 when the rail is above the trip. Held at 0 while por_n is low |
| ovcmp_out | output | Overvoltage decision, 1 when the rail is below the overvoltage trip. Held at 0 while por_n is low. lgw_trim's input with `target` at 1 |
| ov | output | 1 while the rail is above the overvoltage trip, after one deglitch delay. 0 while por_n or en is low |
| rst_n | output | Reset, low when asserted |
| por_n | output | Power-on part of the reset alone. It resets lgw_trim |

Digital pins swing between vss and vdd. In normal use a non-volatile store outside the macro drives
`trim[4:0]` and `ovtrim[4:0]` with the codes that lgw_trim latched when `done` rose, since `por_n` returns lgw_trim to
00000 after every power-on event.

## Tools

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with its
XSPICE code models and the Icarus shim `ivlng`, Icarus Verilog 13, OpenROAD and Yosys with its
slang front end, GNU Make, Python 3.11, the SKY130 kit under `$PDK_ROOT` and OpenROAD-flow-scripts
under `$FLOW_HOME`. The make targets build a virtual environment in `build/venv` from the pinned
packages of `requirements.txt`, which holds pytest, the klayout Python module that draws the cores
and matplotlib for the plots, so a new clone needs no other set-up. The project's sign-off is
`signoff run signoff/lagrailwatch.toml` for the macro, and `signoff run signoff/lgw_core.toml` and
`signoff run signoff/lgw_ovcore.toml` for the two drawn cores. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make` | Builds the trim logic for d_cosim (`build/rtl/trim_harness.vvp`), draws both cores (`build/gds/lgw_core.gds` and `build/gds/lgw_ovcore.gds` with their LEFs in `build/lef/`) and writes the netlist copy of lgw_bias that the core's configuration simulates |
| `make test` | Runs the pytest tests (the README's test command) |
| `make demo` | Runs the whole-circuit bench at tt into `build/demo` and draws its waveforms to `build/demo.png` |
| `make trimbench` | Runs the Icarus benches of the trim logic into `build/trimbench` and fails unless both counts are 0 |
| `make flow` | Runs the OpenROAD flow of lgw_trim in `build/flow` and prints its slack and route violations |
| `make records` | Writes the model's records of the trim transfer and the trip spread, and draws `doc/trim_records.png`, outside CI |
| `make check` | Runs the tests and the three sign-offs |
| `make render` | Draws `doc/lgw_core.png` and `doc/lgw_ovcore.png` from the GDS |
| `make crossings` | Runs each block's shortest bench at the crossings and writes `doc/crossings.rst`, outside CI |
| `make qcrit-curve` | Sweeps the 6T cell's Qcrit from 1.20 to 1.98 V at tt, ss_cold and ff_hot, draws `doc/qcrit_curve.png`, writes its figures to `build/plots/qcrit_curve.csv` and prints the ratio at each corner, outside CI |
| `make oxide` | Runs the oxide-degradation record of the 6T cell at four corners into `build/plots/oxide`, draws `doc/qcrit_oxide.png`, writes its figures to `build/plots/qcrit_oxide.csv` and prints K_margin and V_opt at each corner, outside CI |

One bench at one corner runs with `signoff sim signoff/lagrailwatch.toml BENCH --corner tt`.
`python3 -m lagrailwatch.qcrit --sweep 1.2 1.98 0.06 --csv FILE` writes the Qcrit curve when
SIGNOFF_HEADER and SIGNOFF_NETLIST name a model header and the cell netlist.

## Files

| Folder | Content |
|---|---|
| cells/ | One SPICE subcircuit a file, with the top `lagrailwatch`. `lgw_divider.sp` and `lgw_ovdivider.sp` are typed out by `lgw_divider.py` and `lgw_ovdivider.py` |
| layout/ | `lgw_core.py`, the klayout.db script that draws both cores and writes their LEFs, and `render.py`, which draws either core's picture |
| benches/ | ngspice decks, the trim and chatter bench commands, the bench fixture, the bench model of the trim store, and the Icarus benches of the trim logic with their command |
| rtl/ | lgw_trim in SystemVerilog |
| model/ | The real-number model `lgw_model.sv` and its Icarus benches for the falling trip, the overvoltage trip and the trip spread |
| flow/ | The OpenROAD flow configuration, SDC and script of lgw_trim |
| plots/ | The scripts and configuration behind the Qcrit curve and the demo picture |
| lagrailwatch/ | The Qcrit bisection, the model bench with its parameter extraction, the model's records, and the reader of each run's CPU time |
| crossings/ | The crossing corners and the script behind `make crossings` |
| signoff/ | The configurations of the macro and of both drawn cores, the copies of the locked limits, and the list of open items |
| tests/ | pytest tests, tests/cases/ for inputs written here, tests/faults/ for planted faults |
| doc/ | The datasheet, design review table, design notes, the crossings record and the pictures |
