import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "lagrailwatch.limits.toml"
RUNS = ROOT / "build" / "plots" / "qcrit"
FIGURES = ROOT / "build" / "plots" / "qcrit_curve.csv"
OUTPUT = ROOT / "doc" / "qcrit_curve.png"

CORNERS = ("tt", "ss_cold", "ff_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
HEADER = ["vdd_v", "qcrit_down_fc", "qcrit_up_fc", "qcrit_fc"]
LOW_SUPPLY = 1.48
NOMINAL_SUPPLY = 1.80
SUPPLY_TOLERANCE = 1e-6
# the sweep writes five decimals, so the worst polarity is checked to a little more than that
WORST_TOLERANCE = 2e-5


class CurveError(RuntimeError):
    pass


@dataclass(frozen=True)
class Curve:
    supplies: list[float]
    down: list[float]
    up: list[float]
    worst: list[float]

    def at(self, supply):
        for index, value in enumerate(self.supplies):
            if abs(value - supply) <= SUPPLY_TOLERANCE:
                return self.worst[index]
        raise CurveError(f"the sweep has no point at {supply:.2f} V")

    def ratio(self):
        return self.at(LOW_SUPPLY) / self.at(NOMINAL_SUPPLY)


def parse_sweep(text):
    """The Qcrit sweep's CSV, in fC against supply, with the worst polarity checked."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise CurveError("the sweep is empty")
    if lines[0].split(",") != HEADER:
        raise CurveError(f"the sweep's header is '{lines[0]}', not '{','.join(HEADER)}'")

    columns = [[] for _ in HEADER]
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(HEADER):
            raise CurveError(f"a row has {len(cells)} cells, not {len(HEADER)}: {line}")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise CurveError(f"a row holds a cell that is not a number: {line}") from None
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise CurveError(f"a row holds a value that is not a positive number: {line}")
        supply, down, up, worst = values
        if abs(worst - min(down, up)) > WORST_TOLERANCE:
            raise CurveError(f"the row at {supply} V gives {worst} fC, not the lower of {down} and {up} fC")
        for column, value in zip(columns, values):
            column.append(value)

    supplies = columns[0]
    if len(supplies) < 2:
        raise CurveError(f"the sweep has {len(supplies)} points")
    if any(later <= earlier for earlier, later in zip(supplies, supplies[1:])):
        raise CurveError("the sweep's supply does not increase")
    return Curve(*columns)


def read_sweep(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CurveError(f"the sweep {path} could not be read: {error.strerror}") from None
    return parse_sweep(text)


def sweep_path(corner):
    return RUNS / corner / "spec" / "qcrit_curve" / corner / "qcrit_curve.csv"


def read_limits():
    limits = tomllib.loads(LIMITS.read_text())
    temperatures = {corner["name"]: corner["temp"] for corner in limits["corner"]}
    rows = [row for row in limits["spec"] if row["name"] == "qcrit_ratio"]
    if len(rows) != 1 or "min" not in rows[0]:
        raise CurveError("the limits hold no single qcrit_ratio row with a minimum")
    return temperatures, rows[0]["min"]


def write_figures(curves, path):
    rows = ["corner,vdd_v,qcrit_down_fc,qcrit_up_fc,qcrit_fc"]
    for corner, curve in curves.items():
        for values in zip(curve.supplies, curve.down, curve.up, curve.worst):
            rows.append(corner + "," + ",".join(f"{value:.5f}" for value in values))
    rows.append("")
    rows.append("corner,qcrit_148_fc,qcrit_180_fc,ratio")
    for corner, curve in curves.items():
        rows.append(f"{corner},{curve.at(LOW_SUPPLY):.5f},{curve.at(NOMINAL_SUPPLY):.5f},{curve.ratio():.5f}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows) + "\n")


def draw(curves, temperatures, ratio_limit, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from pictures import save_png

    figure, axes = pyplot.subplots(figsize=(8, 5), dpi=100)
    for supply in (LOW_SUPPLY, NOMINAL_SUPPLY):
        axes.axvline(supply, color="0.75", linestyle=":", linewidth=1)

    for corner, curve in curves.items():
        color = COLORS[corner]
        label = f"{corner}, {temperatures[corner]} C, ratio {curve.ratio():.3f}"
        axes.plot(curve.supplies, curve.worst, color=color, linewidth=1.5, label=label)
        points = (LOW_SUPPLY, NOMINAL_SUPPLY)
        axes.plot(points, [curve.at(supply) for supply in points], "o", color=color, markersize=6)
        axes.plot([LOW_SUPPLY], [ratio_limit * curve.at(NOMINAL_SUPPLY)], "_", color=color,
                  markersize=16, markeredgewidth=2)

    # one legend entry stands for the limit marks of all three corners
    axes.plot([], [], "_", color="0.3", markersize=16, markeredgewidth=2,
              label=f"qcrit_ratio limit at 1.48 V, {ratio_limit:.0%} of Qcrit at 1.80 V")
    axes.plot([], [], "o", color="0.3", markersize=6, label="Qcrit at 1.48 and 1.80 V")

    axes.set_xlabel("Supply (V)")
    axes.set_ylabel("Qcrit (fC)")
    axes.set_xlim(curves[CORNERS[0]].supplies[0] - 0.02, curves[CORNERS[0]].supplies[-1] + 0.02)
    axes.set_ylim(bottom=0)
    axes.grid(True, color="0.92")
    axes.legend(loc="upper left", fontsize=9, frameon=False)
    axes.set_title("Qcrit of the 6T cell lgw_sram6t (schematic) against supply, tt, ss_cold and ff_hot",
                   fontsize=10)
    figure.text(0.01, 0.01, "Lower Qcrit of the two strike polarities. Drawn by plots/qcrit_curve.py "
                "(make qcrit-curve) from the sweep of lagrailwatch.qcrit.", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    save_png(figure, path)


def main():
    try:
        temperatures, ratio_limit = read_limits()
        curves = {corner: read_sweep(sweep_path(corner)) for corner in CORNERS}
        write_figures(curves, FIGURES)
    except CurveError as error:
        print(f"qcrit_curve: {error}", file=sys.stderr)
        return 1

    draw(curves, temperatures, ratio_limit, OUTPUT)
    for corner, curve in curves.items():
        print(f"{corner}: Qcrit {curve.at(LOW_SUPPLY):.3f} fC at 1.48 V, {curve.at(NOMINAL_SUPPLY):.3f} fC "
              f"at 1.80 V, ratio {curve.ratio():.4f} (at least {ratio_limit})")
    print(f"wrote {OUTPUT.relative_to(ROOT)} and {FIGURES.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
