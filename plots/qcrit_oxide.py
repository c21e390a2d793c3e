import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lagrailwatch.toml"
LIMITS = ROOT / "signoff" / "lagrailwatch.limits.toml"
RECORD = ROOT / "plots" / "qcrit_oxide.toml"
RUNS = ROOT / "build" / "plots" / "oxide"
FIGURES = ROOT / "build" / "plots" / "qcrit_oxide.csv"
OUTPUT = ROOT / "doc" / "qcrit_oxide.png"

CORNERS = ("tt", "ss_cold", "ff_hot", "fs_hot")
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red", "fs_hot": "tab:purple"}
ROW = "qcrit_oxide_ratio"
WINDOW = (1.48, 2.12)
GUARDED = (1.48, 1.64, 1.80, 1.96, 2.12)
NOMINAL_SUPPLY = 1.80
AGED_K = 1e-6
SUPPLY_TOLERANCE = 1e-6


class OxideRecordError(RuntimeError):
    pass


def _rows(text, header, name):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise OxideRecordError(f"the {name} is empty")
    if lines[0].split(",") != header:
        raise OxideRecordError(f"the {name}'s header is '{lines[0]}', not '{','.join(header)}'")
    rows = []
    for line in lines[1:]:
        cells = line.split(",")
        if len(cells) != len(header):
            raise OxideRecordError(f"a row of the {name} has {len(cells)} cells, not {len(header)}: {line}")
        try:
            values = [float(cell) for cell in cells]
        except ValueError:
            raise OxideRecordError(f"a row of the {name} holds a cell that is not a number: {line}") from None
        if not all(math.isfinite(value) and value >= 0 for value in values):
            raise OxideRecordError(f"a row of the {name} holds a value that is not a number of at least 0: {line}")
        rows.append(values)
    if len(rows) < 2:
        raise OxideRecordError(f"the {name} has {len(rows)} rows")
    return rows


@dataclass(frozen=True)
class Curve:
    supplies: list[float]
    columns: dict[str, list[float]]

    def at(self, column, supply):
        for index, value in enumerate(self.supplies):
            if abs(value - supply) <= SUPPLY_TOLERANCE:
                return self.columns[column][index]
        raise OxideRecordError(f"the curve has no point at {supply:.2f} V")

    def peak(self, column):
        """Supply in the guarded window at which the column peaks, and whether that is the window's top."""
        inside = [(supply, value) for supply, value in zip(self.supplies, self.columns[column])
                  if WINDOW[0] - SUPPLY_TOLERANCE <= supply <= WINDOW[1] + SUPPLY_TOLERANCE]
        for end in WINDOW:
            self.at(column, end)
        top = max(value for _, value in inside)
        supply = next(supply for supply, value in inside if value == top)
        return supply, abs(supply - WINDOW[1]) <= SUPPLY_TOLERANCE


def parse_curve(text, columns):
    header = ["vdd_v"] + [f"{column}_fc" for column in columns]
    rows = _rows(text, header, "curve")
    supplies = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(supplies, supplies[1:])):
        raise OxideRecordError("the curve's supply does not increase")
    return Curve(supplies, {column: [row[index + 1] for row in rows] for index, column in enumerate(columns)})


@dataclass(frozen=True)
class Search:
    trials: list[tuple[float, float]]

    def margin(self, limit):
        """Largest K tried that holds the limit and the smallest that fails it, which must lie above."""
        held = [k for k, ratio in self.trials if ratio >= limit]
        failed = [k for k, ratio in self.trials if ratio < limit]
        if not held or not failed:
            raise OxideRecordError("the search did not bracket the limit")
        if max(held) >= min(failed):
            raise OxideRecordError(f"K = {min(failed):.4g} fails the limit below K = {max(held):.4g}, which holds it")
        return max(held), min(failed)


def parse_search(text):
    return Search([(k, ratio) for k, ratio in _rows(text, ["k_a_per_v5", "ratio"], "search")])


def _read(path, parse, *arguments):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OxideRecordError(f"{path} could not be read: {error.strerror}") from None
    return parse(text, *arguments)


@dataclass(frozen=True)
class Record:
    curve: Curve
    search: Search
    margin_curve: Curve

    def ratio(self):
        return min(self.curve.at("aged", supply) for supply in GUARDED) / self.curve.at("fresh", NOMINAL_SUPPLY)


def run_folder(corner):
    return RUNS / corner / "spec" / "qcrit_oxide" / corner


def read_record_files(curve, search, margin):
    return Record(_read(curve, parse_curve, ("fresh", "aged")), _read(search, parse_search),
                  _read(margin, parse_curve, ("margin",)))


def read_record(folder):
    return read_record_files(folder / "qcrit_oxide_curve.csv", folder / "qcrit_oxide_search.csv",
                             folder / "qcrit_oxide_margin.csv")


def read_settings():
    rows = [row for row in tomllib.loads(CONFIG.read_text())["spec"] if row["name"] == ROW]
    if len(rows) != 1 or "min" not in rows[0]:
        raise OxideRecordError(f"the configuration holds no single {ROW} row with a minimum")
    corners = tomllib.loads(LIMITS.read_text())["corner"] + tomllib.loads(RECORD.read_text())["corner"]
    temperatures = {corner["name"]: corner["temp"] for corner in corners}
    return temperatures, rows[0]["min"]


def summary(records, limit):
    lines = ["corner,qcrit_oxide_ratio,k_margin,k_failed,v_opt_v,v_opt_at_top,v_opt_margin_v,v_opt_margin_at_top"]
    for corner, record in records.items():
        held, failed = record.search.margin(limit)
        v_opt, rising = record.curve.peak("aged")
        v_margin, margin_rising = record.margin_curve.peak("margin")
        lines.append(f"{corner},{record.ratio():.5f},{held:.4e},{failed:.4e},{v_opt:.2f},{int(rising)},"
                     f"{v_margin:.2f},{int(margin_rising)}")
    return "\n".join(lines) + "\n"


def draw(records, temperatures, limit, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from pictures import save_png

    figure, panels = pyplot.subplots(2, 2, figsize=(9, 7), dpi=100, sharex=True)
    for axes, (corner, record) in zip(panels.flat, records.items()):
        color = COLORS[corner]
        held, _ = record.search.margin(limit)
        v_opt, _ = record.curve.peak("aged")
        axes.axvspan(*WINDOW, color="0.93", zorder=0)
        axes.plot(record.curve.supplies, record.curve.columns["fresh"], color=color, linewidth=1.5,
                  label="fresh")
        axes.plot(record.curve.supplies, record.curve.columns["aged"], color=color, linewidth=1.5,
                  linestyle="--", label=f"K = {AGED_K:.0e} A/V^5")
        axes.plot(record.margin_curve.supplies, record.margin_curve.columns["margin"], color=color,
                  linewidth=1, linestyle=":", label=f"K_margin = {held:.2e} A/V^5")
        axes.axhline(limit * record.curve.at("fresh", NOMINAL_SUPPLY), color="0.4", linewidth=1,
                     linestyle="-.", label=f"{limit:.0%} of fresh Qcrit at 1.80 V")
        axes.plot([v_opt], [record.curve.at("aged", v_opt)], "o", color=color, markersize=5)
        axes.set_title(f"{corner}, {temperatures[corner]} C: ratio {record.ratio():.3f}, V_opt {v_opt:.2f} V",
                       fontsize=9)
        axes.set_ylim(bottom=0)
        axes.grid(True, color="0.9")
        axes.legend(loc="lower right", fontsize=7, frameon=False)
    for axes in panels[1]:
        axes.set_xlabel("Supply (V)")
    for axes in panels[:, 0]:
        axes.set_ylabel("Qcrit (fC)")
    figure.suptitle("Qcrit of lgw_sram6t (schematic), fresh and with a gate-oxide breakdown from q to vss, "
                    "guarded window 1.48 to 2.12 V shaded", fontsize=9)
    figure.text(0.01, 0.01, "Lowest Qcrit of strikes on q and qb in both polarities, I = K V^5. Drawn by "
                "plots/qcrit_oxide.py (make oxide) from the runs of lagrailwatch.oxide.", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.03, 1, 0.97))
    save_png(figure, path)


def main():
    try:
        temperatures, limit = read_settings()
        records = {corner: read_record(run_folder(corner)) for corner in CORNERS}
        table = summary(records, limit)
    except OxideRecordError as error:
        print(f"qcrit_oxide: {error}", file=sys.stderr)
        return 1

    FIGURES.parent.mkdir(parents=True, exist_ok=True)
    FIGURES.write_text(table)
    draw(records, temperatures, limit, OUTPUT)
    print(table, end="")
    print(f"wrote {OUTPUT.relative_to(ROOT)} and {FIGURES.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
