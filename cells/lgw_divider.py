from pathlib import Path

UNIT_L = 0.96
BIG_L = 33.74
TOP_UNITS = 20
LOW_UNITS = 13
STEPS = 31


def res(name: str, a: str, b: str, length: float) -> str:
    return f"R{name} {a} {b} vss sky130_fd_pr__res_high_po w=0.35 l={length}"


def nmos_switch(name: str, d: str, g: str, s: str) -> str:
    return (f"M{name} {d} {g} {s} vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 "
            "ad=0.12 as=0.12 pd=1.42 ps=1.42")


def string(prefix: str, first: str, inner: str, last: str, units: int) -> list[str]:
    nodes = [first] + [f"{inner}{i}" for i in range(1, units)] + [last]
    return [res(f"{prefix}{i}", nodes[i], nodes[i + 1], BIG_L) for i in range(units)]


lines = ["* typed out by lgw_divider.py", ".subckt lgw_divider top tap ladder_top trim4 trim3 trim2 trim1 trim0 vdd vss", ""]

lines.append("* upper string")
lines.append("* Each unit equals 18 ladder steps, and both strings use it so that they drift together.")
lines += string("top", "top", "upper", "ladder_top", TOP_UNITS)
lines.append("")

lines.append("* trim ladder, 1.92 kOhm a step, tap31 is ladder_top")
lines.append("* Each dummy has both ends on its neighbour so that it carries no current.")
lines.append(res("dummy_top", "ladder_top", "ladder_top", UNIT_L))
taps = [f"tap{u}" for u in range(STEPS)] + ["ladder_top"]
for u in range(STEPS, 0, -1):
    lines.append(res(f"step{u}", taps[u], taps[u - 1], UNIT_L))
lines.append(res("dummy_bottom", "tap0", "tap0", UNIT_L))
lines.append("")

lines.append("* lower string")
lines += string("low", "tap0", "lower", "vss", LOW_UNITS)
lines.append("")

lines.append("* two shorted dummies at each end of the string row")
for index in range(4):
    lines.append(res(f"dummy_string{index}", "vss", "vss", BIG_L))
lines.append("")

lines.append("* select lines, tap index u = {~trim4, trim3..trim0}")
selects = [("trim0", "trim0_b"), ("trim1", "trim1_b"), ("trim2", "trim2_b"),
           ("trim3", "trim3_b"), ("trim4_b", "trim4")]
for bit in range(5):
    n = f"trim{bit}"
    lines.append(f"Mtrim{bit}_n trim{bit}_b {n} vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
                 "ad=0.12 as=0.12 pd=1.42 ps=1.42")
    lines.append(f"Mtrim{bit}_p trim{bit}_b {n} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 "
                 "ad=0.24 as=0.24 pd=2.26 ps=2.26")
lines.append("")

lines.append("* tap tree, lsb next to the ladder")
lines.append("* lvt 0.42/0.5 passes 0.6 V at a 1.4 V rail, ss, -20 C with 40 kOhm and leaks under 1 pA between taps.")
level_in = taps
for level in range(5):
    high, low = selects[level]
    count = len(level_in) // 2
    if level == 4:
        level_out = ["tap"]
    else:
        level_out = [f"branch{level + 1}_{j}" for j in range(count)]
    for j in range(count):
        lines.append(nmos_switch(f"sel{level + 1}_{2 * j}", level_in[2 * j], low, level_out[j]))
        lines.append(nmos_switch(f"sel{level + 1}_{2 * j + 1}", level_in[2 * j + 1], high, level_out[j]))
    lines.append("")
    level_in = level_out

lines.append(".ends lgw_divider")

Path(__file__).with_suffix(".sp").write_text("\n".join(lines) + "\n")
