from __future__ import annotations

import argparse
import csv
import io
import math
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from lagrailwatch.model import ROOT, ModelError, icarus, model_trip, read_values

CONFIG = "signoff/lagrailwatch.toml"
CORNERS = {"tt": 1.80, "ss_cold": 1.62, "ff_hot": 1.98}
CODES = range(-16, 16)
RAMP_START = 1.65
RAMP_END = 1.38
FORCED_RAIL = 1.50

# The offset spread of a part at the tap, 5.5 mV, is the trim bench's untrimmed spread at the rail
# (3 sigma of 41.5 mV over its 10 mismatch samples at tt) times the tap ratio of 0.4.
OFFSET_SIGMA = 0.0055
PARTS = 1000
SEED = 7


@dataclass
class Transfer:
    codes: list[int]
    trips: list[float]

    @property
    def steps_mv(self) -> list[float]:
        return [(lower - upper) * 1000 for lower, upper in zip(self.trips, self.trips[1:])]

    @property
    def monotonic(self) -> bool:
        return all(step > 0 for step in self.steps_mv)


def transfer(codes: Sequence[int], trips: Sequence[float]) -> Transfer:
    """The trip against code, which must cover every code once in rising order."""
    if list(codes) != list(CODES):
        raise ModelError(f"the transfer curve needs codes -16 to 15 in order, got {list(codes)}")
    if len(trips) != len(codes) or not all(math.isfinite(t) and 0 < t < 3 for t in trips):
        raise ModelError("the transfer curve holds a missing or impossible trip")
    return Transfer(list(codes), list(trips))


@dataclass
class Spread:
    parts: int
    untrimmed_mean: float
    untrimmed_sigma: float
    untrimmed_low: float
    untrimmed_high: float
    trimmed_mean: float
    trimmed_sigma: float
    trimmed_low: float
    trimmed_high: float
    codes_low: int
    codes_high: int


def read_spread(text: str) -> tuple[list[float], list[float], list[int]]:
    """Untrimmed trips, trimmed trips and codes from the spread bench's table."""
    rows = [line for line in text.splitlines() if "," in line]
    if not rows or rows[0] != "part,offset_mv,untrimmed_v,code,trimmed_v":
        raise ModelError("the spread bench printed no table")
    untrimmed, trimmed, codes = [], [], []
    for row in csv.DictReader(io.StringIO("\n".join(rows))):
        try:
            untrimmed.append(float(row["untrimmed_v"]))
            trimmed.append(float(row["trimmed_v"]))
            codes.append(int(row["code"]))
        except (TypeError, ValueError) as error:
            raise ModelError(f"unreadable row of the spread bench: {row}") from error
    if read_values(text, ["missing_done"])["missing_done"] != 0:
        raise ModelError("a part's search never raised done")
    return untrimmed, trimmed, codes


def spread(untrimmed: Sequence[float], trimmed: Sequence[float], codes: Sequence[int]) -> Spread:
    if len(untrimmed) < 2 or len(untrimmed) != len(trimmed) or len(trimmed) != len(codes):
        raise ModelError("the spread needs two or more parts, each with both trips and a code")
    return Spread(len(untrimmed), statistics.fmean(untrimmed), statistics.stdev(untrimmed), min(untrimmed),
                  max(untrimmed), statistics.fmean(trimmed), statistics.stdev(trimmed), min(trimmed), max(trimmed),
                  min(codes), max(codes))


def run(command: list[str], cwd: Path | None = None) -> str:
    done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    output = done.stdout + done.stderr
    if done.returncode != 0:
        raise ModelError(f"{' '.join(command[:3])} failed: {output.strip()[-2000:]}")
    return output


def model_parameters(folder: Path, corner: str) -> Path:
    out = folder / f"model_{corner}"
    run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(out)], cwd=ROOT)
    found = sorted(out.glob("**/model_parameters.txt"))
    if len(found) != 1:
        raise ModelError(f"the model bench at {corner} left {len(found)} parameter files")
    return found[0]


def record_transfer(folder: Path, parameters: dict[str, Path]) -> dict[str, Transfer]:
    curves = {}
    for corner, file in parameters.items():
        work = folder / f"transfer_{corner}"
        work.mkdir(parents=True, exist_ok=True)
        trips = [model_trip(work, file, CORNERS[corner], code, RAMP_START, RAMP_END) for code in CODES]
        curves[corner] = transfer(list(CODES), trips)
    return curves


def record_spread(folder: Path, parameters: Path) -> tuple[Spread, list[float], list[float]]:
    text = icarus(folder, "spread_bench", ["model/lgw_model.sv", "rtl/lgw_trim.sv", "model/spread_bench.sv"],
                  {"PARAMETERS": f'"{parameters}"', "PARTS": PARTS, "SEED": SEED, "OFFSET_SIGMA": OFFSET_SIGMA})
    (folder / "spread.csv").write_text("\n".join(line for line in text.splitlines() if "," in line) + "\n")
    untrimmed, trimmed, codes = read_spread(text)
    return spread(untrimmed, trimmed, codes), untrimmed, trimmed


def draw(curves: dict[str, Transfer], parts: tuple[list[float], list[float]], image: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), dpi=90)
    for corner, curve in curves.items():
        left.plot(curve.codes, [t * 1000 for t in curve.trips], marker=".", label=corner)
    left.axhline(FORCED_RAIL * 1000, color="grey", linewidth=0.8)
    left.set_xlabel("trim code")
    left.set_ylabel("falling trip (mV)")
    left.set_title("Trim transfer, model")
    left.legend()
    left.grid(alpha=0.3)

    untrimmed, trimmed = parts
    bins = [1440 + 2 * i for i in range(56)]
    right.hist([u * 1000 for u in untrimmed], bins=bins, alpha=0.6, label="code 00000")
    right.hist([t * 1000 for t in trimmed], bins=bins, alpha=0.8, label="trimmed")
    right.axvspan(1480, 1520, color="grey", alpha=0.12)
    right.set_xlabel("falling trip at 27 C (mV)")
    right.set_ylabel("parts")
    right.set_title(f"Trip of {len(untrimmed)} model parts, tt")
    right.legend()
    figure.tight_layout()
    figure.savefig(image)


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m lagrailwatch.records")
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--image", default="doc/trim_records.png")
    arguments = parser.parse_args(argv)
    folder = (ROOT / arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
            files = dict(zip(CORNERS, pool.map(lambda corner: model_parameters(folder, corner), CORNERS)))
        curves = record_transfer(folder, files)
        result, untrimmed, trimmed = record_spread(folder, files["tt"])
    except ModelError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1

    lines = ["corner,code,trip_v,step_mv"]
    for corner, curve in curves.items():
        steps = [math.nan] + curve.steps_mv
        lines += [f"{corner},{code},{trip:.6f},{step:.3f}" for code, trip, step in zip(curve.codes, curve.trips, steps)]
        print(f"{corner}: trips {curve.trips[0]:.4f} V at code -16 to {curve.trips[-1]:.4f} V at code 15, "
              f"steps {min(curve.steps_mv):.2f} to {max(curve.steps_mv):.2f} mV, "
              f"{'monotonic' if curve.monotonic else 'NOT monotonic'}")
    (folder / "trim_transfer.csv").write_text("\n".join(lines) + "\n")

    print(f"spread of {result.parts} parts at tt, offset sigma {OFFSET_SIGMA * 1000:.1f} mV at the tap, seed {SEED}")
    print(f"  code 00000: mean {result.untrimmed_mean:.4f} V, sigma {result.untrimmed_sigma * 1000:.2f} mV, "
          f"{result.untrimmed_low:.4f} to {result.untrimmed_high:.4f} V")
    print(f"  trimmed:    mean {result.trimmed_mean:.4f} V, sigma {result.trimmed_sigma * 1000:.2f} mV, "
          f"{result.trimmed_low:.4f} to {result.trimmed_high:.4f} V, codes {result.codes_low} to {result.codes_high}")
    draw(curves, (untrimmed, trimmed), ROOT / arguments.image)
    return 0


if __name__ == "__main__":
    sys.exit(main())
