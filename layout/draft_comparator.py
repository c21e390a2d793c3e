import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, "/work/scratch")
from primitives import *

WIDTH = 85.6
HEIGHT = 9.7
AXIS = 42.8

# The core reuses some of these device names at its own level, so the sheet keeps the
# comparator's devices under the instance's name.
INSTANCE = "xcomparator_"

NMOS = "nfet_01v8"
PMOS = "pfet_01v8"
LVT = "pfet_01v8_lvt"

# x, y, model, w, l, devices, nets (diffusion and gate in turn), devices contacted above ("all"
# for every one), licon-to-gate gap
STRIPS = [
    # enable, output gate and stage enable, each NMOS under its PMOS partner
    (1.1, 1.2, NMOS, 0.42, 0.15, ["Mclamp_enable", "Menable_n"],
     ["second", "en_b", "vss", "en", "en_b"], "all", 0.24),
    (3.4, 1.2, NMOS, 0.42, 0.15, ["Mgate_n0", "Mgate_n1"],
     ["good_b", "second", "gate_mid", "en", "vss"], "all", 0.24),
    (5.7, 1.2, NMOS, 0.42, 0.15, ["Mout_n"], ["vss", "good_b", "good"], "all", 0.24),
    (7.2, 1.2, NMOS, 0.42, 0.15, ["Mstage_enable"], ["pstage", "en", "stage_sink0"], "all", 0.24),
    (1.9, 6.0, PMOS, 0.84, 0.15, ["Menable_p"], ["vdd", "en", "en_b"], (), 0.24),
    (3.4, 6.0, PMOS, 0.42, 0.15, ["Mgate_p0", "Mgate_p1"],
     ["vdd", "second", "good_b", "en", "vdd"], (), 0.24),
    (5.7, 6.0, PMOS, 0.84, 0.15, ["Mout_p"], ["vdd", "good_b", "good"], (), 0.24),
    (7.2, 6.0, PMOS, 0.42, 0.15, ["Mstage_off"], ["pstage", "en", "vdd"], (), 0.24),

    # stage sink, an uncontacted series strip
    (8.7, 1.2, NMOS, 2, 4, ["Mstage_sink1", "Mstage_sink2", "Mstage_sink3", "Mstage_sink4"],
     ["stage_sink0", "nbias", None, "nbias", None, "nbias", None, "nbias", "vss"], "all", None),

    # tail units and switch
    (8.7, 6.0, PMOS, 2, 4, ["Mtail0", "Mtail1", "Mtail2", "Mtail3"],
     ["vdd", "pbias", "tail_source", "pbias", "vdd", "pbias", "tail_source", "pbias", "vdd"],
     (), None),
    (26.6, 6.0, PMOS, 1, 0.15, ["Mtail_switch"], ["tail_source", "en_b", "tail"], (), 0.24),

    # input pair, ABBA by device with two fingers each, between the dummies
    (34.97, 4.83, LVT, 2, 1,
     ["Mdummy0", "Mdummy0", "Mref0", "Mref0", "Mtap0", "Mtap0",
      "Mtap1", "Mtap1", "Mref1", "Mref1", "Mdummy1", "Mdummy1"],
     ["tail", "tail", "tail", "tail", "tail", "vref", "mirror", "vref", "tail",
      "tap", "first", "tap", "tail", "tap", "first", "tap", "tail",
      "vref", "mirror", "vref", "tail", "tail", "tail", "tail", "tail"],
     ["Mdummy0", "Mtap0", "Mtap1", "Mdummy1"], None),

    # vref clamp, its gate on the axis under the vref track
    (34.51, 2.78, NMOS, 0.42, 16, ["Mclamp_bias"], ["second", "vref", "vss"], "all", None),

    # mirror load ABBA in half-width fingers, dummies, and the gain devices outside them
    (29.95, 1.2, NMOS, 0.5, 2, ["Mgain0", "Mgain0", "Mload_dummy0"],
     ["vss", "first", "second", "first", "vss", "vss", "vss"], (), None),
    (38.09, 1.2, NMOS, 0.5, 2, ["Mload_diode", "Mload_out", "Mload_out", "Mload_diode"],
     ["mirror", "mirror", "vss", "mirror", "first", "mirror", "vss", "mirror", "mirror"], "all", None),
    (48.51, 1.2, NMOS, 0.5, 2, ["Mload_dummy1", "Mgain1", "Mgain1"],
     ["vss", "vss", "vss", "first", "second", "first", "vss"], (), None),

    # second stage switch and units over the stage source
    (57.0, 6.0, PMOS, 1, 0.15, ["Msecond_switch"], ["second", "en_b", "second_source"], (), 0.24),
    (58.6, 6.0, PMOS, 2, 4, ["Msecond0", "Msecond1", "Msecond2", "Msecond3"],
     ["vdd", "pstage", "second_source", "pstage", "vdd", "pstage", "second_source", "pstage", "vdd"],
     (), None),
    (58.6, 1.6, PMOS, 2, 4, ["Mstage_source4", "Mstage_source3", "Mstage_source2", "Mstage_source1"],
     ["vdd", "pstage", None, "pstage", None, "pstage", None, "pstage", "pstage"], "all", None),
]

# The clamp's gate puts field poly on vref under the pair. A poly plate on tap lies over the pair
# where the clamp lies under it, sized so that the two inputs' extracted capacitances agree.
PLATES = [(34.8, 7.96, 50.8, 8.9, "tap_plate", "tap")]

# kind, net, x1, y1, x2, y2 of the outer edge, and the x of the met2 ties on the top and bottom
RINGS = [
    # guard around the block, pair's well, PMOS wells
    ("p", "vss", 0.385, 0.135, 85.215, 9.55, [], [1.0, 12.5, 25.0, 37.5, 50.0, 62.5, 75.0, 84.6]),
    ("n", "tail", 34.195, 3.81, 51.405, 7.85, [36.4, 49.2], []),
    ("n", "vdd", 1.105, 4.98, 32.515, 8.83, [1.5, 9.0, 17.0, 25.0, 31.5], []),
    ("n", "vdd", 56.28, 0.92, 76.89, 8.83, [57.0, 66.0, 76.0], []),
]

# device, net, y of the tap strip or column pad its terminals are tied to in li, or None for the
# pad alone
STRAPS = [
    # NMOS sources and dummies
    ("Menable_n", "vss", 0.34), ("Mgate_n1", "vss", 0.34), ("Mout_n", "vss", 0.34),
    ("Mstage_sink4", "vss", 0.34),
    ("Mgain0", "vss", 0.34), ("Mload_dummy0", "vss", 0.34), ("Mload_diode", "vss", 0.34),
    ("Mload_dummy1", "vss", 0.34), ("Mgain1", "vss", 0.34),
    ("Mclamp_bias", "vss", 1.45), ("Mgate_n0", "gate_mid", None),

    # PMOS sources
    ("Menable_p", "vdd", 5.185), ("Mgate_p0", "vdd", 5.185), ("Mgate_p1", "vdd", 5.185),
    ("Mout_p", "vdd", 5.185), ("Mstage_off", "vdd", 5.185),
    ("Mtail0", "vdd", 8.625), ("Mtail2", "vdd", 8.625), ("Mtail3", "vdd", 8.625),
    ("Msecond0", "vdd", 8.625), ("Msecond2", "vdd", 8.625), ("Msecond3", "vdd", 8.625),
    ("Mstage_source4", "vdd", 1.125),

    # pair's sources and dummies to its well
    ("Mdummy0", "tail", 7.645), ("Mref0", "tail", 7.645), ("Mtap0", "tail", 7.645),
    ("Mtap1", "tail", 7.645), ("Mref1", "tail", 7.645), ("Mdummy1", "tail", 7.645),
]

# net, layer, track, ends (devices, or an x to reach)
WIRES = [
    # input pair, tap over the quad and vref under it, each spanning the four vref gates
    ("vref", "met2", 3.535, "Mref0", "Mref1", "Mclamp_bias"),
    ("tap", "met2", 8.125, "Mtap0", "Mtap1", "tap_plate", 38.32, 47.28),
    ("mirror", "met2", 2.5, "Mload_diode", "Mload_out", "Mref0", "Mref1"),
    ("first", "met2", 3.035, "Mload_out", "Mtap0", "Mtap1"),
    ("first", "met2", 0.865, "Mgain0", "Mload_out", "Mgain1"),
    ("tail", "met2", 7.625, "Mtail_switch", 49.2),
    ("tail_source", "met2", 7.0, "Mtail0", "Mtail3", "Mtail_switch"),

    # second stage
    ("second", "met2", 2.0, "Mclamp_enable", "Mgate_n0", "Mgate_p0", "Mgain0", "Mclamp_bias",
     "Mgain1", "Msecond_switch"),
    ("second_source", "met2", 7.0, "Msecond_switch", "Msecond0", "Msecond3"),
    ("pstage", "met2", 5.035, "Mstage_enable", "Mstage_off", "Msecond0", "Msecond1", "Msecond2",
     "Msecond3", 75.93),
    ("pstage", "met2", 4.535, "Mstage_source4", "Mstage_source3", "Mstage_source2", "Mstage_source1"),
    ("pstage", "met1", 75.93, 4.535, 5.035),
    ("stage_sink0", "met2", 2.5, "Mstage_enable", "Mstage_sink1"),
    ("nbias", "met2", 3.535, "Mstage_sink1", "Mstage_sink2", "Mstage_sink3", "Mstage_sink4", 16.1),
    ("pbias", "met2", 5.665, "Mtail0", "Mtail1", "Mtail2", "Mtail3", 17.4),

    # enable and output
    ("en", "met2", 3.035, "Menable_n", "Menable_p", "Mgate_n1", "Mgate_p1", "Mstage_enable",
     "Mstage_off", 5.75),
    ("en_b", "met2", 4.035, "Mclamp_enable", "Menable_n", "Menable_p", "Mtail_switch",
     "Msecond_switch"),
    ("good_b", "met2", 3.535, "Mgate_n0", "Mgate_p0", "Mout_n", "Mout_p"),
    ("good", "met2", 4.535, "Mout_n", "Mout_p", 7.15),

    # rails over the rings
    ("vss", "met2", 0.34, 1.0, 84.6),
    ("vdd", "met2", 8.625, 1.5, 84.1),
]

LANDINGS = {
    "tap": [(44.08, 8.125)],
    "vref": [(41.52, 3.535)],
    "en": [(5.75, 3.035)],
    "pbias": [(17.4, 5.665)],
    "nbias": [(16.1, 3.535)],
    "good": [(7.15, 4.535)],
    "vdd": [(3.0, 8.625), (83.0, 8.625)],
    "vss": [(2.0, 0.34), (84.0, 0.34)],
}


def column(sheet, x, y1, y2, kind):
    # the upright side of a ring, drawn like a tap strip turned on its side, with its licons on
    # the grid
    sheet.box("tap", x, y1, x + 0.41, y2)
    sheet.box("li", x + 0.12, y1 + 0.04, x + 0.29, y2 - 0.04)
    sheet.box("psdm" if kind == "p" else "nsdm", x - 0.125, y1 - 0.125, x + 0.535, y2 + 0.125)
    count = max(1, int(y2 - y1 - 0.24))
    for i in range(count + 1):
        sheet.square("licon", x + 0.205, snap(y1 + 0.205 + (y2 - y1 - 0.41) * i / count), 0.085)


def plate(sheet, x1, y1, x2, y2, device, net):
    # field poly with one contact at the middle of its lower edge, and no diffusion under it
    sheet.box("poly", x1, y1, x2, y2)
    x, y = (x1 + x2) / 2, y1 + 0.165
    sheet.square("licon", x, y, 0.085)
    sheet.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    sheet.box("li", x - 0.085, y - 0.17, x + 0.085, y + 0.17)
    sheet.contact(x, y)
    sheet.terminal(device, net, x, y)


def tie(sheet, device, net, y):
    # A mcon pad that no met1 wire lengthens is under the met1 minimum area, so each terminal
    # tied in li gets a pad of 0.26 by 0.32.
    if y is not None:
        strap(sheet, device, net, y)
    for x, y0 in sheet.pin(device, net):
        sheet.box("met1", x - 0.13, y0 - 0.16, x + 0.13, y0 + 0.16)


def ring(sheet, kind, net, x1, y1, x2, y2, top, bottom):
    # tap strips on four sides, an n-well under an n-tap ring and all it encloses
    tap(sheet, x1, x2, y1, kind, net, [])
    tap(sheet, x1, x2, y2 - 0.41, kind, net, [])
    column(sheet, x1, y1, y2, kind)
    column(sheet, x2 - 0.41, y1, y2, kind)
    if kind == "n":
        sheet.box("nwell", x1 - 0.18, y1 - 0.18, x2 + 0.18, y2 + 0.18)

    # ties to met2, by position rather than by terminal name, since other blocks tap the same nets
    for y, xs in ((y2 - 0.205, top), (y1 + 0.205, bottom)):
        for x in xs:
            sheet.contact(x, y)
            via1(sheet, x, y)


def comparator(sheet):
    named = lambda names: [INSTANCE + name for name in names]
    for x, y, model, w, l, devices, nets, top, gap in STRIPS:
        top = devices if top == "all" else top
        mos(sheet, x, y, model, w, l, named(devices), nets, named(top), gap)
    for x1, y1, x2, y2, device, net in PLATES:
        plate(sheet, x1, y1, x2, y2, INSTANCE + device, net)
    for kind, net, x1, y1, x2, y2, top, bottom in RINGS:
        ring(sheet, kind, net, x1, y1, x2, y2, top, bottom)
    for device, net, y in STRAPS:
        tie(sheet, INSTANCE + device, net, y)
    for net, layer, track, *ends in WIRES:
        wire(sheet, net, layer, track, *[INSTANCE + e if isinstance(e, str) else e for e in ends])
    return HEIGHT, LANDINGS


if __name__ == "__main__":
    sheet = Sheet("lgw_comparator")
    height, landings = comparator(sheet)
    for net, points in landings.items():
        for x, y in points:
            port(sheet, net, "met2", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    layout, cell, regions = build(sheet)

    # the block stays inside its frame, and leaves met3 and via2 to the level above
    box = cell.dbbox()
    assert box.left >= 0 and box.bottom >= 0 and box.right <= WIDTH and box.top <= height, box
    assert "met3" not in regions and "via2" not in regions

    # landings apart, clear of other met2, and the inputs' mirrored about the axis
    points = [(net, x, y) for net, xy in landings.items() for x, y in xy]
    for net, x, y in points:
        assert all(abs(x - x2) >= 1.0 for net2, x2, _ in points if net2 != net), (net, x)
        square = db.Region(db.DBox(x - 0.3, y - 0.3, x + 0.3, y + 0.3).to_itype(0.001))
        assert regions["met2"].interacting(square).count() == 1, (net, x, y)
    (tap_x, _), (vref_x, _) = landings["tap"][0], landings["vref"][0]
    assert abs(tap_x + vref_x - 2 * AXIS) < 1e-6
    output = Path.cwd() / "build/gds/lgw_comparator.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    print(f"lgw_comparator {box.width():.2f} x {box.height():.2f} um")
