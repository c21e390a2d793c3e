import os
import re
import sys
from pathlib import Path

CELL = "lgw_core"
NETS = ("tap", "vref")
LIMIT = 0.10
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
VALUE = re.compile(r"^([-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?)(meg|[fpnumk])?$", re.IGNORECASE)


class WiringError(RuntimeError):
    pass


def value(text):
    match = VALUE.match(text)
    if not match:
        raise WiringError(f"no capacitance in {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(4) or "").lower(), 1.0)


def cell_lines(netlist, cell=CELL):
    """The cell's element lines, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", netlist)
    lines, inside, found = [], False, False
    for line in joined.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    if not found:
        raise WiringError(f"no subcircuit {cell}")
    return lines


def wiring_farads(netlist, nets=NETS, cell=CELL):
    """Extracted wiring capacitance on each net, a capacitor between two of them counted on both."""
    total = dict.fromkeys(nets, 0.0)
    for words in cell_lines(netlist, cell):
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise WiringError(f"capacitor {words[0]} has no value")
        for net in set(words[1:3]) & set(nets):
            total[net] += value(words[3])
    missing = [net for net, farads in total.items() if farads <= 0]
    if missing:
        raise WiringError(f"no wiring capacitance on {', '.join(missing)}")
    return total


def mismatch(first, second):
    """Difference of two capacitances as a share of the smaller."""
    return abs(first - second) / min(first, second)


def main(cell=CELL):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        total = wiring_farads((folder / "cells.spice").read_text(), cell=cell)
    except (OSError, WiringError) as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    share = mismatch(total["tap"], total["vref"])
    print(f"tap_wiring_ff = {total['tap'] * 1e15:.3f}")
    print(f"vref_wiring_ff = {total['vref'] * 1e15:.3f}")
    print(f"tap_vref_mismatch_pct = {share * 100:.1f}")
    if share > LIMIT:
        print(f"wiring: tap and vref differ by {share * 100:.1f} %, more than {LIMIT * 100:.0f} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:2]))
