import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lagrailwatch.cpu import command_seconds, figure_line

# figure, top module, sources
BENCHES = [
    ("failures", "trimbench", ["benches/trimbench.sv", "model/lgw_model.sv", "rtl/lgw_trim.sv"]),
    ("unknown_outputs", "trimbench_reset", ["benches/trimbench_reset.sv", "rtl/lgw_trim.sv"]),
]


class BenchError(RuntimeError):
    pass


def read_count(text, name):
    """The one count printed as 'name = N'. A missing, repeated or garbled line raises."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {name} in the log, one expected")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"{name} is not a count: {lines[0].strip()!r}")
    return int(match[1])


def run_bench(folder, top, sources):
    """Compiles and runs one bench in folder, and returns what it printed."""
    binary = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary)] + [str(ROOT / source) for source in sources],
                              capture_output=True, text=True)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed on {top}; see {folder / (top + '.compile.log')}")

    ran = subprocess.run(["vvp", "-n", str(binary)], cwd=folder, capture_output=True, text=True)
    log = ran.stdout + ran.stderr
    (folder / f"{top}.log").write_text(log)
    if ran.returncode != 0 or re.search(r"(?m)^(ERROR|FATAL|VVP error)", log):
        raise BenchError(f"vvp failed on {top}; see {folder / (top + '.log')}")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/trimbench.py")
    parser.add_argument("--check", action="store_true", help="exit 1 unless every count is zero")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    folder = Path(folder).resolve() if folder else Path(tempfile.mkdtemp(prefix="trimbench_"))
    folder.mkdir(parents=True, exist_ok=True)

    counts = {}
    for name, top, sources in BENCHES:
        log = run_bench(folder, top, sources)
        for line in log.splitlines():
            if line.startswith(("FAIL ", "UNKNOWN ", "part ")):
                print(line, file=sys.stderr)
        counts[name] = read_count(log, name)

    for name, count in counts.items():
        print(f"{name} = {count}")
    print(figure_line(command_seconds()))
    if arguments.check and any(counts.values()):
        print(f"trim bench: non-zero counts; logs in {folder}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"trim bench: {error}", file=sys.stderr)
        sys.exit(1)
