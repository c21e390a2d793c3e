import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lagrailwatch.cpu import command_seconds, figure_line
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "lgw_trim.sdc"
VARIANT = "base"
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v40.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

TIMING = """
read_liberty {liberty}
read_db {database}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
"""

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
FINAL_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.")
VIOLATION = re.compile(r"^\s*violation type: \S")
VIOLATION_DETAIL = re.compile(r"^\s*(srcs:|bbox = |comment:)")


class ReportError(RuntimeError):
    pass


def read_slacks(text):
    """Worst setup and hold slack of one corner's timing log, in ns."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise ReportError(f"two worst {kind} slacks in one timing log")
        try:
            slack = float(value)
        except ValueError:
            raise ReportError(f"worst {kind} slack '{value}' is not a number") from None
        if not math.isfinite(slack):
            raise ReportError(f"worst {kind} slack '{value}' is not finite")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"no worst {kind} slack in the timing log")
    return found["max"], found["min"]


def worst_slacks(texts):
    """Worst setup and hold slack over the timing logs of all corners."""
    if not texts:
        raise ReportError("no timing logs")
    slacks = [read_slacks(text) for text in texts]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def count_violations(report, log):
    """Violations in the router's final DRC report, checked against the last count in its log."""
    count = 0
    for line in report.splitlines():
        if VIOLATION.match(line):
            count += 1
        elif line.strip() and not VIOLATION_DETAIL.match(line):
            raise ReportError(f"unknown line in the DRC report: {line.strip()}")
    counts = FINAL_COUNT.findall(log)
    if not counts:
        raise ReportError("the detailed-route log gives no violation count")
    if not counts[-1].isdigit():
        raise ReportError(f"violation count '{counts[-1]}' is not a whole number")
    if int(counts[-1]) != count:
        raise ReportError(f"the DRC report holds {count} violations, the router's log {counts[-1]}")
    return count


def read_text(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def run_flow(environment):
    # Start from an empty work folder, so that every figure comes from the committed configuration.
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = ["make", "-C", str(environment["FLOW_HOME"]), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", f"FLOW_VARIANT={VARIANT}"]
    with open(WORK / "make.log", "w") as log:
        done = subprocess.run(command, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        raise ReportError(f"the flow failed, see {WORK / 'make.log'}")


def time_corner(corner, results, environment):
    library = Path(environment["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    liberty = library / LIBERTY[corner]
    for path in (liberty, results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            raise ReportError(f"missing {path}")
    script = WORK / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(liberty=liberty, database=results / "6_final.odb", sdc=SDC,
                                    spef=results / "6_final.spef"))
    log = WORK / f"timing_{corner}.log"
    with open(log, "w") as output:
        done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
                              env=environment, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if done.returncode or "[ERROR" in text:
        raise ReportError(f"timing at the {corner} corner failed, see {log}")
    return text


def main():
    environment = dict(os.environ, TMPDIR="/tmp")
    environment.setdefault("FLOW_HOME", "/opt/orfs/flow")
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    run_flow(environment)

    results = WORK / "results" / "sky130hd" / "lgw_trim" / VARIANT
    setup, hold = worst_slacks([time_corner(corner, results, environment) for corner in LIBERTY])
    report = read_text(WORK / "reports" / "sky130hd" / "lgw_trim" / VARIANT / "5_route_drc.rpt")
    log = read_text(WORK / "logs" / "sky130hd" / "lgw_trim" / VARIANT / "5_2_route.log")
    violations = count_violations(report, log)

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    print(figure_line(command_seconds()))


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
