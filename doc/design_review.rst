Design review
=============

The plan was reviewed before any circuit was drawn, and a second reading of the plan against the
specification added three more findings. The table keeps each finding with its failing case, its
severity, the fix taken and the bench or row that covers it. Nothing in those two readings was
simulated. DR15 to DR18 come from a review of the first circuit, which used short simulations of
its schematic and a reading of the dip and ripple waveforms. DR19 comes from a review of the
plan for the model bench, before the bench was written. DR20 to DR29 and DR34 come from a
reading of the landed macro against the specification (every cell, the layout script and its
picture, the benches of the release margin and the power-on detector, the Qcrit and model code
and their tests), with hand arithmetic and one DC probe of a diode stack. DR30 to DR33 of that
reading concern the overvoltage path and entered this table with it.
DR35 to DR38 come from runs of the landed macro at the skewed process corners outside CI, with
straight sweeps of the power-on detector's deck at five corners and three temperatures. DR39
and DR40 come from runs of the whole macro on a rail that falls slowly through the trip, or
that powers down briefly or dips deeply. Where a finding is covered by a bench, that bench is
part of ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 29 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - ``en`` rises at ff, 85 C and 1.62 V. The comparator starts bad with the hysteresis on and
       takes about 200 ns to settle, longer than the 174 ns deglitch delay there, so ``rst_n``
       pulses low on a good rail.
     - serious
     - A second starved delay in lgw_deglitch holds ``preset_int`` for at least 1 us after ``en``
       rises, and the deglitch capacitor is held good while ``en`` is low. The window opens only
       while ``por_ok`` is high, so power-up never presets the comparator good.
     - system bench, step ``enable_toggle`` (function_typical, function_corners)
   * - DR2
     - The trim logic had no reset. Its ``preset`` flop could power up at 1 and force the
       comparator good, so ``rst_n`` would release at the POR threshold.
     - serious
     - ``por_n`` resets lgw_trim asynchronously to code 00000 with ``preset`` and ``done`` at 0,
       and ``start`` is taken only on its rising edge while idle.
     - system bench, steps ``untrimmed_release`` and ``power_cycle``; the logic's own bench is not
       built yet (listed in signoff/pending)
   * - DR3
     - vref arrives after the rail. At a 1.0 V rail with vref at 0.2 V the tap is above vref and
       ``rst_n`` rises near 1.0 V.
     - serious
     - ``vref_ok`` inside lgw_por gates ``por_ok``.
     - powerup bench, case 3 (reset_hold, reset_release)
   * - DR4
     - At ss_cold a brown-out from 1.62 V to 0.6 V in 0.8 us kills the bias before the deglitch
       capacitor discharges, so ``rst_n`` is high for one delay after the POR returns.
     - serious
     - The deglitch capacitor is held at its bad level while ``por_ok`` is low.
     - powerup bench, cases 4 and 5 (reset_hold, release_margin)
   * - DR5
     - With hyst_sel 1 at ff_hot a comparator flip on a ripple edge turns the hysteresis on and
       holds bad for the whole 500 ns trough, longer than the deglitch delay.
     - serious
     - ``hyst_on`` comes from the deglitched state, and the ripple budget is zero comparator flips.
     - ripple bench, row ripple_flips (max 0) beside ripple_immunity
   * - DR6
     - Code 00000 gave the highest trip (1.626 V rising at ss_cold), above the 1.62 V rail, so
       ``rst_n`` never released.
     - moderate
     - Two's-complement trim pins with the MSB inverted before the decoder, so 00000 is the
       nominal tap.
     - system bench, step ``untrimmed_release`` at 1.62 V (function_corners includes ss_cold)
   * - DR7
     - Trim settling was set in clocks while timing was planned at 10 MHz, which left 0.6 us per
       decision where about 2.5 us is needed near the threshold.
     - moderate
     - The trim clock is at most 2 MHz and each decision waits 16 clocks.
     - trim and system benches, both clocked at 2 MHz
   * - DR8
     - reset_release had only a 1.50 V floor, so a release 33 mV before the rising trip at ff_hot
       would pass.
     - moderate
     - Locked row release_margin compares the release with the comparator's rising crossing on
       the same ramp.
     - powerup bench (release_margin)
   * - DR9
     - The deglitch delay spread of 2.3:1 from the PTAT bias, resistor and MIM corners fills the
       190 to 450 ns window.
     - moderate
     - The window is 170 to 500 ns over 1.62 to 1.98 V. Ripple immunity rests on zero flips, and
       ``en`` on the settle window.
     - dip bench (dip_response); the crossings outside CI are not run yet
   * - DR10
     - A sink below the ladder made the hysteresis code dependent, weak-inversion mirrors on small
       devices gave 32 % at 3 sigma, and the bias formula lacked the cancelled slope factor.
     - moderate
     - The sink pulls above the ladder, each sink string holds more than 100 um² of gate, and
       I = VT·ln(8)/Rb.
     - hyst bench (hysteresis); trim bench prints the sampled hysteresis (row sampled_hysteresis)
   * - DR11
     - 100 CPU minutes of CI take 50 minutes on two cores.
     - moderate
     - Trip ramps start near the trip, the trim logic is clocked only while it searches, and one
       ngspice session serves each Qcrit corner.
     - whole CI run, wall time in the README
   * - DR12
     - The trimmed code is lost at every power cycle. ``por_n`` resets lgw_trim to 00000, and a
       part whose nominal tap trips at 1.455 V falls back below 1.48 V. No bench powered a
       trimmed part down and up again.
     - serious
     - The trim pins are driven in normal use by a non-volatile store outside the macro, written
       from the latched code when ``done`` rises. The bench model of that store keeps the code
       through a power cycle.
     - system bench, steps ``power_cycle``, ``release_after_cycle`` and ``trip_after_cycle``; row
       stored_code_trip
   * - DR13
     - ``vref_ok`` was only required low below 0.3 V. With vref at 0.45 V during power-up the
       falling trip is 1.125 V, and reset can release near 1.35 V or lower.
     - serious
     - ``vref_ok`` must be low below 0.5 V and high by 0.58 V at every corner. A detector stage of
       its own, first with an lvt gate voltage and a PTAT resistor drop and since DR38 with a pnp
       threshold and a matched lvt PMOS pair, switches at 0.528 to 0.549 V at five corners in the
       sign-off run that the README's results name.
     - vrefok bench (vref_ok_rise, vref_ok_fall, vref_ok_low_start) and powerup bench, case 6 with
       vref held at 0.45 V (late_reference)
   * - DR14
     - The search ran on the two's-complement code. Its first trial, 10000, is -16 and the highest
       trip, so every part that needs a code of zero or above ended at 11111.
     - serious
     - The search runs in offset binary and the MSB is inverted only at the pins.
     - trim bench with mismatch samples, which need codes of both signs (trip_fall_trimmed); the
       logic's own bench is not built yet
   * - DR15
     - lgw_por was a long PMOS against an lvt NMOS stack with a switched pull-up, not the diode
       stack with a Schmitt trigger that the specification names. Its threshold could only be read
       at ``por_n``, which on a slow sweep follows ``bias_ok`` (1.39, 1.52 and 1.23 V at tt,
       ss_cold and ff_hot) and so hides the detector and any fault in it.
     - serious
     - A diode-connected NMOS in its own p-well, body at its source, feeds ``detect`` into a
       bias-free lvt pull-down with its gate at the rail. A CMOS Schmitt trigger turns ``detect``
       into ``rail_low``, and the ``bias_ok`` and ``vref_ok`` gating is kept. The thresholds are
       read at the detector's buffered output (``rail_good``), not at ``por_n``.
     - por bench at the inner net (por_release_v, por_hysteresis_mv); powerup bench (reset_hold);
       system bench, step ``power_cycle``
   * - DR16
     - About half of pbias's capacitance went to vss, 0.27 pF of it the gate of the lvt headroom
       device, so vdd minus pbias followed about 30 % of a fast rail step. At ff_hot the 580 mV
       dip edge cut every PMOS source nearly to zero during the decision. The comparator's own
       decision kicked pbias by 3.5 mV, which bias_startup read instead of the settling.
     - serious
     - The headroom detector has a leg of its own. pbias hangs from the rail on 5 pF of MIM and
       nbias from vss on 1.25 pF. The comparator's second stage and the deglitch's starved sources
       run from local lines.
     - dip bench (bias_step_ratio, dip_response); powerup bench (bias_startup)
   * - DR17
     - hyst.sp ramped at 2 mV/us, so the comparator and deglitch lag added 2.5 to 5 mV to each
       reading. Read statically, preset 0 at ss_cold was 21.7 mV, which the sinks' 10 % 3-sigma
       mismatch takes below 20 mV, and the sampled row ran only at 27 C.
     - serious
     - The hysteresis is read as the static tap shift divided by k. Preset 0 is raised and the
       sink's temperature slope flattened, and both presets are read on every trim sample at -20,
       27 and 85 C.
     - hyst bench (hysteresis), trim bench (sampled_hysteresis), core bench on the extracted core
       (core_hysteresis)
   * - DR18
     - Under trapezoidal integration every logic output rang from step to step in steady state
       (55 mV peak to peak on ``rst_n`` at ss_cold in the dip bench).
     - minor
     - Both configurations run every bench with Gear integration through their ``[spice]``
       options.
     - every bench of both configurations
   * - DR19
     - Two tap-tree select lines swapped (trim0 driving the second level and trim1 the first) give
       trip steps of about +12 and -6 mV from one code to the next. The model takes its tap ratios
       from the same netlist and is compared with the transistors at one code, so
       model_agreement cannot see it.
     - serious
     - The model bench reads the tap ratio at all 32 codes and prints the smallest and largest
       step of the falling trip at the rail, judged as project rows of 3 to 9 mV at tt, ss_cold
       and ff_hot. A planted fault swaps the two select lines.
     - model bench (trim_step_min, trim_step_max), planted fault swapped_tap_select
   * - DR20
     - The 31 ladder units are drawn as a row of their own beside the main string, in netlist
       order. A linear sheet-resistance gradient of 1 % across the string moves k = 0.4 by about
       0.12 %, 4.5 mV at the rail, and the ladder's own steps by up to 10 %.
     - serious
     - Upper and lower units interleave about one centre, with the 31 ladder units in the middle
       of one row and two dummies at each end. The layout script prints each group's centroid
       offset from the row's centre.
     - ``tests/test_layout.py`` holds each group's centroid within one slot of the row's centre
       (upper and lower -0.5, ladder +0.5); the model bench's step rows (trim_step_min,
       trim_step_max) on the extracted core
   * - DR21
     - The layout script reads the netlist, orders devices by a generated rule and routes with a
       search for free tracks. The input quad is ABBA only because of the order of lines in the
       netlist, the first-stage mirror has no dummies, and the tap's wire carries 2.8 fF against
       0.8 fF on vref.
     - serious
     - An explicit placement table and a typed wire list, with no netlist reader, router or track
       search. ABBA quad with end dummies, mirror interleaved with dummies, tap and vref wiring
       within 10 % of each other.
     - LVS of the lgw_core configuration; the core bench prints the extracted wiring capacitance
       of tap and vref and fails beyond 10 % (``lagrailwatch/wiring.py``, tested in
       ``tests/test_wiring.py``); planted fault open_tap_gate
   * - DR22
     - lgw_core has no pins on its edge, no vdd and vss rails and no LEF, so it can't be placed or
       connected without reading the GDS.
     - serious
     - Every port on metal at the cell's edge, met2 and met3 rails along the top and bottom, and a
       LEF written by the same script and named in the configuration's lef key.
     - signoff's LEF check of the lgw_core configuration through its lef key;
       ``tests/test_layout.py`` finds every LEF pin on the cell's boundary
   * - DR23
     - lgw_core measures 147.67 by 173.31 um (25,593 um²), and most of it is routing channels.
     - moderate
     - Area target of 12,000 um² from the explicit placement.
     - lgw_core.area_um2 in the core's sign-off report
   * - DR24
     - release_margin compared the rail at release with the comparator's rising crossing on the
       same ramp. ``rst_n`` follows that crossing through the deglitch, so the figure was positive
       by construction, and a release with the hysteresis forgotten at power-up (1.50 V, 30 mV
       below the static rising trip) would still pass.
     - serious
     - The power-up bench crosses the rising trip at 0.2 mV/us on every ramp, and in the same run
       reads the static rising trip at the comparator's output on a 0.2 mV/us segment after a dip
       to 1.45 V. release_margin is the rail at release less that trip.
     - powerup bench (release_margin); planted fault deglitch_cleared_good, which clears the
       deglitch capacitor to good while ``por_ok`` is low, fails release_margin (-165 to -18 mV
       at tt in the run of 1c7a256) and is judged in CI on sweep_reset_release
   * - DR25
     - The POR rows read a release voltage and a hysteresis. A detector that never falls again
       reads as a very large hysteresis, and a brown-out to 0.6 V would not re-arm it.
     - serious
     - Project row por_fall_v, 0.65 to 1.30 V, read on the downward sweep. A sweep with no falling
       edge gives no figure, and the row fails.
     - por bench (por_fall_v)
   * - DR26
     - lgw_por held one diode-connected NMOS into a chain of 24 long pull-downs, one drop and not
       the diode stack that the specification names.
     - serious
     - Two diode-connected pfet_01v8_lvt devices in series from the rail, each in its own n-well
       with its body at its source, into a pull-down that needs no bias, then the Schmitt trigger.
       The bench also counts falls of the detector with the rail held at 1.57 V (project row
       por_high_rail_falls). The stack is now two nfet_01v8_lvt diodes (DR35).
     - por bench at tt, ss_cold and ff_hot (por_release_v, por_fall_v, por_hysteresis_mv,
       por_high_rail_falls); planted fault shorted_por_diode, which bypasses one diode of the stack
   * - DR27
     - The Qcrit ratio divided the worst Qcrit of the first supply in its list by that of the
       second, and the model's offset was flip_tap less flip_vref. No test pinned either order.
     - moderate
     - Both ratios name their supplies, and the offset is a function of its own. Known-answer tests
       with unequal stub values run in both orders.
     - pytest (tests/test_qcrit.py, tests/test_model.py)
   * - DR28
     - The model's trip bench returned the ramp's start value when no crossing occurred inside its
       short ramp, and such a trip could still land within 5 mV of a transistor trip.
     - moderate
     - A comparator that reads bad at the ramp's start stops the model's bench, as does a ramp with
       no fall of ``rst_n``. The transistors' trip run checks that the comparator reads good 1 us
       after preset is released.
     - pytest (a code whose trip lies above the ramp, and one below it); model bench
       (model_agreement)
   * - DR29
     - A parameter missing from the model's parameter file kept its typical value (no offset, no
       hysteresis) and the model still ran.
     - moderate
     - The model stops with the parameter's name when any tap ratio, the offset, either hysteresis
       or the deglitch delay is missing from the file.
     - pytest that deletes one parameter at a time
   * - DR30
     - The second lgw_deglitch was the same cell as the first, so ``por_ok`` low would hold its
       capacitor at bad and ``ov_ok`` at 0. When ``por_ok`` rose near 1.39 V on a 10 us ramp,
       ``ov`` would be 1 for one delay, about 230 ns, and again after every brown-out to 0.6 V.
     - serious
     - lgw_deglitch clears its capacitor to a level tied at the instance and takes its capacitor
       as a parameter. The overvoltage instance clears to not over, so ``ov`` needs a full delay
       of over after release.
     - powerup bench at five corners (ov_quiet_powerup, pulses of ``ov`` above half the rail on
       the 10 us and 1 ms ramps, the brown-out and the late references)
   * - DR31
     - A 6 mV overvoltage step at k = 0.2857 needs a unit of 1.14 kOhm. The shortest res_high_po
       unit of 0.35 um is about 1.44 kOhm with 0.72 kOhm of head, so the steps would be 7.6 to
       10 mV and the head's opposite temperature slope would add up to 4 mV of drift.
     - serious
     - Each overvoltage step is two of lgw_core's ladder units in parallel (0.96 kOhm, about
       5 mV), with the same head share as lgw_core's units.
     - model bench (ov_step_min, ov_step_max at 32 codes); trim bench (ov_trip_trimmed over 10
       samples and three temperatures)
   * - DR32
     - At ss_cold a surge reaches the 2.12 V trip with 23 mV of tap overdrive, and with the
       brown-out deglitch's capacitor the delay at 2.20 V grows to about 0.55 us, for about
       1.08 us in all against 1 us.
     - serious
     - The overvoltage deglitch has a capacitor of 4.2 by 4.2 um, about 36 fF.
     - surge bench at three corners with ovtrim 11100 (ov_surge_response), which prints the
       comparator's crossing and the deglitch delay apart; the surge at ss and -20 C from 1.98 V,
       run once in the crossings configuration outside CI (0.449 us)
   * - DR33
     - A hysteresis source at the ladder's lower end gives I_h·R_bot·(1/k - 1), which moves by
       about 6 % over the codes, and a plain PMOS mirror follows PTAT and the resistor corner,
       which leaves about 19.6 mV at ss_cold with 3-sigma mismatch.
     - serious
     - The source feeds the node between the upper string and the ladder (I_h·R_top at every
       code), as a standard and an lvt PMOS string on pbias whose slopes cancel, centred near
       34 mV.
     - ovhyst bench at codes 10000, 00000 and 01111 and at -20, 27 and 85 C (ov_hysteresis);
       trim bench (ov_sampled_hysteresis over 10 samples); lgw_ovcore configuration
       (ovcore_hysteresis)
   * - DR34
     - A two-diode POR releases near two drops plus the Schmitt threshold, and a hand estimate
       spans 0.80 V at ff_hot to 1.38 V at ss_cold, outside 0.9 to 1.35 V. A DC probe of two
       pfet_01v8_lvt diodes into an nfet_01v8 pull-down with its gate on the rail confirmed the
       spread.
     - serious
     - The stack was sized from a table of its drops at ss_cold, tt and ff_hot, kept in the design
       notes (Diode stack sized from its drops). Two pfet_01v8_lvt diodes of 1/0.5 feed a native
       nfet_03v3_nvt of 0.42/0.9 with its gate at its source, whose current rises about 300 times
       from ss_cold to ff_hot, so the drops stay within 0.08 V of each other. A wide lvt PMOS held
       off beside it added leakage that lifted release at ff_hot. That stack failed at sf and fs
       and was rebuilt (DR35).
     - por bench at tt, ss_cold and ff_hot, and once at ff, 85 C and 1.62 V with both resistor
       corners outside CI (crossings configuration); since DR35 at five corners and three
       temperatures
   * - DR35
     - At sf the rail detector's Schmitt output rose at 1.867 V (-20 C), 1.733 V (27 C) and
       1.580 V (85 C), so ``rst_n`` never released at sf and 1.62 V and the trim search never
       started. At fs and -20 C it rose at 0.634 V and did not fall again down to 0.55 V. The
       trigger's PMOS side took the two PMOS diode drops as its gate drive, so its switch point was
       a fight that sf and fs move in opposite directions, and an lvt leakage device followed the
       PMOS alone.
     - serious
     - Every term of the release is an NMOS one. Two nfet_01v8_lvt diodes of 8/0.5, each with its
       body at its source, feed a chain of thirty native 0.42/0.5 devices with their gates at vss,
       whose threshold lies below zero at every corner and temperature. The trigger is an lvt NMOS
       loaded by a PMOS mirror of an equal native chain's current, with nine mirror units switched
       in while the rail reads bad for the hysteresis. The leakage device is gone. The drops and
       the fifteen pairs of switch points are in the design notes (Rail detector at the skewed
       corners, Detector thresholds at five corners).
     - por bench at tt, ss_cold, ff_hot, sf_hot and fs_cold, each at -20, 27 and 85 C in one run
       (por_release_v, por_fall_v, por_hysteresis_mv, por_high_rail_falls); powerup (reset_hold,
       reset_release, release_margin, bias_startup) and dip (dip_response) at the five corners;
       planted fault shorted_por_diode at the five corners; trim bench's nominal sample at sf_hot
       and fs_cold outside CI
   * - DR36
     - release_margin read 0.002 mV at ff_hot, against a scatter of about 0.03 mV in the
       crossings on the slow segments, so a change elsewhere could fail the locked row with no
       change in the design.
     - moderate
     - A breakpoint every 12.5 ns on each slow segment (0.0025 mV of rail at 0.2 mV/us), reltol
       1e-5 and trtol 1 set by the deck, and the margins read on the forced ramp ahead of the rail's
       1 Ohm source, where no edge's own load current dips the reading. A run at 6.25 ns moved the
       four margins at ff_hot by at most 0.001 mV (design notes, Release margin at the solver's
       floor).
     - powerup bench at five corners (release_margin); the half-step run at ff_hot outside CI
   * - DR37
     - A clean-clone CI run took 27.5 minutes on 8 cores against 25, and the per-bench table
       summed the wall time of each run under eight-way sharing. The overvoltage path would add a
       second search to every trim sample.
     - serious
     - A trim sample was profiled (design notes, Trim sample cost) and now takes about a third of
       its CPU time: 2 reset clocks, the search clock stopped after the store is written, KLU, and
       both holds in one ngspice process. Every run prints its own CPU time from the process's
       counters, and CI tabulates it per bench. The clean-clone run that the README names took
       20.9 minutes.
     - CI run on a clean clone, with its wall time and the CPU table in the README
   * - DR38
     - The reference detector left its window at the skewed corners: vref_ok rose at 0.584 V at
       fs_cold and fell at 0.497 V at sf_hot (vrefok bench, extracted core).
     - moderate
     - A DC study of the detector alone showed that its PMOS load followed the corner well and
       that the lvt gate voltage itself spread by 56 mV from sf to fs at -20 C, more than ss and
       ff move it, so no single gate voltage holds the 80 mV window. The threshold is now 27/60
       of a pnp's base-emitter voltage, which moves by 8 mV over the five corners, plus one bias
       unit on the divider's halves, compared with vref by a matched lvt PMOS pair whose own
       threshold cancels (design notes, vref_ok at the skewed corners). Its spread over mismatch
       (18.4 mV at one sigma in a scratch run) is open in the pending list.
     - vrefok bench at tt, ss_cold, ff_hot, sf_hot and fs_cold (vref_ok_rise, vref_ok_fall,
       vref_ok_low_start), and at -20 and 85 C at each process corner outside CI
   * - DR39
     - On a 0.1 mV/us fall, closing the sink switch lifted the tap up to 15 mV and ``rst_n``
       released at ff_hot and sf_hot.
     - serious
     - A steady-gate cascode on ladder_top, and the dump parked below it.
     - chatter bench, five corners (reset_chatter)
   * - DR40
     - After 10 us at 0 V, release came before the bias settled, and a dip to 1.20 V reset twice
       at ff_hot.
     - minor
     - nbias emptied while the core is off, 1.25 pF on vref_th.
     - bias_startup_restart, deep_dip_repeat_resets, deep_dip_por_pulses
