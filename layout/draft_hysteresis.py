import sys
from pathlib import Path

sys.path.insert(0, "/work/scratch")
from primitives import *

WIDTH = 85.6
HEIGHT = 24.36
LVT, STANDARD = "nfet_01v8_lvt", "nfet_01v8"

# sink rows from the bottom, each with its diffusion y, the y and end of the tap above it, and its
# strips from left to right as (x, model, w, l, name, first device, last device, gate, left net,
# right net). Base and step of one flavour share each row and change sides from row to row, with a
# dummy of the neighbouring segment's size at both ends.
SINK_ROWS = [
    (0.55, 1.85, 77.66, [
        (0.25, LVT, 1, 8, "Mdummy_lvt_", 0, 0, "vss", "vss", "vss"),
        (9.185, LVT, 1, 8, "Mbase_lvt_", 13, 11, "nbias", "vss", "base_lvt_11"),
        (34.72, LVT, 0.42, 8, "Mstep_lvt_", 20, 23, "nbias", "step_lvt_20", "vss"),
        (68.555, LVT, 0.42, 8, "Mdummy_lvt_", 1, 1, "vss", "vss", "vss"),
    ]),
    (2.915, 4.215, 69.66, [
        (0.25, LVT, 0.42, 8, "Mdummy_lvt_", 2, 2, "vss", "vss", "vss"),
        (9.185, LVT, 0.42, 8, "Mstep_lvt_", 19, 16, "nbias", "step_lvt_20", "step_lvt_16"),
        (43.02, LVT, 1, 8, "Mbase_lvt_", 9, 10, "nbias", "base_lvt_9", "base_lvt_11"),
        (60.255, LVT, 1, 8, "Mdummy_lvt_", 3, 3, "vss", "vss", "vss"),
    ]),
    (5.28, 6.58, 69.66, [
        (0.25, LVT, 1, 8, "Mdummy_lvt_", 4, 4, "vss", "vss", "vss"),
        (9.185, LVT, 1, 8, "Mbase_lvt_", 8, 7, "nbias", "base_lvt_9", "base_lvt_7"),
        (26.42, LVT, 0.42, 8, "Mstep_lvt_", 12, 15, "nbias", "step_lvt_12", "step_lvt_16"),
        (60.255, LVT, 0.42, 8, "Mdummy_lvt_", 5, 5, "vss", "vss", "vss"),
    ]),
    (7.645, 8.945, 69.66, [
        (0.25, LVT, 0.42, 8, "Mdummy_lvt_", 6, 6, "vss", "vss", "vss"),
        (9.185, LVT, 0.42, 8, "Mstep_lvt_", 11, 8, "nbias", "step_lvt_12", "step_lvt_8"),
        (43.02, LVT, 1, 8, "Mbase_lvt_", 5, 6, "nbias", "base_lvt_5", "base_lvt_7"),
        (60.255, LVT, 1, 8, "Mdummy_lvt_", 7, 7, "vss", "vss", "vss"),
    ]),
    (10.01, 11.31, 69.66, [
        (0.25, LVT, 1, 8, "Mdummy_lvt_", 8, 8, "vss", "vss", "vss"),
        (9.185, LVT, 1, 8, "Mbase_lvt_", 4, 3, "nbias", "base_lvt_5", "base_lvt_3"),
        (26.42, LVT, 0.42, 8, "Mstep_lvt_", 4, 7, "nbias", "step_lvt_4", "step_lvt_8"),
        (60.255, LVT, 0.42, 8, "Mdummy_lvt_", 9, 9, "vss", "vss", "vss"),
    ]),
    (12.375, 13.675, 84.66, [
        (0.25, LVT, 0.42, 8, "Mdummy_lvt_", 10, 10, "vss", "vss", "vss"),
        (9.185, LVT, 0.42, 8, "Mstep_lvt_", 3, 0, "nbias", "step_lvt_4", "step_sink"),
        (43.02, LVT, 1, 8, "Mbase_lvt_", 2, 0, "nbias", "base_lvt_3", "sink"),
        (68.555, LVT, 1, 8, "Mdummy_lvt_", 11, 11, "vss", "vss", "vss"),
    ]),
    (14.74, 17.04, 62.66, [
        (0.25, STANDARD, 2, 4, "Mdummy_standard_", 0, 0, "vss", "vss", "vss"),
        (5.185, STANDARD, 2, 4, "Mbase_standard_", 3, 0, "nbias", "base_standard_4", "sink"),
        (23.02, STANDARD, 1, 4, "Mstep_standard_", 0, 7, "nbias", "step_sink", "step_standard_8"),
        (58.055, STANDARD, 1, 4, "Mdummy_standard_", 1, 1, "vss", "vss", "vss"),
    ]),
    (18.105, 20.405, 62.66, [
        (0.25, STANDARD, 1, 4, "Mdummy_standard_", 2, 2, "vss", "vss", "vss"),
        (5.185, STANDARD, 1, 4, "Mstep_standard_", 15, 8, "nbias", "step_standard_16", "step_standard_8"),
        (40.22, STANDARD, 2, 4, "Mbase_standard_", 4, 7, "nbias", "base_standard_4", "base_standard_8"),
        (58.055, STANDARD, 2, 4, "Mdummy_standard_", 3, 3, "vss", "vss", "vss"),
    ]),
    (21.47, 23.77, 59.66, [
        (0.25, STANDARD, 2, 4, "Mdummy_standard_", 4, 4, "vss", "vss", "vss"),
        (5.185, STANDARD, 2, 4, "Mbase_standard_", 11, 8, "nbias", "vss", "base_standard_8"),
        (23.02, STANDARD, 1, 4, "Mstep_standard_", 16, 22, "nbias", "step_standard_16", "vss"),
        (53.755, STANDARD, 1, 4, "Mdummy_standard_", 5, 5, "vss", "vss", "vss"),
    ]),
]

# control logic beside the standard rows. The n-channel strips carry their gates on top and the
# p-channel strips theirs below, each gate over its twin, so that every terminal drops into the
# channel between them and no two nets meet in met1.
LOGIC = [
    (63.4, 14.4, STANDARD, 0.42, 0.5, ["Mstep_switch", "Msink_switch"],
     ["step_sink", "hyst_sel", "sink", "sink_on", "ladder_top"]),
    (65.655, 14.4, STANDARD, 0.42, 0.5, ["Msink_dump"], ["sink", "sink_dump", "vdd"]),
    (67.2, 14.4, STANDARD, 0.42, 0.15, ["Msink_on_n0", "Msink_on_n1", "Msink_on_n2"],
     ["sink_on", "hyst_on_b", "vss", "preset_int", "sink_on", "en_b", "vss"]),
    (70.3, 14.4, STANDARD, 0.42, 0.15, ["Mdump_n0", "Mdump_n1"],
     ["vss", "sink_on", "sink_dump", "en_b", "vss"]),
    (72.6, 14.4, STANDARD, 0.42, 0.15, ["Mor_n0", "Mor_n1"], ["vss", "preset_int", "good_b", "good", "vss"]),
    (74.9, 14.4, STANDARD, 0.42, 0.15, ["Menable_n", "Mhyst_inv_n"],
     ["en_b", "en", "vss", "hyst_on", "hyst_on_b"]),
    (77.2, 14.4, STANDARD, 0.84, 0.15, ["Mout_n"], ["cmp_good", "good_b", "vss"]),
    (67.2, 21.5, "pfet_01v8", 0.84, 0.15, ["Msink_on_p0", "Msink_on_p1", "Msink_on_p2"],
     ["vdd", "hyst_on_b", "sink_on_p0", "preset_int", "sink_on_p1", "en_b", "sink_on"]),
    (70.3, 21.5, "pfet_01v8", 0.84, 0.15, ["Mdump_p0", "Mdump_p1"],
     ["vdd", "sink_on", "dump_p0", "en_b", "sink_dump"]),
    (72.6, 21.5, "pfet_01v8", 0.84, 0.15, ["Mor_p0", "Mor_p1"],
     ["vdd", "preset_int", "or_mid", "good", "good_b"]),
    (74.9, 21.5, "pfet_01v8", 0.84, 0.15, ["Menable_p", "Mhyst_inv_p"],
     ["en_b", "en", "vdd", "hyst_on", "hyst_on_b"]),
    (77.2, 21.5, "pfet_01v8", 1.68, 0.15, ["Mout_p"], ["cmp_good", "good_b", "vdd"]),
    (78.7, 21.5, "pfet_01v8_hvt", 2, 0.15, [f"Mdivider_switch_{i}" for i in range(6)],
     ["top", "en_b", "vdd", "en_b", "top", "en_b", "vdd", "en_b", "top", "en_b", "vdd", "en_b", "top"]),
]

# the n-channel sources tie to the tap of the top lvt row
LOGIC_TAP_Y = 13.88
N_TAP = (66.9, 84.31, 23.77)
P_WELL = (66.72, 21.32, 84.49, 24.36)
DIVIDER_SWITCH = [f"Mdivider_switch_{i}" for i in range(6)]

# met2 tracks, then met1 risers between two tracks of one net
WIRES = [
    # string joins, base on the lower track of each gap and step on the upper
    ("base_lvt_11", "met2", 1.61, "Mbase_lvt_10", "Mbase_lvt_11"),
    ("step_lvt_20", "met2", 2.11, "Mstep_lvt_19", "Mstep_lvt_20"),
    ("base_lvt_9", "met2", 3.975, "Mbase_lvt_8", "Mbase_lvt_9"),
    ("step_lvt_16", "met2", 4.475, "Mstep_lvt_15", "Mstep_lvt_16"),
    ("base_lvt_7", "met2", 6.34, "Mbase_lvt_6", "Mbase_lvt_7"),
    ("step_lvt_12", "met2", 6.84, "Mstep_lvt_11", "Mstep_lvt_12"),
    ("base_lvt_5", "met2", 8.705, "Mbase_lvt_4", "Mbase_lvt_5"),
    ("step_lvt_8", "met2", 9.205, "Mstep_lvt_7", "Mstep_lvt_8"),
    ("base_lvt_3", "met2", 11.07, "Mbase_lvt_2", "Mbase_lvt_3"),
    ("step_lvt_4", "met2", 11.57, "Mstep_lvt_3", "Mstep_lvt_4"),
    ("sink", "met2", 13.435, "Mbase_lvt_0", "Mbase_standard_0", "Msink_switch", "Msink_dump"),
    ("step_sink", "met2", 13.935, "Mstep_lvt_0", "Mstep_standard_0", "Mstep_switch"),
    ("base_standard_4", "met2", 16.8, "Mbase_standard_3", "Mbase_standard_4"),
    ("step_standard_8", "met2", 17.3, "Mstep_standard_7", "Mstep_standard_8"),
    ("base_standard_8", "met2", 20.165, "Mbase_standard_7", "Mbase_standard_8"),
    ("step_standard_16", "met2", 20.665, "Mstep_standard_15", "Mstep_standard_16"),

    # nbias riser through every row, over the first gate of each lvt row
    ("nbias", "met1", 13.475, 0.215, 2.58),
    ("nbias", "met1", 13.475, 2.58, 4.945),
    ("nbias", "met1", 13.475, 4.945, 7.31),
    ("nbias", "met1", 13.475, 7.31, 9.675),
    ("nbias", "met1", 13.475, 9.675, 12.04),
    ("nbias", "met1", 13.475, 12.04, 14.405),
    ("nbias", "met1", 13.475, 14.405, 17.77),
    ("nbias", "met1", 13.475, 17.77, 21.135),

    # rails
    ("vss", "met2", 0.215, 0.4, 0.6),
    ("vss", "met2", 23.975, 0.4, 0.6),
    ("vss", "met1", 0.4, 0.215, 23.975),
    ("vss", "met2", 13.935, "Msink_on_n0", "Msink_on_n2", "Mdump_n0", "Mdump_n1", "Mor_n0", "Mor_n1",
     "Menable_n", "Mout_n", 84.9),
    ("vdd", "met2", 23.975, 1.6, "Msink_dump", "Msink_on_p0", "Mdump_p0", "Mor_p0", "Menable_p", "Mout_p",
     "Mdivider_switch_1", "Mdivider_switch_3", "Mdivider_switch_5", 83.8),

    # logic channel
    ("hyst_sel", "met2", 16.05, 63.7, "Mstep_switch"),
    ("sink_on", "met2", 16.05, "Msink_switch", "Msink_on_n0", "Msink_on_n1", "Msink_on_p2", "Mdump_n0",
     "Mdump_p0"),
    ("good_b", "met2", 16.05, "Mor_n1", "Mor_p1", "Mout_n", "Mout_p"),
    ("ladder_top", "met2", 16.55, 65.0, "Msink_switch"),
    ("sink_dump", "met2", 16.55, "Msink_dump", "Mdump_n0", "Mdump_p1"),
    ("good", "met2", 16.55, "Mor_n1", "Mor_p1", 74.1),
    ("en", "met2", 16.55, 75.1, "Menable_n", "Menable_p"),
    ("hyst_on", "met2", 16.55, "Mhyst_inv_n", "Mhyst_inv_p", 76.6),
    ("cmp_good", "met2", 16.55, "Mout_n", "Mout_p", 77.7),
    ("preset_int", "met2", 17.05, 67.0, "Msink_on_n1", "Msink_on_p1", "Mor_n0", "Mor_p0"),
    ("top", "met2", 17.05, *DIVIDER_SWITCH, 80.1),
    ("hyst_on_b", "met2", 17.55, "Msink_on_n0", "Msink_on_p0", "Mhyst_inv_n", "Mhyst_inv_p"),
    ("en_b", "met2", 18.05, "Msink_on_n2", "Msink_on_p2", "Mdump_n1", "Mdump_p1", "Menable_n", "Menable_p",
     *DIVIDER_SWITCH),
]

# terminals that no wire reaches in met1
LONE_PADS = [
    ("Msink_on_p0", "sink_on_p0"), ("Msink_on_p1", "sink_on_p1"), ("Mdump_p0", "dump_p0"),
    ("Mor_p0", "or_mid"),
]

LANDINGS = {
    "vss": [(0.4, 0.215), (0.4, 23.975), (84.9, 13.935)],
    "vdd": [(1.6, 23.975), (83.8, 23.975)],
    "nbias": [(17.6, 0.215)],
    "hyst_sel": [(63.7, 16.05)],
    "ladder_top": [(65.0, 16.55)],
    "preset_int": [(67.0, 17.05)],
    "good": [(74.1, 16.55)],
    "en": [(75.1, 16.55)],
    "hyst_on": [(76.6, 16.55)],
    "cmp_good": [(77.7, 16.55)],
    "top": [(80.1, 17.05)],
}


def pad(sheet, device, net):
    # a contact pad left alone is grown to the least met1 area
    for x, y in sheet.pin(device, net):
        sheet.box("met1", x - 0.13, y - 0.185, x + 0.13, y + 0.185)


def hysteresis(sheet):
    # sink strings and their dummies, each vss terminal tied to the tap above its row
    for y, tap_y, tap_end, strips in SINK_ROWS:
        gates = []
        for x, model, w, l, name, first, last, gate, left, right in strips:
            step = 1 if last >= first else -1
            devices = [f"{name}{i}" for i in range(first, last + step, step)]
            nets = [left] + [gate, None] * len(devices)
            nets[-1] = right
            mos(sheet, x, y, model, w, l, devices, nets)
            if gate == "nbias":
                gates += devices
        wire(sheet, "nbias", "met2", y - 0.335, *gates)
        tap(sheet, 0.25, tap_end, tap_y, "p", "vss", [0.4])
        for x, model, w, l, name, first, last, gate, left, right in strips:
            for net, i in ((left, first), (right, last)):
                if net == "vss":
                    strap(sheet, f"{name}{i}", "vss", tap_y + 0.205)
                    pad(sheet, f"{name}{i}", "vss")

    # control logic with its n-tap and well
    for x, y, model, w, l, devices, nets in LOGIC:
        pmos = model.startswith("pfet")
        mos(sheet, x, y, model, w, l, devices, nets, top_gates=() if pmos else devices,
            gap=0.065 if l >= 0.5 else 0.24)
        rail, rail_y = ("vdd", N_TAP[2] + 0.205) if pmos else ("vss", LOGIC_TAP_Y)
        for i, device in enumerate(devices):
            if rail in (nets[2 * i], nets[2 * i + 2]):
                strap(sheet, device, rail, rail_y)
    tap(sheet, N_TAP[0], N_TAP[1], N_TAP[2], "n", "vdd", [])
    sheet.box("nwell", *P_WELL)
    for device, net in LONE_PADS:
        pad(sheet, device, net)

    for net, layer, track, *ends in WIRES:
        wire(sheet, net, layer, track, *ends)
    return HEIGHT, {net: list(points) for net, points in LANDINGS.items()}


if __name__ == "__main__":
    sheet = Sheet("lgw_hysteresis")
    height, landings = hysteresis(sheet)
    for net, points in landings.items():
        x, y = points[0]
        port(sheet, net, "met2", x - 0.14, y - 0.14, x + 0.14, y + 0.14)
    layout, cell, regions = build(sheet)
    box = cell.dbbox()
    assert box.left >= 0 and box.bottom >= 0 and box.right <= WIDTH and box.top <= height, box
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ".") / "build/gds/lgw_hysteresis.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
