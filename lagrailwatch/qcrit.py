"""Critical charge of the protected 6T cell, found by bisection in one ngspice session.

The strike is the double-exponential current of "Impact of Voltage Scaling on Nanoscale SRAM
Reliability", Section II-A, i(t) = Q/(tau_f - tau_r) * (exp(-t/tau_f) - exp(-t/tau_r)). The aged
cell carries the power-law gate-oxide breakdown of the same paper, Section IV, I = K * V^p from the
gate to the source of the pull-down whose gate is q.
"""

from __future__ import annotations

import argparse
import ctypes
import ctypes.util
import math
import os
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable, Iterable, Mapping, Sequence

from lagrailwatch.cpu import command_seconds, figure_line

TAU_RISE = 10e-12
TAU_FALL = 100e-12
STRIKE_TIME = 100e-12
STRIKE_WINDOW = 3e-9
SETTLE_TRIES = 3
MAX_STEP = 5e-12

LOW_SUPPLY = 1.48
NOMINAL_SUPPLY = 1.80
SUPPLIES = (LOW_SUPPLY, NOMINAL_SUPPLY)
FEMTO = 1e-15
SUPPLY_TOLERANCE = 1e-6

# the guarded window, from the lowest trimmed brown-out trip to the highest overvoltage trip
OXIDE_SUPPLIES = (1.48, 1.64, 1.80, 1.96, 2.12)
OXIDE_K = 1e-6
OXIDE_EXPONENT = 5.0

# A guessed bracket runs from the guess to one step of this share beside it, and widens on a miss.
GUESS_SPREAD = 0.04

# stored level at the struck node, and the sign that pulls it towards the other rail
POLARITIES = {"down": (1, 1), "up": (0, -1)}
NODES = ("q", "qb")
STRIKES = tuple((node, polarity) for node in NODES for polarity in POLARITIES)


class QcritError(RuntimeError):
    pass


class SimulationError(QcritError):
    pass


class MeasurementError(QcritError):
    pass


class BracketError(QcritError):
    pass


class UnsettledError(MeasurementError):
    pass


class StateLostError(MeasurementError):
    pass


@dataclass
class Waveform:
    time: list[float]
    signals: dict[str, list[float]]

    def check(self, tstop: float) -> None:
        if len(self.time) < 3:
            raise MeasurementError(f"waveform has {len(self.time)} points")
        for name, values in self.signals.items():
            if len(values) != len(self.time):
                raise MeasurementError(
                    f"{name} has {len(values)} points against {len(self.time)} time points"
                )
            if not all(math.isfinite(v) for v in values):
                raise MeasurementError(f"{name} holds a value that is not finite")
        if not all(math.isfinite(t) for t in self.time):
            raise MeasurementError("time holds a value that is not finite")
        if any(later <= earlier for earlier, later in zip(self.time, self.time[1:])):
            raise MeasurementError("time does not increase")
        if abs(self.time[0]) > 1e-15 or abs(self.time[-1] - tstop) > 1e-6 * tstop:
            raise MeasurementError(
                f"waveform spans {self.time[0]:.4g} to {self.time[-1]:.4g} s, not 0 to {tstop:.4g} s"
            )

    def trace(self, name: str) -> list[float]:
        if name not in self.signals:
            raise MeasurementError(f"waveform has no signal {name}")
        return self.signals[name]

    def at(self, name: str, when: float) -> float:
        values = self.trace(name)
        if not self.time[0] <= when <= self.time[-1]:
            raise MeasurementError(f"{when:.4g} s lies outside the waveform")
        index = next(i for i, t in enumerate(self.time) if t >= when)
        if index == 0:
            return values[0]
        t0, t1 = self.time[index - 1], self.time[index]
        share = (when - t0) / (t1 - t0)
        return values[index - 1] + share * (values[index] - values[index - 1])

    def span(self, name: str, start: float, stop: float) -> list[float]:
        values = self.trace(name)
        chosen = [v for t, v in zip(self.time, values) if start <= t <= stop]
        if not chosen:
            raise MeasurementError(f"waveform has no point of {name} from {start:.4g} to {stop:.4g} s")
        return chosen


class _VectorInfo(ctypes.Structure):
    _fields_ = [
        ("name", ctypes.c_char_p),
        ("type", ctypes.c_int),
        ("flags", ctypes.c_short),
        ("realdata", ctypes.POINTER(ctypes.c_double)),
        ("compdata", ctypes.c_void_p),
        ("length", ctypes.c_int),
    ]


_SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
_CONTROLLED_EXIT = ctypes.CFUNCTYPE(
    ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p
)
_THREAD_RUNNING = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_TEMPERATURE = re.compile(r"Doing analysis at TEMP = (\S+)")
# The shared library reads no signoff start-up file, so its settings are repeated here.
_START_UP = (
    "set num_threads=1",
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set norefvalue",
)


def _library_path() -> str:
    chosen = os.environ.get("LAGRAILWATCH_NGSPICE_LIBRARY") or ctypes.util.find_library("ngspice")
    for candidate in (chosen, "/usr/local/lib/libngspice.so.0", "/usr/lib/libngspice.so.0"):
        if candidate and (Path(candidate).exists() or "/" not in candidate):
            return candidate
    raise SimulationError("libngspice was not found")


class Session:
    """Commands to the ngspice shared library, whose one simulator serves the whole process."""

    _library: ctypes.CDLL | None = None
    _callbacks: tuple = ()
    _lines: list[str] = []
    _exited: list[int] = []
    _circuits = 0

    def __init__(self) -> None:
        cls = type(self)
        if cls._library is None:
            library = ctypes.CDLL(_library_path())
            library.ngSpice_Init.argtypes = [
                _SEND_CHAR, _SEND_STAT, _CONTROLLED_EXIT, ctypes.c_void_p, ctypes.c_void_p,
                _THREAD_RUNNING, ctypes.c_void_p,
            ]
            library.ngSpice_Command.argtypes = [ctypes.c_char_p]
            library.ngSpice_CurPlot.restype = ctypes.c_char_p
            library.ngGet_Vec_Info.argtypes = [ctypes.c_char_p]
            library.ngGet_Vec_Info.restype = ctypes.POINTER(_VectorInfo)
            callbacks = (
                _SEND_CHAR(cls._receive),
                _SEND_STAT(lambda text, ident, user: 0),
                _CONTROLLED_EXIT(cls._exit),
                _THREAD_RUNNING(lambda running, ident, user: 0),
            )
            if library.ngSpice_Init(callbacks[0], callbacks[1], callbacks[2], None, None,
                                    callbacks[3], None) != 0:
                raise SimulationError("ngspice did not start")
            cls._library = library
            cls._callbacks = callbacks
        self.temperatures: list[float] = []
        for command in _START_UP:
            self.command(command)

    @classmethod
    def _receive(cls, text: bytes, ident: int, user: object) -> int:
        cls._lines.append(text.decode(errors="replace"))
        return 0

    @classmethod
    def _exit(cls, status: int, immediate: bool, quit_: bool, ident: int, user: object) -> int:
        cls._exited.append(status)
        return 0

    def command(self, text: str) -> list[str]:
        cls = type(self)
        if cls._exited:
            raise SimulationError(f"ngspice has exited with status {cls._exited[0]}")
        cls._lines.clear()
        cls._library.ngSpice_Command(text.encode())
        lines = list(cls._lines)
        if cls._exited:
            raise SimulationError(f"ngspice exited with status {cls._exited[0]} on '{text}'")
        # Treat every line on stderr as a failure, because ngspice reports a failed analysis,
        # a missing vector and a bad parameter there while its call still returns 0.
        errors = [line[7:] for line in lines if line.startswith("stderr")]
        if errors:
            raise SimulationError(f"ngspice failed on '{text}': " + " | ".join(errors))
        for line in lines:
            found = _TEMPERATURE.search(line)
            if found:
                self.temperatures.append(float(found.group(1)))
        return lines

    def load(self, deck: Path) -> None:
        cls = type(self)
        while cls._circuits:
            self.command("remcirc")
            cls._circuits -= 1
        self.command("destroy all")
        self.command(f"source {deck}")
        cls._circuits += 1

    def alter(self, **parameters: float) -> None:
        for name, value in parameters.items():
            self.command(f"alterparam {name}={value:.12g}")
        self.command("reset")

    def alter_source(self, name: str, function: str, values: Sequence[float]) -> None:
        """New values of a source's waveform, which hold until the next reset."""
        listed = " ".join(f"{value:.12g}" for value in values)
        self.command(f"alter @{name}[{function}] = [ {listed} ]")

    def transient(self, tstop: float, names: Sequence[str], tmax: float = MAX_STEP) -> Waveform:
        before = self.current_plot()
        self.command(f"tran {tmax:.6g} {tstop:.6g} 0 {tmax:.6g}")
        if self.current_plot() == before or not self.current_plot().startswith("tran"):
            raise SimulationError("the transient made no new plot")
        wave = Waveform(self.vector("time"), {name: self.vector(f"v({name})") for name in names})
        wave.check(tstop)
        return wave

    def current_plot(self) -> str:
        plot = type(self)._library.ngSpice_CurPlot()
        return plot.decode() if plot else ""

    def vector(self, name: str) -> list[float]:
        info = type(self)._library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.realdata:
            raise MeasurementError(f"ngspice holds no real vector {name}")
        return info.contents.realdata[: info.contents.length]


def oxide_current(voltage: float, k: float, exponent: float) -> float:
    """Power-law breakdown current, odd in the voltage across the oxide."""
    return k * math.copysign(abs(voltage) ** exponent, voltage)


def oxide_element(gate: str, source: str) -> str:
    return f"Boxide {gate} {source} I={{k_oxide}}*pwr(v({gate},{source}),{{p_oxide}})"


def strike_waveforms(node: str, direction: int, charge: float) -> dict[str, tuple[float, ...]]:
    """EXP values of the four strike sources for one strike, the other node's at zero.

    Two saturating EXP sources on a node stand in for a B source, because their difference is the
    double-exponential pulse and they give the simulator a breakpoint at the strike.
    """
    if node not in NODES:
        raise QcritError(f"{node} is not one of the storage nodes {NODES}")
    waveforms = {}
    for target in NODES:
        peak = direction * charge / (TAU_FALL - TAU_RISE) if target == node else 0.0
        waveforms[f"istrike_{target}_rise"] = (0.0, peak, STRIKE_TIME, TAU_RISE, 1.0, 1.0)
        waveforms[f"istrike_{target}_fall"] = (0.0, -peak, STRIKE_TIME, TAU_FALL, 1.0, 1.0)
    return waveforms


def strike_deck(header: Path, netlist: Path, cell: str) -> str:
    sources = []
    for name, values in strike_waveforms("q", 1, 0.0).items():
        node = name.split("_")[1]
        sources.append(f"{name.capitalize()} {node} 0 EXP(" + " ".join(f"{v:.6g}" for v in values) + ")")
    sources = "\n".join(sources)
    return f"""lagrailwatch strike on a storage node
.include "{header}"
.include "{netlist}"
.param vsup=1.8 stored_q=1 k_oxide=0 p_oxide={OXIDE_EXPONENT:g}

* rail and held-off column
Vrail rail_source 0 {{vsup}}
Rrail rail_source vdd 1
Vword word_source 0 0
Rword word_source wl 1k
Rbl bl vdd 5k
Rblb blb vdd 5k
Cbl bl 0 30f
Cblb blb 0 30f

Xcell wl bl blb q qb vdd 0 {cell}

* gate-oxide breakdown of Mpd_qb, gate q to source vss
{oxide_element("q", "0")}

* strikes on q and qb, set before each run
{sources}

.ic v(q)={{stored_q*vsup}} v(qb)={{(1-stored_q)*vsup}}
.save v(q) v(qb)
.end
"""


@dataclass(frozen=True)
class LatchJudge:
    """A cell is upset when it settles in the other state."""

    node: str = "q"
    other: str = "qb"
    # An aged cell's high node droops, so a state counts as held down to half the rail, where
    # the high node reaches the other inverter's threshold and the state ceases to exist.
    hold_share: float = 0.5
    settled_share: float = 0.5

    @property
    def names(self) -> tuple[str, ...]:
        return (self.node, self.other)

    def facing(self, node: str) -> LatchJudge:
        if node == self.node:
            return self
        if node == self.other:
            return replace(self, node=self.other, other=self.node)
        raise MeasurementError(f"the judge reads {self.node} and {self.other}, not {node}")

    def __call__(self, wave: Waveform, stored: int, vsup: float) -> bool:
        sign = 1 if stored else -1
        held = [sign * (a - b) for a, b in zip(wave.span(self.node, 0, STRIKE_TIME),
                                               wave.span(self.other, 0, STRIKE_TIME))]
        if min(held) < self.hold_share * vsup:
            raise StateLostError("the cell did not hold its state before the strike")
        final = sign * (wave.trace(self.node)[-1] - wave.trace(self.other)[-1])
        if abs(final) < self.settled_share * vsup:
            raise UnsettledError("the cell had not settled at the end of the window")
        return final < 0


@dataclass(frozen=True)
class ThresholdJudge:
    """A node is upset when it crosses a threshold share of the supply."""

    node: str = "q"
    threshold_share: float = 0.5
    hold_share: float = 0.1

    @property
    def names(self) -> tuple[str, ...]:
        return (self.node,)

    def facing(self, node: str) -> ThresholdJudge:
        return replace(self, node=node)

    def __call__(self, wave: Waveform, stored: int, vsup: float) -> bool:
        level = stored * vsup
        held = wave.span(self.node, 0, STRIKE_TIME)
        if max(abs(v - level) for v in held) > self.hold_share * vsup:
            raise StateLostError(f"{self.node} did not hold {level:.3g} V before the strike")
        after = wave.span(self.node, STRIKE_TIME, wave.time[-1])
        threshold = self.threshold_share * vsup
        return min(after) <= threshold if stored else max(after) >= threshold


Judge = LatchJudge | ThresholdJudge


def bisect_charge(
    flips: Callable[[float], bool],
    first: float,
    relative_resolution: float = 1e-3,
    step: float = 2.0,
    expansions: int = 12,
    bisections: int = 40,
) -> float:
    """Smallest charge that flips, to a relative resolution, by a bounded count of trials.

    The bracket starts at first and moves away from it by a factor of step, which grows to 2
    while the bracket keeps missing. Both of its ends are simulated, so a node that flips with
    no strike fails to bracket.
    """
    if step <= 1 or first <= 0:
        raise BracketError("a bracket needs a positive first charge and a step above 1")

    factor = step
    if flips(first):
        low, high = first / factor, first
        for _ in range(expansions):
            if not flips(low):
                break
            factor = min(factor * factor, 2.0)
            low, high = low / factor, low
        else:
            raise BracketError(f"flips at every charge down to {low / FEMTO:.4g} fC")
    else:
        low, high = first, first * factor
        for _ in range(expansions):
            if flips(high):
                break
            factor = min(factor * factor, 2.0)
            low, high = high, high * factor
        else:
            raise BracketError(f"no flip up to {high / FEMTO:.4g} fC")

    for _ in range(bisections):
        if high - low <= relative_resolution * high:
            return 0.5 * (low + high)
        middle = 0.5 * (low + high)
        if flips(middle):
            high = middle
        else:
            low = middle
    raise BracketError(f"bisection left {low / FEMTO:.6g} to {high / FEMTO:.6g} fC")


def worst_polarity(qcrit: dict[str, float]) -> tuple[str, float]:
    if not qcrit:
        raise MeasurementError("no polarity was measured")
    for polarity, value in qcrit.items():
        if not (math.isfinite(value) and value > 0):
            raise MeasurementError(f"Qcrit of polarity {polarity} is {value}")
    polarity = min(qcrit, key=lambda name: qcrit[name])
    return polarity, qcrit[polarity]


def at_supply(figures: Mapping[float, float], supply: float) -> float:
    found = [value for key, value in figures.items() if abs(key - supply) <= SUPPLY_TOLERANCE]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} figures were measured at {supply:.2f} V, not one")
    if not math.isfinite(found[0]) or found[0] < 0:
        raise MeasurementError(f"Qcrit at {supply:.2f} V is {found[0]}")
    return found[0]


def qcrit_ratio(worst: Mapping[float, float]) -> float:
    """Qcrit at the lowest trimmed trip (1.48 V) over Qcrit at the nominal rail (1.80 V)."""
    nominal = at_supply(worst, NOMINAL_SUPPLY)
    if nominal <= 0:
        raise MeasurementError("Qcrit at the nominal rail is 0")
    return at_supply(worst, LOW_SUPPLY) / nominal


def oxide_ratio(degraded: Mapping[float, float], fresh: Mapping[float, float]) -> float:
    """Lowest Qcrit of the aged cell over the guarded window, over the fresh Qcrit at 1.80 V."""
    nominal = at_supply(fresh, NOMINAL_SUPPLY)
    if nominal <= 0:
        raise MeasurementError("fresh Qcrit at the nominal rail is 0")
    return min(at_supply(degraded, supply) for supply in OXIDE_SUPPLIES) / nominal


def extrapolate(points: Sequence[tuple[float, float]], vsup: float) -> float | None:
    """A first charge at vsup from the Qcrit found at the supplies before it."""
    usable = [(supply, value) for supply, value in points if value > 0]
    if not usable:
        return None
    supply, value = usable[-1]
    if len(usable) > 1:
        earlier, before = usable[-2]
        guess = value + (value - before) * (vsup - supply) / (supply - earlier)
        if guess > 0:
            return guess
    return value * vsup / supply


class StrikeBench:
    def __init__(self, session: Session, deck: Path, judge: Judge, first_charge: float = 1 * FEMTO):
        self.session = session
        self.judge = judge
        self.first_charge = first_charge
        self.breakdown = (0.0, OXIDE_EXPONENT)
        self._state: tuple | None = None
        session.load(deck)

    def flips(self, vsup: float, polarity: str, charge: float, node: str = "q") -> bool:
        stored, direction = POLARITIES[polarity]
        judge = self.judge.facing(node)
        k, exponent = self.breakdown

        # A reset costs as much as a run, so the parameters are altered only when they change,
        # and the charge goes straight into the strike sources, which a reset would clear.
        state = (vsup, stored if node == "q" else 1 - stored, k, exponent)
        if state != self._state:
            self._state = None
            self.session.alter(vsup=state[0], stored_q=state[1], k_oxide=k, p_oxide=exponent)
            self._state = state
        for name, values in strike_waveforms(node, direction, charge).items():
            self.session.alter_source(name, "exp", values)

        window = STRIKE_WINDOW
        for _ in range(SETTLE_TRIES):
            wave = self.session.transient(STRIKE_TIME + window, judge.names)
            try:
                return judge(wave, stored, vsup)
            except UnsettledError:
                window *= 2
        # A cell still balanced after the longest window was struck within far less than the
        # resolution of Qcrit, so it counts as upset, which errs low.
        return True

    def qcrit(self, vsup: float, polarity: str, node: str = "q", guess: float | None = None,
              unheld_is_zero: bool = False) -> float:
        """Qcrit of one strike. With unheld_is_zero, a cell that does not keep the struck state
        without a strike has Qcrit 0."""

        def flips(charge: float) -> bool:
            return self.flips(vsup, polarity, charge, node)

        first, step = (self.first_charge, 2.0) if guess is None else (guess, 1 + GUESS_SPREAD)
        if unheld_is_zero:
            try:
                if flips(0.0):
                    return 0.0
            except StateLostError:
                return 0.0
        return bisect_charge(flips, first, step=step)

    def both(self, vsup: float, guesses: Mapping[str, float | None] | None = None) -> dict[str, float]:
        guesses = guesses or {}
        return {polarity: self.qcrit(vsup, polarity, guess=guesses.get(polarity))
                for polarity in POLARITIES}

    def lowest(self, vsup: float, guess: float | None = None,
               first: tuple[str, str] = STRIKES[0]) -> tuple[tuple[str, str], float]:
        """The weakest of the four strikes and its Qcrit, 0 for a cell that holds no state.

        Only the first strike is always bisected. Each other strike is tried once at the lowest
        Qcrit so far and bisected only if it flips there, because one that holds at that charge
        cannot be the weakest.
        """
        if first not in STRIKES:
            raise QcritError(f"{first} is not one of the strikes {STRIKES}")
        weakest, lowest = None, math.inf
        for node, polarity in [first] + [strike for strike in STRIKES if strike != first]:
            if weakest is not None:
                try:
                    if not self.flips(vsup, polarity, lowest, node):
                        continue
                except StateLostError:
                    return (node, polarity), 0.0
            start = guess if weakest is None else lowest / (1 + GUESS_SPREAD)
            value = self.qcrit(vsup, polarity, node, start, unheld_is_zero=True)
            if value < lowest:
                weakest, lowest = (node, polarity), value
            if lowest == 0.0:
                break
        return weakest, lowest


@dataclass(frozen=True)
class Operation:
    write: int | None
    expect: int


OPERATIONS = (
    Operation(1, 1), Operation(None, 1),
    Operation(0, 0), Operation(None, 0),
    Operation(1, 1), Operation(None, 1),
)
PERIOD = 4e-9
EDGE = 50e-12
PRECHARGE_OFF = 0.2e-9
WRITE_ON = 0.3e-9
WORD_ON = 0.5e-9
WORD_OFF = 2.0e-9
WRITE_OFF = 2.3e-9
PRECHARGE_ON = 2.5e-9
SENSE_BEFORE_WORD_OFF = 50e-12
SENSE_MARGIN = 0.1


def _pwl(pulses: Iterable[tuple[float, float]], stop: float, idle: str, active: str) -> str:
    points = [f"0 {idle}"]
    for start, end in pulses:
        points += [f"{start:.6g} {idle}", f"{start + EDGE:.6g} {active}",
                   f"{end:.6g} {active}", f"{end + EDGE:.6g} {idle}"]
    points.append(f"{stop:.6g} {idle}")
    return "PWL(" + " ".join(points) + ")"


def _mos(name: str, drain: str, gate: str, source: str, body: str, model: str, width: float) -> str:
    diffusion = 0.29 * width
    perimeter = 2 * (width + 0.29)
    return (f"X{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} w={width:g} l=0.15 "
            f"ad={diffusion:.4g} as={diffusion:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def column_deck(header: Path, netlist: Path, cell: str) -> str:
    stop = PERIOD * len(OPERATIONS)
    precharge, write_one, write_zero, word = [], [], [], []
    for index, operation in enumerate(OPERATIONS):
        start = index * PERIOD
        precharge.append((start + PRECHARGE_OFF, start + PRECHARGE_ON))
        word.append((start + WORD_ON, start + WORD_OFF))
        if operation.write == 1:
            write_one.append((start + WRITE_ON, start + WRITE_OFF))
        elif operation.write == 0:
            write_zero.append((start + WRITE_ON, start + WRITE_OFF))
    rail = "{vsup}"
    return f"""lagrailwatch write and read through a column
.include "{header}"
.include "{netlist}"
.param vsup=1.8

* rail
Vrail rail_source 0 {rail}
Rrail rail_source vdd 1

* column of 128 rows
Cbl bl 0 30f
Cblb blb 0 30f
Cword wl 0 10f

* precharge and equaliser
{_mos("precharge_bl", "bl", "precharge_n", "vdd", "vdd", "pfet_01v8", 1.0)}
{_mos("precharge_blb", "blb", "precharge_n", "vdd", "vdd", "pfet_01v8", 1.0)}
{_mos("equalise", "bl", "precharge_n", "blb", "vdd", "pfet_01v8", 0.5)}

* write drivers
{_mos("write_one", "blb", "write_one", "0", "0", "nfet_01v8", 1.0)}
{_mos("write_zero", "bl", "write_zero", "0", "0", "nfet_01v8", 1.0)}

* controls through their source impedance
Vprecharge precharge_source 0 {_pwl(precharge, stop, "0", rail)}
Rprecharge precharge_source precharge_n 1k
Vwrite_one write_one_source 0 {_pwl(write_one, stop, "0", rail)}
Rwrite_one write_one_source write_one 1k
Vwrite_zero write_zero_source 0 {_pwl(write_zero, stop, "0", rail)}
Rwrite_zero write_zero_source write_zero 1k
Vword word_source 0 {_pwl(word, stop, "0", rail)}
Rword word_source wl 1k

Xcell wl bl blb q qb vdd 0 {cell}

.ic v(q)=0 v(qb)={rail}
.save v(q) v(qb) v(bl) v(blb)
.end
"""


class ColumnBench:
    names = ("q", "qb", "bl", "blb")

    def __init__(self, session: Session, deck: Path):
        self.session = session
        session.load(deck)

    def errors(self, vsup: float) -> int:
        """Reads that return the wrong bit, and operations after which the cell holds the wrong bit."""
        self.session.alter(vsup=vsup)
        wave = self.session.transient(PERIOD * len(OPERATIONS), self.names, tmax=10e-12)
        return count_column_errors(wave, vsup)


def count_column_errors(wave: Waveform, vsup: float) -> int:
    errors = 0
    for index, operation in enumerate(OPERATIONS):
        start = index * PERIOD
        if operation.write is None:
            sense = start + WORD_OFF - SENSE_BEFORE_WORD_OFF
            difference = wave.at("bl", sense) - wave.at("blb", sense)
            if abs(difference) < SENSE_MARGIN or int(difference > 0) != operation.expect:
                errors += 1
        end = start + PERIOD - EDGE
        state = wave.at("q", end) - wave.at("qb", end)
        if abs(state) < 0.5 * vsup or int(state > 0) != operation.expect:
            errors += 1
    return errors


def environment_path(value: str | None, variable: str) -> Path:
    chosen = value or os.environ.get(variable)
    if not chosen:
        raise QcritError(f"{variable} is not set")
    path = Path(chosen)
    if variable != "SIGNOFF_DIR" and not path.is_file():
        raise QcritError(f"{variable} names {path}, which is not a file")
    return path.resolve()


def check_temperature(session: Session) -> None:
    expected = os.environ.get("SIGNOFF_TEMP")
    if not session.temperatures:
        raise MeasurementError("ngspice reported no analysis temperature")
    if expected and any(abs(t - float(expected)) > 1e-6 for t in session.temperatures):
        raise MeasurementError(
            f"analyses ran at {sorted(set(session.temperatures))} C, not at {expected} C"
        )


def _tag(vsup: float) -> str:
    return f"{round(vsup * 100):d}"


def _sweep_supplies(start: float, stop: float, step: float) -> list[float]:
    if step <= 0 or stop < start:
        raise QcritError("a sweep needs start <= stop and a positive step")
    count = int(round((stop - start) / step)) + 1
    return [round(start + i * step, 6) for i in range(count)]


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lagrailwatch.qcrit")
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cell subcircuits (default $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--cell", default="lgw_sram6t")
    parser.add_argument("--sweep", nargs=3, type=float, metavar=("START", "STOP", "STEP"))
    parser.add_argument("--csv", help="file for the sweep")
    arguments = parser.parse_args(argv)

    try:
        header = environment_path(arguments.header, "SIGNOFF_HEADER")
        netlist = environment_path(arguments.netlist, "SIGNOFF_NETLIST")
        folder = environment_path(arguments.dir, "SIGNOFF_DIR")
        folder.mkdir(parents=True, exist_ok=True)
        if arguments.sweep and not arguments.csv:
            raise QcritError("--sweep needs --csv")
        session = Session()

        if arguments.sweep:
            supplies = _sweep_supplies(*arguments.sweep)
            deck = folder / "strike.sp"
            deck.write_text(strike_deck(header, netlist, arguments.cell))
            strikes = StrikeBench(session, deck, LatchJudge())
            rows = ["vdd_v,qcrit_down_fc,qcrit_up_fc,qcrit_fc"]
            for vsup in supplies:
                qcrit = strikes.both(vsup)
                rows.append(f"{vsup:.4f},{qcrit['down'] / FEMTO:.5f},{qcrit['up'] / FEMTO:.5f},"
                            f"{worst_polarity(qcrit)[1] / FEMTO:.5f}")
            check_temperature(session)
            Path(arguments.csv).write_text("\n".join(rows) + "\n")
            print(f"sweep_points = {len(supplies)}")
            return 0

        deck = folder / "column.sp"
        deck.write_text(column_deck(header, netlist, arguments.cell))
        column = ColumnBench(session, deck)
        rw_errors = sum(column.errors(vsup) for vsup in SUPPLIES)

        # fresh cell, strikes on q
        # The fresh cell and its column are symmetric, so strikes on qb would repeat those on q.
        deck = folder / "strike.sp"
        deck.write_text(strike_deck(header, netlist, arguments.cell))
        strikes = StrikeBench(session, deck, LatchJudge())
        worst, found = {}, {}
        for vsup in SUPPLIES:
            guesses = {polarity: extrapolate(points, vsup) for polarity, points in found.items()}
            qcrit = strikes.both(vsup, guesses)
            tag = _tag(vsup)
            for polarity, value in qcrit.items():
                print(f"qcrit_{tag}_{polarity}_fc = {value / FEMTO:.5f}")
                found.setdefault(polarity, []).append((vsup, value))
            worst[vsup] = worst_polarity(qcrit)[1]
            print(f"qcrit_{tag}_fc = {worst[vsup] / FEMTO:.5f}")
        print(f"ratio = {qcrit_ratio(worst):.5f}")

        # aged cell over the guarded window, four strikes
        strikes.breakdown = (OXIDE_K, OXIDE_EXPONENT)
        degraded = {}
        points = [(LOW_SUPPLY, worst[LOW_SUPPLY])]
        weakest = STRIKES[0]
        for vsup in OXIDE_SUPPLIES:
            weakest, degraded[vsup] = strikes.lowest(vsup, extrapolate(points, vsup), weakest)
            points = list(degraded.items())
            print(f"qcrit_oxide_{_tag(vsup)}_fc = {degraded[vsup] / FEMTO:.5f}")
        print(f"qcrit_oxide_ratio = {oxide_ratio(degraded, worst):.5f}")
        check_temperature(session)

        print(f"rw_errors = {rw_errors:d}")
        print(figure_line(command_seconds()))
        return 0
    except QcritError as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
