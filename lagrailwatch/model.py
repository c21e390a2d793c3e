from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path
from typing import Iterable, Mapping, Sequence

from lagrailwatch.cpu import command_seconds, figure_line

ROOT = Path(__file__).resolve().parent.parent
CODES = 32
REFERENCE = 0.600
BLOCK_RAIL = 1.50
TRANSISTOR_CODE = 0
MODEL_SOURCES = ("model/lgw_model.sv", "model/trip_bench.sv")
OV_BLOCK_RAIL = 2.10
OV_TRANSISTOR_CODES = (0, -8)
OV_RAMP_START = 2.07
OV_RAMP_END = 2.18
OV_MODEL_SOURCES = ("model/lgw_model.sv", "model/ov_trip_bench.sv")
OV_DELAY_SIDE = 4.2

_VALUE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)
_NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
_FAILED = re.compile(r"(?im)^\s*(?:error: measure\s+(\w+)|meas\w*\s+\w+\s+(\w+)\s.*failed!)")
_SIMULATOR_FAILURE = re.compile(r"(?m)^\s*(Error|Fatal)\b(?!: measure)|simulation\(s\) aborted|Timestep too small")


class ModelError(RuntimeError):
    pass


def read_values(text: str, names: Iterable[str]) -> dict[str, float]:
    """The named figures of a log, last value kept. A missing, failed or garbled figure raises."""
    wanted = [name.lower() for name in names]
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match and match[1].lower() in wanted:
            word = match[2]
            if not _NUMBER.fullmatch(word):
                raise ModelError(f"{match[1]} is not a number: {word!r}")
            value = float(word)
            if not math.isfinite(value):
                raise ModelError(f"{match[1]} is not finite")
            found[match[1].lower()] = value
    failed = {(first or second).lower() for first, second in _FAILED.findall(text)}
    missing = [name for name in wanted if name not in found or name in failed]
    if missing:
        raise ModelError("no figure for " + ", ".join(missing))
    return found


def tap_index(code: int) -> int:
    """Tap of a two's-complement trim code, whose msb is inverted before the tree."""
    if not -16 <= code <= 15:
        raise ValueError(f"trim code {code} is outside -16..15")
    return code + 16


def code_bits(code: int) -> list[int]:
    """Pin levels trim4..trim0 of a two's-complement code."""
    unsigned = tap_index(code) ^ 0x10
    return [(unsigned >> (4 - position)) & 1 for position in range(5)]


def tap_ratios(values: Mapping[str, float], prefix: str = "ratio") -> list[float]:
    ratios = []
    for u in range(CODES):
        name = f"{prefix}_{u}"
        if name not in values:
            raise ModelError(f"no tap ratio for tap {u}")
        ratio = values[name]
        if not 0 < ratio < 1:
            raise ModelError(f"tap ratio {ratio} at tap {u} lies outside 0 to 1")
        ratios.append(ratio)
    return ratios


def falling_trips(ratios: Sequence[float], offset: float, reference: float = REFERENCE) -> list[float]:
    """(vref + offset) / k at every tap, in volts at the rail."""
    if len(ratios) != CODES:
        raise ModelError(f"{CODES} tap ratios expected, got {len(ratios)}")
    return [(reference + offset) / ratio for ratio in ratios]


def trim_steps_mv(ratios: Sequence[float], offset: float, reference: float = REFERENCE) -> list[float]:
    """Fall of the trip from each code to the next one up, in mV at the rail."""
    trips = falling_trips(ratios, offset, reference)
    return [(lower - upper) * 1000 for lower, upper in zip(trips, trips[1:])]


def ov_rising_trips(ratios: Sequence[float], offset: float, reference: float = REFERENCE) -> list[float]:
    """(vref + offset) / k at every overvoltage tap, the rising trip in volts at the rail."""
    if len(ratios) != CODES:
        raise ModelError(f"{CODES} overvoltage tap ratios expected, got {len(ratios)}")
    return [(reference + offset) / ratio for ratio in ratios]


def ov_steps_mv(ratios: Sequence[float], offset: float, reference: float = REFERENCE) -> list[float]:
    """Fall of the rising overvoltage trip from each code to the next one up, in mV at the rail."""
    trips = ov_rising_trips(ratios, offset, reference)
    return [(lower - upper) * 1000 for lower, upper in zip(trips, trips[1:])]


def comparator_offset(flip_tap: float, flip_vref: float) -> float:
    """Input offset as the tap less vref at the falling flip, positive when the tap is still above vref."""
    return flip_tap - flip_vref


def static_hysteresis(rail: float, tap_off: float, tap_on: float) -> float:
    """Rise of the rail that brings the tap back with the sink on, tap shift over k."""
    if not 0 < tap_on < rail or not 0 < tap_off < rail:
        raise ModelError(f"tap readings {tap_off}, {tap_on} do not fit a {rail} V rail")
    return rail * (tap_off - tap_on) / tap_off


def ov_static_hysteresis(rail: float, tap_off: float, tap_on: float) -> float:
    """Fall of the overvoltage exit trip with the source on, the tap's rise over k."""
    if not 0 < tap_on < rail or not 0 < tap_off < rail:
        raise ModelError(f"tap readings {tap_off}, {tap_on} do not fit a {rail} V rail")
    return rail * (tap_on - tap_off) / tap_off


def edge_delay(before: float, after: float) -> float:
    delay = after - before
    if not delay > 0:
        raise ModelError(f"the output edge at {after:.6g} s does not follow the input edge at {before:.6g} s")
    return delay


@dataclass
class Parameters:
    ratios: list[float]
    offset: float
    hysteresis: tuple[float, float]
    deglitch_delay: float
    extra: dict[str, float] = field(default_factory=dict)

    def text(self) -> str:
        lines = [f"tap_ratio_{u} {ratio:.9f}" for u, ratio in enumerate(self.ratios)]
        lines += [f"offset {self.offset:.9f}", f"hysteresis_0 {self.hysteresis[0]:.9f}",
                  f"hysteresis_1 {self.hysteresis[1]:.9f}",
                  f"deglitch_delay_ns {self.deglitch_delay * 1e9:.3f}"]
        lines += [f"{name} {value:.9f}" for name, value in self.extra.items()]
        return "\n".join(lines) + "\n"


@dataclass
class OvParameters:
    ratios: list[float]
    offset: float
    hysteresis: float
    deglitch_delay: float

    def text(self) -> str:
        lines = [f"ov_tap_ratio_{u} {ratio:.9f}" for u, ratio in enumerate(self.ratios)]
        lines += [f"ov_offset {self.offset:.9f}", f"ov_hysteresis {self.hysteresis:.9f}",
                  f"ov_deglitch_delay_ns {self.deglitch_delay * 1e9:.3f}"]
        return "\n".join(lines) + "\n"


def _pin(name: str, level: float) -> str:
    return f"V{name} {name}_source 0 {level:g}\nx{name} {name}_source {name} vdd 0 pin_driver"


def ratio_deck(header: Path, netlist: Path) -> str:
    runs = []
    for u in range(CODES):
        bits = code_bits(u - 16)
        runs += [f"alter Vtrim{4 - position} dc = {1.8 * bit:g}" for position, bit in enumerate(bits)]
        runs += ["op", f"let ratio_{u} = v(xcore.tap) / v(vdd)", f"print ratio_{u}"]
    pins = "\n".join(_pin(name, level) for name, level in
                     (("en", 1.8), ("hyst_sel", 0), ("hyst_on", 0), ("preset_int", 0)))
    trims = "\n".join(_pin(f"trim{bit}", 0) for bit in range(5))
    return f"""* tap ratio at every code, {BLOCK_RAIL} V rail
.include "{header}"
.include "{netlist}"
.include "{ROOT}/benches/fixture.sp"

Vrail rail_source 0 {BLOCK_RAIL}
Rrail rail_source vdd 1
Vref_source vref_source 0 {REFERENCE}
Rref vref_source vref 20k
{pins}
{trims}

xbias pbias nbias bias_ok vdd 0 lgw_bias
xcore vref trim4 trim3 trim2 trim1 trim0 hyst_sel hyst_on preset_int en pbias nbias cmp_good vdd 0 lgw_core
Cwire_pbias pbias 0 60f
Cwire_nbias nbias 0 40f
xcmp_load cmp_good vdd 0 output_load

.control
{chr(10).join(runs)}
.endc
.end
"""


def comparator_deck(header: Path, netlist: Path) -> str:
    """Offset on a vref ramp as slow as the tap's on the transistors' rail ramp, then the static sink shift."""
    return f"""* comparator offset at the tap and the hysteresis of each preset, {BLOCK_RAIL} V rail, code 0
.include "{header}"
.include "{netlist}"
.include "{ROOT}/benches/fixture.sp"

Vrail rail_source 0 pwl(0 0 5u {BLOCK_RAIL})
Rrail rail_source vdd 1
Vref_source vref_source 0 pwl(0 0.590 25u 0.590 87.5u 0.615 88u 0.600)
Rref vref_source vref 20k
{_pin("en", 1.8)}
Vpreset_int preset_int_source 0 pwl(0 1.8 20u 1.8 20.005u 0)
xpreset_int preset_int_source preset_int vdd 0 pin_driver
Vhyst_on hyst_on_source 0 pwl(0 0 96u 0 96.005u 1.8)
xhyst_on hyst_on_source hyst_on vdd 0 pin_driver
Vhyst_sel hyst_sel_source 0 pwl(0 0 102u 0 102.005u 1.8)
xhyst_sel hyst_sel_source hyst_sel vdd 0 pin_driver
Vtrim trim_source 0 0
xtrim4 trim_source trim4 vdd 0 pin_driver
xtrim3 trim_source trim3 vdd 0 pin_driver
xtrim2 trim_source trim2 vdd 0 pin_driver
xtrim1 trim_source trim1 vdd 0 pin_driver
xtrim0 trim_source trim0 vdd 0 pin_driver

xbias pbias nbias bias_ok vdd 0 lgw_bias
xcore vref trim4 trim3 trim2 trim1 trim0 hyst_sel hyst_on preset_int en pbias nbias cmp_good vdd 0 lgw_core
Cwire_pbias pbias 0 60f
Cwire_nbias nbias 0 40f
Cwire_cmp_good cmp_good 0 8f
xcmp_load cmp_good vdd 0 output_load

.control
save v(vdd) v(vref) v(xcore.tap) v(cmp_good)
tran 50n 108u
meas tran good_before find v(cmp_good) at=24u
meas tran flip_time when v(cmp_good)=0.75 fall=1 from=25u to=88u
meas tran flip_tap find v(xcore.tap) at=$&flip_time
meas tran flip_vref find v(vref) at=$&flip_time
meas tran rail find v(vdd) at=95u
meas tran tap_off find v(xcore.tap) at=95u
meas tran tap_on0 find v(xcore.tap) at=101u
meas tran tap_on1 find v(xcore.tap) at=107u
.endc
.end
"""


def deglitch_deck(header: Path, netlist: Path) -> str:
    """Delay from a comparator edge to rst_n through the deglitch and the output stage."""
    return f"""* deglitch delay, {BLOCK_RAIL} V rail
.include "{header}"
.include "{netlist}"
.include "{ROOT}/benches/fixture.sp"

Vrail rail_source 0 pwl(0 0 5u {BLOCK_RAIL})
Rrail rail_source vdd 1
{_pin("en", 1.8)}
{_pin("preset", 0)}
Vpor_ok por_ok_source 0 pwl(0 0 8u 0 8.005u 1.8)
xpor_ok por_ok_source por_ok vdd 0 pin_driver
Vcmp_good cmp_good_source 0 pwl(0 1.8 40u 1.8 40.005u 0 50u 0 50.005u 1.8)
xcmp_good cmp_good_source cmp_good vdd 0 pin_driver

xbias pbias nbias bias_ok vdd 0 lgw_bias
xdeglitch cmp_good en preset por_ok pbias nbias 0 bor_good hyst_on preset_int vdd 0 lgw_deglitch
xreset por_ok bor_good en cmp_good vdd vdd rst_n por_n cmp_out ov ovcmp_out vdd 0 lgw_reset
Cwire_pbias pbias 0 60f
Cwire_nbias nbias 0 40f
Cwire_hyst_on hyst_on 0 6f
Cwire_preset_int preset_int 0 6f
Cwire_bor_good bor_good 0 6f
xrst_load rst_n vdd 0 output_load
xpor_load por_n vdd 0 output_load
xcmp_load cmp_out vdd 0 output_load
xov_load ov vdd 0 output_load
xovcmp_load ovcmp_out vdd 0 output_load

.control
save v(cmp_good) v(rst_n)
tran 20n 60u
meas tran ready find v(rst_n) at=39.9u
meas tran input_fall when v(cmp_good)=0.75 fall=1 from=39u
meas tran output_fall when v(rst_n)=0.75 fall=1 from=39u
meas tran input_rise when v(cmp_good)=0.75 rise=1 from=49u
meas tran output_rise when v(rst_n)=0.75 rise=1 from=49u
.endc
.end
"""


def transistor_deck(header: Path, netlist: Path, vdd: float, code: int) -> str:
    levels = "\n".join(f"Vtrim{4 - position} trim{4 - position}_source 0 {1.8 * bit:g}\n"
                       f"xtrim{4 - position} trim{4 - position}_source trim{4 - position} vdd 0 pin_driver"
                       for position, bit in enumerate(code_bits(code)))
    return f"""* falling trip of the macro at code {code}
.include "{header}"
.include "{netlist}"
.include "{ROOT}/benches/fixture.sp"
.include "{ROOT}/cells/lagrailwatch.sp"

* the rail steps to 1.53 V with preset held and falls at 1 mV/us, as in the model's bench
Vrail rail_source 0 pwl(0 0 10u {vdd} 50u {vdd} 51u 1.53 53u 1.53 143u 1.44)
Rrail rail_source vdd 1

Vref_source vref_source 0 {REFERENCE}
Rref vref_source vref 20k
{_pin("en", 1.8)}
{_pin("hyst_sel", 0)}
Vpreset preset_source 0 pwl(0 0 49.5u 0 49.505u 1.8 53u 1.8 53.005u 0)
xpreset preset_source preset vdd 0 pin_driver
{levels}
{_pin("ovtrim4", 0)}
{_pin("ovtrim3", 0)}
{_pin("ovtrim2", 0)}
{_pin("ovtrim1", 0)}
{_pin("ovtrim0", 0)}

xdut vdd 0 vref en hyst_sel trim4 trim3 trim2 trim1 trim0 preset cmp_out rst_n por_n
+ ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 ovcmp_out ov lagrailwatch
xcmp_load cmp_out vdd 0 output_load
xrst_load rst_n vdd 0 output_load
xpor_load por_n vdd 0 output_load
xovcmp_load ovcmp_out vdd 0 output_load
xov_load ov vdd 0 output_load

.control
save v(vdd) v(rst_n) v(cmp_out)
tran 100n 143u
meas tran ready find v(rst_n) at=52.9u
meas tran good_at_start find v(cmp_out) at=54u
meas tran trip_fall_v find v(vdd) when v(rst_n)=0.75 fall=1 from=53u to=143u
.endc
.end
"""


def _ov_trim_pins(code: int) -> str:
    return "\n".join(_pin(f"ovtrim{4 - position}", 1.8 * bit) for position, bit in enumerate(code_bits(code)))


def ov_ratio_deck(header: Path, netlist: Path) -> str:
    runs = []
    for u in range(CODES):
        bits = code_bits(u - 16)
        runs += [f"alter Vovtrim{4 - position} dc = {1.8 * bit:g}" for position, bit in enumerate(bits)]
        runs += ["op", f"let ov_ratio_{u} = v(xovcore.tap) / v(vdd)", f"print ov_ratio_{u}"]
    pins = "\n".join(_pin(name, level) for name, level in (("en", 1.8), ("ov_hyst_on", 0), ("preset_int", 0)))
    return f"""* overvoltage tap ratio at every code, {OV_BLOCK_RAIL} V rail
.include "{header}"
.include "{netlist}"
.include "{ROOT}/benches/fixture.sp"

Vrail rail_source 0 {OV_BLOCK_RAIL}
Rrail rail_source vdd 1
Vref_source vref_source 0 {REFERENCE}
Rref vref_source vref 20k
{pins}
{_ov_trim_pins(0)}

xbias pbias nbias bias_ok vdd 0 lgw_bias
xovcore vref ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 ov_hyst_on preset_int en pbias nbias ov_good vdd 0 lgw_ovcore
Cwire_pbias pbias 0 60f
Cwire_nbias nbias 0 40f
xgood_load ov_good vdd 0 output_load

.control
{chr(10).join(runs)}
.endc
.end
"""


def ov_comparator_deck(header: Path, netlist: Path) -> str:
    """Offset on a falling vref ramp as slow as the tap's on the transistors' rising rail, then the static source shift."""
    half = OV_BLOCK_RAIL / 2
    return f"""* overvoltage comparator offset at the tap and the hysteresis source, {OV_BLOCK_RAIL} V rail, code 0
.include "{header}"
.include "{netlist}"
.include "{ROOT}/benches/fixture.sp"

Vrail rail_source 0 pwl(0 0 5u {OV_BLOCK_RAIL})
Rrail rail_source vdd 1
Vref_source vref_source 0 pwl(0 0.615 25u 0.615 112.5u 0.590 113u 0.600)
Rref vref_source vref 20k
{_pin("en", 1.8)}
Vpreset_int preset_int_source 0 pwl(0 1.8 20u 1.8 20.005u 0)
xpreset_int preset_int_source preset_int vdd 0 pin_driver
Vov_hyst_on ov_hyst_on_source 0 pwl(0 0 120u 0 120.005u 1.8)
xov_hyst_on ov_hyst_on_source ov_hyst_on vdd 0 pin_driver
{_ov_trim_pins(0)}

xbias pbias nbias bias_ok vdd 0 lgw_bias
xovcore vref ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 ov_hyst_on preset_int en pbias nbias ov_good vdd 0 lgw_ovcore
Cwire_pbias pbias 0 60f
Cwire_nbias nbias 0 40f
Cwire_ov_good ov_good 0 8f
xgood_load ov_good vdd 0 output_load

.control
save v(vdd) v(vref) v(xovcore.tap) v(ov_good)
tran 50n 128u
meas tran good_before find v(ov_good) at=24u
meas tran flip_time when v(ov_good)={half:g} fall=1 from=25u to=113u
meas tran flip_tap find v(xovcore.tap) at=$&flip_time
meas tran flip_vref find v(vref) at=$&flip_time
meas tran rail find v(vdd) at=119u
meas tran tap_off find v(xovcore.tap) at=119u
meas tran tap_on find v(xovcore.tap) at=127u
.endc
.end
"""


def ov_deglitch_deck(header: Path, netlist: Path) -> str:
    """Delay from an overvoltage decision to ov_ok through the second deglitch."""
    half = OV_BLOCK_RAIL / 2
    return f"""* second deglitch delay, {OV_BLOCK_RAIL} V rail
.include "{header}"
.include "{netlist}"
.include "{ROOT}/benches/fixture.sp"

Vrail rail_source 0 pwl(0 0 5u {OV_BLOCK_RAIL})
Rrail rail_source vdd 1
{_pin("en", 1.8)}
{_pin("preset", 0)}
Vpor_ok por_ok_source 0 pwl(0 0 8u 0 8.005u 1.8)
xpor_ok por_ok_source por_ok vdd 0 pin_driver
Vov_good ov_good_source 0 pwl(0 1.8 40u 1.8 40.005u 0 50u 0 50.005u 1.8)
xov_good ov_good_source ov_good vdd 0 pin_driver

xbias pbias nbias bias_ok vdd 0 lgw_bias
* the top level's second deglitch, cleared to not over, with its own capacitor
xdeglitch ov_good en preset por_ok pbias nbias vdd ov_ok ov_hyst_on preset_int vdd 0 lgw_deglitch
+ delay_side={OV_DELAY_SIDE:g}
Cwire_pbias pbias 0 60f
Cwire_nbias nbias 0 40f
Cwire_ov_hyst_on ov_hyst_on 0 6f
Cwire_preset_int preset_int 0 6f
Cwire_ov_ok ov_ok 0 6f
xok_load ov_ok vdd 0 output_load

.control
save v(ov_good) v(ov_ok)
tran 20n 60u
meas tran ready find v(ov_ok) at=39.9u
meas tran input_fall when v(ov_good)={half:g} fall=1 from=39u
meas tran output_fall when v(ov_ok)={half:g} fall=1 from=39u
.endc
.end
"""


def ov_transistor_deck(header: Path, netlist: Path, vdd: float, code: int) -> str:
    half = OV_BLOCK_RAIL / 2
    end = 53 + (OV_RAMP_END - OV_RAMP_START) * 1000
    return f"""* rising overvoltage trip of lgw_ovcore through lgw_deglitch at code {code}
.include "{header}"
.include "{netlist}"
.include "{ROOT}/benches/fixture.sp"

* the rail steps to {OV_RAMP_START} V with preset held and rises at 1 mV/us, as in the model's bench
Vrail rail_source 0 pwl(0 0 10u {vdd} 50u {vdd} 51u {OV_RAMP_START} 53u {OV_RAMP_START} {end:g}u {OV_RAMP_END})
Rrail rail_source vdd 1

Vref_source vref_source 0 {REFERENCE}
Rref vref_source vref 20k
{_pin("en", 1.8)}
Vpreset preset_source 0 pwl(0 0 49.5u 0 49.505u 1.8 53u 1.8 53.005u 0)
xpreset preset_source preset vdd 0 pin_driver
Vpor_ok por_ok_source 0 pwl(0 0 8u 0 8.005u 1.8)
xpor_ok por_ok_source por_ok vdd 0 pin_driver
{_ov_trim_pins(code)}

xbias pbias nbias bias_ok vdd 0 lgw_bias
xovcore vref ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 ov_hyst_on preset_int en pbias nbias ov_good vdd 0 lgw_ovcore
* the top level's second deglitch, cleared to not over, with its own capacitor
xdeglitch ov_good en preset por_ok pbias nbias vdd ov_ok ov_hyst_on preset_int vdd 0 lgw_deglitch
+ delay_side={OV_DELAY_SIDE:g}
Cwire_pbias pbias 0 60f
Cwire_nbias nbias 0 40f
Cwire_ov_good ov_good 0 8f
Cwire_ov_hyst_on ov_hyst_on 0 6f
Cwire_preset_int preset_int 0 6f
Cwire_ov_ok ov_ok 0 6f
xok_load ov_ok vdd 0 output_load

.control
save v(vdd) v(ov_ok) v(ov_good)
tran 100n {end:g}u
meas tran ready find v(ov_ok) at=52.9u
meas tran good_at_start find v(ov_good) at=54u
meas tran ov_trip_rise_v find v(vdd) when v(ov_ok)={half:g} fall=1 from=53u to={end:g}u
.endc
.end
"""


def simulate(folder: Path, name: str, deck: str) -> str:
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or _SIMULATOR_FAILURE.search(log):
        raise ModelError(f"ngspice failed in {name}; see {folder / (name + '.log')}")
    return log


def icarus(folder: Path, top: str, sources: Sequence[str], parameters: Mapping[str, object]) -> str:
    """Compiles a bench with its top-level parameters and runs it in folder. A failed step raises."""
    binary = folder / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(binary)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters.items()]
    built = subprocess.run(command + [str(ROOT / source) for source in sources], capture_output=True, text=True)
    if built.returncode != 0:
        raise ModelError(f"{top} did not compile: " + built.stderr.strip())
    ran = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / f"{top}.log").write_text(log)
    if ran.returncode != 0 or "FATAL" in log or "ERROR" in log:
        raise ModelError(f"{top} failed: " + log.strip()[-2000:])
    return log


def model_trip(folder: Path, parameters: Path, rail: float, code: int,
               ramp_start: float = 1.53, ramp_end: float = 1.44) -> float:
    """Falling trip of the model in Icarus, on the transistors' stimulus."""
    log = icarus(folder, "trip_bench", MODEL_SOURCES,
                 {"PARAMETERS": f'"{parameters}"', "RAIL": rail, "CODE": code & 0x1F,
                  "RAMP_START": ramp_start, "RAMP_END": ramp_end})
    return read_values(log, ["falling_trip_v"])["falling_trip_v"]


def ov_model_trips(folder: Path, parameters: Path, ov_parameters: Path, rail: float, code: int,
                   ramp_start: float = OV_RAMP_START, ramp_end: float = OV_RAMP_END) -> tuple[float, float]:
    """Rising overvoltage trip of the model in Icarus on the transistors' stimulus, and its exit trip on the way back."""
    log = icarus(folder, "ov_trip_bench", OV_MODEL_SOURCES,
                 {"PARAMETERS": f'"{parameters}"', "OV_PARAMETERS": f'"{ov_parameters}"', "RAIL": rail,
                  "CODE": code & 0x1F, "RAMP_START": ramp_start, "RAMP_END": ramp_end})
    found = read_values(log, ["ov_rising_trip_v", "ov_exit_trip_v"])
    return found["ov_rising_trip_v"], found["ov_exit_trip_v"]


def extract(folder: Path, header: Path, netlist: Path) -> Parameters:
    ratios = tap_ratios(read_values(simulate(folder, "ratio", ratio_deck(header, netlist)),
                                    [f"ratio_{u}" for u in range(CODES)]))

    names = ["good_before", "flip_tap", "flip_vref", "rail", "tap_off", "tap_on0", "tap_on1"]
    comparator = read_values(simulate(folder, "comparator", comparator_deck(header, netlist)), names)
    if comparator["good_before"] < 0.75 * BLOCK_RAIL:
        raise ModelError("the comparator did not read good before the vref ramp")
    offset = comparator_offset(comparator["flip_tap"], comparator["flip_vref"])
    hysteresis = tuple(static_hysteresis(comparator["rail"], comparator["tap_off"], comparator[f"tap_on{preset}"])
                       for preset in (0, 1))

    names = ["ready", "input_fall", "output_fall", "input_rise", "output_rise"]
    deglitch = read_values(simulate(folder, "deglitch", deglitch_deck(header, netlist)), names)
    if deglitch["ready"] < 0.75 * BLOCK_RAIL:
        raise ModelError("rst_n was not released before the comparator edge")
    fall_delay = edge_delay(deglitch["input_fall"], deglitch["output_fall"])
    rise_delay = edge_delay(deglitch["input_rise"], deglitch["output_rise"])
    return Parameters(ratios, offset, hysteresis, fall_delay, {"deglitch_rise_ns": rise_delay * 1e9})


def extract_ov(folder: Path, header: Path, netlist: Path) -> OvParameters:
    ratios = tap_ratios(read_values(simulate(folder, "ov_ratio", ov_ratio_deck(header, netlist)),
                                    [f"ov_ratio_{u}" for u in range(CODES)]), "ov_ratio")

    names = ["good_before", "flip_tap", "flip_vref", "rail", "tap_off", "tap_on"]
    comparator = read_values(simulate(folder, "ov_comparator", ov_comparator_deck(header, netlist)), names)
    if comparator["good_before"] < 0.75 * OV_BLOCK_RAIL:
        raise ModelError("the overvoltage comparator did not read good before the vref ramp")
    offset = comparator_offset(comparator["flip_tap"], comparator["flip_vref"])
    hysteresis = ov_static_hysteresis(comparator["rail"], comparator["tap_off"], comparator["tap_on"])

    names = ["ready", "input_fall", "output_fall"]
    deglitch = read_values(simulate(folder, "ov_deglitch", ov_deglitch_deck(header, netlist)), names)
    if deglitch["ready"] < 0.75 * OV_BLOCK_RAIL:
        raise ModelError("ov_ok did not read good before the overvoltage edge")
    return OvParameters(ratios, offset, hysteresis, edge_delay(deglitch["input_fall"], deglitch["output_fall"]))


def ov_transistor_trip(folder: Path, header: Path, netlist: Path, rail: float, code: int) -> float:
    name = f"ov_transistors_{'m' if code < 0 else 'p'}{abs(code)}"
    found = read_values(simulate(folder, name, ov_transistor_deck(header, netlist, rail, code)),
                        ["ready", "good_at_start", "ov_trip_rise_v"])
    if found["ready"] < 0.75 * OV_RAMP_START:
        raise ModelError(f"ov_ok did not read good before the rising ramp at code {code}")
    if found["good_at_start"] < 0.75 * OV_RAMP_START:
        raise ModelError(f"the overvoltage comparator read over at the ramp's start at code {code}, so the ramp holds no crossing")
    return found["ov_trip_rise_v"]


def overvoltage_figures(folder: Path, header: Path, netlist: Path, rail: float, file: Path) -> list[str]:
    """The overvoltage path's figures, each line as printed."""
    parameters = extract_ov(folder, header, netlist)
    ov_file = folder / "ov_model_parameters.txt"
    ov_file.write_text(parameters.text())
    steps = ov_steps_mv(parameters.ratios, parameters.offset)

    lines = [f"ov_offset_mv = {parameters.offset * 1000:.3f}",
             f"ov_hysteresis_mv = {parameters.hysteresis * 1000:.2f}",
             f"ov_deglitch_delay_us = {parameters.deglitch_delay * 1e6:.4f}",
             f"ov_step_min_mv = {min(steps):.3f}",
             f"ov_step_max_mv = {max(steps):.3f}"]
    for code in OV_TRANSISTOR_CODES:
        transistors = ov_transistor_trip(folder, header, netlist, rail, code)
        model, _ = ov_model_trips(folder, file, ov_file, rail, code)
        lines += [f"ov_trip_code = {code}",
                  f"ov_model_trip_v = {model:.5f}",
                  f"ov_transistor_trip_v = {transistors:.5f}",
                  f"ov_trip_error_mv = {(model - transistors) * 1000:.3f}"]
    return lines


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lagrailwatch.model")
    parser.add_argument("--code", type=int, default=TRANSISTOR_CODE, help="code of the transistor run")
    arguments = parser.parse_args(argv)

    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        rail = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"model bench: {missing} is not set", file=sys.stderr)
        return 1

    try:
        parameters = extract(folder, header, netlist)
        file = folder / "model_parameters.txt"
        file.write_text(Parameters(parameters.ratios, parameters.offset, parameters.hysteresis,
                                   parameters.deglitch_delay).text())
        steps = trim_steps_mv(parameters.ratios, parameters.offset)

        transistors = read_values(simulate(folder, "transistors", transistor_deck(header, netlist, rail, arguments.code)),
                                  ["ready", "good_at_start", "trip_fall_v"])
        if transistors["ready"] < 0.75 * 1.53:
            raise ModelError("rst_n was not released before the falling ramp")
        if transistors["good_at_start"] < 0.75 * 1.53:
            raise ModelError("the comparator read bad at the ramp's start, so the ramp holds no crossing")
        model = model_trip(folder, file, rail, arguments.code)
        overvoltage = overvoltage_figures(folder, header, netlist, rail, file)

        print(f"offset_mv = {parameters.offset * 1000:.3f}")
        print(f"hysteresis_0_mv = {parameters.hysteresis[0] * 1000:.2f}")
        print(f"hysteresis_1_mv = {parameters.hysteresis[1] * 1000:.2f}")
        print(f"deglitch_delay_us = {parameters.deglitch_delay * 1e6:.4f}")
        print(f"trim_step_min_mv = {min(steps):.3f}")
        print(f"trim_step_max_mv = {max(steps):.3f}")
        print(f"model_trip_v = {model:.5f}")
        print(f"transistor_trip_v = {transistors['trip_fall_v']:.5f}")
        print(f"trip_error_mv = {(model - transistors['trip_fall_v']) * 1000:.3f}")
        for line in overvoltage:
            print(line)
        print(figure_line(command_seconds()))
        return 0
    except (ModelError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
