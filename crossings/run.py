import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "crossings/crossings.toml"
OUTPUT = ROOT / "doc" / "crossings.rst"

CROSSINGS = {
    "ss_cold_high_vdd": "ss, -20 C, 1.98 V, resistors and MIM high",
    "ss_cold_high_vdd_low_rc": "ss, -20 C, 1.98 V, resistors and MIM low",
    "ff_hot_low_vdd": "ff, 85 C, 1.62 V, resistors and MIM low",
    "ff_hot_low_vdd_high_rc": "ff, 85 C, 1.62 V, resistors and MIM high",
}

# the shortest bench that shows each block working
BENCHES = [
    ("lgw_bias", "powerup"),
    ("lgw_core", "hyst"),
    ("lgw_core", "ripple"),
    ("lgw_deglitch", "dip"),
    ("lgw_ovcore", "surge"),
    ("lgw_por", "por"),
    ("lgw_reset", "dip"),
    ("lgw_sram6t", "qcrit"),
]


class TableError(RuntimeError):
    pass


def read_table(text):
    """Rows of a signoff table.md as dictionaries keyed by its header."""
    lines = [line for line in text.splitlines() if line.startswith("|")]
    if len(lines) < 3:
        raise TableError("no rows in the table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"a row has {len(cells)} cells, the header {len(header)}: {line}")
        rows.append(dict(zip(header, cells)))
    return rows


def run(bench, corner):
    out = ROOT / "build" / "crossings" / bench / corner
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(out)],
                          cwd=ROOT, capture_output=True, text=True)
    (out.parent / f"{corner}.log").write_text(done.stdout + done.stderr)
    table = out / "spec" / "table.md"
    if done.returncode != 0 or not table.exists():
        return [{"Row": "(the run failed)", "Limit": "", "Worst": "", "Unit": "", "Status": "failed, see build/crossings"}]
    try:
        return read_table(table.read_text())
    except TableError as error:
        return [{"Row": "(the table could not be read)", "Limit": "", "Worst": "", "Unit": "", "Status": str(error)}]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True, check=True)
    return head.stdout.strip() + (" with uncommitted changes" if changes.stdout.strip() else "")


def cell(text):
    return text.replace("|", "/") if text else " "


def main():
    made_at = commit()
    jobs = sorted({bench for _, bench in BENCHES})
    with ThreadPoolExecutor(max_workers=8) as pool:
        futures = {(bench, corner): pool.submit(run, bench, corner) for bench in jobs for corner in CROSSINGS}
        results = {key: future.result() for key, future in futures.items()}

    lines = [
        "Crossings",
        "=========",
        "",
        ".. This page is written by crossings/run.py (make crossings). Edit the script, not the page.",
        "",
        "Each block's shortest bench was run once at the crossings of process, supply, temperature and",
        "passives that the specification's ranges allow, beyond the three corners of the sign-off. The",
        "benches simulate the extracted core and the schematics of the other blocks. signoff sim words",
        "every status as on the schematic, the extracted core's rows too. A run that failed or a row that",
        f"was missed is listed as it came out. The runs were made at commit {made_at}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Crossing",
        "     - Conditions",
    ]
    for corner, text in CROSSINGS.items():
        lines += [f"   * - {corner}", f"     - {text}"]
    lines += ["", ".. list-table::", "   :header-rows: 1", "",
              "   * - Block", "     - Bench", "     - Crossing", "     - Row", "     - Limit", "     - Figure", "     - Status"]
    missed = 0
    for block, bench in BENCHES:
        for corner in CROSSINGS:
            for row in results[(bench, corner)]:
                figure = f"{row['Worst']} {row['Unit']}".strip()
                status = row["Status"]
                missed += not status.startswith("met")
                lines += [f"   * - {block}", f"     - {bench}", f"     - {corner}", f"     - {cell(row['Row'])}",
                          f"     - {cell(row['Limit'])}", f"     - {cell(figure)}", f"     - {cell(status)}"]
    OUTPUT.write_text("\n".join(lines) + "\n")
    print(f"{OUTPUT.relative_to(ROOT)}: {missed} rows missed or not run")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
