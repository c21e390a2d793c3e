# lagrailwatch

lagrailwatch is a trimmed brown-out and power-on-reset macro for the SKY130 process. It guards the
1.8 V rail of a frame-buffer SRAM on an image-sensor chip and is powered from that rail. Its reset
output `rst_n` is held low from a 0.6 V rail until the rail passes the rising trip, and falls again
within 1 us when the rail drops below 1.50 V. The falling trip is set once at 27 C by a 5-bit
two's-complement code, which a successive-approximation search finds while a tester forces the rail
to 1.50 V. The threshold is proven against the cell that it protects: the critical charge of a 6T
cell drawn under logic rules is found by bisection across supply.

## Block diagram

```
 vdd (guarded rail and supply)
  |
  +-- lgw_bias ---- pbias, nbias ----------------------------+------------------+
  |   beta multiplier, start-up, bias_ok                     |                  |
  |        | bias_ok                                         v                  v
  |        v                          vref --> lgw_core --> cmp_good --> lgw_deglitch --> bor_good
  +-- lgw_por (detector, Schmitt,      trim[4:0] --> |  divider, 5-bit ladder,    | starved delay,
  |   AND bias_ok, AND vref_ok)        hyst_sel ---> |  tap tree, lvt comparator, | enable settle window
  |        |                           en ---------> |  hysteresis sink           |
  |        | por_ok                    <-- hyst_on, preset_int -------------------+
  |        v
  +-- lgw_reset: rst_n = por_ok AND (bor_good OR NOT en), por_n = por_ok, cmp_out = cmp_good

 lgw_trim (SystemVerilog): clk, start, cmp_out, por_n --> trim[4:0], preset, done
```

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit b8317fe, made on
2026-12-25 with an empty HOME. Its `signoff run signoff/lgw_core.toml` ended SIGNOFF PASS, and its
`signoff run signoff/lagrailwatch.toml` ended SIGNOFF OPEN with only the rows of `signoff/pending`
failing. Later commits change only documents and the crossings script, which CI does not run. Each
run writes its table to `build/signoff/NAME/spec/table.md`.

The Netlist column says what was simulated. In every bench of the macro, lgw_core is the Magic
extraction of its drawn layout and the other blocks are their schematics with estimated wire loads
(written "extracted core"). signoff's own table words these rows "met on the schematic", because
not every block is drawn. The Qcrit rows simulate the 6T cell's schematic alone. core_hysteresis
simulates the extracted core alone, with lgw_bias's schematic for its bias. The real-number model
does not exist yet, so no figure comes from it.

| Row | Limit | tt | tt, ss_cold and ff_hot | Netlist | Status |
|---|---|---|---|---|---|
| trip_fall_trimmed, falling trip after one trim at 27 C, at -20, 27 and 85 C, 10 mismatch samples | 1.48 to 1.52 V | 1.496 to 1.504 V | 1.496 to 1.505 V | extracted core | met |
| trip_fall_untrimmed, falling trip at code 00000, 27 C, mean less and plus 3 sigma of 10 samples | reported | 1.458 to 1.541 V | 1.457 to 1.541 V | extracted core | reported |
| hysteresis, both presets, static | 20 to 50 mV | 30.5 and 37.5 mV | 28.4 to 41.3 mV | extracted core | met |
| sampled_hysteresis, both presets at -20, 27 and 85 C on the trim samples (project row) | 20 to 50 mV | 28.0 to 43.0 mV | 27.1 to 44.0 mV | extracted core | met |
| core_hysteresis, both presets, lgw_core configuration | 20 to 50 mV | 30.7 and 37.4 mV | 28.6 to 41.1 mV | extracted core alone | met |
| ripple_immunity, resets at 1.62 V with 1 and 50 MHz ripple | 0 | 0 | 0 | extracted core | met |
| ripple_flips, comparator flips in the same run (project row) | 0 | 0 | 0 | extracted core | met |
| dip_response, reset after the start of a 2 us dip to 1.40 V | at most 1 us | 0.51 us | 0.65 us (ss_cold) | extracted core | met |
| bias_step_ratio, largest step of vdd less pbias over the dip edge's height (project row) | at most 0.05 | 0.029 | 0.030 (ff_hot) | extracted core | met |
| reset_hold, highest rst_n/vdd from 0.6 to 1.50 V | at most 0.3 | 1.0e-4 | 2.9e-4 (ss_cold) | extracted core | met |
| reset_release, rail at release | at least 1.50 V | 1.533 V | 1.531 V (ss_cold) | extracted core | met |
| release_margin, release less the comparator's rising crossing | at least 0 mV | 0 mV | 0 mV | extracted core | met |
| bias_startup, release after the bias settles within 10 % | at least 0 us | 3.1 us | 1.6 us (ff_hot) | extracted core | met |
| late_reference, release with vref held at 0.45 V on a 1 ms ramp (project row) | at least 1.50 V | 1.80 V | 1.62 V (ss_cold) | extracted core | met |
| vref_ok_rise, vref at which por_n rises on a slow sweep (project row) | 0.50 to 0.58 V | 0.546 V | 0.530 to 0.566 V | extracted core | met |
| vref_ok_fall, vref at which por_n falls on the same sweep (project row) | 0.50 to 0.58 V | 0.541 V | 0.525 to 0.560 V | extracted core | met |
| vref_ok_low_start, por_n over the rail with vref at 0.40 V (project row) | at most 0.1 | 2.9e-9 | 4.8e-9 (ff_hot) | extracted core | met |
| por_release_v, rail at which the detector's Schmitt output rises on a slow sweep (project row) | 0.9 to 1.35 V | 1.173 V | 1.016 to 1.297 V | extracted core | met |
| por_hysteresis_mv, rising less falling switch point of the detector (project row) | at least 50 mV | 181 mV | 78 mV (ff_hot) | extracted core | met |
| qcrit_ratio, Qcrit at 1.48 V over Qcrit at 1.80 V (also sf_hot and fs_cold) | at least 0.65 | 0.743 | 0.716 (ff_hot) | schematic | met |
| cell_write_read, bits read wrong | 0 | 0 | 0 | schematic | met |
| quiescent_current, tt only | at most 12 uA | 4.60 uA | | extracted core | met |
| function_typical, whole-circuit sequence errors | 0 | 0 | | extracted core | met |
| function_corners, whole-circuit sequence errors | 0 | 0 | 0 | extracted core | met |
| stored_code_trip, trip after a power cycle with code +4 restored from the store (project row) | 1.48 to 1.52 V | 1.498 V | 1.497 to 1.499 V | extracted core | met |
| model_agreement | -5 to 5 mV | | | | not built |
| logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_route_violations | | | | | not built |

The release follows the comparator's rising crossing by one deglitch delay, which on a 1 ms ramp is
a fraction of a millivolt of rail. On the 10 us ramps the comparator's crossing and the release
both come after the ramp has ended, on the flat rail, so release_margin reads 0 mV there.
bias_startup reads a unit mirror of pbias. Over the 10 us and 1 ms ramps, reset is released at
least 3.1 us (tt), 5.7 us (ss_cold) and 1.6 us (ff_hot) after the bias current has settled within
10 % of its final value. Every open item, with its reason, is in `signoff/pending`.

Each block's shortest bench was also run once, outside CI, at the four crossings of process,
temperature, rail and passives that the specification's ranges allow (`make crossings`), at commit
1926310, whose circuits and benches are those of the run above. Every row was met there, and
`doc/crossings.rst` lists them.

The whole of `.ci/run` took 27.8 minutes of wall time on 8 cores, of which the macro's spec check
took 23.2 minutes.

## Trim logic bench

`benches/trimbench.sv` runs lgw_trim around the real-number model in Icarus, with a 2 MHz clock, the
rail forced to 1.50 V, vref at 0.600 V and en high. The model's por_n, together with a tester's,
resets the logic. Eleven parts, set by the model's OFFSET and RATIO_ERROR, give codes from -16 to
+15, among them a part whose every trip lies below 1.50 V and one whose every trip lies above it.
Each part computes its expected code from its own divider equation. It runs a plain search, a search
with start pulses inside it, a search with start held high across done, and two searches that por_n
cuts short, once from the tester and once through the model as vref dips to 0.50 V. A new search
follows each reset. Every clock of a search is compared with the bench's own search. The trial code
must stand at the pins, preset must be high for the first 2 clocks of each decision and low while it
samples, and done must rise 92 clocks after the first edge that sees start. After the first search
the rail falls at 1 mV/us to read the trimmed part's falling trip, which must lie within one step at
or above 1.50 V for a part in range.

`benches/trimbench_reset.sv` holds por_n low with every input of lgw_trim unknown, then with every
input driven, and again in the middle of a search, and counts the output bits that are x or z.

`python3 benches/trimbench.py` compiles and runs both benches and prints `failures` and
`unknown_outputs`, the figures of the rows logic_bench and logic_reset. A part that does not finish
within 4000 clocks and a search without done within 200 clocks count as failures. A failed compile
or run, a run that stops before its count and a missing or garbled count make the command fail. The planted fault
`tests/faults/kept_bit_inverted.patch` keeps the trial bit on a good decision and drops it on a bad
one, and logic_bench must catch it. These benches came after the run above. On their own,
`signoff sim signoff/lagrailwatch.toml trimbench --corner tt` met both rows with 0 failures and 0
unknown outputs, and `signoff run signoff/lagrailwatch.toml --only faults` caught the planted fault
with 5170 failures.

## Drawn core

![lgw_core as drawn](doc/lgw_core_layout.png)

`layout/lgw_core.py` draws lgw_core with the klayout.db module and writes
`build/gds/lgw_core.gds`. From the top are the upper string and the trim ladder, common-centroid
with dummies at both ends, then the tap tree, the lvt input quad with its dummies inside a guard
ring, the comparator's rows, and the hysteresis sink strings, interleaved in four rows. Pins are
labelled on metal in the top cell. The cell is 147.67 by 173.31 um, and lgw_core.area_um2 is
25593 um². In the run above it is clean in DRC, matches its schematic in LVS, and its planted
fault (a missing source and drain contact, tests/faults/missing_contact.patch) fails LVS as it
must. The picture is drawn from the GDS by `layout/render.py` (`make render`).

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | Guarded rail, 1.62 to 1.98 V in operation, correct behaviour from 0.6 V |
| vss | ground | |
| vref | input | 0.60 V reference through its own source impedance. Reset is held while it is below 0.5 V |
| en | input | 1 enables the brown-out path, 0 leaves the power-on reset alone |
| hyst_sel | input | Hysteresis preset, 0 for 30.5 mV and 1 for 37.5 mV at tt |
| trim[4:0] | input | Two's-complement trim code, 00000 for the nominal 1.50 V tap. Each step up lowers the trip by about 6 mV |
| preset | input | 1 forces the comparator to rail-good with the hysteresis off |
| cmp_out | output | Raw comparator decision, 1 when the rail is above the trip |
| rst_n | output | Reset, low when asserted |
| por_n | output | Power-on part of the reset alone. It resets lgw_trim |

Digital pins swing between vss and vdd. In normal use a non-volatile store outside the macro drives
`trim[4:0]` with the code that lgw_trim latched when `done` rose, since `por_n` returns lgw_trim to
00000 after every power-on event.

## Tools

The project needs these tools on the path: `signoff` (the sign-off command), ngspice 45 with its
XSPICE code models and the Icarus shim `ivlng`, Icarus Verilog 13, GNU Make, Python 3.11 and the
SKY130 kit under `$PDK_ROOT`. The make targets build a virtual environment in `build/venv` from the
pinned packages of `requirements.txt`, which holds pytest and the klayout Python module that draws
the core, so a new clone needs no other set-up. The project's sign-off is
`signoff run signoff/lagrailwatch.toml` for the macro and `signoff run signoff/lgw_core.toml` for
the drawn core. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make` | Builds the trim logic for d_cosim (`build/rtl/trim_harness.vvp`), draws the core (`build/gds/lgw_core.gds`) and writes the netlist copy of lgw_bias that the core's configuration simulates |
| `make test` | Runs the pytest tests (the README's test command) |
| `make demo` | Runs the whole-circuit bench at tt into `build/demo` and draws its waveforms to `build/demo.png` |
| `make trimbench` | Runs the Icarus benches of the trim logic into `build/trimbench` and fails unless both counts are 0 |
| `make check` | Runs the tests and both sign-offs |
| `make render` | Draws `doc/lgw_core_layout.png` from the GDS |
| `make crossings` | Runs each block's shortest bench at the crossings and writes `doc/crossings.rst`, outside CI |
| `make qcrit-curve` | Sweeps the 6T cell's Qcrit from 1.20 to 1.98 V at tt, ss_cold and ff_hot, draws `doc/qcrit_curve.png`, writes its figures to `build/plots/qcrit_curve.csv` and prints the ratio at each corner, outside CI |

One bench at one corner runs with `signoff sim signoff/lagrailwatch.toml BENCH --corner tt`.
`python3 -m lagrailwatch.qcrit --sweep 1.2 1.98 0.06 --csv FILE` writes the Qcrit curve when
SIGNOFF_HEADER and SIGNOFF_NETLIST name a model header and the cell netlist.

## Files

| Folder | Content |
|---|---|
| cells/ | One SPICE subcircuit a file, with the top `lagrailwatch`. `lgw_divider.sp` is typed out by `lgw_divider.py` |
| layout/ | `lgw_core.py`, the klayout.db script that draws the core, and `render.py`, which draws its picture |
| benches/ | ngspice decks, the trim bench command, the bench fixture, the bench model of the trim store, and the Icarus benches of the trim logic with their command |
| rtl/ | lgw_trim in SystemVerilog |
| lagrailwatch/ | The Qcrit bisection |
| crossings/ | The crossing corners and the script behind `make crossings` |
| signoff/ | Both configurations, the copies of the locked limits, and the list of open items |
| tests/ | pytest tests, tests/cases/ for inputs written here, tests/faults/ for planted faults |
| doc/ | Design review table, design notes, the crossings record and the picture of the drawn core |
