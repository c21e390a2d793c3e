lagrailwatch datasheet
======================

lagrailwatch is a trimmed brown-out and power-on-reset macro for the SKY130 process. It guards
the 1.8 V rail of a frame-buffer SRAM and is powered from that rail. The reset output ``rst_n`` is
held low from a 0.6 V rail until the rail passes the rising trip, and is asserted again within
1 us when the rail falls below the falling trip of 1.50 V. The falling trip is set once at 27 C by
a 5-bit code, which the trim logic finds while a tester forces the rail to 1.50 V. An overvoltage
trip, trimmed in the same way by a second code to 2.10 V rising, raises ``ov`` while the rail is
above it. Below 1.50 V the bit cells of the SRAM lose soft-error margin, and the critical charge
of the protected cell is given below against the supply, fresh and with a gate-oxide breakdown,
over the window between the two trips.

The macro contains a beta-multiplier bias with start-up, a res_high_po divider with a 5-bit trim
ladder and tap tree, a two-stage comparator with a pfet_01v8_lvt input pair and switched-current
hysteresis, a current-starved deglitch delay with an enable settle window, and a power-on
detector, a stack of two lvt NMOS diodes into a bias-free pull-down with a Schmitt trigger, that
also waits for the bias and the reference. The divider, tap tree, comparator and
hysteresis sink form the drawn core ``lgw_core``. The overvoltage path has a core of its own,
``lgw_ovcore``, with its own divider, ladder and tap tree, the same comparator with its inputs
exchanged and a switched hysteresis source, and a second deglitch instance with a smaller
capacitor that is cleared to not over. The trim search ``lgw_trim`` is synthesised
logic on sky130_fd_sc_hd and belongs to the test set-up, not to the macro.

Sources of the figures
----------------------

Every figure below names the run that made it and the netlist that was simulated.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Name
     - Run
   * - CI
     - ``signoff run`` of signoff/lagrailwatch.toml, signoff/lgw_core.toml and
       signoff/lgw_ovcore.toml in ``.ci/run`` on a clean clone of commit 7a71338 with an empty
       HOME. All three ended SIGNOFF PASS, with every row met and every planted fault caught. The macro's benches simulate lgw_core and lgw_ovcore from the Magic extractions of
       their layouts and the other blocks from their schematics with estimated wire loads (written
       "extracted cores" below).
   * - records
     - ``make records`` at commit 985d478, outside CI. It runs the model bench at tt,
       ss_cold and ff_hot for the model's parameters, then the real-number model alone.
   * - qcrit curve
     - ``make qcrit-curve`` at commit a23c1dc, outside CI. It runs the Qcrit bisection on
       the 6T cell's schematic over supply at tt, ss_cold and ff_hot.
   * - oxide record
     - ``make oxide`` at commit 8aaed2b, outside CI. It bisects the oxide breakdown's K on the
       6T cell's schematic at tt, ss_cold, ff_hot and fs at 85 C.

The corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -20 C, high resistance and capacitance) and
ff_hot (1.98 V, 85 C, low resistance and capacitance). The skewed corners sf_hot and fs_cold are
used for the protected cell alone.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - Guarded rail and the macro's supply
   * - vss
     - ground
     -
   * - vref
     - input
     - 0.600 V reference, fed through its own source impedance. Reset is held while it is below
       0.50 V
   * - en
     - input
     - 1 enables the brown-out and overvoltage paths. With 0 only the power-on reset acts and
       both dividers, comparators and hystereses draw no current
   * - hyst_sel
     - input
     - Hysteresis preset, 0 for the lower and 1 for the higher value
   * - trim[4:0]
     - input
     - Two's-complement trim code. 00000 selects the nominal tap, and each step up lowers the
       trip by about 6 mV
   * - ovtrim[4:0]
     - input
     - Two's-complement overvoltage trim code. 00000 selects the nominal tap, and each step up
       lowers the overvoltage trip by about 5 mV
   * - preset
     - input
     - 1 forces both comparators to their healthy states (rail good, not over) with both
       hystereses off. Driven by the trim logic during a search, 0 in use
   * - cmp_out
     - output
     - Comparator decision, 1 when the rail is above the trip. Held at 0 while ``por_n`` is low,
       because the comparator decides nothing before its bias runs
   * - ovcmp_out
     - output
     - Overvoltage decision, 1 when the rail is below the overvoltage trip. Held at 0 while
       ``por_n`` is low. The trim logic's input with ``target`` at 1
   * - ov
     - output
     - 1 while the rail is above the overvoltage trip, after one deglitch delay. 0 while
       ``por_n`` or ``en`` is low
   * - rst_n
     - output
     - Reset, low when asserted
   * - por_n
     - output
     - Power-on part of the reset alone, low while the power-on detector holds. It resets the
       trim logic

Digital inputs and outputs swing between vss and vdd.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Condition
     - Range
     - Note
   * - Rail in operation
     - 1.62 to 1.98 V
     -
   * - Rail for correct reset behaviour
     - 0.6 to 1.98 V
     - ``rst_n`` is held low below the trip
   * - Temperature
     - -20 to 85 C
     -
   * - Reference
     - 0.600 V
     - Benches feed it through 20 kOhm
   * - Trim clock
     - at most 2 MHz
     - Benches feed it through 1 kOhm with 5 ns edges
   * - Output load
     - one sky130_fd_sc_hd__buf_2 input and 20 fF
     - as in every bench

Characteristics
---------------

.. list-table::
   :header-rows: 1
   :widths: 30 26 14 18 12

   * - Parameter
     - Condition
     - Limit
     - Figure
     - Run, netlist
   * - Falling trip after trim
     - trimmed at 27 C, read at -20, 27 and 85 C, 10 mismatch samples at each corner
     - 1.48 to 1.52 V
     - 1.497 to 1.507 V
     - CI, extracted cores
   * - Falling trip at code 00000
     - 27 C, mean less and plus 3 sigma of 10 samples
     - reported
     - 1.434 to 1.557 V
     - CI, extracted cores
   * - Hysteresis, hyst_sel 0 and 1
     - static, all corners
     - 20 to 50 mV
     - 30.4 and 37.4 mV at tt, 28.3 to 41.1 mV overall
     - CI, extracted cores
   * - Hysteresis on the trim samples
     - both presets at -20, 27 and 85 C
     - 20 to 50 mV
     - 27.7 to 43.1 mV
     - CI, extracted cores
   * - False resets under ripple
     - 1.62 V, 100 mV peak to peak, 1 and 50 MHz, 1 ns edges
     - 0
     - 0, with no comparator flip
     - CI, extracted cores
   * - Dip response
     - 2 us dip to 1.40 V, from the start of the dip
     - at most 1 us
     - 0.45 us at tt, 0.58 us at ss_cold, 0.43 us at sf_hot, 0.37 us at fs_cold
     - CI, extracted cores
   * - One release after a deep dip
     - 2 us dips to 1.20 and 1.15 V with 100 ns edges, code 00000, five corners
     - no fall of ``rst_n`` or ``por_n`` after the release
     - none
     - CI, extracted cores
   * - Rail at reset release
     - 10 us and 1 ms ramps
     - at least 1.50 V
     - 1.529 V lowest (fs_cold)
     - CI, extracted cores
   * - Release less the static rising trip
     - both ramps and their recoveries, trip read at 0.2 mV/us in the same run
     - at least 0 mV
     - 0.035 mV lowest (ff_hot)
     - CI, extracted cores
   * - Reset held during power-up
     - highest ``rst_n`` over the rail from 0.6 to 1.50 V
     - at most 0.3
     - 4.7e-4 (fs_cold)
     - CI, extracted cores
   * - Reset held on a slow fall
     - 1.51 to 1.49 V at 0.1 mV/us, and 0.3 mV below the falling trip for 40 us, code 00000,
       both presets, five corners
     - no release
     - no release, with no comparator edge
     - CI, extracted cores
   * - Bias settled before release
     - 10 us and 1 ms ramps that cross 1.51 to 1.56 V at 0.2 mV/us, and a 10 us ramp with vref
       20 us late
     - at least 0 us
     - 86.7 us shortest (fs_cold) on the slow crossings, 16.2 us (fs_cold) with the late vref
     - CI, extracted cores
   * - Bias settled before release after a power-down
     - rail to 0 V in 10 us, 10 us at 0 V, back in 10 us, pbias and nbias units, five corners
     - at least 0 us
     - 2.8 us shortest (ff_hot)
     - CI, extracted cores
   * - Power-on detector release
     - slow rail sweep, detector output, -20, 27 and 85 C
     - 0.9 to 1.35 V
     - 0.987 to 1.246 V
     - CI, extracted cores
   * - Rail at reset release on a slow rise
     - same sweep, 1 mV/us from 0.6 V, -20, 27 and 85 C
     - at least 1.50 V
     - 1.534 V lowest (fs_cold)
     - CI, extracted cores
   * - Power-on detector fall
     - same sweep, down to 0.55 V
     - 0.65 to 1.30 V
     - 0.884 to 1.171 V
     - CI, extracted cores
   * - Power-on detector hysteresis
     - same sweep
     - at least 50 mV
     - 74 mV lowest (ss_cold)
     - CI, extracted cores
   * - Reference detector
     - slow vref sweep with the rail good
     - 0.50 to 0.58 V
     - 0.528 to 0.549 V
     - CI, extracted cores
   * - Quiescent current
     - tt, 1.8 V, 27 C, enabled, rail good
     - at most 12 uA
     - 8.04 uA, both paths enabled
     - CI, extracted cores
   * - Qcrit at 1.48 V over Qcrit at 1.80 V
     - same corner, five corners
     - at least 0.65
     - 0.716 lowest (ff_hot)
     - CI, 6T cell schematic
   * - Degraded Qcrit over fresh Qcrit at 1.80 V
     - oxide breakdown of 1e-6 A/V^5, 1.48 to 2.12 V, tt, ss_cold and ff_hot
     - at least 0.65
     - 0.700 lowest (ff_hot)
     - CI, 6T cell schematic
   * - Model's falling trip less the transistors'
     - code 00000, 1 mV/us
     - -5 to 5 mV
     - -0.38 mV at tt, -0.46 to -0.22 mV overall
     - CI, model and extracted cores
   * - Trim step
     - each code to the next, 32 tap ratios
     - 3 to 9 mV
     - 5.36 to 6.82 mV at tt, 5.33 to 6.87 mV overall
     - CI, extracted cores
   * - Overvoltage trip after trim
     - rising, trimmed at 27 C with the rail at 2.10 V, read at -20, 27 and 85 C, 10 mismatch
       samples at each corner
     - 2.08 to 2.12 V
     - 2.102 to 2.109 V
     - CI, extracted cores
   * - Overvoltage trip at code 00000
     - 27 C, mean less and plus 3 sigma of 10 samples
     - reported
     - 2.039 to 2.163 V
     - CI, extracted cores
   * - Overvoltage hysteresis
     - static, codes 10000, 00000 and 01111 at -20, 27 and 85 C, all corners
     - 20 to 50 mV
     - 33.3 to 35.8 mV at tt, 29.1 to 38.2 mV overall
     - CI, extracted cores
   * - Overvoltage hysteresis on the trim samples
     - -20, 27 and 85 C
     - 20 to 50 mV
     - 28.0 to 39.3 mV
     - CI, extracted cores
   * - Surge response
     - 2 us surge to 2.20 V with 100 ns edges, code near a 2.12 V trip, from the start of the
       surge to ``ov``
     - at most 1 us
     - 0.39 us at tt, 0.52 us at ss_cold, 0.29 us at ff_hot
     - CI, extracted cores
   * - ``ov`` events under ripple
     - 1.98 V, 100 mV peak to peak, 1 and 50 MHz, code near a 2.08 V trip
     - 0
     - 0, with no overvoltage comparator flip
     - CI, extracted cores
   * - ``ov`` pulses at power-up
     - 10 us and 1 ms ramps, brown-out to 0.6 V and recovery, five corners
     - 0
     - 0
     - CI, extracted cores
   * - Model's rising overvoltage trip less the transistors'
     - codes 00000 and 11000, 1 mV/us
     - -5 to 5 mV
     - -0.61 and -0.51 mV at tt, -0.79 to -0.31 mV overall
     - CI, model and extracted cores
   * - Overvoltage trim step
     - each code to the next, 32 tap ratios
     - 3 to 9 mV
     - 4.75 to 5.50 mV at tt, 4.73 to 5.54 mV overall
     - CI, extracted cores

Trim procedure
--------------

The falling trip is trimmed once, at 27 C, on the tester. The trim logic ``lgw_trim`` searches
the code by successive approximation while the tester holds the rail at exactly 1.50 V, and the
code that it latches is then kept in a non-volatile store outside the macro, which drives
``trim[4:0]`` from then on.

1. Hold the part at 27 C. Apply vref at 0.600 V, ``en`` at 1 and ``hyst_sel`` at either level,
   and force the rail to 1.50 V.
2. Wait until ``por_n`` is high. ``por_n`` resets the trim logic, which starts at code 00000 with
   ``preset`` and ``done`` at 0.
3. Run the clock at 2 MHz or less, hold ``start`` low for at least one clock, then raise it for at
   least two clock periods. The logic starts on a rising edge of ``start`` seen after reset and
   ignores ``start`` until the search is over, so a ``start`` already high when ``por_n`` rises
   starts nothing.
4. Wait for ``done``, which rises 92 clocks after the first clock edge that sees ``start``, 46 us
   at 2 MHz.
5. Write ``trim[4:0]`` into the store on the clock after ``done`` rises, because ``done`` and the
   last bit change on the same edge. From then on the store drives ``trim[4:0]``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Step of the search
     - Clocks
     - At 2 MHz
   * - Start synchroniser
     - 2
     - 1.0 us
   * - ``preset`` high for each trial bit
     - 2
     - 1.0 us
   * - Settling before the decision
     - 16
     - 8.0 us
   * - Each of the five bits
     - 18
     - 9.0 us
   * - Whole search
     - 92
     - 46.0 us

For each bit, from the most significant down, the logic sets the trial bit and holds ``preset``
for 2 clocks, so that the comparator starts from rail-good with the hysteresis off and every
decision tests the falling threshold. It then samples ``cmp_out`` through a two-stage
synchroniser after 16 clocks. A bad decision means that the trip of the trial code is above
1.50 V, so the bit stays. The result is the highest code whose falling trip is still above
1.50 V, which leaves the trimmed trip up to one step above 1.50 V. The steps are 5.3 to 6.9 mV
(records, model with tap ratios from the extracted core). Because the preset outlasts the
longest deglitch delay, no decision waits on the deglitch.

The overvoltage code is searched in the same way, after the brown-out code and with that code
kept. The tester forces the rail to 2.10 V and holds ``target`` at 1 from before ``start`` until
``done``. The logic then sets each trial bit of ``ovtrim[4:0]``, presets both comparators and
samples ``ovcmp_out``. It keeps the bit while ``ovcmp_out`` reads 1, which means that the trip of
the trial code is above 2.10 V, so the result is the highest code whose overvoltage trip is still
above 2.10 V, up to one step of about 5 mV above it. ``target`` is taken when a search starts, and
a change while the search runs has no effect until ``done``. The store keeps the overvoltage code
beside the brown-out code and drives ``ovtrim[4:0]`` from then on.

The code must survive every power-on event, because ``por_n`` returns the trim logic to 00000.
With the code restored from the store after a power cycle, the falling trip read 1.498 to
1.500 V over the three corners with a reference 1.6 % high (row stored_code_trip, CI, extracted
core).

Trip spread before and after trim
---------------------------------

The specification binds the trimmed trip and asks for the untrimmed spread to be reported. On
the transistors the trim bench trims 10 mismatch samples at each corner and reads each falling
trip at -20, 27 and 85 C (CI, extracted cores). Before trim the trip at code 00000 spread from
1.434 to 1.557 V (mean less and plus 3 sigma), and after trim every sample lay between 1.497 and
1.507 V at every temperature.

A longer record runs through the model (``make records``). The model takes its tap ratios,
offset, hysteresis and deglitch delay from the model bench at tt. Each of 1000 parts is given a
comparator offset drawn from a normal distribution of 5.5 mV sigma at the tap, the spread that
the trim bench's 10 samples show, and is trimmed at 1.50 V by the RTL of ``lgw_trim``.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - 1000 model parts, tt, 27 C
     - Code 00000
     - Trimmed
   * - Mean
     - 1.5001 V
     - 1.5030 V
   * - Sigma
     - 14.05 mV
     - 1.76 mV
   * - Lowest to highest
     - 1.4520 to 1.5418 V
     - 1.5000 to 1.5061 V

The trim transfer over all 32 codes comes from the same record, through the model's falling trip
on a 1 mV/us ramp at each code. At tt the trip runs from 1.6028 V at
code -16 to 1.4152 V at code +15. The step from one code to the next lies between 5.36 and
6.82 mV at tt, 5.39 and 6.87 mV at ss_cold and 5.33 and 6.78 mV at ff_hot, and the curve is
monotonic at all three corners. The trimmed parts took codes from -8 to +6, so the range of -16
to +15 leaves room for a spread about twice as wide.

.. figure:: trim_records.png

   Trim transfer at tt, ss_cold and ff_hot, and the falling trip of 1000 model parts before and
   after trim at tt (records, model with parameters from the extracted core).

Hysteresis
----------

The hysteresis sink draws a current from the node between the upper string and the ladder while
the deglitched state is bad, which raises the rising trip and leaves the falling trip alone. It
is read statically, as the tap's shift with the sink on divided by the tap ratio, so that it
holds no comparator or deglitch lag. Both presets stay inside 20 to 50 mV at every corner, over
-20 to 85 C and on every mismatch sample (see Characteristics).

The sink switches in through a cascode whose gate is held at a fixed level, and while it is off
its current is dumped to the rail with the sink node parked below ``ladder_top``. No switching edge
reaches the divider, and charge only leaves ``ladder_top``, so the tap does not rise when the
hysteresis turns on. This matters where the rail crosses the trip slowly and the comparator has
no overdrive. On a rail that falls through the trip at 0.1 mV/us, or creeps to 0.3 mV below it
and stays there, ``rst_n`` asserts once and holds, and the comparator's output does not move
again at any of the five corners (see Characteristics, Reset held on a slow fall).

Ripple immunity and dip response
--------------------------------

With the rail at its lowest operating level of 1.62 V, a square ripple of 100 mV peak to peak
with 1 ns edges, first at 1 MHz and then at 50 MHz, gave no reset and no comparator flip at any
corner, with the higher hysteresis preset. A 2 us dip to 1.40 V with 100 ns edges asserts
``rst_n`` 0.45 us after the start of the dip at tt and 0.58 us at ss_cold, against 1 us. In that
dip the PMOS bias line moves by at most 3.2 % of the edge's height at tt, ss_cold and ff_hot, so
the comparator keeps its bias while it decides. Deeper dips of 2 us to 1.20 and 1.15 V, with the
same edges, reach below every trip and near the rail detector's highest falls. After each,
``rst_n`` released once with the rail back, and neither ``rst_n`` nor ``por_n`` fell again at any
of the five corners. All these figures are from CI on the extracted cores.

Overvoltage trip
----------------

``lgw_ovcore`` has its own res_high_po string of about 1.4 MOhm, 28 upper and 11 lower units of
lgw_core's size with three ladder units at the foot of the upper string, and a 5-bit ladder whose
steps are two of lgw_core's ladder units in parallel. The nominal tap sits at k = 0.2857, a rising
trip of 2.10 V, and one step moves the trip by 4.73 to 5.54 mV over the codes (CI, model bench's
tap ratios on the extracted cores), which span about 2.03 to 2.18 V (operating point of the
schematic at a 2.10 V rail, design notes, Nominal overvoltage tap). Its comparator is an instance of lgw_comparator with the inputs exchanged, so
``ovcmp_out`` is 1 while the rail is below the trip. ``ov`` follows the second deglitch, which has a
capacitor of about 36 fF and is cleared to not over while ``por_ok`` is low, so ``ov`` never pulses
at power-up or after a brown-out.

Hysteresis lowers the falling exit trip only. While ``ov`` is high a PMOS source of about 35 nA
feeds the node between the upper string and the ladder, a standard and an lvt string on pbias
whose temperature slopes cancel. The shift is the same at every code and was 29.1 to 38.2 mV at
codes 10000, 00000 and 01111 and at -20, 27 and 85 C over the three corners, and 28.0 to 39.3 mV on
the trim bench's mismatch samples (CI, extracted cores).

Trimmed once at 27 C with the rail forced to 2.10 V, the rising trip lay at 2.102 to 2.109 V on
every sample and at -20, 27 and 85 C, against 2.08 to 2.12 V. Before trim it spread from 2.039 to
2.163 V (mean less and plus 3 sigma of 10 samples at 27 C, CI, extracted cores). Almost all of
that spread is the comparator's offset, which the divider multiplies by 3.5. On 20 mismatch
samples of lgw_ovcore's schematic at tt, outside CI, the offset was about 8.7 mV at one sigma at
the comparator's inputs and the untrimmed trip 30.5 mV at one sigma at the rail. The codes reach
2.08 to 2.12 V only for an untrimmed shift of -104 to +95 mV, about three sigma of that spread
(open item ``ov_trim_range``).

A 2 us surge to 2.20 V with 100 ns edges, with the code whose trip is near 2.12 V, raised ``ov``
0.39 us after the start of the surge at tt, 0.52 us at ss_cold and 0.29 us at ff_hot, against
1 us (CI, extracted cores). At 1.98 V with 100 mV of ripple at 1 and 50 MHz, whose peaks reach
2.03 V, and the code whose trip is near 2.08 V, there was no ``ov`` event and no flip of the
overvoltage comparator. Over the power-up ramps, the brown-out to 0.6 V and its recovery at five
corners ``ov`` never rose above half the rail.

Power-up behaviour
------------------

``rst_n`` is held low from a 0.6 V rail until the rail has passed the rising trip and one
deglitch delay has run. ``por_n`` waits for the rail detector, for the bias and for the
reference, so a rail that rises before vref is present keeps the part in reset. With vref held
at 0.45 V through a 1 ms ramp, release came at 1.62 V or above (row late_reference). On 10 us
and 1 ms ramps from 0 V, and on recovery from a brown-out to 0.6 V, the highest ``rst_n`` below
1.50 V was 4.7e-4 of the rail, and release came at 1.529 V or above (CI, extracted cores, five
process corners). On the 10 us and 1 ms ramps that cross 1.51 to 1.56 V at 0.2 mV/us, a
crossing of about 250 us, the bias current had settled within 10 % at least 86.7 us (fs_cold) before
each release on those ramps, a margin that the slow crossing gives. On a 10 us ramp from 0 V
without that crossing, with vref held at 0 V until 20 us after the ramp, it had settled at least
16.2 us (fs_cold) before release, a margin that the late reference gives. After the rail
had fallen to 0 V in 10 us, stayed there for 10 us and risen again in 10 us with vref present,
the pbias and nbias unit currents settled within 10 % at least 2.8 us (ff_hot) before release,
the shortest margin of the power-up bench (row bias_startup_restart). ``bias_ok`` waits for the
core's headroom and then for a capacitor discharged by an eighth of the unit current from nbias.
nbias is emptied while the core is off, so that delay runs from an empty line after any
power-down. On a rise at 1 mV/us from 0.6 V at -20, 27 and 85 C the first release came at 1.534 V
or above (row sweep_reset_release, CI, extracted cores, five process corners).

The power-up bench crosses 1.51 to 1.56 V at 0.2 mV/us on each ramp, and reads the static rising
trip in the same run, at the comparator's output on one more slow segment after a dip to 1.45 V.
Both are read on the forced rail ahead of its 1 Ohm source, with a breakpoint every 12.5 ns
(0.0025 mV of rail) on the slow segments. Every release came 0.035 to 0.092 mV above that trip
(CI, extracted cores), one deglitch delay at that rate, so the hysteresis is in force from the
first release on.

The rail detector is a stack of two lvt NMOS diodes, each with its body at its source, into a
chain of native NMOS devices with their gates at vss, which needs no bias. Its Schmitt trigger is
an lvt NMOS loaded by a PMOS mirror of the stack's own current, with more mirror units switched
in while the rail reads bad. Every term of the release is an NMOS one, so the skewed process
corners move them together. On slow sweeps at -20, 27 and 85 C at each of the five process
corners its output rose at 0.987 to 1.246 V and fell at 0.884 to 1.171 V, with at least 74 mV of
hysteresis, and it did not fall with the rail held at 1.57 V (CI, extracted cores). The reference
detector compares vref with a threshold made of a fraction of a pnp's base-emitter voltage and a
PTAT drop on bias resistor units, through a matched lvt PMOS pair. A 1.25 pF plate holds the
threshold node against rail edges, which the pair's gate couples into it from its well. Its switch
points lay within 0.528 to 0.549 V at the five corners (CI, extracted cores). lgw_por draws about 0.95 uA at tt, an
estimate from the iq bench, which reads 0.48 uA more than with the former detectors.

Quiescent current
-----------------

The macro draws 8.04 uA from the rail at tt, 1.8 V and 27 C with ``en`` at 1, both paths enabled
and the rail good, read from a transient after every start-up has settled (CI, extracted cores).
The limit is 12 uA. The overvoltage path adds about 2.9 uA to the brown-out path's 5.1 uA, which
includes the 0.25 uA of the hysteresis sink's level generator. The
same bench read 6.14 uA at ss_cold and 11.86 uA at ff_hot, where the specification binds no
figure.

Critical charge of the protected cell
-------------------------------------

The protected cell is a 6T cell drawn under logic rules, ``lgw_sram6t``. A double-exponential
strike current with time constants of 10 and 100 ps is injected at its storage node, and the
critical charge Qcrit is found by bisection for both stored levels. The lower one is shown.

.. figure:: qcrit_curve.png

   Qcrit against supply at tt, ss_cold and ff_hot (qcrit curve run, 6T cell schematic).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Qcrit at 1.20 V
     - Qcrit at 1.48 V
     - Qcrit at 1.80 V
     - Ratio 1.48 to 1.80 V
   * - tt, 27 C
     - 7.88 fC
     - 11.02 fC
     - 14.82 fC
     - 0.743
   * - ss_cold, -20 C
     - 6.91 fC
     - 10.15 fC
     - 13.77 fC
     - 0.737
   * - ff_hot, 85 C
     - 8.66 fC
     - 11.85 fC
     - 16.55 fC
     - 0.716

The figures come from the qcrit curve run. The lower Qcrit is always the strike that pulls a
stored 1 down. At 1.48 V, just below the falling trip, the cell keeps at least 71.6 % of its
critical charge at 1.80 V, against the specification's 65 %. The sign-off's own Qcrit run in CI
also covers sf_hot and fs_cold, and its lowest ratio over the five corners is given in
Characteristics.

Oxide-degradation margin
------------------------

A progressive breakdown of the gate oxide is modelled as in "Impact of Voltage Scaling on
Nanoscale SRAM Reliability", Section IV, by a current I = K·V^p from the gate to the source of
one pull-down. The Qcrit bench places it from q to vss, across the gate and source of the
pull-down whose gate is q, as an element of the bench beside the cell, with p = 5. The cell's
netlist is not changed, and K = 0 is the fresh cell. Strikes land on q and on qb in both
polarities, and the lowest of the four is the degraded Qcrit at that supply. A cell whose two
storage nodes differ by less than half the rail before the strike, or that leaves its state
without a strike, has a Qcrit of 0.

The guarded window runs from the lowest trimmed falling trip (1.48 V) to the highest trimmed
overvoltage trip (2.12 V). On the trim bench's samples the trimmed trips lay at 1.497 to 1.507 V
and 2.102 to 2.109 V over the three corners and -20 to 85 C (CI, extracted cores), inside that
window. The project row qcrit_oxide_ratio sets K to 1e-6 A/V^5 and requires
the lowest degraded Qcrit at 1.48, 1.64, 1.80, 1.96 and 2.12 V to be at least 0.65 of the fresh
Qcrit at 1.80 V, at tt, ss_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 16 17 17 17 17 16

   * - Corner
     - Degraded Qcrit at 1.48 V
     - Degraded Qcrit at 2.12 V
     - qcrit_oxide_ratio
     - K_margin
     - V_opt
   * - tt, 27 C
     - 10.72 fC
     - 18.31 fC
     - 0.724
     - 8.38e-6 A/V^5
     - 2.12 V, rising
   * - ss_cold, -20 C
     - 9.81 fC
     - 16.35 fC
     - 0.713
     - 5.67e-6 A/V^5
     - 2.12 V, rising
   * - ff_hot, 85 C
     - 11.58 fC
     - 20.90 fC
     - 0.700
     - 6.01e-6 A/V^5
     - 2.12 V, rising
   * - fs_hot, 85 C
     - 11.70 fC
     - 20.12 fC
     - 0.723
     - 8.02e-6 A/V^5
     - 2.12 V, rising

All figures come from the 6T cell's schematic. The degraded Qcrit and qcrit_oxide_ratio at tt,
ss_cold and ff_hot come from the qcrit bench in CI, which also printed 0.705 at sf_hot and 0.738
at fs_cold, where the row does not apply. K_margin, V_opt and the figures at fs_hot come from the
oxide record, ``make oxide``, run outside CI at commit 8aaed2b, whose cell and Qcrit code are
those of the CI run. It runs ``lagrailwatch.oxide`` at tt, ss_cold, ff_hot and fs_hot, a corner
of the record's own configuration ``plots/qcrit_oxide.toml`` with process fs, 1.62 V and 85 C.

K_margin is the largest K for which the ratio stays at 0.65 or above. The record bisects K on a
log scale between 1e-7 and 1e-4 A/V^5 in 12 steps, so the lowest K tried that fails the ratio
lies 0.2 % above K_margin. Over the values of K tried, the ratio falls steadily as K rises, and
at K_margin the cell holds its state at every supply of the window. The margin therefore ends
where the degraded Qcrit at 1.48 V reaches 0.65 of the fresh Qcrit at 1.80 V, not at a loss of
retention. It is at least 5.6 times the K of the row at every corner, and smallest at ss_cold.

V_opt is the supply in the window at which the degraded Qcrit peaks. At K = 1e-6, and also at
K_margin, Qcrit still rises at 2.12 V at every corner, so V_opt is the window's top and the
roll-off that the paper reports at higher degradation lies above the window. The slow PMOS at
85 C (fs_hot) did not give the weakest figures, and its K_margin is close to that of tt.

.. figure:: qcrit_oxide.png

   Qcrit against supply, fresh, at K = 1e-6 A/V^5 and at K_margin, with the guarded window
   shaded and the limit of 0.65 of the fresh Qcrit at 1.80 V (oxide record, 6T cell schematic).

Layout
------

.. figure:: lgw_core.png

   lgw_core as drawn by ``layout/lgw_core.py``.

lgw_core is 85.60 by 87.90 um, 7524 um². ``layout/lgw_core.py`` is its placement, a typed table of
strips and a typed wire list for each block, and writes the LEF from the same shapes. From the top
are the resistor row, the comparator, and the hysteresis and control block, between a vdd rail
along the top edge and a vss rail along the bottom, each in met2 and met3. The resistor row holds
the upper and lower string units interleaved on both sides of the 31 ladder steps, with two
dummies at each end, and the tap tree sits under the ladder. The comparator's lvt input pair is an
ABBA quad with dummies in a well and n-tap ring of its own, over its mirror load in ABBA fingers
with dummies, and a p-tap ring guards the whole comparator. The hysteresis sink strings are
interleaved in nine rows with a dummy at each end of each row. The sink's cascode stands over its
switch in the control logic, and the level generator for the cascode and the dump fills the
corner right of the sink rows. In CI the cell is clean in DRC,
matches its schematic in LVS and passes the LEF check.

.. figure:: lgw_ovcore.png

   lgw_ovcore as drawn by ``layout/lgw_core.py``.

lgw_ovcore is 95.20 by 78.10 um, 7435 um², drawn by the same script from tables of its own, with
lgw_core's comparator block and tap tree. Its resistor row holds the big units singly and the
ladder-sized units two to a slot, one over the other, so that each ladder step is the two units of
one slot in parallel. The upper and lower string units interleave on both sides of the ladder, with
two dummies at each end of the row. The comparator's inputs are exchanged, and tap and vref reach
it as mirror images about the pair's axis. The hysteresis source's standard and lvt strings lie in
rows with a dummy at each end of each row, beside the control logic. In CI the cell is clean in
DRC, matches its schematic in LVS and passes the LEF check, and the extracted wiring of its inputs is 17.86 fF on tap and 17.97 fF on
vref. The other blocks are not drawn.

.. list-table:: lgw_core pins
   :header-rows: 1

   * - Edge
     - Layer
     - Pins
   * - Left
     - met2
     - trim0 to trim4, vref, nbias, pbias, en
   * - Right
     - met2
     - hyst_sel, preset_int, hyst_on, cmp_good
   * - Top
     - met2 and met3 rail
     - vdd
   * - Bottom
     - met2 and met3 rail
     - vss

.. list-table:: lgw_ovcore pins
   :header-rows: 1

   * - Edge
     - Layer
     - Pins
   * - Left
     - met2
     - ovtrim0 to ovtrim4, nbias, pbias, en
   * - Right
     - met2
     - vref, preset_int, ov_hyst_on, ov_good
   * - Top
     - met2 and met3 rail
     - vdd
   * - Bottom
     - met2 and met3 rail
     - vss

Real-number model
-----------------

``model/lgw_model.sv`` models the macro as its equations read. The falling trip at tap index u
is (vref + offset) / k(u), the rising trip adds the hysteresis of the selected preset, the
deglitch passes a level only once it has held for the deglitch delay, and ``por_n`` is the AND
of the rail detector, the bias and the reference detector, each a Schmitt trigger. ``vdd`` and
``vref`` are real inputs. The model bench takes the tap ratio at all 32 codes from DC operating
points of lgw_core, the offset from a slow vref ramp, the static hysteresis of both presets, and
the delay from a comparator edge to ``rst_n`` through lgw_deglitch and lgw_reset, each at the
corner under test. The power-on and reference thresholds keep their typical values. Every tap
ratio, the offset, both hysteresis presets and the deglitch delay must be in the parameter file,
and the model stops with the name of any that is missing. Its trip bench stops as well when the
comparator reads bad at the start of the ramp, so a trip is always a crossing inside the ramp.
The model's falling trip at code 00000 agrees with the transistors' within the figure in
Characteristics.

Trim logic implementation
-------------------------

``lgw_trim`` goes through the kit's stock OpenROAD flow for sky130_fd_sc_hd (``make flow``, run
in CI as the flow bench). The clock is 2 MHz. Every input and output is given 100 ns, a fifth of
the period, for the tester, with minimum delays of 0. A derate of 5 % (0.95 early, 1.05 late) acts
on every cell and net. The flow repairs the slow corner (ss_100C_1v40) and the fast one
(ff_n40C_1v95), and the routed design is then timed at each of them on its own with the flow's
parasitics. The platform has one set of extraction rules, so both corners use nominal wire
parasitics. Synthesis gives 117 cells of 1225 um², and the placed design takes 1403 um² at 35 %
utilisation (CI).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Limit
     - CI
   * - Worst setup slack, slow and fast
     - at least 0 ns
     - 396.0 ns, at the slow corner
   * - Worst hold slack, slow and fast
     - at least 0 ns
     - 0.125 ns, at the fast corner
   * - Detailed-route violations
     - 0
     - 0

``por_n`` reaches the logic's asynchronous resets without a synchroniser. At its release the next
state of every register equals its reset state until ``start`` rises, so a release that reaches
the registers on different clocks leaves the logic idle.

Verification of the logic and the faults
----------------------------------------

The trim bench (``benches/trimbench.sv``, rows logic_bench and logic_reset) runs ``lgw_trim``
around the real-number model in Icarus with a 2 MHz clock and the rail forced to 1.50 V. Eleven
model parts, set by their offset and tap-ratio error, call for codes from -16 to +15, and two of
them lie out of range at either end. Each part's expected code comes from the bench's own divider
equation. Every part runs a plain search, searches with ``start`` pulsed or held high during
them, two searches cut short by ``por_n`` (from the tester and from a reference dip), and a reset
with ``start`` held high, which must start nothing. A second bench holds ``por_n`` low with the
inputs unknown and then driven, and counts the output bits that are x or z. In CI both counts
were 0.

Each planted fault is a patch applied by the sign-off to a copy of the project, and must fail the
row named.

.. list-table::
   :header-rows: 1
   :widths: 28 44 28

   * - Fault
     - Slip
     - Caught by
   * - swapped_tap_select
     - The first two levels of the tap tree take trim1 and trim0 in the wrong order, in the
       schematic and the drawn tree alike, so the trip steps by about +12 and -6 mV. The model, which takes its ratios from the same netlist,
       still agrees with the transistors at code 00000.
     - trim_step_min (-6.8 to -6.7 mV at tt, ss_cold and ff_hot)
   * - shorted_por_diode
     - The second diode of the rail detector's stack has its drain and gate typed as the rail,
       so the first diode is bypassed and the detector releases one drop early.
     - por_release_v (0.603 to 0.795 V over the five corners and three temperatures)
   * - deglitch_cleared_good
     - The brown-out deglitch has its clear level tied to vdd, as the overvoltage one has, so its
       capacitor is held good while ``por_ok`` is low and ``rst_n`` follows ``por_ok`` at
       power-up instead of waiting for the comparator.
     - sweep_reset_release (1.007 V lowest, 10 of 15 figures below 1.50 V over the five corners
       and three temperatures)
   * - kept_bit_inverted
     - The search keeps the trial bit on a good decision and drops it on a bad one.
     - logic_bench (12826 failed checks)
   * - ov_bit_polarity_copied
     - The overvoltage search keeps its trial bit on the brown-out search's polarity.
     - logic_bench (6358 failed checks)
   * - ov_hysteresis_control_copied
     - The overvoltage core takes the brown-out hysteresis control, copied from the line above it,
       so its source is never on while the rail is over the overvoltage trip.
     - ov_hysteresis (at most 0.03 mV at every code, temperature and corner)
   * - open_tap_gate
     - The tap line over the input pair leaves out Mtap1, so both fingers of its gate are open in
       the drawn core.
     - LVS of lgw_core (mismatch)
