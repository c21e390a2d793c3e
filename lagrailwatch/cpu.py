import argparse
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

SIMULATOR = "ngspice"
LEVELS = 4
LOGS = ("run.log", "command.log")
FIGURE = re.compile(r"^\s*cpu_seconds\s*=\s*(\S+)\s*$", re.MULTILINE)
NUMBER = re.compile(r"\d+(\.\d*)?")


class CpuError(RuntimeError):
    pass


def stat_fields(text):
    """Command name and the fields after it of a /proc stat line, so that a name with spaces can't shift them."""
    opening, closing = text.find("("), text.rfind(")")
    if opening < 0 or closing < opening:
        raise CpuError(f"no command name in {text[:40]!r}")
    fields = text[closing + 1:].split()
    if len(fields) < 13:
        raise CpuError(f"too few fields in {text[:40]!r}")
    return text[opening + 1:closing], fields


def simulator_seconds(start, read=None, ticks=None):
    """User and system time of the nearest simulator process above start, from its own counters."""
    read = read or (lambda pid: Path(f"/proc/{pid}/stat").read_text())
    ticks = ticks or os.sysconf("SC_CLK_TCK")
    pid = start
    for _ in range(LEVELS):
        name, fields = stat_fields(read(pid))
        if name == SIMULATOR:
            return (int(fields[11]) + int(fields[12])) / ticks
        pid = int(fields[1])
    raise CpuError(f"no {SIMULATOR} among the {LEVELS} processes from {start} up")


def command_seconds():
    """User and system time of a command bench and of every simulation that it waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def figure_line(seconds):
    return f"cpu_seconds = {seconds:.2f}"


@dataclass
class Bench:
    name: str
    runs: int = 0
    seconds: float = 0.0
    longest: float = 0.0


def run_seconds(text, where):
    """The one CPU figure of a run's log. A log with none, several or a garbled one raises."""
    found = FIGURE.findall(text)
    if len(found) != 1:
        raise CpuError(f"{where} holds {len(found)} cpu_seconds figures, not one")
    if not NUMBER.fullmatch(found[0]):
        raise CpuError(f"{where} gives cpu_seconds as {found[0]!r}")
    return float(found[0])


def bench_name(log, folder):
    """Bench of a run: spec/BENCH/[RUN/]LOG, under faults/FAULT/ for a planted fault's runs."""
    parts = log.relative_to(folder).parts
    if "spec" not in parts or len(parts) < parts.index("spec") + 3:
        raise CpuError(f"{log} is not in a run folder of a bench")
    bench = parts[parts.index("spec") + 1]
    if parts[0] == "faults" and len(parts) > 1:
        return f"fault {parts[1]}: {bench}"
    return bench


def tally(folder):
    folder = Path(folder)

    # A deck's run logs to run.log and a command's to command.log. A planted fault's folder keeps
    # its own sign-off log beside the runs of its spec folder.
    logs = sorted(log for name in LOGS for log in folder.rglob(name) if "spec" in log.relative_to(folder).parts)
    if not logs:
        raise CpuError(f"no run log under {folder}")
    benches = {}
    for log in logs:
        name = bench_name(log, folder)
        seconds = run_seconds(log.read_text(errors="replace"), log)
        bench = benches.setdefault(name, Bench(name))
        bench.runs += 1
        bench.seconds += seconds
        bench.longest = max(bench.longest, seconds)
    return sorted(benches.values(), key=lambda bench: (-bench.seconds, bench.name))


def table(benches):
    lines = ["| Bench | Runs | CPU minutes | Longest run |", "|---|---|---|---|"]
    for bench in benches:
        lines.append(f"| {bench.name} | {bench.runs} | {bench.seconds / 60:.1f} | {bench.longest / 60:.1f} |")
    total = sum(bench.seconds for bench in benches)
    lines.append(f"| total | {sum(bench.runs for bench in benches)} | {total / 60:.1f} | |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lagrailwatch.cpu")
    parser.add_argument("folders", nargs="*", type=Path, help="signoff output folders to tally")
    arguments = parser.parse_args(argv)

    # called from a deck's control block, it reports the simulator above it
    if not arguments.folders:
        print(figure_line(simulator_seconds(os.getppid())))
        return 0

    for folder in arguments.folders:
        print(f"CPU time of the runs under {folder}")
        print(table(tally(folder)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CpuError, OSError, ValueError) as error:
        print(f"cpu time: {error}", file=sys.stderr)
        sys.exit(1)
