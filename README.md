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

Every figure below comes from the schematic, from one run of `.ci/run` on a clean clone of commit
0c8e420, made on 2026-12-25, whose `signoff run signoff/lagrailwatch.toml` ended SIGNOFF OPEN. Later
commits change only documents. That run writes its table to `build/signoff/lagrailwatch/spec/table.md`.
Nothing has been drawn or extracted yet, so no figure comes from a layout, and the real-number model
does not exist yet.

| Row | Limit | Worst at tt | Worst over tt, ss_cold and ff_hot | Status |
|---|---|---|---|---|
| trip_fall_trimmed, falling trip after one trim at 27 C, at -20, 27 and 85 C, 10 mismatch samples | 1.48 to 1.52 V | 1.4979 to 1.5049 V | 1.4978 to 1.5051 V | met |
| trip_fall_untrimmed, falling trip at code 00000, 27 C, mean less and plus 3 sigma of 10 samples | reported | 1.462 to 1.555 V | 1.462 to 1.556 V | reported |
| hysteresis, both presets | 20 to 50 mV | 30.3 and 38.6 mV | 26.7 to 44.6 mV | met |
| sampled_hysteresis, hyst_sel 0 on the trim samples (project row) | 20 to 50 mV | 28.5 to 31.5 mV | 27.9 to 32.1 mV | met |
| ripple_immunity, resets at 1.62 V with 1 and 50 MHz ripple | 0 | 0 | 0 | met |
| ripple_flips, comparator flips in the same run (project row) | 0 | 0 | 0 | met |
| dip_response, reset after the start of a 2 us dip to 1.40 V | at most 1 us | 0.63 us | 0.72 us (ss_cold) | met |
| reset_hold, highest rst_n/vdd from 0.6 to 1.50 V | at most 0.3 | 1.1e-4 | 2.7e-4 (ss_cold) | met |
| reset_release, rail at release | at least 1.50 V | 1.529 V | 1.526 V (ss_cold) | met |
| release_margin, release less the comparator's rising crossing | at least 0 mV | 0.24 mV | 0.24 mV (tt) | met |
| bias_startup, release after the bias settles within 10 % | at least 0 us | 0.024 us | 0.024 us (tt) | met |
| qcrit_ratio, Qcrit at 1.48 V over Qcrit at 1.80 V (also sf_hot and fs_cold) | at least 0.65 | 0.744 | 0.716 (ff_hot) | met |
| cell_write_read, bits read wrong | 0 | 0 | 0 | met |
| quiescent_current, tt only | at most 12 uA | 3.26 uA | | met |
| function_typical, whole-circuit sequence errors | 0 | 0 | | met |
| function_corners, whole-circuit sequence errors | 0 | 0 | 0 | met |
| stored_code_trip, trip after a power cycle with code +4 restored from the store (project row) | 1.48 to 1.52 V | 1.4995 V | 1.4985 to 1.5005 V | met |
| vref_ok_rise, vref at which por_n rises on a slow sweep (project row) | 0.50 to 0.58 V | 0.546 V | 0.530 to 0.566 V | met |
| vref_ok_fall, vref at which por_n falls on the same sweep (project row) | 0.50 to 0.58 V | 0.541 V | 0.525 to 0.560 V | met |
| vref_ok_low_start, por_n over the rail with vref at 0.40 V (project row) | at most 0.1 | 2.8e-9 | 5.1e-9 (ff_hot) | met |
| late_reference, release with vref held at 0.45 V on a 1 ms ramp (project row) | at least 1.50 V | 1.80 V | 1.62 V (ss_cold) | met |
| model_agreement | -5 to 5 mV | | | not built |
| logic_bench, logic_reset, logic_setup_slack, logic_hold_slack, logic_route_violations | | | | not built |

Two margins are thin. The release follows the comparator's rising crossing by one deglitch
delay, which on a 1 ms ramp is a fraction of a millivolt of rail, so release_margin is small by
construction. bias_startup reads the bias probe up to the release. About 0.2 us before `rst_n`
rises, the comparator's output switches, pbias moves by about 3.5 mV, and the probe's reading
spikes. The bias itself is within 6 % of its final current from a 1.3 V rail on and within 3 % from
1.45 V, so the figure measures the decision's own kick rather than the settling. Every open item,
with its reason, is in `signoff/pending`.

The whole of `.ci/run` took 11.9 minutes of wall time on 8 cores, of which the sign-off took
11.7 minutes. An earlier whole sign-off on the same benches used 110 CPU minutes, about 50 of them
in the trim bench's 30 samples.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | Guarded rail, 1.62 to 1.98 V in operation, correct behaviour from 0.6 V |
| vss | ground | |
| vref | input | 0.60 V reference through its own source impedance. Reset is held while it is below 0.5 V |
| en | input | 1 enables the brown-out path, 0 leaves the power-on reset alone |
| hyst_sel | input | Hysteresis preset, 0 for 28 mV and 1 for 36 mV nominal |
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
XSPICE code models and the Icarus shim `ivlng`, Icarus Verilog 13, Python 3.11 with pytest, and the
SKY130 kit under `$PDK_ROOT`. The project's sign-off is `signoff run signoff/lagrailwatch.toml`.
Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
listed in `signoff/pending`, which CI prints.

## Use

| Command | What it does |
|---|---|
| `make` | Builds the trim logic and its bench store for d_cosim (`build/rtl/trim_harness.vvp`) |
| `make test` | Runs the pytest tests (the README's test command) |
| `make demo` | Runs the whole-circuit bench at tt |
| `make check` | Runs the tests and the whole sign-off |

One bench at one corner runs with `signoff sim signoff/lagrailwatch.toml BENCH --corner tt`.
`python3 -m lagrailwatch.qcrit --sweep 1.2 1.98 0.06 --csv FILE` writes the Qcrit curve when
SIGNOFF_HEADER and SIGNOFF_NETLIST name a model header and the cell netlist.

## Files

| Folder | Content |
|---|---|
| cells/ | One SPICE subcircuit a file, with the top `lagrailwatch`. `lgw_divider.sp` is typed out by `lgw_divider.py` |
| benches/ | ngspice decks, the trim bench command, the bench fixture and the bench model of the trim store |
| rtl/ | lgw_trim in SystemVerilog |
| lagrailwatch/ | The Qcrit bisection |
| signoff/ | The configuration, the copy of the locked limits, and the list of open items |
| tests/ | pytest tests, tests/cases/ for inputs written here |
| doc/ | Design review table and design notes |
