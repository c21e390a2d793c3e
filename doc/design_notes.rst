Design notes
============

Each entry is a failure met while the circuit was built, with its cause and the fix. The
figures come from simulations of the schematics, with the extracted core once it was drawn, at
the corner named, made with ``signoff sim`` on scratch
benches of each block or on the project's benches, or with ngspice on copies of the decks that
``signoff sim`` wrote, where a corner outside the configuration or a waveform was needed.

Core
----

Missing bias read good
   With pbias pulled to vdd, a plain off NMOS of 0.42/0.15 on the second-stage input left that node
   at 0.95 V, held only by leakage and ngspice's gmin, so ``cmp_good`` read good. An lvt clamp
   fixed ff_hot but not tt or ss_cold, where its leakage is a few fA per um. The fix is a long
   NMOS (0.42/16) gated by vref, which sinks 8 to 46 nA over the corners. That is far above
   leakage and far below the 0.37 to 0.68 uA second-stage load.

Clamp length at a model bin edge
   The clamp at 0.42/20 stopped the ss_cold transient with "timestep too small" about 0.8 us after
   every falling trip. A length of 16 um clears it. The cause was not isolated beyond the bin edge
   at 20 um.

Divider switch leakage
   A standard pfet of 10/0.15 at the top of the string leaked 0.42 uA at ff_hot with ``en`` low.
   An hvt device of 12/0.15 keeps 620 Ohm at 1.40 V, ss, -20 C and leaks below 0.1 nA.

Hysteresis above target
   The first sinks (two strings of 12 units and one of 24) gave 30.1 and 37.3 mV at tt. Strings of
   13 and 21 units give 27.9 and 36.2 mV.

Hysteresis read high on a ramp
   hyst.sp first read the trips on ramps of 2 mV/us at ``rst_n``, so the comparator's and the
   deglitch's lag added 2.5 to 5 mV to every figure. The bench now reads the tap's static shift
   with the sink on, at a rail parked below the trip, and refers it to the rail through the divider
   ratio taken with the sink off. On the first circuit this gives 26.8 and 35.3 mV at tt, and
   22.4 and 29.6 mV at ss_cold. A ramp of 0.2 mV/us at tt on the repaired circuit read 31.0 mV
   against 30.7 mV static for preset 0, the difference being the remaining lag.

Hysteresis steeper than PTAT
   Static readings of the first sinks over the sign-off corners at -20, 27 and 85 C ran from 22.2
   to 32.6 mV for preset 0, a ratio of 1.47 where PTAT alone gives 1.41. Twenty mismatch samples
   at tt spread by 12 % at 3 sigma. Three strings of 17 units and a step string of 35 raised
   preset 0 to 30.4 mV at tt but left 24.2 to 37.2 mV over temperature, which can't hold 22 and
   48 mV at 3 sigma with any pair of presets. A DC study of sink strings on nbias showed that an
   lvt string, which runs in strong inversion there, loses current with temperature (63 to 58 nA
   from 27 to 85 C at tt), where a standard string gains (64 to 74 nA). Each sink is now half a
   standard and half an lvt string. Over the three corners at -20, 27 and 85 C preset 0 reads 28.6
   to 33.2 mV and preset 1 34.7 to 41.4 mV, and twenty samples spread by 8 to 10 % at 3 sigma.

nbias settles slowly
   The sinks put about 380 um² of gate on nbias, which its quarter-current leg charges in about
   50 us from power-up. The first core bench read the tap 20 us after the ramp and found 28.5 mV
   where the macro read 30.7 mV. The core bench now reads 50 us after the ramp.

Dip response on the extracted core
   With the drawn core extracted, the dip at ss_cold asserted reset after 0.973 us, of which the
   comparator took 0.456 us against 0.254 us on the schematic. The extracted first and second
   nets carry 18 to 22 fF of wiring each, against the 2 fF estimated. Four tail units (1 uA) and
   four output-stage units bring the comparator to 0.33 us and the dip to 0.85 us at ss_cold,
   for 0.57 uA more quiescent current.

Output stage on the shared line
   The comparator's second stage took its load current from pbias, and its rail-to-rail swing
   kicked pbias by about 3.5 mV at every decision. The load now mirrors a local line, made by a
   quarter-current leg of four diode-connected units sunk from nbias, and the kick lands there.

Reset chatter on a slowly falling rail
   With the hysteresis off, the dump device, its gate at the rail, parked the sink node near
   0.8 V, above ladder_top at 0.64 V. Closing the switch drove that charge into ladder_top. On the
   core bench at commit 12105b8 (extracted, tt) the tap rose 10.4 mV within 10 ns of ``hyst_on``.
   On a fall through the trip at 0.1 mV/us the comparator had no overdrive to hold against it.
   The chatter bench (whole macro, both cores extracted, code 00000, 2 ns steps after the
   comparator's fall) found one release of ``rst_n`` at ff_hot and sf_hot in all four cases, and
   two comparator edges at tt, ss_cold and fs_cold. The fix was sought on the core's schematic
   with a scratch bench that parks the rail at 1.50 V and raises ``hyst_on`` through a pin
   driver, reading the tap's rise above its prior value.

   The first attempt drove the dump gate from a level of one bias unit through a copy of the
   dump device and an lvt diode, so that the sink parks below ladder_top. The kick fell from
   6.6 mV to between 0.0001 and 0.16 mV at tt and ff_hot over four diode sizes, but stayed 0.15
   to 0.61 mV at ss_cold. The switch's gate edge, 0 to 1.5 V, couples into ladder_top before the
   switch conducts.

   The second attempt drove both gates from that level, so that the switch steers in
   saturation and the sink node does not move. The kick rose to 0.74 to 0.80 mV at tt, ss_cold
   and ff_hot. With no charge drawn from ladder_top, nothing offset the gate's coupling.

   The third attempt keeps the dump gate at the level and puts a cascode between the switch and
   ladder_top, its gate held at the same level. No switching edge reaches ladder_top, and the
   cascode only draws current out of it. On the schematic the kick was 0.02 to 0.06 mV at all
   five corners with both presets. Drawn and extracted, the core bench reads 0.38 to 0.40 mV at
   tt, ss_cold and ff_hot, mostly through 0.08 fF from the ``sink_on`` track to ladder_top's.
   The chatter bench then found no release and no comparator edge at any of the five corners.
   With the dump gate returned to the rail and the cascode kept, the schematic still read
   0.03 mV at tt, so the cascode carries most of the fix.

Core layout
-----------

The entries below come from DRC, LVS and extraction of the core's blocks drawn alone by the
placement script (the resistor string with its tree, the comparator, and the hysteresis and control
block), each with ``signoff run --only drc,lvs`` and ``signoff extract`` on a configuration of that
block. Capacitances are a block's own wiring, without the routes of the core around it.

Poly contacts near the row taps
   Magic's rules keep a poly contact 0.235 um from a p-type tap (licon.9 with psdm.5a) and
   0.19 um from any diffusion (licon.14), where the KLayout deck passed. The first sink rows took
   their dummies' gate contacts above the diffusion, 0.135 um under the row's tap, and the next
   row's gate contacts sat 0.215 um over that tap. The dummies now take their gate contacts below
   the diffusion like the strings. Each tap sits 0.3 um above its row and 0.655 um below the next
   row's gate contacts, and the block is 3.2 um lower than with the taps raised clear of the
   dummies' contacts.

Implant sliver beside the sink switches
   The last dummy of the standard rows and the first sink switch stood 0.33 um apart in nsdm. The
   cell-wide merge of implants closed that gap into a bridge 0.37 um wide, under the 0.38 um of
   nsdm.2. The switches moved 0.1 um to the right, which leaves the gap open at 0.43 um.

Gap track under the next nbias via
   Where a string's end column lines up with a gate of the row above, the via of the upper track
   in the gap came 0.13 um from that gate's nbias via (met1.2). Both tracks of every gap moved
   0.02 um down.

Contact pads under the metal 1 area
   A contact pad of 0.26 by 0.29 um covers 0.075 um², under the 0.083 um² of m1.6. Every pad
   that no metal 1 wire lengthens failed: source columns tied to a tap in li, the dummies' gates,
   the strings' ends on vss and the inner nodes of the series stacks. The drawing routine's pad is
   now 0.26 by 0.33 um, 0.086 um².

Tap licons narrowed by rounding
   A tap strip spaces its licons evenly. On a strip of 20.58 um the pitch was 1.0085 um, one
   licon centre fell on a half grid point, and that licon was drawn 0.165 um wide (licon.1 and
   licon.3). The routine now puts each licon's centre on the 5 nm grid before it draws the
   square.

Gate contacts beside a tap strip
   Magic reported licon.14 at every gate contact that stood 0.17 um from a ring's tap strip,
   since a poly contact keeps 0.19 um from any diffusion, taps included. The load dummies' lower
   contacts also failed licon.9 with psdm.5a at 0.17 um from the p-tap, which asks for 0.235 um.
   Each ring now keeps 0.19 um from the contacts on its side, which puts the pair's ring 1.02 um
   from its diffusion, and the bottom p-tap strip sits 0.235 um under the dummies' contacts.

Two vias merged into one
   The stage source strip and the second-stage units both take pstage at their gates, and their
   gates face each other over one track. A series strip spaces its gates 4.30 um apart and a
   contacted strip 4.28 um, so facing vias overlapped into vias up to 0.21 um long (via.1a_b).
   The series strip now has a pstage track of its own, joined to the other by one metal 1 riser.

Input capacitance of the drawn pair
   With the vref clamp on the pair's axis, its gate on the vref track, the block's vref net
   carried 9.43 fF against 4.80 fF on tap. The clamp's 16 um gate puts about 10 um² of field
   poly over the substrate, and its upper edge lies beside the tap strip of the pair's well,
   which is tail. A poly plate of 16 by 0.94 um on tap, in the clamp's mirrored place over the
   pair and under the vdd rail as the clamp lies under first, brings tap to 9.16 fF against 9.06
   fF on vref.

Inputs unequal over the whole core
   In the whole core, vref came from the left edge along the channel over the comparator, 0.7 um
   under the jog of top, and carried 15.09 fF against 12.22 fF on tap (23.5 %, the core bench's
   wiring figures at tt). One track lower it carried 14.09 fF (15.2 %). The tap line now runs on
   from its landing to the right edge as the mirror image of vref's line about the pair's axis,
   which gave tap 16.43 fF, and the plate on tap was cut from 16 to 8 um. tap then carries
   14.15 fF against 14.08 fF on vref (0.5 %).

Tree inputs beside the outputs above
   The second level of the tap tree took each input from a met2 jog under the first level. The
   jog was 0.33 um long, so the first level's output drop and the second level's input drop stood
   0.07 um apart in met1 (met1.2, 128 marks). From the second level on, each pair's diffusion is
   widened so that its inputs lie straight under the outputs of the level above, and a met1 drop
   joins them with no jog.

Select lines drawn in pieces
   LVS found every trim port without its gates. The select line along a tree row, its extension
   to the cell's edge and its reach to the inverter's landing were drawn as three wires, each
   only as long as its own ends. Each select line is now one wire through all its ends.

Swapped select fault lost on the drawn core
   The planted fault that swaps the first two levels' select lines patched only the divider's
   schematic. The placement script reads no netlist, so the drawn tree kept the right order, LVS
   of the patched core failed, and the model bench found no tap node to probe in any of its
   runs. The patch now swaps the two levels in the schematic and in the tree's table alike, LVS
   matches, and the model bench on the extraction reads steps of -6.76 and 13.58 mV at tt.

Miller coupling of first and second
   With first and second on neighbouring tracks across the load row, the two nets shared
   3.11 fF, which loads the gain stage as a Miller capacitance. The gain devices now take first
   from a track under the load row, so that only a short piece of first runs over the row. Put
   on the freed track next to the clamp, second took 0.53 fF from vref, whose reference it would
   kick at each decision. Second now runs one track lower with mirror between it and the clamp,
   and the couplings are 1.34 fF to first and 0.12 fF to vref.

Source rows outside their well
   Drawn alone, the source and control block of lgw_ovcore failed Magic's nwell.4, diff/tap.10
   (109 marks), LU.3 (44 marks), nwell.1 and hvi.5. The tap routine draws no well, and each
   p-channel diffusion had only a well of its own, so the n-taps above the source rows stood in
   the substrate and every row's well was an island without a tap. The block now draws one
   n-well under the source rows, their taps and the p-channel logic, at least 1.8 um from the
   n-channel row.

Inputs unequal in the overvoltage core
   lgw_ovcore takes the comparator's inputs exchanged, so its tap carries the clamp's field poly
   and the long line from the comparator up to the tree, and vref carries the 8 um plate and a
   short line up to its channel. ``signoff extract`` of the first whole placement gave 17.82 fF on
   tap against 13.27 fF on vref (34.3 %, summed as the ovcore bench's post script sums them).
   vref's line now runs on past its channel, open, for as long as tap's line from its landing to
   the tree, which gave 17.86 against 15.82 fF (12.9 %). The overvoltage core then adds 8 um of
   poly to the plate, which gives vref the 16 um plate that balanced the clamp in the comparator
   drawn alone. tap carries 17.86 fF and vref 17.97 fF (0.6 %).

Overvoltage core
----------------

The entries below come from the schematic of lgw_ovcore at commit e9c544b with lgw_bias, run with
``signoff sim`` on a scratch configuration of kind models that holds the two blocks and the
corners of the core's configuration. The ovcore bench is the one that ``signoff/lgw_ovcore.toml``
names. The other decks are scratch copies of it or operating points of the same two blocks.

Nominal overvoltage tap
   With 28 upper and 11 lower big units and the 31 steps of two ladder units each, the units'
   resistances at tt and 27 C (34.53 and 1.918 kOhm) put the nominal trip at 2.090 V, and each
   ladder unit added to the foot of the upper string raises it by about 2.9 mV. On a scratch copy of the ovcore bench that ramps the rail through the trip at
   0.2 mV/us with the source off, the rising trip at code 00000 read 2.1018 V at tt and ss_cold
   and 2.1013 V at ff_hot with four added units, and 2.0989, 2.0989 and 2.0984 V with three.
   Three units come closer to 2.10 V and were kept. The divider alone puts the trip at 2.0990 V
   at tt (``divider_trip_v`` of the ovcore bench), so the comparator adds almost nothing to the
   nominal part's trip.

   An operating point at a 2.10 V rail over all 32 codes gives the steps below. Each step is the
   change of vref over the tap ratio between neighbouring codes.

   =======  ===============  ====================  ===============  ===================
   Corner   10000 to 10001   Near 00000            01110 to 01111   Span of the codes
   =======  ===============  ====================  ===============  ===================
   tt       5.50 mV          5.11 mV               4.75 mV          2.0253 to 2.1839 V
   ss_cold  5.54 mV          5.14 mV               4.79 mV          2.0246 to 2.1842 V
   ff_hot   5.46 mV          5.07 mV               4.73 mV          2.0260 to 2.1836 V
   =======  ===============  ====================  ===============  ===================

Comparator headroom at the overvoltage rail
   The overvoltage comparator decides with both inputs near 0.60 V on a rail of up to 2.20 V, and
   it must work at 1.62 V too. An operating point of lgw_comparator, with lgw_bias and both inputs
   at 0.60 V, gives the figures below. The tail is four bias units, and its drain is the tail
   switch's source. Voltages are magnitudes.

   =======  ======  ===========  =========================  =========================
   Corner   Rail    Tail node    Tail unit Vsd and Vdsat    Input device Vsd and Vdsat
   =======  ======  ===========  =========================  =========================
   ss_cold  1.62 V  1.188 V      0.421 V, 0.100 V           0.505 V, 0.050 V
   ss_cold  2.20 V  1.192 V      0.994 V, 0.102 V           0.505 V, 0.050 V
   tt       1.62 V  1.023 V      0.580 V, 0.120 V           0.380 V, 0.065 V
   tt       2.20 V  1.027 V      1.151 V, 0.122 V           0.380 V, 0.066 V
   ff_hot   1.62 V  0.849 V      0.746 V, 0.146 V           0.246 V, 0.087 V
   ff_hot   2.20 V  0.852 V      1.316 V, 0.148 V           0.246 V, 0.088 V
   =======  ======  ===========  =========================  =========================

   The least margin is 0.32 V on the tail units at ss_cold and 1.62 V. The input devices keep at
   least 0.16 V above their Vdsat, at ff_hot, where their own gate voltage is lowest. The tail
   node follows the inputs and not the rail, so a higher rail only adds to the tail units' drop.

Hysteresis source
   The source is a standard string of 15 pfet_01v8 units of 2/4 and an lvt string of 30
   pfet_01v8_lvt units of 0.42/8, all on pbias, with 120 and 101 um² of gate. At a 2.08 V rail
   and tt they carry 18.0 and 16.6 nA at 27 C. From -20 to 85 C the standard string goes from
   15.4 to 20.9 nA and the lvt string from 19.3 to 14.4 nA, so their sum of 34.6 nA moves by 2 %.
   While the source is off its current goes to vss through a second lvt switch, and at tt
   ``source_out`` then sits at 0.58 V against 0.65 V with the source on. On a scratch copy of the
   ovcore bench with a 10 ns step, turning the source on moved vdd less pbias by at most 8 uV and
   nbias by at most 16 uV at the three corners.

   The ovcore bench read the hysteresis below, with ``--at temp=-20,27,85 --at code=-16,0,15``.
   Each cell gives the codes 10000, 00000 and 01111.

   =======  ======================  ======================  ======================
   Corner   -20 C                   27 C                    85 C
   =======  ======================  ======================  ======================
   tt       33.25, 33.11, 32.99 mV  33.85, 33.71, 33.59 mV  35.64, 35.50, 35.38 mV
   ss_cold  28.98, 28.84, 28.72 mV  30.23, 30.10, 29.98 mV  32.51, 32.38, 32.26 mV
   ff_hot   36.80, 36.65, 36.52 mV  36.80, 36.66, 36.54 mV  38.12, 37.98, 37.86 mV
   =======  ======================  ======================  ======================

   Twenty mismatch samples with the fixed seeds of ``--samples 20`` spread the hysteresis by
   0.64 to 0.69 mV at one sigma at each corner and temperature, about 2 % of its value. The
   lowest sample read 27.58 mV (ss_cold, -20 C) and the highest 39.28 mV (ff_hot, 85 C), and
   twenty samples at the end codes read 27.46 mV at ss_cold, -20 C and code 01111 and 39.41 mV
   at ff_hot, 85 C and code 10000. Three sigma below the lowest nominal figure is 26.7 mV, and
   three sigma above the highest is 40.0 mV.

Decisions inside the untrimmed spread
   The ovcore bench first read the comparator's decision 60 mV below and 40 mV above the nominal
   trip. In the twenty mismatch samples at tt, two read ``ov_good`` high 40 mV above the trip. A
   scratch copy that ramps the rail at 2 mV/us over the same samples put the untrimmed rising trip
   at 2.0586 to 2.1779 V, with a mean of 2.1011 V and 30.5 mV at one sigma, most of it the
   comparator's offset of about 8.7 mV at its inputs divided by k. The decisions now stand 100 mV
   either side of the nominal trip, and all 180 samples of the three corners at -20, 27 and 85 C
   read ``ov_good`` high below the trip and low above it.

   The codes span 2.0253 to 2.1839 V on the nominal part, so the search reaches a trimmed trip
   within 2.08 to 2.12 V only for an untrimmed shift between -104 and +95 mV, about three sigma
   of that spread. The brown-out ladder covers about four sigma of the same comparator's offset.

Idle current
   A scratch transient of lgw_ovcore with lgw_bias, the rail below the trip and the source off,
   read 2.42 uA in the core's supply at tt and 1.80 V, 1.93 uA at ss_cold and 1.62 V and 3.29 uA
   at ff_hot and 1.98 V. The string takes 1.30 uA at tt and the source 35 nA into its dump. In the
   idle state the comparator's first stage holds its second stage off, so the comparator and the
   control logic take about 1.08 uA, against the 2.1 uA that the quiescent budget allows for the
   comparator. With ``en`` low at a 2.20 V rail the core draws 4.8 nA at tt, 1.6 nA at ss_cold and
   0.34 uA at ff_hot. The off-state current at ff_hot is that of the 0.15 um output devices, 127
   nA in the core's output inverter and 54 nA in the comparator's, and 33 nA in the comparator's
   tail switch. ``ov_good`` reads 0 while ``en`` is low, because the comparator's output does.

Bias and power-on reset
-----------------------

Sense pull-down too strong
   An NMOS of 0.42/20 with its gate at vdd carries 2.9 uA, so the start-up sense node would need
   about a hundred in series. The sense node is pulled up by a PMOS stack instead, about five times
   weaker.

Sense stuck low from 0 V
   With a regular-PMOS stack the sense node stayed low from a 0 V start, so ``bias_ok`` read good
   while the core was starved, and on the 10 us ramp the core started only at 15 us. An lvt stack
   and a MIM capacitor from vdd to the sense node fix both.

bias_ok at 15 % of the bias
   Taken straight from the sense node, ``bias_ok`` rose near 1.0 V with the core at about 15 % of
   its current. A latched headroom detector on pbias now gates it.

bias_ok before the current settled
   On the 10 us ramp the current overshoots while it tracks the rail and settles about 1 us after
   the ramp ends, and ``bias_ok`` came 1.3 to 3.9 us too early. A release delay discharged at an
   eighth of the unit current follows the detector. With 0.51 pF that delay held reset up to 40 us
   after the ramp at ss_cold and kept the benches' early checks low, so it was cut to 0.2 pF.

bias_ok high at a steady 0.6 V
   The release capacitor tied to vss held ``bias_ok`` high at a 0.6 V rail. Tied to vdd, it starts
   at the rail on every ramp.

bias_ok through a deep brown-out
   ``bias_ok`` stays high through 20 us at 0.6 V, because the lvt pull-up can't recharge the sense
   node in time at ss_cold. The POR detector falls there, so ``por_ok`` does too, and ``bias_ok``
   re-arms on recovery. This is left as it is.

POR detector that never fell
   The first detector used an nbias sink. It released at 0.72 V without bias and never fell,
   because the sink collapses with the rail. The detector now needs no bias: a long PMOS with its
   gate at vss against a 16-deep lvt NMOS stack with its gate at vdd.

Operating point lost at l = 20 um
   nfet_01v8 at 0.42/20 made the operating point fail at the ss corner at both temperatures. The
   stack uses l = 15.

Detector thresholds
   The thresholds came out too low first (0.83 V with a unit PMOS, 0.79 V at ss_hot with l = 7) and
   then too high at ss_cold (1.39 V with the lvt stack and l = 20). The PMOS at l = 13 gives 1.19,
   1.27 and 1.07 V rising at tt, ss_cold and ff_hot.

por_ok glitch on a fast ramp
   On the 10 us ramp at ff_hot ``por_ok`` went high from 5 to 12 us, while the bad node charged
   slowly from 0 V. A MIM capacitor from vdd to that node and an lvt pull-up gated by the rail
   detector hold it.

Rail detector at 0.6 V and -20 C
   In the 0.6 V brown-out at ss_cold the detector's buffer kept reading good, because its regular
   PMOS gets no drive at 0.6 V and -20 C. The first buffer inverter has an lvt pull-up and an lvt
   NMOS stack.

vref_ok window
   The first detector was the vref device of the good chain itself, so its threshold was one gate
   voltage at a few tens of nA. An 8/1 device put it at 0.495 V at ss_cold, and a 16/1 device at
   0.474 V with 0.42 V at tt and 0.39 V at ff_hot. Both met the plan's window of 0.3 to 0.5 V, but
   with vref held at 0.45 V reset released at 1.40 V (tt) and 1.24 V (ff_hot) on a 1 ms ramp. One
   gate voltage spreads by about 106 mV over the corners, and the window of 0.5 to 0.58 V that the
   held reference needs is 80 mV wide. The third attempt is a detector stage of its own, an lvt
   16/2 NMOS degenerated by nine units of the bias resistor and loaded by one bias unit. The PTAT
   drop on the resistor cancels most of the fall of the gate voltage with temperature. A DC study
   at 1.62 V kept its threshold within 0.52 to 0.56 V at tt, ss and ff from -20 to 85 C, and the
   vrefok bench reads 0.525 to 0.566 V in the sign-off run that the README's results name. The
   threshold falls with the bias current below a 1.2 V rail, but there the rail detector and the
   comparator still hold reset. Case 6 of the powerup bench releases only after vref rises, at the
   three sign-off corners and at eight crossings of process, temperature, rail and resistor corner
   that were run outside CI.

vref_ok at the skewed corners
   With the rows at five corners, the degenerated lvt detector rose at 0.584 V at fs_cold and fell
   at 0.497 V at sf_hot (vrefok bench). A scratch DC sweep of the detector alone with lgw_bias
   (schematic, ngspice on the corner header of a deck that ``signoff sim`` wrote) split its
   threshold into the drop on the degeneration and the gate voltage. At -20 C the drop was 0.125 to
   0.132 V at all five corners, so the bias unit that loads the input followed the corner well. The
   gate voltage was 0.389 V at sf, 0.407 V at ff, 0.422 V at tt, 0.438 V at ss and 0.455 V at fs.
   In this kit the NMOS threshold of the skewed corners lies beyond that of ss and ff, and
   diode-connected 16/2 devices at 0.25 uA spread by 56 mV (lvt) and 54 mV (regular) from sf to fs
   at -20 C, so no single gate voltage holds the 80 mV window. The same table put the base-emitter
   voltage of the 3.4 um pnp within 0.733 to 0.741 V at -20 C at all five corners. The detector now
   makes a reference from 27/60 of that voltage and one bias unit on the two halves of a divider of
   60 bias resistor units, and a matched lvt PMOS pair compares vref with it, so the pair's own
   threshold cancels. A second stage at the mirror's current density and the former inverter
   follow. On the scratch sweep the detector switches within 0.531 to 0.544 V at the five corners
   and both temperature ends, and within 0.534 to 0.544 V at tt from 1.62 to 1.98 V.

   The switch points below come from
   ``signoff sim signoff/lagrailwatch.toml vrefok --corner CORNER`` at each corner's own
   temperature and with ``--at temp=-20,85`` (schematic, with the drawn core's extraction), read at
   ``por_n`` on the sweep of 1 mV/us. The sweep adds a lag of about 5 to 6 mV to the rising point and
   2 to 4 mV to the falling one. The detector was built beside the landed rail detector, under
   which ``por_n`` never rises at sf and -20 C, so that cell of the table was read on the rebuilt
   rail detector after both were merged.

   =======  ======  ==================  ================  ================
   Corner   Rail    -20 C               27 C              85 C
   =======  ======  ==================  ================  ================
   tt       1.80 V  0.5443, 0.5358 V    0.5446, 0.5364 V  0.5438, 0.5357 V
   ss_cold  1.62 V  0.5382, 0.5291 V                      0.5381, 0.5291 V
   ff_hot   1.98 V  0.5502, 0.5419 V                      0.5495, 0.5420 V
   sf_hot   1.62 V  0.5367, 0.5276 V                      0.5369, 0.5280 V
   fs_cold  1.62 V  0.5403, 0.5329 V                      0.5402, 0.5335 V
   =======  ======  ==================  ================  ================

   Each cell gives the rising and then the falling point. The rows' own corners are tt at 27 C,
   ss_cold and fs_cold at -20 C, and ff_hot and sf_hot at 85 C. vref_ok_low_start reads at most
   4.8e-9 in every run of the table that reads ``por_n``. late_reference releases at 1.800, 1.620
   and 1.980 V at tt, ss_cold and ff_hot
   (``signoff sim signoff/lagrailwatch.toml powerup --corner CORNER``). The detector draws 0.636 uA
   at tt with vref good and 0.572 uA with vref at 0.40 V, against 0.255 uA before, read on a
   scratch operating point of the detector alone with a meter in its supply. With both detectors
   rebuilt the iq bench reads 4.853 uA for the macro at tt against 4.372 uA for the landed cells,
   which puts lgw_por near 0.95 uA, above its share of 0.9 uA in the quiescent budget.
   Twenty mismatch samples at tt (scratch sweep, seeds 1 to 20) spread its threshold by 18.4 mV at
   one sigma, against 14.4 mV for the former detector on the same deck, and no row reads that.

Reference pnp starved at -20 C
   The first reference had 17 and 13 units of divider with one bias unit on the pnp and two on the
   tap. Its threshold rose by 11 mV from -20 to 85 C at tt on the scratch sweep, because at -20 C the
   divider took about 0.2 uA of the pnp's 0.22 uA and its base-emitter voltage fell. Two units on
   the pnp with 15 and 13 units of divider held it within 5 mV over temperature.

Reference pair out of saturation at fs and 85 C
   With the pair's body at its sources, its tail sat at 0.68 V and the mirror at 0.56 V at fs and
   85 C, and the detector switched 6 mV above its reference. With the body at vdd the sources rise
   by about 0.15 V, the detector switches within 0.7 mV of its reference at every corner and
   temperature end, and the tail keeps 0.4 V at sf, -20 C and 1.62 V.

Lag of the vref detector's second stage
   On the first working reference, with half units in the comparator, a 2/4 input on the second
   stage, a copy of the mirror device, lagged the sweep by 4 to 6 mV each way at ``por_n`` (0.5349
   and 0.5252 V at sf_hot against 0.5308 V static). A 1/1 input at the same current density has an
   eighth of that gate, and a scratch transient of the detector alone at sf_hot moved from 3.3 and
   4.0 mV of lag to 2.3 and 1.6 mV. The quarter units of the final comparator bring the rising lag
   back to about 4 mV on that transient.

vref detector over its current share
   The first working reference had two bias units on each of its nodes and half units in the
   comparator and drew 1.27 uA, which would have put lgw_por near 1.5 uA against its 0.9 uA. One
   unit on each node needs twice the divider for the same PTAT drop, 33 and 27 units, and the tail
   and the second-stage load are now quarter units. That design draws 0.636 uA and switches within
   1 mV over temperature at tt on the scratch sweep, at the cost of 32 more resistor units.

Release margin at the bench's step
   With the new detector, release_margin at ff_hot read -0.047 mV in case 1 of the powerup bench,
   where the former detector read 0.037 mV. The bench's largest step of 500 ns is 0.1 mV of rail on
   the slow segment, and the deglitch delay is worth about 0.04 mV there. With a largest step of
   100 ns on copies of the same deck the margin of case 1 reads 0.069 mV with the new detector and
   0.054 mV with the former one. The bench's resolution was then mended (Release margin at the
   solver's floor), and with both detectors rebuilt the margins at ff_hot read 0.026 to 0.027 mV
   in the CI run that the README's results name.

Bias resistor
   Rb is four units of 66 um, 266 kOhm at tt and 27 C in an operating point of the four units
   alone, rather than 215 kOhm. The pair runs at 67 mV, above VT·ln(8), because the devices sit in
   moderate rather than deep weak inversion. A 32/2 pair moved this by only 1 mV. The comment
   beside the resistor gave 248 kOhm, a figure that no netlist held, until it was corrected.

Decoupling counted twice
   The first nbias capacitor was sized at 4 fF per um² of MIM and counted as 2.5 pF. The kit's
   MIM gives about 2 fF per um², so the 25 by 25 um plate is 1.25 pF, and the pbias plates were
   sized again on that figure (four plates, 5 pF).

Late release with one nbias leg
   With 1.25 pF on nbias and a single leg at a quarter of the unit current, nbias charged slowly
   and the release on the 10 us ramp came late. A second leg of the same kind charges the
   capacitor at start-up.

Headroom check bypassed
   With the headroom detector on a leg of its own, its gate could rise before the core ran, and
   ``bias_ok`` read good while the core was still starved. The injector's sense now also holds
   the headroom gate low (Mhinject) until the core conducts on its own.

Late core start with the decoupling
   The start-up injector must pull the 5 pF pbias decoupling away from a rising rail, about 1 uA
   on the 10 us ramp, and a unit-size injector started the core late. It is 2/0.5.

Rebuilt rail detector
   The first diode stack was of diode-connected PMOS devices, and it released above the window.
   A single NMOS diode with its body at vss carried the body effect in its drop, so the diode sits
   in its own p-well over deep n-well with its body at its source. With regular PMOS inputs the
   Schmitt trigger read good at a steady 0.6 V rail, so its inputs are lvt. Its PMOS side sees the
   diode drop in the good state and conducts, and a long feedback PMOS (0.42/15) bounds that
   current at 1.98 V. With lvt PMOS inputs of 0.42/8 the detector did not read bad within a
   brown-out to 0.6 V at ss_cold, and inputs of 0.42/2 flip it back within about 11 us. A MIM
   from the rail to the bad node makes it start at the rail on fast ramps.

Power-down not caught
   On a 2 us fall from 1.62 V to 0 V the Schmitt trigger's PMOS side has only the diode drop as
   its drive, which at ss and -20 C is close to the lvt threshold. ``rail_low`` stayed low to
   0 V at ss_cold, ``bias_ok`` and ``bor_good`` followed the rail down, and ``por_n`` and
   ``rst_n`` were left at about 0.5 V with the rail at 0 V, held by their PMOS drain junctions.
   At tt the detector flipped near 0.8 V, too late for the output stages, and ``por_n`` was left
   at 0.39 V. A MIM node now keeps the rail's last level through an lvt diode, and a long lvt
   PMOS from it pulls ``rail_low`` up once the rail has fallen well below that level. On a scratch
   fall bench the detector now flips near 0.9 V at ss_cold and both outputs reach 0 V at every
   sign-off corner. On the slow sweep the assist carries only leakage, and the por bench reads a
   release of 1.173, 1.297 and 1.016 V with 181, 286 and 78 mV of hysteresis at tt, ss_cold and
   ff_hot (86 mV at ff_hot before).

Diode stack sized from its drops
   The rail detector is a stack of two diodes into a pull-down that needs no bias. Its drops were
   tabulated first, on a scratch DC sweep of the stack alone (schematic, ngspice on the corner
   header of a deck that ``signoff sim`` wrote), for two pfet_01v8_lvt diodes of 1/0.5 with their
   bodies at their sources. At a fixed current of 10 nA a 1/1 diode drops 0.470 V at
   ss_cold and 0.081 V at ff_hot, so a pull-down whose current barely moves gives a release far
   outside the window. The table gives the pull-down current and the drop of each diode at a
   1.1 V rail, and the rail at which the stack's lower end crosses 0.45 V. The 0.42/50 device is
   five of 0.42/10 in series, because the model covers lengths up to 20 um.

   ===================================  =======  =======  =======  ==============
   Pull-down                            Corner   Current  Drop     Rail at 0.45 V
   ===================================  =======  =======  =======  ==============
   nfet_01v8 0.42/50, gate on the rail  ss_cold  92.8 nA  0.498 V  1.695 V
                                        tt       227 nA   0.360 V  1.219 V
                                        ff_hot   261 nA   0.172 V  0.462 V
   native 0.42/0.9                      ss_cold  1.75 nA  0.323 V  1.096 V
                                        tt       72.9 nA  0.292 V  1.026 V
                                        ff_hot   661 nA   0.246 V  0.919 V
   native 0.42/0.9, lvt leak 6/0.35     ss_cold  1.75 nA  0.323 V  1.096 V
                                        tt       75.0 nA  0.294 V  1.029 V
                                        ff_hot   1048 nA  0.291 V  1.016 V
   ===================================  =======  =======  =======  ==============

   A native nfet_03v3_nvt with its gate at its source is a pull-down that needs no bias, and at
   0.42/0.9 its current rises about 300 times from ss_cold to ff_hot, so the drops stay within
   0.08 V of each other, and within 0.03 V with the leakage device. A wide lvt PMOS held off with its gate at its source adds leakage
   that matters only at ff_hot. On a scratch sweep of the detector alone (schematic) it released
   at 0.839 V at ff_hot without the leakage device and at 0.990 V with it.

Stack current of picoamps at ss_cold
   The first stack used only an lvt PMOS held off as its pull-down, which sets each drop by a
   ratio of device sizes. At ss_cold it carries about 3 pA (4/0.35), and on a scratch sweep of the
   detector alone (schematic) ``detect`` followed a falling rail at about 0.7 of its slope and was
   still at 0.40 V with the rail at 0.47 V, so the detector never fell. The native pull-down
   carries about 1.7 nA there.

Schmitt trigger rising late at ss_cold
   With the stack's drops at about 0.3 V, the Schmitt trigger's PMOS side sees both drops and its
   inputs are long lvt devices (0.42/15). A feedback NMOS of 0.42/2 held the rising point high,
   and release came at 1.435 V at ss_cold on the detector's scratch sweep (schematic). At 0.42/15
   it comes at 1.276 V.

Power-down not caught with the stack
   The stack's detect node follows a 2 us fall from 1.62 V to 0 V only partly, because its
   pull-down carries a few nanoamps at ss_cold. With a regular 0.42/1 assist from a hold node
   charged through a 0.42/1 lvt diode, the detector fell only with the rail at 0.68 V,
   and ``por_ok``, ``por_n`` and ``rst_n`` were left at 0.49, 0.45 and 0.34 V with the rail at
   0 V (schematic, scratch copy of the powerup deck at ss_cold). An lvt assist turned on early but
   conducts on the two diode drops in normal operation, and on the detector's scratch sweep it took
   the hysteresis at ff_hot from 118 to 69 mV. The assist is now a regular PMOS of 1/0.5, and the
   hold node is charged through a short 2/0.35 lvt diode, which keeps it closer to the rail. On the
   same scratch deck the detector falls at 0.956 V (ss_cold), 1.037 V (tt) and 0.868 V (ff_hot),
   ``por_ok`` falls at most 13 mV of rail later, and all three outputs end within 0.06 V of 0 V.

Detector thresholds with the stack
   The por bench reads the detector's Schmitt output on a sweep of 1 mV/us up from 0.6 V and down
   to 0.55 V, after a hold of 100 us at 1.57 V. The results below come from
   ``signoff sim signoff/lagrailwatch.toml por --corner CORNER`` on the schematic with the drawn
   core's extraction, and from the crossings configuration at ff_hot_low_vdd and
   ff_hot_low_vdd_high_rc. The crossings change nothing here, because the sweep's switch points do
   not depend on the corner's rail and the rail detector holds no resistor. lgw_por draws 0.47 uA
   at tt against its budget of 0.9 uA, read on a copy of the iq deck with a meter in its supply.
   The bench's largest step was later raised from 100 ns to 1 us, 1 mV of rail on the sweep, and
   the figures at tt, ss_cold and ff_hot moved by at most 1 mV.

   ======================  =======  =======  ==========  ===============
   Corner                  Release  Fall     Hysteresis  Falls at 1.57 V
   ======================  =======  =======  ==========  ===============
   tt                      1.110 V  0.930 V  180 mV      0
   ss_cold                 1.275 V  1.016 V  259 mV      0
   ff_hot                  1.003 V  0.888 V  115 mV      0
   ff_hot_low_vdd          1.003 V  0.888 V  115 mV      0
   ff_hot_low_vdd_high_rc  1.003 V  0.888 V  115 mV      0
   ======================  =======  =======  ==========  ===============

Rail detector at the skewed corners
   The stack of two pfet_01v8_lvt diodes released at 1.867 V (sf, -20 C) and 0.634 V (fs, -20 C)
   on the por bench. Its release summed PMOS drops with a trigger point at which PMOS and NMOS
   devices fought, and sf and fs move the two kinds apart. A scratch operating point of single
   diodes at 10 nA and 27 C (schematic, ngspice on the corner headers of a deck that
   ``signoff sim`` wrote) shows the size of that skew. A 1/0.5 pfet_01v8_lvt diode drops 0.053 V
   at fs and 0.348 V at sf, while a 1/0.5 nfet_01v8_lvt diode drops 0.398 V at fs and 0.317 V at
   sf. The detector is now built of NMOS terms alone: two nfet_01v8_lvt diodes, a native
   pull-down and an lvt NMOS trigger input whose load is a PMOS mirror of the stack's own
   current. The PMOS devices only copy currents, so their corner drops out, and the lvt leakage
   device is gone.

Trim search at the skewed corners
   With the landed detector the trim search at sf and 27 C never started, because ``por_n`` stayed
   low at 1.62 V. With the NMOS detector the nominal sample of the trim bench (``signoff sim
   signoff/lagrailwatch.toml trim --corner CORNER --samples 0``, schematic blocks with the
   extracted core, outside CI) found code 00000 at sf_hot and fs_cold and read the trimmed trip at
   1.4986 to 1.4993 V and 1.4987 to 1.5010 V over -20, 27 and 85 C, with 30.5 to 42.4 mV and 28.0
   to 38.6 mV of sampled hysteresis.

Native pull-down above threshold at cold
   The native pull-down of 0.42/0.9 with its gate at its source has a threshold of 0.16 V at ss
   and 0.20 V at fs, both at -20 C, so it worked in weak inversion there. The model's bin of 0.5
   to 0.6 um gives a threshold of -0.079 V (fs, -20 C) to -0.392 V (sf, 85 C) at 0.42/0.5, and a
   single such device carries 0.7 to 11.5 uA. The pull-down is therefore a chain of thirty
   0.42/0.5 natives with their gates at vss, one depletion channel of 15 um. An operating point of
   lgw_por alone at a 1.1 V rail, near release, at the five process corners and -20, 27 and
   85 C (schematic) gives the segments read, both ends and the middle, thresholds between
   -0.060 and -0.393 V. The bottom
   segment, with its gate at its source, is 0.079 to 0.392 V above threshold. The segments above
   it carry the same current with their sources raised, and only the drain-end segment, where
   the saturated channel pinches off, ends between 0.084 V below (fs, -20 C) and 0.069 V above
   (sf, 85 C) its threshold. The chain carries 7.0 nA (fs, -20 C) to 286 nA (sf, 85 C) and 81 nA
   at tt and 27 C, and its copy agrees with it within 1.5 %.

No hysteresis from a long PMOS load
   The first NMOS-input trigger had a load of long lvt PMOS devices with their gates at vss, and a
   second such leg switched in while the rail read bad. It showed no hysteresis on DC sweeps, and
   an operating point on each side of the flip showed why. The load sat in triode, so when
   ``rail_low`` fell the first leg's current rose by nearly as much as the switch removed (460 nA before the flip and 434 nA after it
   at tt and 27 C). The load is now a PMOS mirror of a copy of the stack's current, which stays in
   saturation, and the switched leg holds nine of its units.

Pull-downs that followed the rail
   With a regular NMOS pull-down of 0.42/60 whose gate sat one diode below the rail, the detector
   read good at a steady 0.6 V at tt, ff and sf at 27 and 85 C (DC sweeps of the detector alone),
   because at a low rail the lvt input outran the pull-down's copy. A pull-down of 0.42/50 with
   its gate on the rail made the detector draw 1.1 to 2.2 uA at 1.8 V, and it released at 1.29 to
   1.79 V where it released at all. The native current source has neither fault: its current
   barely moves with the rail, so at 0.6 V ``detect`` stays near 0 V.

Hysteresis lost in DC sweeps
   DC sweeps of the detector, up and then down, gave the same switch point in both directions,
   because ngspice settled each point of the bistable range afresh. The scratch sweeps are
   transients at 1 mV/us, like the por bench.

Mirror legs in another width bin
   The switched leg was first one 9/2 PMOS. On a scratch transient of lgw_por alone at tt and
   27 C it released at 1.133 V against 1.158 V for nine 1/2 devices, with 66 mV of hysteresis
   against 91 mV, because a 9 um device sits in another width bin of the model. Every mirror unit
   is now a separate 1/2 device.

Power-down not caught with the native stack
   On a scratch copy of the por deck with a 10 us ramp to 1.62 V, a 2 us fall to 0 V and a hold
   (schematic with the extracted core), the new detector never flipped at ss_cold and fs_cold.
   ``por_n`` was left at 0.44 V (ss_cold) and 0.40 V (fs_cold) with the rail at 0 V. The natives
   carry 7 to 18 nA at -20 C, too little for ``detect`` to follow the fall, and the mirrored load
   could not lift ``rail_low`` before the buffer lost its supply. A 7x7 MIM from the rail now
   carries ``detect`` down with the rail. A hold node keeps the rail's level through a short lvt
   diode and sinks back to it through 80 um of always-on lvt PMOS, so it lags a fast fall and
   follows a slow sweep, and a PMOS from it with its gate on ``mid`` lifts ``rail_low`` once it
   lags. An lvt assist with its gate on the rail caught the fall too, but it conducts at zero gate
   drive at fs and 85 C, and it moved the fall on the slow sweep from 0.883 to 0.953 V, leaving
   46 mV of hysteresis. The assist is a regular PMOS. A switch of 1/0.5 for the nine load units
   limited them at sf and 85 C (61 mV of hysteresis), and it is 3/0.5.

   On the same deck the detector now flips with the rail at 0.913 V (ss_cold), 0.825 V (fs_cold),
   1.000 V (tt), 0.953 V (ff_hot) and 0.928 V (sf_hot). ``por_n`` and ``rst_n`` end between
   -0.029 and -0.013 V. ``por_ok``, inside the macro, is pulled below ground by the fall and ends
   between -0.013 V (sf_hot) and -0.131 V (fs_cold), where the landed detector gave -0.012 and
   -0.129 V at those two corners on the same deck. The same deck then holds the rail at 0.6 V,
   where every corner reads bad with ``rail_good`` below 1 uV, and ``por_ok`` stays below 0.1 V
   during the 10 us ramp.

Detector thresholds at five corners
   The stack was sized from the drops below, an operating point of lgw_por alone at a 1.1 V rail,
   near release, on the corner headers of a deck that ``signoff sim`` wrote (schematic). Both
   diodes carry the chain's current and drop the same. The trigger's input, also lvt, sits at
   ``detect``, and release comes where ``detect`` reaches the input's gate voltage at the
   mirrored current. Across the fifteen pairs each drop spans 0.29 to 0.39 V, set mostly by
   temperature, while the native current rises 41 times from fs at -20 C to sf at 85 C and
   keeps the process spread of release within 0.1 V at each temperature.

   =======  ===========  ========  ===========  ========
   Process  Temperature  Current   Diode drop   detect
   =======  ===========  ========  ===========  ========
   tt       -20 C         48.1 nA  0.379 V      0.341 V
   tt       27 C          80.7 nA  0.345 V      0.409 V
   tt       85 C         126.6 nA  0.303 V      0.494 V
   ss       -20 C         18.1 nA  0.374 V      0.353 V
   ss       27 C          36.5 nA  0.341 V      0.419 V
   ss       85 C          65.1 nA  0.299 V      0.503 V
   ff       -20 C        110.1 nA  0.382 V      0.337 V
   ff       27 C         161.5 nA  0.347 V      0.406 V
   ff       85 C         230.1 nA  0.305 V      0.489 V
   sf       -20 C        178.9 nA  0.387 V      0.326 V
   sf       27 C         225.8 nA  0.350 V      0.401 V
   sf       85 C         285.9 nA  0.305 V      0.489 V
   fs       -20 C          7.0 nA  0.355 V      0.390 V
   fs       27 C          18.8 nA  0.327 V      0.446 V
   fs       85 C          42.3 nA  0.290 V      0.520 V
   =======  ===========  ========  ===========  ========

   The switch points below come from
   ``signoff sim signoff/lagrailwatch.toml por --corner CORNER`` at the five corners, which sweeps
   at -20, 27 and 85 C in one run, on the schematic of lgw_por with the extracted core. Each
   process corner is read at all three temperatures, so ss_cold, for instance, also gives ss at
   85 C. Release spans 0.987 to 1.247 V against 0.9 to 1.35 V, fall 0.883 to 1.171 V against 0.65
   to 1.30 V, and the hysteresis 74 to 104 mV. Each corner's run took 44 to 72 s of wall time on
   the shared machine. lgw_por draws 0.572 uA at tt against its budget of 0.9 uA (0.473 uA for the
   landed detector), read on a copy of the iq deck with a meter in its supply, and the iq bench
   reads 4.472 uA for the macro.

   =======  ===========  =======  =======  ==========  ===============
   Corner   Temperature  Release  Fall     Hysteresis  Falls at 1.57 V
   =======  ===========  =======  =======  ==========  ===============
   tt       -20 C        1.223 V  1.148 V    76 mV     0
   tt       27 C         1.135 V  1.047 V    88 mV     0
   tt       85 C         1.023 V  0.922 V   101 mV     0
   ss_cold  -20 C        1.202 V  1.129 V    74 mV     0
   ss_cold  27 C         1.118 V  1.032 V    86 mV     0
   ss_cold  85 C         1.009 V  0.908 V   102 mV     0
   ff_hot   -20 C        1.233 V  1.156 V    77 mV     0
   ff_hot   27 C         1.141 V  1.053 V    87 mV     0
   ff_hot   85 C         1.027 V  0.929 V    97 mV     0
   sf_hot   -20 C        1.247 V  1.171 V    75 mV     0
   sf_hot   27 C         1.139 V  1.060 V    79 mV     0
   sf_hot   85 C         1.006 V  0.927 V    79 mV     0
   fs_cold  -20 C        1.149 V  1.073 V    76 mV     0
   fs_cold  27 C         1.079 V  0.991 V    88 mV     0
   fs_cold  85 C         0.987 V  0.883 V   104 mV     0
   =======  ===========  =======  =======  ==========  ===============

   The planted fault shorted_por_diode, which puts the second diode's drain and gate on the rail,
   fails por_release_v at all five corners, with releases of 0.603 to 0.795 V.

cmp_out runt before the bias
   During power-up at ss_cold ``cmp_out`` showed a runt near 0.67 V before ``bias_ok`` rose,
   because the comparator's output is no decision until its bias runs. The trim logic ignored it,
   since ``por_n`` holds it in reset, but a tester reading the pin would not. lgw_reset now passes
   ``cmp_good`` through a NAND with ``por_ok``, so ``cmp_out`` stays low until the power-on reset
   ends, and the model's ``cmp_out`` follows the same rule.

Release before the bias settled after a power-down
   The rail rose from 0 V in 10 us, fell to 0 V in 10 us, stayed there for 10 us and rose again in
   10 us (a scratch copy of the power-up deck's new case, ``signoff sim`` at each corner with the
   cores extracted). Through the 10 us at 0 V, Cnbias kept 0.47 V at tt. On the return the release
   delay's sink ran from that charge at once, while the core's current was still coming down from
   its start-up overshoot (430 nA at the end of the ramp against 252 nA settled, at tt). Reset was
   released 2.41 us before the nbias unit and 0.91 us before the pbias unit had settled within
   10 % at tt, and 1.94 and 0.74 us before them at sf_hot. On the first ramp from 0 V, nbias
   starts empty and its legs take several microseconds to fill it, and that had given the delay
   its margin.

   Attempt 1, left out. Two NMOS devices of 0.42/1, gated by sense and by headroom, emptied
   nbias while ``ready`` was low. The power-down case then released 2.49 us (ff_hot) to 6.49 us
   (ss_cold) after the later unit had settled. In the CI run of ac49fea, on the model bench's
   1.5 V rail at ss_cold, where headroom comes about 17 us after the core starts, nbias stayed at
   0 V that long.
   The comparator did not read good before the bench's vref ramp, and the model rows went
   unmeasured. On the por bench's slow rise at tt and -20 C, release moved from 1.65 V to the top
   of the rail.

   Attempt 2, taken. One NMOS of 0.42/1 gated by sense alone empties nbias before the core
   conducts and lets go as soon as it runs, so each start-up fills nbias from 0 V as on a cold
   rail. The power-down case released 5.21 us (tt), 7.08 us (ss_cold), 2.79 us (ff_hot), 4.39 us
   (sf_hot) and 2.88 us (fs_cold) after the later unit had settled. The model bench at ss_cold met
   its rows, and the por bench at tt released at 1.654, 1.541 and 1.543 V at -20, 27 and 85 C.

   In the CI run of 7a71338, with this clear and the vref_th plate, the untrimmed falling trip of
   the trim bench's 10 samples spread over 1.434 to 1.557 V (mean less and plus 3 sigma, all three
   corners), against 1.453 to 1.546 V in the run of 1ec429c, and the untrimmed overvoltage trip
   over 2.039 to 2.163 V against 2.035 to 2.187 V. Every sample still trimmed into its window.
   Which change moved the samples' untrimmed trips was not isolated.

Reference detector misread on a fast rail edge
   On the 100 ns return edge of a 2 us dip to 1.20 V at ff_hot (copy of the dip deck that
   ``signoff sim`` wrote), ``vref_th`` rose from 0.50 to 0.75 V and stayed above vref for about
   0.15 us, while vref itself moved by 8 mV. The comparator's input device sits in a well at vdd,
   and the edge reaches ``vref_th`` through its gate. The divider holds that node through about
   1 MOhm, against the 20 kOhm that drives vref. ``vref_good`` fell for 0.45 us, the good chain
   opened while ``bad`` was still lifted by the same edge, and ``por_ok`` fell after ``rst_n`` had
   released, giving a second reset and a ``por_n`` pulse after each of the dips to 1.20 and
   1.15 V. tt was clean.

   Attempt 1, taken. A MIM plate from ``vref_th`` to vss holds it through the edge. In the copy
   of the deck, 1 pF limited the rise to 40 mV and 1.25 pF, a 25x25 um plate as on the bias
   lines, to 32 mV, both with no second reset, and the cell takes the 1.25 pF plate. In the CI
   run of 7a71338 the dip bench counted no repeated reset and no ``por_n`` pulse at the five
   corners. Against the run of 1ec429c, dip_response moved by at most 0.013 us and
   bias_step_ratio by 0.00001, and the vrefok bench's switch points moved by at most 1.5 mV, to
   0.535 to 0.549 V rising.

Deglitch and enable window
--------------------------

Window reopened during power-up
   After ``por_ok`` rose on a 10 us ramp, the closed settle node was left floating at its old
   level while the rail kept rising, and ``preset_int`` pulsed high near 1.56 V. A weak keeper
   (pfet 0.42/4) driven by the node's own inverter now holds the closed window.

Local starve lines too slow
   The starved sources first took their gate voltage from quarter-current legs with 1 pF each,
   which took about 40 us to charge their lines at ss_cold. Each leg now runs at the full unit
   with 0.4 pF.

Window shorter than the settling
   The comparator settled 2.3 us after ``en`` rose at a 1.62 V rail at tt (1.55 us at ff_hot, 3.46
   us at ss_cold), while the window closed after 1.25 us (0.78 and 2.0 us). ``bor_good`` fell for
   about 1 us and the system bench's enable step failed. The first circuit had passed that step.
   The failure came with the drawn core and its wider tail, whose shares were not separated.
   Csettle is now 16 by 16 um instead of 8.5 by 8.5 um, which holds the window for 4.6, 2.9 and 7.2
   us.

Clear level tied at the instance
   A subcircuit parameter of ngspice can't choose which rail a device pulls to, so lgw_deglitch
   clears its capacitor through a transmission gate to a clear_level pin that the instance ties.
   The brown-out instance ties it to vss (cleared to bad) and the overvoltage instance to vdd
   (cleared to not over). The capacitor's side is a parameter, 5.3 um for the brown-out instance
   and 4.2 um for the overvoltage one.

Swapped select fault reached the overvoltage tree
   lgw_ovcore's tree was drawn from lgw_core's tree table with its select lines renamed. The
   planted fault that swaps the first two levels' select lines in that table and in lgw_core's
   schematic therefore swapped them in the drawn overvoltage tree as well, where the schematic
   kept them, so LVS of the overvoltage core failed under the fault and the model bench stopped
   in its overvoltage ratio deck (clean-clone run of 8146861). The overvoltage tree now has a
   table of its own with the same rows, the drawn cells are unchanged, and under the fault the
   model bench reads trim steps of -6.76 and 13.58 mV at tt with the overvoltage rows met.

Surge from the highest rail at ss and -20 C
   The surge bench starts from each corner's own rail. Run once outside CI at ss, -20 C and
   1.98 V with resistors and MIM high (``signoff sim crossings/crossings.toml surge --corner
   ss_cold_high_vdd``, schematic with the extracted lgw_core), ``ov`` rose 0.449 us after the
   start of the surge, 0.146 us of comparator and 0.302 us of deglitch. make crossings now
   includes the surge bench, and doc/crossings.rst has not been run again since.

Clear fault moved to the top level
   The planted fault that cleared the brown-out deglitch to good replaced the clear device inside
   lgw_deglitch. With the clear level tied at the instance the same slip is the brown-out
   instance tied to vdd, as the overvoltage instance is, and the patch now makes that change in
   the top level.

Benches and trim logic
----------------------

Chatter bench at a 2 ns step
   The whole macro with both extracted cores costs about 22 ms a time point with KLU (tt, a
   scratch copy of the first chatter deck). A fall from 1.51 to 1.49 V at 0.1 mV/us with a 2 ns
   maximum step throughout would take about 45 minutes a case and three hours a corner. The
   bench therefore approaches the trip with coarse steps and pauses with ngspice's ``stop when``
   where the comparator's output first falls, writes the node voltages with ``wrnodev``, and
   continues from them with ``uic`` and the rail's waveform shifted to the pause. The first 10 us
   after the pause run with a 2 ns maximum step and the rest with 20 ns. The assertion and every
   release and comparator edge counted on the circuit of 12105b8 fell inside that window. The
   window was 20 us at first, and a corner took about 21 CPU minutes for its four cases. With
   10 us the bench counted one release and two comparator edges in each case on the circuit of
   12105b8 at ff_hot, as before, in 956 CPU seconds for the corner. Run again with a 1 ns step
   in the 20 us window at ff_hot and sf_hot on the redrawn core (``signoff sim`` on a scratch copy
   of the configuration), the bench counted no release and no comparator edge in any of the four
   cases, as with 2 ns. On the
   circuit of 12105b8 at ff_hot a 1 ns step counted one release and two comparator edges in each
   case, as 2 ns did.

Kit buffer pins in the wrong order
   The first bench fixture wired sky130_fd_sc_hd__buf_2 as if its pins were A, X, VGND, VNB, VPB,
   VPWR. The kit's order is A, VGND, VNB, VPB, VPWR, X, so every load and driver was shorted
   across the rail and the logic saw no clock. The fixture now follows the kit's order.

Double clock edges into the logic
   An adc_bridge with in_low below in_high passes an unknown state on each slow edge, and Icarus
   counts both 0 to x and x to 1 as rising edges. Every bridge now has one threshold.

Store written before the last decision
   The bench model of the trim store took the code on the rising edge of ``done``, which is the
   clock edge on which the last bit is cleared, so it kept the code before that decision (+1
   where 0 was found). The store is now written on the clock after ``done``.

Second analysis with the Icarus logic
   ngspice's d_cosim with Icarus runs one analysis per process. A second ``tran`` finds a module
   without ports and hangs. The trim bench therefore runs three ngspice processes, one at each
   temperature, on the same netlist with the same seed, so that every run draws the same
   mismatch. The code found at 27 C reaches the later runs through the store's load inputs.

Time reversal in the logic shim
   At ss_cold the whole-circuit bench stopped at the power cycle with "time reversal in Icarus Shim
   VPI". ngspice had stepped back 0.18 ns after the logic had taken an event, and the shim allows
   one tick, which was 1 ps. The trim logic and the store now use a 1 ns time precision.

Pass and fail rows crossed
   The powerup bench measured each case's release into ``release_v``, and ngspice prints every
   measure, so the case with vref held at 0.45 V was judged by reset_release as well. The measures
   now use names of their own, and only the judged figures are printed under a row's name.

Release margin read through the source impedance
   On the 10 us ramps the comparator's last rising crossing came 7 us or more after the ramp had
   ended (17.1 us at tt), so it and the release both fell on the flat rail. release_margin read
   -0.055 mV at tt, -0.007 mV at ss_cold and -0.064 mV at ff_hot in those cases, which is the
   macro's own switching current on the bench's 1 Ohm at two instants. The margin now reads the
   ramp ahead of that impedance, and reset_release still reads ``vdd``.

Release margin by construction
   release_margin compared the rail at release with the comparator's last rising crossing before
   it on the same ramp. ``rst_n`` follows that crossing through the deglitch, so the figure could
   not fall below zero, and a power-up that forgot the hysteresis would still have passed. The
   power-up bench now crosses 1.51 to 1.56 V at 0.2 mV/us on the 10 us and 1 ms ramps and on both
   recoveries, and its first case runs on to a dip to 1.45 V and one more slow segment, where the
   comparator's rising crossing is the static rising trip. Every release of the run is compared
   with that trip. On the schematic blocks and the extracted core the four margins read 0.04 to
   0.07 mV at tt, close to the 0.06 mV that one deglitch delay gives at 0.2 mV/us. With the
   deglitch capacitor cleared to good while ``por_ok`` is low (the planted fault
   deglitch_cleared_good) they read -166 to -19 mV at tt and -28 to -15 mV at ss_cold. In the CI
   run that the README's results name, the lowest margin is 0.002 mV, on the recovery from the
   brown-out at ff_hot, where the deglitch delay is shortest and the solver's scatter of about
   0.03 mV takes up most of it.

Brown-out inside the late-reference case
   The rebuilt power-up bench drives every case from one rail waveform, whose brown-out follows the
   ramp by 30 us. The late-reference case raises vref 50 us after the ramp, so the brown-out came
   first, ``rst_n`` never rose and the run was voided at tt. The cases that read no recovery now
   move the brown-out out of their run (``brownout_after``).

Power-up bench time step
   The power-up bench ran with a 100 ns largest step on the 10 us ramps and 200 ns on the 1 ms
   ramps, and took 4.4 minutes at tt. With 500 ns everywhere it takes 3.0 minutes. The slow
   segments still move by only 0.1 mV a step, and the figures at tt moved by at most 0.04 mV
   (release margins 0.008 to 0.046 mV before, 0.043 to 0.074 mV after), which is the size of the
   solver's own noise on these crossings.

Release margin at the solver's floor
   The rebuilt power-up bench read the rail at ``vdd`` at both instants again, and its lowest
   margin was 0.002 mV at ff_hot. A breakpoint train of 25 ns on the slow segments, 0.005 mV of
   rail, did not settle the figure. At the default tolerances, halving that step to 12.5 ns moved
   the static trip at tt by 0.017 mV and one margin by 0.076 mV, and at ff_hot halving it from
   12.5 to 6.25 ns moved the static trip by 0.042 mV and the margins from 0.080 to 0.095 mV down to
   -0.003 to 0.056 mV (schematic blocks with the extracted core, ngspice on copies of the decks
   that ``signoff sim`` wrote). The deck now sets reltol to 1e-5 and trtol to 1, and the static
   trip at ff_hot then read 1.535230 V at both steps. One margin still read -0.017 mV there, on the
   recovery from the brown-out. The comparator had crossed on that ramp at 1.535218 V, and
   ``rst_n`` rose 161 ns later with the pin 5 uV lower, because the output's own load current
   dips the pin through the 1 Ohm source as the edge is timed. Read ahead of that resistor, the
   comparator crossed at 1.535295 V on the recovery ramp and on the static segment alike, and the
   release came one deglitch delay later. The margins are now read on the forced ramp ahead of
   the resistor, as an earlier fix had done (Release margin read through the source impedance),
   and the trip and the releases are still printed at ``vdd``. With a breakpoint every 12.5 ns
   (0.0025 mV of rail) the margins read 0.026 to 0.027 mV at ff_hot, 0.051 to 0.052 mV at sf_hot
   and 0.055 to 0.056 mV at fs_cold in ``signoff sim`` runs of the bench, and at ff_hot a run with
   6.25 ns read the same four margins to 0.001 mV. In the CI run that the README's results name
   the bench took 3.0 to 3.4 CPU minutes a corner. Its last two cases read no slow crossing, so
   they run at the default tolerances, which took a quarter off the bench's time.

Bias lead lost on slow ramps
   The bias probe, a unit mirror with its drain at 0 V, read about 11 % more current at 1.98 V than
   at 1.5 V through its own output conductance, so on 1 ms ramps the current seemed to settle just
   before release (0.02 us of lead at ff_hot). The probe's drain now sits 0.4 V below the rail.

Bias lead read at the comparator's decision
   With the probe fixed, bias_startup still read 0.17 us on the 1 ms ramp, and 0.02 us once the
   vref detector was added. A waveform at tt shows that the bias is within 6 % of its final
   current from a 1.3 V rail on and within 3 % from 1.45 V. About 0.2 us before ``rst_n`` rises,
   the comparator's output switches. Its second stage's current sources leave saturation as their
   drain goes to the rail, and pbias moves by about 3.5 mV, some 10 % of the current. The probe's
   own reading spikes at that edge, and under trapezoidal integration it rings by about 17 % from
   step to step. With Gear integration the ringing goes but the spike at the edge stays. The
   figure therefore measures the decision's own kick, not the settling. The second stage now
   takes its load current from a local line, so the decision no longer reaches pbias, and the
   probe reads the settling itself. In the sign-off run that the README's results name, reset is
   released at least 3.1 us (tt), 5.7 us (ss_cold) and 1.6 us (ff_hot) after the bias settles.

Bias lead that could not go negative
   bias_lead_us took the last instant at which the probe was outside its 10 % band only up to the
   release. A current still unsettled at release therefore read a lead of about zero, never a
   negative one, and bias_startup could not fail. The band is now watched up to the instant of
   the final reading, 25 us after the ramp. In the CI run of 7a71338, with the nbias clear in
   place, bias_startup read 16.2 us lowest (fs_cold), against 16.1 us in the run of 1ec429c, so no
   case of the bench leaves the band again after its release. The power-down case's figure, read
   on the same principle, gave -2.41 us at tt on the circuit before the nbias clear.

Low start read on the POR delay
   The vrefok bench first read ``por_n`` at 29 us with vref at 0.40 V, but the power-on release
   itself comes at 29 to 37 us on that ramp, so a low reading could come from the POR delay and
   not from the detector. vref is now held at 0.40 V until 100 us and read at 99 us. With the gate
   of the good chain's vref device tied to the rail in a copy of the tt deck, the bench reads
   ``por_n`` at the rail and both crossings fail, as they must.

Ringing under trapezoidal integration
   A copy of the dip deck at ss_cold read ``rst_n`` 45 mV above the rail just after its release
   under the default trapezoidal integration, and 8 mV with Gear. Both configurations now set
   ``method=gear`` for every bench.

Core bench without the bias schematic
   The core's configuration lists only the drawn core, and signoff types out only listed cells,
   so a deck that included cells/lgw_bias.sp stopped at the kit's first device, whose model is a
   subcircuit. Listing lgw_bias there held the core's row until lgw_bias had a layout. The
   Makefile now writes a copy of lgw_bias in which each kit device is a subcircuit call, and the
   configuration includes it through its spice settings.

Trim bench eight minutes long
   The first trim bench took 8 minutes at tt, because ngspice takes the print step (5 ns) as its
   largest time step. A print step of 100 ns, and a clock that runs only while the logic resets
   and searches, bring it to 1.5 minutes.

Clock buffer in the trim and system benches
   The trim logic's clock was read through a sky130_fd_sc_hd__buf_2, which switched on each of the
   252 clock edges of a trim run and set most of its time steps. One trim sample took 8.4 minutes
   at tt, 5.6 of them in the search at 27 C, and the system bench 8.4 minutes. The clock is now
   read at the node behind its 1 kOhm source, loaded by 22 fF for the logic's clock pin and its
   wire, and the largest step is 200 ns in the trim bench and 100 ns in the system bench. A
   trim sample takes 4.3 minutes and the system bench 4.5 minutes at tt on the same machine,
   and the search still ends with ``done`` high and every code read back. Removing the buffer's
   devices changes the order of the mismatch draws, so each sample is a different part than
   before, and the trim rows are judged on the new draws.

Measures voided by a control block
   Each deck now ends with a control block that prints the run's CPU time. In the hyst, dip, iq
   and core decks, which measure with ``.meas`` lines, a control block with ``run`` made ngspice
   evaluate every measure a second time as it left the block, and each ``param`` measure printed
   "failed" there, so ``signoff sim`` voided hysteresis and dip_response at tt. Those four decks
   quit from their control block after the CPU line, and the figures at tt came back unchanged
   (30.5 and 37.5 mV, 0.507 us, 4.37 uA on the landed detectors).

CPU table stopped by a fault's own log
   The first clean-clone run with the CPU table ended with both sign-offs passing but the table
   script failing, because each planted fault keeps the sign-off log of its patched copy as
   ``run.log`` beside its runs, and the script took it for a deck's run and found no CPU figure.
   The command benches log to ``command.log``, which the script did not read at all. It now reads
   ``run.log`` and ``command.log`` below a ``spec`` folder only, and a test holds both cases.

CI time with the overvoltage path
   The clean-clone run of 99c05f2 took 65.1 minutes on 8 cores against the target of 30 (19.0
   minutes at 14db997, before the overvoltage path), with 323 CPU minutes against 97.5. The
   macro's rows took 34.8 minutes and its faults 29.8. Every macro bench now simulates both
   extracted cores, about 5000 wiring capacitors between them, and a unit of bench time costs
   about twice what it did. The trim sample trims and reads both paths and took 136 of the CPU
   minutes in its 30 runs (a nominal sample at tt outside CI took 149 CPU seconds against 55).
   Two cuts were made before the run. The overvoltage untrimmed ramp rises at 3 mV/us over 60 us
   instead of 2 mV/us over 90 us, which left the trim sample's time within 2 %, and the ripple
   bench's bursts were halved to 10 periods at 1 MHz and 250 at 50 MHz for each path, which took
   the ripple bench at tt from 443 to 352 CPU seconds outside CI. A maximum step of 500 ns in the
   trim bench's holds instead of 200 ns saved 8 % and moved the trips by up to 0.36 mV, and was
   not taken. The target is listed as open (``ci_time``). The largest parts left are the search
   clock's breakpoints in the trim sample and the fault phase, which reruns the power-up bench at
   five corners.

CI time with the chatter bench
   The clean-clone run of 1c7a256 took 131 minutes to the end of the macro's rows, and its
   planted faults then ran one corner at a time, the power-up bench under the deglitch fault
   taking 16.5 CPU minutes at tt alone. The runs that had ended took 944 CPU minutes against 323
   in the run of 99c05f2. The chatter bench adds 110 of them. The rest is the same decks running
   slower: trim took 328 CPU minutes against 136 and powerup 122 against 35. The hyst deck at tt
   took 65 CPU seconds in one session on this circuit and on the circuit of 12105b8 alike,
   against about 32 in the earlier run, so the machine, not the circuit, set most of the growth.
   The target stays open (``ci_time``).

Sign-off within two hours
   CI stops a run after two hours, and the clean-clone run of 1c7a256 had not ended by then. Its
   planted faults run in copies of the project, each taking its row's corners one at a time, and
   under the deglitch fault the power-up bench took 16.5 minutes at tt and 30 at ss_cold. The
   figures below are runs at tt with both cores extracted, on a machine shared with other runs,
   against the same corner in the run of 1c7a256. They are ``signoff sim`` runs, except that the
   single search runs and the first 60 us of the system bench are ngspice on copies of the decks
   that the run of 1c7a256 wrote, and the hyst deck's two solvers are ngspice on a copy of the
   deck that ``signoff sim`` wrote.

   ngspice had solved every deck with Sparse and only the two command benches with KLU. Under KLU
   the hyst deck took 56 CPU seconds against 97 under Sparse in the same session and printed the
   same hysteresis to the last digit. The other decks took 935 CPU seconds against 1570 (powerup,
   margins 0.059 mV in both), 660 against 1329 (ripple), 245 against 438 (por), 156 against 261
   (vrefok), 95 against 192 (dip), 152 against 287 (surge), 166 against 376 (ovhyst) and 44
   against 69 (iq). The system bench went the other way, and its first 60 us, which took 257 CPU
   seconds under Sparse, had not ended after 14 minutes under KLU. Every bench now runs with KLU
   but the system bench, which asks for Sparse.

   The trim logic's clock was an analog pulse source, whose corners are breakpoints, and each one
   cost the whole macro about 20 time points. The clock now comes from a digital oscillator. In
   the search run of tt sample 1 the points fell from 11489 to 5126, but the Icarus shim reported
   six steps back in time, which the trim bench counts as a failed run. d_cosim had cut back
   analog steps that had already passed a clock edge to place the logic's outputs. With the
   outputs delayed by 250 ns, more than the largest step, it never does. The search run then took
   4418 points and 224 CPU seconds against 446, and read the same codes with trips within 0.1 mV.
   The ten tt samples found the codes of the run of 1c7a256 but one, sample 7, which found +2 for
   +1 (trimmed trips 1.4987 to 1.4996 V against 1.5051 to 1.5058 V). The other trimmed trips moved
   by 0.11 mV or less, sample 7's overvoltage trips by 0.15 mV or less, and a sample took 426 to
   498 CPU seconds against 568 to 663. The system bench took 649 and 613 CPU seconds for its two
   runs against 1311 and 1227, with no sequence error, codes 0 and +4, and stored_code_trip at
   1.49916 V against 1.49915 V.

   signoff queues the benches in the order of the rows, the locked rows first, and the chatter
   bench, whose runs are the longest, came last and ended the rows alone. Its rows now lead the
   project's rows.

   The deglitch fault is now judged on a new row, sweep_reset_release, the rail at the first
   release of ``rst_n`` on the power-on detector's 1 mV/us rise at -20, 27 and 85 C. The por bench
   already makes that rise, and its runs take about a quarter of the power-up bench's. The row
   reads 1.5323 to 1.6518 V at tt, and under the fault 1.2242 V at tt and 1.2441 V at ss_cold.
   release_margin still fails under the fault (-165 to -18 mV at tt in the run of 1c7a256). The
   system bench was tried first as the fault's row and passed, since on its 10 us ramp after the
   power cycle ``por_ok`` rises only once the rail is at 1.62 V.

   Two cuts to the power-up bench were tried and not taken. A first run at the default
   tolerances that placed the resolving triangles in 23 us windows around each release made the
   bench slower, because the reltol of 1e-5 and not the triangles sets most of its steps (the
   resolved run of the first case still took 445 of the 540 CPU seconds). A reltol of 1e-4 took
   614 CPU seconds against 935 at tt and 588 against 867 at ff_hot, but moved the margins by up to
   0.006 mV.

   The clean-clone run of 1ec429c ended green in 92.8 minutes of wall time, 72 of them for the
   macro's rows and 20 for its faults, and its runs took 618 CPU minutes. The clean-clone run of
   7a71338, with the deep dips and the power-down case added, ended green in 76.0 minutes, 57 for
   the rows and 19 for the faults, with 492 CPU minutes. Its dip bench took 12.3 CPU minutes
   against 8.5 and its power-up bench 63.2 against 72.5, and trim, chatter and system took a
   fifth to a third less than in the earlier run with the same decks, so the two runs differ by
   more than the benches that changed. The target of 30 minutes for the whole run stays open
   (``ci_time``).

Trim sample cost
   The trim bench was the longest of CI, 116 of the 186 shared wall-minutes in the clean-clone run
   of b298891. One nominal sample of commit e710e6d at tt (extracted core) took 107 CPU seconds in
   its three ngspice runs, timed with ``/usr/bin/time`` on the decks that ``signoff sim`` wrote:
   64.7 s for the search at 27 C, 20.6 s for the hold at -20 C and 21.8 s for the hold at 85 C.
   Reading and expanding the netlist took 1.5 to 2.1 s a run and the operating point under 0.2 s,
   so the separate runs were not the cost. ngspice's ``rusage`` at the phase boundaries of the
   search run counted 8400 accepted and 1735 rejected time points on 2870 equations, about four
   iterations a point, and the matrix factor and solve took a third of the time. The power-up and
   hold to 50 us took 1322 points, the untrimmed trip ramp 670, the search from 113 to 165 us 5154,
   the trimmed trip ramp 1172 and the static hysteresis 121. Each clock edge cost about 22 points.
   Every corner of the clock's PULSE source is a breakpoint, after which ngspice cuts the step to a
   tenth and then lets it no more than double from one point to the next. The 16 clocks of the
   power-up and the 110 of the search therefore set about 5500 of the points, and the 16 reset
   clocks set about 700 of the 2040 and 2228 points of the holds. The adc_bridge events fall inside
   a step and force no point, and the dac_bridge outputs change only a few times for each decision.
   ngspice also cut trtol from 7 to 1 for the whole circuit, because the circuit holds XSPICE
   devices.

   The search now runs 2 reset clocks and 100 search clocks, the last one after the store is
   written at 163 us, and keeps the trtol of 7 that the plain decks use. Both runs use KLU and save
   only the measured nodes. The holds need no logic, so the store's levels drive the trim pins
   through the pin drivers and the tester drives ``preset``, and both holds are two transients of
   one ngspice process. The Icarus logic allows one analysis in a process, so the search keeps a
   process of its own. On the same tt sample the search took 26.1 s with 5141 points, 3700 of them
   in the search, and the two holds 13.0 s with 883 and 898 points. In ``signoff sim`` runs of the
   nominal sample, side by side on a machine shared with other jobs, a sample took 38.6 CPU seconds
   at tt, 39.3 at ss_cold and 54.4 at ff_hot, against 123.6, 120.5 and 145.6 before. The trim code
   stayed 0, every trip moved by 0.09 mV or less and every hysteresis by 0.01 mV or less. A largest
   step of 500 ns in the holds saved a further 4 s but moved the trip at 85 C by 0.66 mV, so the
   step stays 200 ns.

   The 10 mismatch samples at tt took 417 CPU seconds against 1142 before, in ``signoff sim`` runs
   side by side. Each sample found the same code as before (-3 to +3). The trimmed trips moved by
   0.11 mV or less, the hysteresis by 0.01 mV or less, and the untrimmed trips by -0.04 to +0.23
   mV. That reading lies on a 2 mV/us ramp, and the larger trtol alone moved it by 0.16 mV on the
   nominal sample. The rows read 1.4961 to 1.5041 V for trip_fall_trimmed, 1.4546 to 1.5423 V for
   trip_fall_untrimmed and 27.92 to 42.19 mV for sampled_hysteresis, against 1.4960 to 1.5042 V,
   1.4545 to 1.5421 V and 27.92 to 42.19 mV before. The hold process has no logic, so its netlist
   differs from the search's. A hold at 27 C in that process on tt sample 1 read the trip 0.003 mV
   and the static taps within 7 uV of the search run's, so both processes draw the same mismatch.

Qcrit measurement
-----------------

Tests that passed a factor of two
   ``pytest.approx`` has a default absolute tolerance of 1e-12, which swallows charges in
   coulombs. Every comparison now sets ``abs=0``.

A doubled rise time went unseen
   On the 200 ps RC test nodes, doubling tau_r moves Qcrit by less than 2 %. A fast node of
   2 kOhm and 1 fF follows the current, and there the peak moves by about 14 %.

Metastable cell at 1.2 V
   At ss_cold and 1.2 V a 6.918 fC strike left the cell balanced after 12 ns, and the sweep
   stopped. The decision window is tried at 3, 6 and 12 ns, and a cell still balanced after that
   counts as upset, which errs low by less than 0.2 %.

Retention read from the stored level
   The latch judge first counted a state as held only while the high node stayed above 80 % of
   the rail. With the oxide element the high node droops, to 1.69 V at 2.12 V and K = 3.3e-6 at
   tt, so the first K search ended at 3.27e-6 (tt) and 3.69e-6 (fs at 85 C), where the ratio
   jumped from 0.69 to 0 and looked like a loss of retention. On a scratch run at tt without a
   strike the cell still kept its state at 2.12 V for 20 ns up to K = 2e-5, with q at 1.30 V. A
   state now counts as held down to half the rail, the threshold of the other inverter, and the
   search ends where the degraded Qcrit at 1.48 V falls to 0.65 of the fresh Qcrit at 1.80 V.

Bench time with the aged strikes
   With four strikes at five supplies the first qcrit bench took 7.4 CPU seconds at ff_hot, about
   half as much again as before, and each trial spent as long in the reset after its
   ``alterparam`` (about 18 ms) as in its transient (about 20 ms). The charge is now written
   straight into the strike sources with ``alter``, and a reset comes only when the supply, the
   stored level or K changes. Each bracket starts from the Qcrit of the supply before, and a
   strike that holds at the lowest Qcrit found so far at that supply is not bisected. In runs
   side by side at tt, ss_cold and ff_hot, on a machine shared with other jobs, the bench took
   5.7 to 6.6 CPU seconds a corner against 4.8 to 6.4 before the aged strikes were added.

Real-number model
-----------------

A rail set at time 0 was never sensed
   The model's power-on and reference flags were Schmitt triggers woken by a change of ``vdd`` or
   ``vref``. A bench that set the forced 1.50 V at time 0 raised no change that the model saw
   after its own start-up, so ``por_ok`` stayed low, the deglitch state stayed bad and the
   hysteresis stayed on through every decision. A search of the model then kept the last bit
   wherever the answer was the code below it. The model now reads both inputs once after it has
   read its parameter file.

Offset changed without a decision
   The spread record sets each part's offset by a hierarchical write. The comparator was not
   sensitive to the offset, so the first decision of a part at code 00000 used the previous
   part's offset. The offset is now in the comparator's sensitivity list, and the spread record
   reads the code half a clock after ``done``, because ``done`` and the last bit change on one
   edge.

Trip bench ramp too short
   The model's trip bench first let the rail fall only from 1.53 to 1.47 V. A parameter file
   with 2 mV of offset and a raised tap ratio at code +5 put that trip at 1.468 V, below the end
   of the ramp, and the bench stopped with no trip. The ramp now runs to 1.44 V, the transistors'
   deck falls to the same level, and both ends are parameters, which the transfer record sets to
   1.65 and 1.38 V to reach every code.

Search launched by reset release
   The start synchroniser reset to 000, so a ``start`` already high when ``por_n`` rose looked like
   a rising edge two clocks later, and a search ran on whatever rail the part was on. In use a
   store that writes on ``done`` would then take that code. The trim bench holds ``start`` high
   through a reset and checks that the logic stays idle, which failed (2514 failed checks over the
   eleven parts, in Icarus on the RTL around the model). The synchroniser now resets to 111, so only an edge seen after reset starts a
   search.
