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

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | Guarded rail, 1.62 to 1.98 V in operation, correct behaviour from 0.6 V |
| vss | ground | |
| vref | input | 0.60 V reference through its own source impedance |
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

## Results

Figures are from the schematic, at tt (1.80 V, 27 C) unless a row says otherwise, from one run of
`signoff run signoff/lagrailwatch.toml` on this checkout (its table is
`build/signoff/lagrailwatch/spec/table.md`). Nothing has been drawn or extracted yet.

RESULTS_TABLE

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
