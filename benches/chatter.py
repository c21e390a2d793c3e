import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lagrailwatch.cpu import command_seconds, figure_line
from trim import MeasurementError, read_values, simulate

HYST_LEVELS = (0, 1.8)
SETTLED = 1.57
FALL_FROM, FALL_TO, FALL_RATE = 1.51, 1.49, 0.1e-3
CREEP_ABOVE, CREEP_BELOW, CREEP_HOLD = 2e-3, 0.3e-3, 40
FINE_WINDOW = 10
COARSE_STEP = "20n"

CIRCUIT = """
.include "{header}"
.include "{netlist}"
.include "{root}/benches/fixture.sp"
.include "{root}/cells/lagrailwatch.sp"
{initial}
Vrail rail_source 0 pwl({rail})
Rrail rail_source vdd 1

Vref_source vref_source 0 0.600
Rref vref_source vref 20k
Ven en_source 0 1.8
xen en_source en vdd 0 pin_driver
Vhyst hyst_source 0 {hyst}
xhyst hyst_source hyst_sel vdd 0 pin_driver
Vpreset preset_source 0 0
xpreset preset_source preset vdd 0 pin_driver
Vtrim trim_source 0 0
xtrim4 trim_source trim4 vdd 0 pin_driver
xtrim3 trim_source trim3 vdd 0 pin_driver
xtrim2 trim_source trim2 vdd 0 pin_driver
xtrim1 trim_source trim1 vdd 0 pin_driver
xtrim0 trim_source trim0 vdd 0 pin_driver
Vovtrim ovtrim_source 0 0
xovtrim4 ovtrim_source ovtrim4 vdd 0 pin_driver
xovtrim3 ovtrim_source ovtrim3 vdd 0 pin_driver
xovtrim2 ovtrim_source ovtrim2 vdd 0 pin_driver
xovtrim1 ovtrim_source ovtrim1 vdd 0 pin_driver
xovtrim0 ovtrim_source ovtrim0 vdd 0 pin_driver

xdut vdd 0 vref en hyst_sel trim4 trim3 trim2 trim1 trim0 preset cmp_out rst_n por_n
+ ovtrim4 ovtrim3 ovtrim2 ovtrim1 ovtrim0 ovcmp_out ov lagrailwatch
xcmp_load cmp_out vdd 0 output_load
xrst_load rst_n vdd 0 output_load
xpor_load por_n vdd 0 output_load
xovcmp_load ovcmp_out vdd 0 output_load
xov_load ov vdd 0 output_load
"""

# The approach runs with coarse steps and pauses where the comparator's output first falls.
APPROACH = """
.control
save v(vdd) v(rst_n) v(cmp_out)
stop when time > {start}u when v(cmp_out) < 0.75
tran 100n {end}u
let last = length(time) - 1
let stop_time = time[last]
let stop_rail = v(vdd)[last]
let stop_reset = v(rst_n)[last]
print stop_time stop_rail stop_reset
wrnodev {state}
.endc
.end
"""

# Edges are counted on the saved samples after the first assertion of rst_n, or over the whole
# stage once it has been found.
STAGE = """
.control
save v(vdd) v(rst_n) v(cmp_out)
tran 1n {length}u 0 {step} uic
{assertion}
let count = length(time)
let after = time gt {asserted}
let gate = after[1,count-1]
let reset_high = v(rst_n) gt 0.75
let good = v(cmp_out) gt 0.75
let released = (reset_high[1,count-1] gt reset_high[0,count-2]) * gate
let flips = (good[1,count-1] ne good[0,count-2]) * gate
let releases = mean(released) * length(released)
let edges = mean(flips) * length(flips)
print releases edges
wrnodev {state}
.endc
.end
"""


def stage_control(length, step, first, state):
    """The control block of one stage. The first stage finds the assertion and counts after it."""
    assertion = "meas tran asserted when v(rst_n)=0.75 fall=1" if first else ""
    return STAGE.format(length=f"{length:.6f}", step=step, assertion=assertion, asserted="asserted" if first else "-1",
                        state=state)


def stage_names(first):
    return ["releases", "edges"] + (["asserted"] if first else [])


def rail_points(case, trip):
    if case == "fall":
        fall_end = 61 + (FALL_FROM - FALL_TO) / FALL_RATE
        return [(0, 0), (10, SETTLED), (60, SETTLED), (61, FALL_FROM), (fall_end, FALL_TO), (fall_end + 20, FALL_TO)]
    creep_end = 61 + (CREEP_ABOVE + CREEP_BELOW) / FALL_RATE
    return [(0, 0), (10, SETTLED), (60, SETTLED), (61, trip + CREEP_ABOVE), (creep_end, trip - CREEP_BELOW),
            (creep_end + CREEP_HOLD, trip - CREEP_BELOW)]


def level_at(points, time):
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if t1 <= time <= t2:
            return v1 + (v2 - v1) * (time - t1) / (t2 - t1)
    raise MeasurementError(f"{time} us lies outside the rail waveform")


def shifted(points, start):
    """The rail waveform from start on, with start moved to time zero."""
    later = [(time - start, level) for time, level in points if time > start]
    return [(0, level_at(points, start))] + later


def pwl(points):
    return " ".join(f"{time:.6f}u {level:.7f}" for time, level in points)


def circuit(header, netlist, hyst, points, initial=""):
    return CIRCUIT.format(header=header, netlist=netlist, root=ROOT, hyst=hyst, rail=pwl(points), initial=initial)


def run_case(folder, header, netlist, hyst, case, trip, step):
    """Releases of rst_n and comparator edges after the first assertion, and the rail where the comparator fell."""
    name = f"{case}_{'on' if hyst else 'off'}"
    points = rail_points(case, trip)
    end = points[-1][0]
    state = folder / f"{name}_approach.ic"
    log = simulate(folder, f"{name}_approach",
                   circuit(header, netlist, hyst, points) + APPROACH.format(start=61, end=end, state=state.name))
    approach = read_values(log, ["stop_time", "stop_rail", "stop_reset"])
    stop = approach["stop_time"] * 1e6
    if stop >= end - 1e-3:
        raise MeasurementError(f"{name}: the comparator never fell")
    if approach["stop_reset"] < 0.75:
        raise MeasurementError(f"{name}: rst_n was low before the comparator fell")

    # a fine window after the comparator's fall, then coarse steps to the end
    total_releases = total_edges = 0
    start, first = stop, True
    for stage, (length, stage_step) in enumerate([(min(FINE_WINDOW, end - stop), step), (end - stop - FINE_WINDOW, COARSE_STEP)]):
        if length <= 0:
            continue
        initial = f".include {state.name}"
        state = folder / f"{name}_stage{stage}.ic"
        deck = circuit(header, netlist, hyst, shifted(points, start), initial)
        deck += stage_control(length, stage_step, first, state.name)
        log = simulate(folder, f"{name}_stage{stage}", deck)
        found = read_values(log, stage_names(first))
        first = False
        total_releases += round(found["releases"])
        total_edges += round(found["edges"])
        start += length
    return total_releases, total_edges, approach["stop_rail"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--step", default="2n", help="maximum step in the window after the comparator falls")
    step = parser.parse_args().step
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ["SIGNOFF_DIR"])
    results = []
    for hyst in HYST_LEVELS:
        releases, edges, trip = run_case(folder, header, netlist, hyst, "fall", None, step)
        results.append((releases, edges, trip))
        releases, edges, _ = run_case(folder, header, netlist, hyst, "creep", trip, step)
        results.append((releases, edges, trip))
    for releases, _, _ in results:
        print(f"reset_releases = {releases}")
    for _, edges, _ in results:
        print(f"comparator_edges = {edges}")
    for trip in (results[0][2], results[2][2]):
        print(f"falling_trip_v = {trip:.5f}")
    print(figure_line(command_seconds()))


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, ValueError) as error:
        print(f"chatter bench: {error}", file=sys.stderr)
        sys.exit(1)
