from pathlib import Path

UNIT_L = 0.96
BIG_L = 33.74
TOP_UNITS = 28
FINE_UNITS = 3
LOW_UNITS = 11
STEPS = 31


def res(name: str, a: str, b: str, length: float) -> str:
    return f"R{name} {a} {b} vss sky130_fd_pr__res_high_po w=0.35 l={length}"


def nmos_switch(name: str, d: str, g: str, s: str) -> str:
    return (f"M{name} {d} {g} {s} vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 "
            "ad=0.12 as=0.12 pd=1.42 ps=1.42")


def string(prefix: str, first: str, inner: str, last: str, units: int, length: float) -> list[str]:
    nodes = [first] + [f"{inner}{i}" for i in range(1, units)] + [last]
    return [res(f"{prefix}{i}", nodes[i], nodes[i + 1], length) for i in range(units)]


lines = ["* typed out by lgw_ovdivider.py",
         ".subckt lgw_ovdivider top tap ladder_top ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 vdd vss", ""]

lines.append("* upper string")
lines.append("* The big units are lgw_core's, so both cores drift alike. 28 upper and 11 lower units put the")
lines.append("* nominal tap at 2.090 V. Three ladder units at the foot of the upper string lift it to 2.099 V,")
lines.append("* where four would give 2.102 V.")
lines += string("top", "top", "upper", "upper28", TOP_UNITS, BIG_L)
lines += string("fine", "upper28", "fine", "ladder_top", FINE_UNITS, UNIT_L)
lines.append("")

lines.append("* trim ladder, tap31 is ladder_top")
lines.append("* Each step is two of lgw_core's ladder units in parallel, 0.96 kOhm, because a single unit that")
lines.append("* short would be mostly head resistance and drift against the strings with temperature.")
taps = [f"tap{u}" for u in range(STEPS)] + ["ladder_top"]
for u in range(STEPS, 0, -1):
    lines.append(res(f"step{u}a", taps[u], taps[u - 1], UNIT_L))
    lines.append(res(f"step{u}b", taps[u], taps[u - 1], UNIT_L))
lines.append("")

lines.append("* lower string")
lines += string("low", "tap0", "lower", "vss", LOW_UNITS, BIG_L)
lines.append("")

lines.append("* two shorted dummies of each unit size at each end of its group")
lines.append("* The ladder's dummies have both ends on their neighbour's outer node so that they carry no current.")
lines.append(res("dummy_unit0", "upper28", "upper28", UNIT_L))
lines.append(res("dummy_unit1", "upper28", "upper28", UNIT_L))
lines.append(res("dummy_unit2", "tap0", "tap0", UNIT_L))
lines.append(res("dummy_unit3", "tap0", "tap0", UNIT_L))
for index in range(4):
    lines.append(res(f"dummy_string{index}", "vss", "vss", BIG_L))
lines.append("")

lines.append("* select lines, tap index u = {~ovtrim4, ovtrim3..ovtrim0}")
selects = [("ovtrim0", "ovtrim0_b"), ("ovtrim1", "ovtrim1_b"), ("ovtrim2", "ovtrim2_b"),
           ("ovtrim3", "ovtrim3_b"), ("ovtrim4_b", "ovtrim4")]
for bit in range(5):
    n = f"ovtrim{bit}"
    lines.append(f"Movtrim{bit}_n ovtrim{bit}_b {n} vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 "
                 "ad=0.12 as=0.12 pd=1.42 ps=1.42")
    lines.append(f"Movtrim{bit}_p ovtrim{bit}_b {n} vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 "
                 "ad=0.24 as=0.24 pd=2.26 ps=2.26")
lines.append("")

lines.append("* tap tree, lsb next to the ladder")
lines.append("* lvt 0.42/0.5 as in lgw_divider, with the taps near 0.6 V and a rail of 1.62 V or more.")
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

lines.append(".ends lgw_ovdivider")

Path(__file__).with_suffix(".sp").write_text("\n".join(lines) + "\n")
