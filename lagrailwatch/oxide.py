from __future__ import annotations

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Mapping, Sequence

from lagrailwatch import qcrit
from lagrailwatch.qcrit import FEMTO, OXIDE_EXPONENT, OXIDE_K, OXIDE_SUPPLIES, QcritError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "lagrailwatch.toml"
ROW = "qcrit_oxide_ratio"

# The sweep reaches past both ends of the guarded window, on a grid that holds its five supplies.
SWEEP = (1.32, 2.28, 0.04)
WINDOW = (OXIDE_SUPPLIES[0], OXIDE_SUPPLIES[-1])
WINDOW_STEP = 0.04

# K is bisected on a log scale over three decades, to a factor of 1.002 after 12 steps.
K_LOW = 1e-7
K_HIGH = 1e-4
SEARCH_STEPS = 12


class OxideError(QcritError):
    pass


@dataclass
class Margin:
    """Largest K tried whose ratio holds the limit, and the lowest K tried that fails it."""

    held: float
    failed: float
    trials: list[tuple[float, float]] = field(default_factory=list)


def ratio_limit(config: Path = CONFIG) -> float:
    rows = [row for row in tomllib.loads(config.read_text()).get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1 or "min" not in rows[0]:
        raise OxideError(f"{config.name} holds no single {ROW} row with a minimum")
    return float(rows[0]["min"])


def grid(start: float, stop: float, step: float) -> list[float]:
    count = int(round((stop - start) / step)) + 1
    return [round(start + index * step, 6) for index in range(count)]


def search_margin(ratio: Callable[[float], float], limit: float, low: float = K_LOW,
                  high: float = K_HIGH, steps: int = SEARCH_STEPS) -> Margin:
    """Bisects K on a log scale between low and high for the largest K whose ratio is at least limit.

    A ratio that already fails at low gives a held K of 0, and one that still holds at high gives
    a failed K of infinity, so that neither end is mistaken for a margin.
    """
    margin = Margin(0.0, math.inf)

    def holds(k: float) -> bool:
        value = ratio(k)
        if not math.isfinite(value) or value < 0:
            raise OxideError(f"the ratio at K = {k:.4g} is {value}")
        margin.trials.append((k, value))
        return value >= limit

    if not holds(low):
        margin.failed = low
        return margin
    if holds(high):
        margin.held = high
        return margin
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if holds(middle):
            low = middle
        else:
            high = middle
    margin.held, margin.failed = low, high
    return margin


def peak_supply(curve: Mapping[float, float], window: tuple[float, float] = WINDOW) -> tuple[float, bool]:
    """Supply in the window at which Qcrit is highest, and whether that is the window's top."""
    inside = sorted((supply, value) for supply, value in curve.items()
                    if window[0] - qcrit.SUPPLY_TOLERANCE <= supply <= window[1] + qcrit.SUPPLY_TOLERANCE)
    if len(inside) < 2:
        raise OxideError(f"the curve has {len(inside)} points from {window[0]} to {window[1]} V")
    for end in window:
        qcrit.at_supply(dict(inside), end)
    if not all(math.isfinite(value) and value >= 0 for _, value in inside):
        raise OxideError("the curve holds a Qcrit that is not a number of at least 0")
    top = max(value for _, value in inside)
    supply = next(supply for supply, value in inside if value == top)
    return supply, supply == inside[-1][0]


class AgedCell:
    """The weakest strike's Qcrit over supply at one K, each guessed from the last run near it."""

    def __init__(self, bench: qcrit.StrikeBench):
        self.bench = bench
        self.last: dict[float, tuple[tuple[str, str], float]] = {}

    def curve(self, k: float, supplies: Sequence[float]) -> dict[float, float]:
        self.bench.breakdown = (k, OXIDE_EXPONENT)
        found: dict[float, float] = {}
        weakest = qcrit.STRIKES[0]
        for vsup in supplies:
            guess = qcrit.extrapolate(list(found.items()), vsup)
            if vsup in self.last and self.last[vsup][1] > 0:
                weakest, guess = self.last[vsup]
            weakest, found[vsup] = self.bench.lowest(vsup, guess, weakest)
            self.last[vsup] = (weakest, found[vsup])
        return found


def write_curve(path: Path, columns: Mapping[str, Mapping[float, float]]) -> None:
    supplies = list(next(iter(columns.values())))
    rows = ["vdd_v," + ",".join(f"{name}_fc" for name in columns)]
    for vsup in supplies:
        rows.append(f"{vsup:.4f}," + ",".join(f"{column[vsup] / FEMTO:.5f}" for column in columns.values()))
    path.write_text("\n".join(rows) + "\n")


def write_search(path: Path, margin: Margin) -> None:
    rows = ["k_a_per_v5,ratio"] + [f"{k:.6e},{ratio:.5f}" for k, ratio in margin.trials]
    path.write_text("\n".join(rows) + "\n")


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lagrailwatch.oxide")
    parser.add_argument("--header", help="corner header (default $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="cell subcircuits (default $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="work folder (default $SIGNOFF_DIR)")
    parser.add_argument("--cell", default="lgw_sram6t")
    parser.add_argument("--steps", type=int, default=SEARCH_STEPS, help="bisection steps of K")
    arguments = parser.parse_args(argv)

    try:
        limit = ratio_limit()
        header = qcrit.environment_path(arguments.header, "SIGNOFF_HEADER")
        netlist = qcrit.environment_path(arguments.netlist, "SIGNOFF_NETLIST")
        folder = qcrit.environment_path(arguments.dir, "SIGNOFF_DIR")
        folder.mkdir(parents=True, exist_ok=True)
        session = qcrit.Session()
        deck = folder / "strike.sp"
        deck.write_text(qcrit.strike_deck(header, netlist, arguments.cell))
        cell = AgedCell(qcrit.StrikeBench(session, deck, qcrit.LatchJudge()))

        # fresh and aged curves
        supplies = grid(*SWEEP)
        fresh = AgedCell(cell.bench).curve(0.0, supplies)
        aged = cell.curve(OXIDE_K, supplies)
        write_curve(folder / "qcrit_oxide_curve.csv", {"fresh": fresh, "aged": aged})
        v_opt, rising = peak_supply(aged)
        print(f"qcrit_oxide_ratio = {qcrit.oxide_ratio(aged, fresh):.5f}")
        print(f"v_opt_v = {v_opt:.2f}")
        print(f"v_opt_at_top = {int(rising)}")

        # largest K that holds the window
        margin = search_margin(
            lambda k: qcrit.oxide_ratio(cell.curve(k, OXIDE_SUPPLIES), fresh), limit, steps=arguments.steps)
        write_search(folder / "qcrit_oxide_search.csv", margin)
        print(f"k_margin = {margin.held:.4e}")
        print(f"k_failed = {margin.failed:.4e}")

        # the window at the margin
        if margin.held > 0:
            window = cell.curve(margin.held, grid(*WINDOW, WINDOW_STEP))
            write_curve(folder / "qcrit_oxide_margin.csv", {"margin": window})
            v_opt, rising = peak_supply(window)
            print(f"ratio_at_k_margin = {qcrit.oxide_ratio(window, fresh):.5f}")
            print(f"v_opt_margin_v = {v_opt:.2f}")
            print(f"v_opt_margin_at_top = {int(rising)}")
        qcrit.check_temperature(session)
        return 0
    except QcritError as error:
        print(f"oxide: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
