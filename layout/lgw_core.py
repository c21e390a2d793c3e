from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "res": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "met2_label": (69, 5), "met2_pin": (69, 16), "via2": (69, 44),
    "met3": (70, 20), "met3_label": (70, 5), "met3_pin": (70, 16), "rpm": (86, 20),
    "hvtp": (78, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "boundary": (235, 4),
}

# implants and markers drawn per device are merged over the cell, so that no gap narrower than
# their spacing rule is left between neighbours
MERGED = {"nsdm": 0.19, "psdm": 0.19, "npc": 0.14, "lvtn": 0.19, "hvtp": 0.19, "nwell": 0.64, "rpm": 0.5}


def snap(value):
    return round(value / 0.005) * 0.005


class Sheet:
    def __init__(self, name):
        self.name = name
        self.boxes, self.labels, self.pins = [], [], []
        self.terminals = {}
        self.origin = (0.0, 0.0)
        self.rename = {}

    def box(self, layer, x1, y1, x2, y2):
        ox, oy = self.origin
        self.boxes.append((layer, snap(min(x1, x2) + ox), snap(min(y1, y2) + oy),
                           snap(max(x1, x2) + ox), snap(max(y1, y2) + oy)))

    def square(self, layer, x, y, half):
        x, y = snap(x), snap(y)
        self.box(layer, x - half, y - half, x + half, y + half)

    def terminal(self, device, net, x, y):
        ox, oy = self.origin
        net = self.rename.get(net, net)
        self.terminals.setdefault(device, []).append((net, snap(x + ox), snap(y + oy)))

    def pin(self, device, net):
        ox, oy = self.origin
        net = self.rename.get(net, net)
        found = [(x - ox, y - oy) for n, x, y in self.terminals.get(device, []) if n == net]
        assert found, f"{self.name}: {device} has no terminal on {net}"
        return found

    def contact(self, x, y):
        self.square("mcon", x, y, 0.085)
        self.box("met1", x - 0.13, y - 0.165, x + 0.13, y + 0.165)


def mos(sheet, x, y, model, w, l, devices, nets, top_gates=(), gap=None):
    # one diffusion under a row of gates; nets alternate diffusion and gate, None for an
    # uncontacted node between two gates of a series stack
    assert len(nets) == 2 * len(devices) + 1 and nets[0] and nets[-1]
    gap = gap or (0.055 if l >= 0.5 else 0.22)
    count = max(1, int((w + 0.03) / 0.34 + 1e-6))
    first = y + (w - (0.34 * count - 0.17)) / 2 + 0.085
    last = first + 0.34 * (count - 1)
    cursor = x + 0.065 + 0.085
    for index, net in enumerate(nets):
        if index % 2 == 0:
            if net is not None:
                column = cursor
                for i in range(count):
                    sheet.square("licon", column, first + 0.34 * i, 0.085)
                sheet.box("li", column - 0.085, first - 0.165, column + 0.085, max(last + 0.165, first + 0.275))
                sheet.contact(column, last)
                for device in devices[max(0, index // 2 - 1):index // 2 + 1]:
                    sheet.terminal(device, net, column, last)
                cursor += 0.085 + gap
            else:
                cursor += 0.3 if l >= 0.5 else 0.39
            continue

        # gate with its contact below the diffusion, or above it
        left = cursor
        gate = left + l / 2
        pad = max(l / 2, 0.165)
        device = devices[index // 2]
        if device in top_gates:
            sheet.box("poly", left, y - 0.13, left + l, y + w + 0.17)
            sheet.box("poly", gate - pad, y + w + 0.17, gate + pad, y + w + 0.5)
            centre = y + w + 0.335
        else:
            sheet.box("poly", left, y - 0.17, left + l, y + w + 0.13)
            sheet.box("poly", gate - pad, y - 0.5, gate + pad, y - 0.17)
            centre = y - 0.335
        sheet.square("licon", gate, centre, 0.085)
        sheet.box("npc", gate - 0.185, centre - 0.185, gate + 0.185, centre + 0.185)
        sheet.box("li", gate - 0.085, centre - 0.17, gate + 0.085, centre + 0.17)
        sheet.contact(gate, centre)
        sheet.terminal(device, net, gate, centre)
        cursor = left + l
        following = nets[index + 1]
        cursor += gap + 0.085 if following is not None else 0

    right = cursor - gap + 0.065
    sheet.box("diff", x, y, right, y + w)
    pmos = "pfet" in model
    sheet.box("psdm" if pmos else "nsdm", x - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
    if model.endswith("lvt"):
        sheet.box("lvtn", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
    if model.endswith("hvt"):
        sheet.box("hvtp", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
    if pmos:
        sheet.box("nwell", x - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
    return right


def resistor(sheet, x, y, l, device, bottom, top, contacts=True):
    # a vertical res_high_po unit of 0.35 um with one licon slot in each head
    sheet.box("poly", x - 0.175, y - 2.08, x + 0.175, y + l + 2.08)
    sheet.box("res", x - 0.175, y, x + 0.175, y + l)
    for y1, y2 in ((y - 2.0, y), (y + l, y + l + 2.0)):
        sheet.box("licon", x - 0.095, y1, x + 0.095, y2)
        sheet.box("li", x - 0.175, y1, x + 0.175, y2)
    for layer, margin in (("rpm", 0.3), ("psdm", 0.2), ("npc", 0.2)):
        sheet.box(layer, x - 0.175 - margin, y - 2.08 - margin, x + 0.175 + margin, y + l + 2.08 + margin)
    sheet.terminal(device, bottom, x, y - 1.915)
    sheet.terminal(device, top, x, y + l + 1.915)
    if contacts:
        sheet.contact(x, y - 1.915)
        sheet.contact(x, y + l + 1.915)


def tap(sheet, x1, x2, y, kind, net, contacts, name=None):
    # a 0.41 um strip of p-tap or n-tap with li along it, reached through met1 at the given columns
    sheet.box("tap", x1, y, x2, y + 0.41)
    sheet.box("li", x1 + 0.04, y + 0.12, x2 - 0.04, y + 0.29)
    sheet.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y - 0.125, x2 + 0.125, y + 0.535)
    count = max(1, int(x2 - x1 - 0.24))
    for i in range(count + 1):
        sheet.square("licon", snap(x1 + 0.205 + (x2 - x1 - 0.41) * i / count), y + 0.205, 0.085)
    for x in contacts:
        sheet.contact(x, y + 0.205)
        sheet.terminal(name or f"{net}_tap", net, x, y + 0.205)


def strap(sheet, device, net, y):
    # li from a diffusion column straight to a tap strip of the same net
    for x, y0 in sheet.pin(device, net):
        sheet.box("li", x - 0.085, min(y0, y), x + 0.085, max(y0, y))


def node(sheet, name, net, x, y):
    # a contact on li that a wire or a link can reach
    sheet.contact(x, y)
    sheet.terminal(name, net, x, y)


def link(sheet, net, first, second):
    # met1 straight between two terminals above one another
    (x1, y1), (x2, y2) = sheet.pin(first, net)[0], sheet.pin(second, net)[0]
    assert abs(x1 - x2) < 0.001, f"{first} and {second} are not in one column"
    sheet.box("met1", x1 - 0.13, min(y1, y2) - 0.145, x1 + 0.13, max(y1, y2) + 0.145)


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


def series_rows(sheet, rows, bias, kind, rail):
    # Rows of uncontacted series strips on one bias line, each row under a tap strip on the rail.
    # A row is (diffusion y, tap y, tap end, strips), and a strip is (x, model, w, l, name, first
    # device, last device, gate, left net, right net).
    for y, tap_y, tap_end, strips in rows:
        gates = []
        for x, model, w, l, name, first, last, gate, left, right in strips:
            step = 1 if last >= first else -1
            devices = [f"{name}{i}" for i in range(first, last + step, step)]
            nets = [left] + [gate, None] * len(devices)
            nets[-1] = right
            mos(sheet, x, y, model, w, l, devices, nets)
            if gate == bias:
                gates += devices
        wire(sheet, bias, "met2", y - 0.335, *gates)
        tap(sheet, 0.25, tap_end, tap_y, kind, rail, [0.4])
        for x, model, w, l, name, first, last, gate, left, right in strips:
            for net, i in ((left, first), (right, last)):
                if net == rail:
                    strap(sheet, f"{name}{i}", rail, tap_y + 0.205)


def via1(sheet, x, y):
    sheet.square("via1", x, y, 0.075)
    sheet.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    sheet.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)


def via2(sheet, x, y):
    sheet.square("via2", x, y, 0.1)
    sheet.box("met2", x - 0.2, y - 0.185, x + 0.2, y + 0.185)
    sheet.box("met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def reach(sheet, end, net):
    # a device's terminals on the net, or with .top or .bottom only its highest or lowest one
    device, _, side = end.partition(".")
    found = sorted(sheet.pin(device, net), key=lambda point: point[1])
    return {"top": found[-1:], "bottom": found[:1]}.get(side, found)


def wire(sheet, net, layer, track, *ends):
    # met2 runs along x at y = track, each device end dropping to it in met1; met1 and met3 run
    # along y at x = track between two met2 wires of the net, with a via at each end
    if layer == "li":
        xs = [x for end in ends for x, _ in (reach(sheet, end, net) if isinstance(end, str) else [(end, 0)])]
        sheet.box("li", min(xs) - 0.175, track - 0.17, max(xs) + 0.175, track + 0.17)
        return
    if layer == "met2":
        xs = []
        for end in ends:
            if isinstance(end, str):
                for x, y in reach(sheet, end, net):
                    sheet.box("met1", x - 0.13, min(y, track) - 0.16, x + 0.13, max(y, track) + 0.16)
                    via1(sheet, x, track)
                    xs.append(x)
            else:
                xs.append(end)
        sheet.box("met2", min(xs) - 0.16, track - 0.15, max(xs) + 0.16, track + 0.15)
        return
    y1, y2 = ends
    if layer == "met1":
        sheet.box("met1", track - 0.13, y1 - 0.16, track + 0.13, y2 + 0.16)
        via1(sheet, track, y1)
        via1(sheet, track, y2)
    else:
        sheet.box("met3", track - 0.2, y1 - 0.2, track + 0.2, y2 + 0.2)
        via2(sheet, track, y1)
        via2(sheet, track, y2)


def port(sheet, net, layer, x1, y1, x2, y2):
    net = sheet.rename.get(net, net)
    sheet.box(layer, x1, y1, x2, y2)
    sheet.box(f"{layer}_pin", x1, y1, x2, y2)
    ox, oy = sheet.origin
    sheet.labels.append((net, layer, snap((x1 + x2) / 2 + ox), snap((y1 + y2) / 2 + oy)))
    sheet.pins.append((net, layer, db.DBox(snap(x1 + ox), snap(y1 + oy), snap(x2 + ox), snap(y2 + oy))))


def build(sheet):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(sheet.name)
    regions = {}
    for layer, x1, y1, x2, y2 in sheet.boxes:
        regions.setdefault(layer, db.Region()).insert(db.DBox(x1, y1, x2, y2).to_itype(0.001))
    for layer, region in regions.items():
        region = region.merged()
        if layer in MERGED:
            grow = int(round(MERGED[layer] * 1000))
            region = region.sized(grow).sized(-grow).merged()
        regions[layer] = region
        cell.shapes(layout.layer(*LAYERS[layer])).insert(region)
    for net, layer, x, y in sheet.labels:
        cell.shapes(layout.layer(*LAYERS[f"{layer}_label"])).insert(db.DText(net, db.DTrans(x, y)))
    return layout, cell, regions


WIDTH = 85.6
PITCH = 1.2


def slot(index):
    return WIDTH / 2 + (index - 34.5) * PITCH


# The string row, one res_high_po unit a slot from left to right, as (device, bottom net, top net).
# Upper (Rtop) and lower (Rlow) units interleave on both sides of the ladder, and each group's
# centroid lies within half a slot of the row's centre.
STRING_ROW = [
    ("Rdummy_string0", "vss", "vss"), ("Rdummy_string1", "vss", "vss"), ("Rtop0", "upper1", "top"),
    ("Rlow6", "lower7", "lower6"), ("Rtop1", "upper1", "upper2"), ("Rtop2", "upper3", "upper2"),
    ("Rlow5", "lower5", "lower6"), ("Rtop3", "upper3", "upper4"), ("Rlow4", "lower5", "lower4"),
    ("Rtop4", "upper5", "upper4"), ("Rtop5", "upper5", "upper6"), ("Rlow3", "lower3", "lower4"),
    ("Rtop6", "upper7", "upper6"), ("Rtop7", "upper7", "upper8"), ("Rlow2", "lower3", "lower2"),
    ("Rtop8", "upper9", "upper8"), ("Rlow1", "lower1", "lower2"), ("Rtop9", "upper9", "upper10"),
    ("Rlow0", "lower1", "tap0"), ("Rdummy_bottom", "tap0", "tap0"), ("Rstep1", "tap1", "tap0"),
    ("Rstep2", "tap1", "tap2"), ("Rstep3", "tap3", "tap2"), ("Rstep4", "tap3", "tap4"),
    ("Rstep5", "tap5", "tap4"), ("Rstep6", "tap5", "tap6"), ("Rstep7", "tap7", "tap6"),
    ("Rstep8", "tap7", "tap8"), ("Rstep9", "tap9", "tap8"), ("Rstep10", "tap9", "tap10"),
    ("Rstep11", "tap11", "tap10"), ("Rstep12", "tap11", "tap12"), ("Rstep13", "tap13", "tap12"),
    ("Rstep14", "tap13", "tap14"), ("Rstep15", "tap15", "tap14"), ("Rstep16", "tap15", "tap16"),
    ("Rstep17", "tap17", "tap16"), ("Rstep18", "tap17", "tap18"), ("Rstep19", "tap19", "tap18"),
    ("Rstep20", "tap19", "tap20"), ("Rstep21", "tap21", "tap20"), ("Rstep22", "tap21", "tap22"),
    ("Rstep23", "tap23", "tap22"), ("Rstep24", "tap23", "tap24"), ("Rstep25", "tap25", "tap24"),
    ("Rstep26", "tap25", "tap26"), ("Rstep27", "tap27", "tap26"), ("Rstep28", "tap27", "tap28"),
    ("Rstep29", "tap29", "tap28"), ("Rstep30", "tap29", "tap30"), ("Rstep31", "ladder_top", "tap30"),
    ("Rdummy_top", "ladder_top", "ladder_top"), ("Rtop19", "upper19", "ladder_top"),
    ("Rtop18", "upper19", "upper18"), ("Rlow7", "lower7", "lower8"), ("Rtop17", "upper17", "upper18"),
    ("Rtop16", "upper17", "upper16"), ("Rlow8", "lower9", "lower8"), ("Rtop15", "upper15", "upper16"),
    ("Rtop14", "upper15", "upper14"), ("Rlow9", "lower9", "lower10"), ("Rtop13", "upper13", "upper14"),
    ("Rtop12", "upper13", "upper12"), ("Rlow10", "lower11", "lower10"), ("Rtop11", "upper11", "upper12"),
    ("Rlow11", "lower11", "lower12"), ("Rtop10", "upper11", "upper10"), ("Rlow12", "vss", "lower12"),
    ("Rdummy_string2", "vss", "vss"), ("Rdummy_string3", "vss", "vss"),
]
STRING_GROUPS = {"upper": "Rtop", "lower": "Rlow", "ladder": "Rstep"}

BIG_L = 33.74
UNIT_L = 0.96
BODY = 4.5
LADDER = BODY + BIG_L - UNIT_L
TOP_HEAD = BODY + BIG_L + 1.915
BOTTOM_HEAD = BODY - 1.915
LADDER_BOTTOM_HEAD = LADDER - 1.915

# string channels, three tracks above and three below the row
UPPER_TRACK, LOWER_TRACK, JUMP_TRACK = 41.0, 41.7, 42.4
UPPER_LOW_TRACK, LOWER_LOW_TRACK, JUMP_LOW_TRACK = 1.9, 1.2, 0.5
STRING_HEIGHT = 42.8

STRING_WIRES = [
    # above the row
    ("upper2", "li", TOP_HEAD, "Rtop1", "Rtop2"),
    ("upper4", "met2", UPPER_TRACK, "Rtop3", "Rtop4"),
    ("upper6", "met2", UPPER_TRACK, "Rtop5", "Rtop6"),
    ("upper8", "met2", UPPER_TRACK, "Rtop7", "Rtop8"),
    ("upper10", "met2", JUMP_TRACK, "Rtop9", "Rtop10"),
    ("upper12", "met2", UPPER_TRACK, "Rtop11", "Rtop12"),
    ("upper14", "met2", UPPER_TRACK, "Rtop13", "Rtop14"),
    ("upper16", "met2", UPPER_TRACK, "Rtop15", "Rtop16"),
    ("upper18", "met2", UPPER_TRACK, "Rtop17", "Rtop18"),
    ("lower2", "met2", LOWER_TRACK, "Rlow1", "Rlow2"),
    ("lower4", "met2", LOWER_TRACK, "Rlow3", "Rlow4"),
    ("lower6", "met2", LOWER_TRACK, "Rlow5", "Rlow6"),
    ("lower8", "met2", LOWER_TRACK, "Rlow7", "Rlow8"),
    ("lower10", "met2", LOWER_TRACK, "Rlow9", "Rlow10"),
    ("lower12", "met2", LOWER_TRACK, "Rlow11", "Rlow12"),
    ("top", "met2", JUMP_TRACK, "Rtop0", slot(2)),
    ("ladder_top", "met2", UPPER_TRACK, "Rtop19"),
    ("tap0", "li", TOP_HEAD, "Rlow0", "Rdummy_bottom", "Rstep1"),
    ("ladder_top", "li", TOP_HEAD, "Rdummy_top", "Rtop19", slot(51) + 0.6),
    ("vss", "li", TOP_HEAD, "Rdummy_string0", "Rdummy_string1", slot(0) - 0.6),
    ("vss", "li", TOP_HEAD, "Rdummy_string2", "Rdummy_string3", slot(69) + 0.6),

    # below the row
    ("upper1", "met2", UPPER_LOW_TRACK, "Rtop0", "Rtop1"),
    ("upper3", "met2", UPPER_LOW_TRACK, "Rtop2", "Rtop3"),
    ("upper5", "li", BOTTOM_HEAD, "Rtop4", "Rtop5"),
    ("upper7", "li", BOTTOM_HEAD, "Rtop6", "Rtop7"),
    ("upper9", "met2", UPPER_LOW_TRACK, "Rtop8", "Rtop9"),
    ("upper11", "met2", UPPER_LOW_TRACK, "Rtop10", "Rtop11"),
    ("upper13", "li", BOTTOM_HEAD, "Rtop12", "Rtop13"),
    ("upper15", "li", BOTTOM_HEAD, "Rtop14", "Rtop15"),
    ("upper17", "li", BOTTOM_HEAD, "Rtop16", "Rtop17"),
    ("upper19", "li", BOTTOM_HEAD, "Rtop18", "Rtop19"),
    ("lower1", "met2", LOWER_LOW_TRACK, "Rlow0", "Rlow1"),
    ("lower3", "met2", LOWER_LOW_TRACK, "Rlow2", "Rlow3"),
    ("lower5", "met2", LOWER_LOW_TRACK, "Rlow4", "Rlow5"),
    ("lower7", "met2", JUMP_LOW_TRACK, "Rlow6", "Rlow7"),
    ("lower9", "met2", LOWER_LOW_TRACK, "Rlow8", "Rlow9"),
    ("lower11", "met2", LOWER_LOW_TRACK, "Rlow10", "Rlow11"),
    ("vss", "li", BOTTOM_HEAD, "Rdummy_string0", "Rdummy_string1", slot(0) - 0.6),
    ("vss", "li", BOTTOM_HEAD, "Rlow12", "Rdummy_string2", "Rdummy_string3", slot(69) + 0.6),
    ("vss", "met2", JUMP_LOW_TRACK, "Rdummy_string0.bottom", slot(0) + 0.6),
    ("vss", "met2", JUMP_LOW_TRACK, "Rdummy_string3.bottom", slot(69) - 0.2),

    # the ladder's nodes, even taps over it and odd taps under it
    ("ladder_top", "li", LADDER_BOTTOM_HEAD, "Rstep31", "Rdummy_top", slot(51) + 0.6),
    ("tap0", "li", LADDER_BOTTOM_HEAD, "Rdummy_bottom", slot(19) - 0.6),
]

# li straps that join the two heads of each end dummy
STRING_STRAPS = [
    ("vss", slot(0) - 0.6, BOTTOM_HEAD, TOP_HEAD),
    ("vss", slot(69) + 0.6, BOTTOM_HEAD, TOP_HEAD),
    ("tap0", slot(19) - 0.6, LADDER_BOTTOM_HEAD, TOP_HEAD),
    ("ladder_top", slot(51) + 0.6, LADDER_BOTTOM_HEAD, TOP_HEAD),
]

# The tap tree, one row a level under the ladder. Each pair of switches shares its output in the
# middle of its diffusion and sits centred on a slot. From the second level on, a pair's inputs lie
# straight under the outputs of the level above, so its diffusion widens with the level.
# Rows are (level, diffusion y, centre slots, input offset from the centre, left gate, right gate).
TREE = [
    (1, 33.0, [20, 22, 24, 26, 28, 30, 32, 34, 36, 38, 40, 42, 44, 46, 48, 50], 0.87, "trim0_b", "trim0"),
    (2, 29.8, [21, 25, 29, 33, 37, 41, 45, 49], 1.2, "trim1_b", "trim1"),
    (3, 26.6, [23, 31, 39, 47], 2.4, "trim2_b", "trim2"),
    (4, 23.4, [27, 43], 4.8, "trim3_b", "trim3"),
    (5, 20.2, [35], 9.6, "trim4", "trim4_b"),
]
TREE_LEFT, TREE_RIGHT = slot(19) - 0.2, slot(51) + 0.2

# select inverters under the tree, as (bit, left x of both diffusions, x of the input's and the
# output's met3 landing)
INVERTERS = [(0, 27.0, 26.0, 29.2), (1, 33.0, 32.0, 35.2), (2, 39.0, 38.0, 41.2),
             (3, 47.0, 46.0, 49.2), (4, 53.0, 52.0, 55.2)]
INVERTER_N, INVERTER_P = 9.76, 12.8
INPUT_TRACK, OUTPUT_TRACK = 11.3, 12.0

# the tree's output lands straight over the comparator's tap landing
TAP_X = 44.08


def string(sheet):
    for index, (device, bottom, top) in enumerate(STRING_ROW):
        if device.startswith("Rstep") or device in ("Rdummy_top", "Rdummy_bottom"):
            resistor(sheet, slot(index), LADDER, UNIT_L, device, bottom, top, contacts=False)
        else:
            resistor(sheet, slot(index), BODY, BIG_L, device, bottom, top)
    for net, layer, track, *ends in STRING_WIRES:
        wire(sheet, net, layer, track, *ends)
    for net, x, y1, y2 in STRING_STRAPS:
        sheet.box("li", x - 0.085, y1 - 0.17, x + 0.085, y2 + 0.17)

    # ladder nodes, even taps over the ladder and odd taps under it
    for tap_index in range(1, 31):
        side = TOP_HEAD if tap_index % 2 == 0 else LADDER_BOTTOM_HEAD
        wire(sheet, f"tap{tap_index}", "li", side, f"Rstep{tap_index}", f"Rstep{tap_index + 1}")

    points = tree(sheet, 0.0, TAP_X)

    # level one reaches each ladder node straight up
    for k in range(32):
        net = f"tap{k}" if k < 31 else "ladder_top"
        (x, _), = sheet.pin(f"Msel1_{k}", net)
        node(sheet, f"node{k}", net, x, TOP_HEAD if k % 2 == 0 else LADDER_BOTTOM_HEAD)
        link(sheet, net, f"node{k}", f"Msel1_{k}")
    return STRING_HEIGHT, {
        "top": [(slot(2), JUMP_TRACK)], "ladder_top": [(slot(52), UPPER_TRACK)],
        "tap": points["tap"], "vdd": points["vdd"],
        "vss": [(slot(0) + 0.6, JUMP_LOW_TRACK), (slot(69) - 0.2, JUMP_LOW_TRACK)] + points["vss"],
    }


def tree(sheet, left, tap_x, rows=TREE):
    # The tap tree and its select inverters under the ladder. The select lines run out to the
    # cell's left edge, at x = left in the sheet's frame, and the tree's output runs to tap_x.

    # tree rows, each over its two gate lines and the track that joins it to the next level
    inputs = [f"tap{k}" for k in range(31)] + ["ladder_top"]
    gates = {}
    for level, y, centres, offset, left_gate, right_gate in rows:
        outputs = [f"branch{level}_{j}" for j in range(len(centres))] if level < 5 else ["tap"]
        for j, centre in enumerate(centres):
            mos(sheet, slot(centre) - offset - 0.15, y, "nfet_01v8_lvt", 0.42, 0.5,
                [f"Msel{level}_{2 * j}", f"Msel{level}_{2 * j + 1}"],
                [inputs[2 * j], left_gate, outputs[j], right_gate, inputs[2 * j + 1]], gap=(offset - 0.67) / 2)
        tap(sheet, TREE_LEFT, TREE_RIGHT, y + 0.77, "p", "vss", [])
        lefts = [f"Msel{level}_{2 * j}" for j in range(len(centres))]
        rights = [f"Msel{level}_{2 * j + 1}" for j in range(len(centres))]
        gates[left_gate], gates[right_gate] = (y - 1.0, lefts), (y - 1.7, rights)
        if level > 1:
            for j, net in enumerate(inputs):
                link(sheet, net, f"Msel{level - 1}_{2 * j}", f"Msel{level}_{j}")
        inputs = outputs

    # select inverters, each n and p diffusion in one column with the gates joined
    for bit, x, input_x, output_x in INVERTERS:
        trim, inverted = f"trim{bit}", f"trim{bit}_b"
        mos(sheet, x, INVERTER_N, "nfet_01v8", 0.42, 0.15, [f"Mtrim{bit}_n"], ["vss", trim, inverted],
            top_gates=[f"Mtrim{bit}_n"], gap=0.26)
        mos(sheet, x, INVERTER_P, "pfet_01v8", 0.84, 0.15, [f"Mtrim{bit}_p"], ["vdd", trim, inverted], gap=0.26)
        strap(sheet, f"Mtrim{bit}_n", "vss", INVERTER_N - 0.56)
        strap(sheet, f"Mtrim{bit}_p", "vdd", INVERTER_P + 1.4)
        wire(sheet, trim, "met2", INPUT_TRACK, f"Mtrim{bit}_n", f"Mtrim{bit}_p", input_x)
        wire(sheet, inverted, "met2", OUTPUT_TRACK, f"Mtrim{bit}_n", f"Mtrim{bit}_p", output_x)
    tap(sheet, TREE_LEFT, TREE_RIGHT, INVERTER_N - 0.76, "p", "vss", [TREE_RIGHT - 0.6], "tree_tap")
    tap(sheet, 26.0, 57.0, INVERTER_P + 1.19, "n", "vdd", [56.6], "inverter_tap")
    sheet.box("nwell", 25.82, INVERTER_P - 0.18, 57.18, INVERTER_P + 1.78)

    # li spines tie every tree row's p-tap to the one under the inverters
    for x in (TREE_LEFT + 0.125, TREE_RIGHT - 0.125):
        sheet.box("li", x - 0.085, INVERTER_N - 0.66, x + 0.085, rows[0][1] + 1.08)

    # select lines along their tree rows, up from the inverters and out to the cell's edge
    for bit, _, input_x, output_x in INVERTERS:
        for net, x, y in ((f"trim{bit}", input_x, INPUT_TRACK), (f"trim{bit}_b", output_x, OUTPUT_TRACK)):
            line, devices = gates[net]
            ends = [left + EDGE] if net == f"trim{bit}" else []
            wire(sheet, net, "met2", line, x, *ends, *devices)
            wire(sheet, net, "met3", x, y, line)
        line = gates[f"trim{bit}"][0]
        port(sheet, f"trim{bit}", "met2", left, line - 0.15, left + 0.5, line + 0.15)

    # supplies and the tap's way down
    wire(sheet, "vdd", "met2", INVERTER_P + 2.4, "inverter_tap", 58.5)
    wire(sheet, "vss", "met2", INVERTER_N - 1.5, "tree_tap", TREE_RIGHT - 1.4)
    wire(sheet, "tap", "met2", rows[-1][1] - 2.4, "Msel5_0", tap_x)
    return {"tap": [(tap_x, rows[-1][1] - 2.4)], "vdd": [(58.5, INVERTER_P + 2.4)],
            "vss": [(TREE_RIGHT - 1.4, INVERTER_N - 1.5)]}


# The overvoltage string row has the same slots as lgw_core's, 78 of them, and each ladder step is
# two units in parallel stacked in one slot. A slot holds either one big unit as (device, bottom
# net, top net), or two ladder-sized units as (upper unit, lower unit), one of which may be None.
# Odd taps lie between the two units of a slot and even taps at both outer ends. Each group's
# centroid lies within half a slot of the row's centre, with the fine units counted in the upper
# group by their length.
OV_STRING_ROW = [
    ("Rdummy_string0", "vss", "vss"), ("Rdummy_string1", "vss", "vss"), ("Rtop0", "upper1", "top"),
    ("Rtop1", "upper1", "upper2"), ("Rtop2", "upper3", "upper2"), ("Rtop3", "upper3", "upper4"),
    ("Rlow5", "lower5", "lower6"), ("Rtop4", "upper5", "upper4"), ("Rtop5", "upper5", "upper6"),
    ("Rlow4", "lower5", "lower4"), ("Rtop6", "upper7", "upper6"), ("Rtop7", "upper7", "upper8"),
    ("Rlow3", "lower3", "lower4"), ("Rtop8", "upper9", "upper8"), ("Rtop9", "upper9", "upper10"),
    ("Rlow2", "lower3", "lower2"), ("Rtop10", "upper11", "upper10"), ("Rtop11", "upper11", "upper12"),
    ("Rlow1", "lower1", "lower2"), ("Rtop12", "upper13", "upper12"), ("Rtop13", "upper13", "upper14"),
    ("Rlow0", "lower1", "tap0"),
    (("Rdummy_unit2", "tap0", "tap0"), ("Rdummy_unit3", "tap0", "tap0")),
    (("Rstep1a", "tap1", "tap0"), ("Rstep1b", "tap0", "tap1")),
    (("Rstep2a", "tap1", "tap2"), ("Rstep2b", "tap2", "tap1")),
    (("Rstep3a", "tap3", "tap2"), ("Rstep3b", "tap2", "tap3")),
    (("Rstep4a", "tap3", "tap4"), ("Rstep4b", "tap4", "tap3")),
    (("Rstep5a", "tap5", "tap4"), ("Rstep5b", "tap4", "tap5")),
    (("Rstep6a", "tap5", "tap6"), ("Rstep6b", "tap6", "tap5")),
    (("Rstep7a", "tap7", "tap6"), ("Rstep7b", "tap6", "tap7")),
    (("Rstep8a", "tap7", "tap8"), ("Rstep8b", "tap8", "tap7")),
    (("Rstep9a", "tap9", "tap8"), ("Rstep9b", "tap8", "tap9")),
    (("Rstep10a", "tap9", "tap10"), ("Rstep10b", "tap10", "tap9")),
    (("Rstep11a", "tap11", "tap10"), ("Rstep11b", "tap10", "tap11")),
    (("Rstep12a", "tap11", "tap12"), ("Rstep12b", "tap12", "tap11")),
    (("Rstep13a", "tap13", "tap12"), ("Rstep13b", "tap12", "tap13")),
    (("Rstep14a", "tap13", "tap14"), ("Rstep14b", "tap14", "tap13")),
    (("Rstep15a", "tap15", "tap14"), ("Rstep15b", "tap14", "tap15")),
    (("Rstep16a", "tap15", "tap16"), ("Rstep16b", "tap16", "tap15")),
    (("Rstep17a", "tap17", "tap16"), ("Rstep17b", "tap16", "tap17")),
    (("Rstep18a", "tap17", "tap18"), ("Rstep18b", "tap18", "tap17")),
    (("Rstep19a", "tap19", "tap18"), ("Rstep19b", "tap18", "tap19")),
    (("Rstep20a", "tap19", "tap20"), ("Rstep20b", "tap20", "tap19")),
    (("Rstep21a", "tap21", "tap20"), ("Rstep21b", "tap20", "tap21")),
    (("Rstep22a", "tap21", "tap22"), ("Rstep22b", "tap22", "tap21")),
    (("Rstep23a", "tap23", "tap22"), ("Rstep23b", "tap22", "tap23")),
    (("Rstep24a", "tap23", "tap24"), ("Rstep24b", "tap24", "tap23")),
    (("Rstep25a", "tap25", "tap24"), ("Rstep25b", "tap24", "tap25")),
    (("Rstep26a", "tap25", "tap26"), ("Rstep26b", "tap26", "tap25")),
    (("Rstep27a", "tap27", "tap26"), ("Rstep27b", "tap26", "tap27")),
    (("Rstep28a", "tap27", "tap28"), ("Rstep28b", "tap28", "tap27")),
    (("Rstep29a", "tap29", "tap28"), ("Rstep29b", "tap28", "tap29")),
    (("Rstep30a", "tap29", "tap30"), ("Rstep30b", "tap30", "tap29")),
    (("Rstep31a", "ladder_top", "tap30"), ("Rstep31b", "tap30", "ladder_top")),
    (("Rfine2", "ladder_top", "fine2"), ("Rdummy_unit0", "upper28", "upper28")),
    (("Rfine1", "fine1", "fine2"), ("Rfine0", "upper28", "fine1")),
    (("Rdummy_unit1", "upper28", "upper28"), None),
    ("Rtop27", "upper27", "upper28"), ("Rtop26", "upper27", "upper26"), ("Rtop25", "upper25", "upper26"),
    ("Rlow6", "lower7", "lower6"), ("Rtop24", "upper25", "upper24"), ("Rtop23", "upper23", "upper24"),
    ("Rtop22", "upper23", "upper22"), ("Rlow7", "lower7", "lower8"), ("Rtop21", "upper21", "upper22"),
    ("Rtop20", "upper21", "upper20"), ("Rtop19", "upper19", "upper20"), ("Rlow8", "lower9", "lower8"),
    ("Rtop18", "upper19", "upper18"), ("Rtop17", "upper17", "upper18"), ("Rlow9", "lower9", "lower10"),
    ("Rtop16", "upper17", "upper16"), ("Rtop15", "upper15", "upper16"), ("Rtop14", "upper15", "upper14"),
    ("Rlow10", "vss", "lower10"), ("Rdummy_string2", "vss", "vss"), ("Rdummy_string3", "vss", "vss"),
]
OV_STRING_GROUPS = {"upper": ("Rtop", "Rfine"), "lower": "Rlow", "ladder": "Rstep"}

# The lower units of a slot sit under the upper ones, their poly 0.5 um apart (poly.9 asks 0.48 um
# from resistor poly to any poly). The upper units stand where lgw_core's ladder does.
OV_LOWER = LADDER - UNIT_L - 2 * 2.08 - 0.5
LOWER_TOP_HEAD = OV_LOWER + UNIT_L + 1.915
LOWER_BOTTOM_HEAD = OV_LOWER - 1.915

# a fourth track above the row for the lower string's way across
CROSS_TRACK = 43.1
OV_STRING_HEIGHT = 43.5

OV_STRING_WIRES = [
    # above the row
    ("upper2", "li", TOP_HEAD, "Rtop1", "Rtop2"),
    ("upper4", "met2", UPPER_TRACK, "Rtop3", "Rtop4"),
    ("upper6", "met2", UPPER_TRACK, "Rtop5", "Rtop6"),
    ("upper8", "met2", UPPER_TRACK, "Rtop7", "Rtop8"),
    ("upper10", "met2", UPPER_TRACK, "Rtop9", "Rtop10"),
    ("upper12", "met2", UPPER_TRACK, "Rtop11", "Rtop12"),
    ("upper14", "met2", JUMP_TRACK, "Rtop13", "Rtop14"),
    ("upper16", "li", TOP_HEAD, "Rtop15", "Rtop16"),
    ("upper18", "li", TOP_HEAD, "Rtop17", "Rtop18"),
    ("upper20", "li", TOP_HEAD, "Rtop19", "Rtop20"),
    ("upper22", "met2", UPPER_TRACK, "Rtop21", "Rtop22"),
    ("upper24", "li", TOP_HEAD, "Rtop23", "Rtop24"),
    ("upper26", "li", TOP_HEAD, "Rtop25", "Rtop26"),
    ("upper28", "li", TOP_HEAD, "Rdummy_unit1", "Rtop27", slot(56) + 0.6),
    ("lower2", "met2", LOWER_TRACK, "Rlow1", "Rlow2"),
    ("lower4", "met2", LOWER_TRACK, "Rlow3", "Rlow4"),
    ("lower6", "met2", CROSS_TRACK, "Rlow5", "Rlow6"),
    ("lower8", "met2", LOWER_TRACK, "Rlow7", "Rlow8"),
    ("lower10", "met2", LOWER_TRACK, "Rlow9", "Rlow10"),
    ("top", "met2", JUMP_TRACK, "Rtop0", slot(2)),
    ("tap0", "li", TOP_HEAD, "Rlow0", "Rdummy_unit2", "Rstep1a", slot(22) - 0.6),
    ("vss", "li", TOP_HEAD, "Rdummy_string0", "Rdummy_string1", slot(0) - 0.6),
    ("vss", "li", TOP_HEAD, "Rdummy_string2", "Rdummy_string3", slot(77) + 0.6),

    # below the row
    ("upper1", "li", BOTTOM_HEAD, "Rtop0", "Rtop1"),
    ("upper3", "li", BOTTOM_HEAD, "Rtop2", "Rtop3"),
    ("upper5", "li", BOTTOM_HEAD, "Rtop4", "Rtop5"),
    ("upper7", "li", BOTTOM_HEAD, "Rtop6", "Rtop7"),
    ("upper9", "li", BOTTOM_HEAD, "Rtop8", "Rtop9"),
    ("upper11", "li", BOTTOM_HEAD, "Rtop10", "Rtop11"),
    ("upper13", "li", BOTTOM_HEAD, "Rtop12", "Rtop13"),
    ("upper15", "li", BOTTOM_HEAD, "Rtop14", "Rtop15"),
    ("upper17", "met2", UPPER_LOW_TRACK, "Rtop16", "Rtop17"),
    ("upper19", "met2", UPPER_LOW_TRACK, "Rtop18", "Rtop19"),
    ("upper21", "li", BOTTOM_HEAD, "Rtop20", "Rtop21"),
    ("upper23", "li", BOTTOM_HEAD, "Rtop22", "Rtop23"),
    ("upper25", "met2", UPPER_LOW_TRACK, "Rtop24", "Rtop25"),
    ("upper27", "li", BOTTOM_HEAD, "Rtop26", "Rtop27"),
    ("lower1", "met2", LOWER_LOW_TRACK, "Rlow0", "Rlow1"),
    ("lower3", "met2", LOWER_LOW_TRACK, "Rlow2", "Rlow3"),
    ("lower5", "met2", LOWER_LOW_TRACK, "Rlow4", "Rlow5"),
    ("lower7", "met2", LOWER_LOW_TRACK, "Rlow6", "Rlow7"),
    ("lower9", "met2", LOWER_LOW_TRACK, "Rlow8", "Rlow9"),
    ("vss", "li", BOTTOM_HEAD, "Rdummy_string0", "Rdummy_string1", slot(0) - 0.6),
    ("vss", "li", BOTTOM_HEAD, "Rlow10", "Rdummy_string2", "Rdummy_string3", slot(77) + 0.6),
    ("vss", "met2", JUMP_LOW_TRACK, "Rdummy_string0.bottom", slot(0) + 1.0),
    ("vss", "met2", JUMP_LOW_TRACK, "Rdummy_string3.bottom", slot(77) - 0.2),

    # the stacked slots' ends, from the top down, where they differ from the ladder's pattern
    ("fine2", "li", TOP_HEAD, "Rfine2", "Rfine1"),
    ("tap0", "li", LADDER_BOTTOM_HEAD, "Rdummy_unit2", slot(22) - 0.6),
    ("ladder_top", "li", LADDER_BOTTOM_HEAD, "Rstep31a", "Rfine2"),
    ("upper28", "li", LADDER_BOTTOM_HEAD, "Rdummy_unit1", slot(56) + 0.6),
    ("upper28", "li", LOWER_TOP_HEAD, "Rdummy_unit0", slot(54) - 0.6),
    ("tap0", "li", LOWER_BOTTOM_HEAD, "Rdummy_unit3", "Rstep1b", slot(22) - 0.6),
    ("upper28", "li", LOWER_BOTTOM_HEAD, "Rdummy_unit0", "Rfine0", slot(54) - 0.6, slot(56) + 0.6),
]

# li straps that join the ends of the dummies and of the fine units' outer slot
OV_STRING_STRAPS = [
    ("vss", slot(0) - 0.6, BOTTOM_HEAD, TOP_HEAD),
    ("vss", slot(77) + 0.6, BOTTOM_HEAD, TOP_HEAD),
    ("tap0", slot(22) - 0.6, LOWER_BOTTOM_HEAD, TOP_HEAD),
    ("upper28", slot(54) - 0.6, LOWER_BOTTOM_HEAD, LOWER_TOP_HEAD),
    ("upper28", slot(56) + 0.6, LOWER_BOTTOM_HEAD, TOP_HEAD),
]

# The tree is lgw_core's, three slots to the right and as far down as the lower units, with its
# select lines on ovtrim. Its output lands straight over the comparator's input that takes the tap.
OV_TREE_SHIFT = (3 * PITCH, OV_LOWER - LADDER)
OV_SELECT = {f"trim{bit}{suffix}": f"ovtrim{bit}{suffix}" for bit in range(5) for suffix in ("", "_b")}

# The overvoltage tree is lgw_core's tree with a table of its own, so that a change to one core's
# tree leaves the other's alone. Its select lines are renamed to ovtrim when it is drawn.
OV_TREE = [
    (1, 33.0, [20, 22, 24, 26, 28, 30, 32, 34, 36, 38, 40, 42, 44, 46, 48, 50], 0.87, "trim0_b", "trim0"),
    (2, 29.8, [21, 25, 29, 33, 37, 41, 45, 49], 1.2, "trim1_b", "trim1"),
    (3, 26.6, [23, 31, 39, 47], 2.4, "trim2_b", "trim2"),
    (4, 23.4, [27, 43], 4.8, "trim3_b", "trim3"),
    (5, 20.2, [35], 9.6, "trim4", "trim4_b"),
]
OV_TAP_X = 46.32
OV_LADDER_TOP_X = slot(53) + 0.87


def ovstring(sheet):
    for index, entry in enumerate(OV_STRING_ROW):
        x = slot(index)
        if isinstance(entry[0], str):
            resistor(sheet, x, BODY, BIG_L, *entry)
            continue
        upper, lower = entry
        resistor(sheet, x, LADDER, UNIT_L, *upper, contacts=False)
        if lower:
            resistor(sheet, x, OV_LOWER, UNIT_L, *lower, contacts=False)

            # the two units of a slot meet in li where they share a node
            if upper[1] == lower[2]:
                sheet.box("li", x - 0.175, OV_LOWER + UNIT_L + 2.0, x + 0.175, LADDER - 2.0)
    for net, layer, track, *ends in OV_STRING_WIRES:
        wire(sheet, net, layer, track, *ends)
    for net, x, y1, y2 in OV_STRING_STRAPS:
        sheet.box("li", x - 0.085, y1 - 0.17, x + 0.085, y2 + 0.17)

    # ladder nodes, odd taps between the units of a slot and even taps at both ends
    for tap_index in range(1, 31):
        first, second = f"Rstep{tap_index}", f"Rstep{tap_index + 1}"
        if tap_index % 2:
            wire(sheet, f"tap{tap_index}", "li", LADDER_BOTTOM_HEAD, first + "a", second + "a")
        else:
            wire(sheet, f"tap{tap_index}", "li", TOP_HEAD, first + "a", second + "a")
            wire(sheet, f"tap{tap_index}", "li", LOWER_BOTTOM_HEAD, first + "b", second + "b")

    # lgw_core's tree in a frame of its own
    dx, dy = OV_TREE_SHIFT
    origin = sheet.origin
    sheet.origin, sheet.rename = (origin[0] + dx, origin[1] + dy), OV_SELECT
    drawn = tree(sheet, -dx, OV_TAP_X - dx, OV_TREE)
    points = {net: [(x + dx, y + dy) for x, y in xy] for net, xy in drawn.items()}
    sheet.origin, sheet.rename = origin, {}

    # Level one reaches each ladder node straight up. An even tap's line passes both of its ends,
    # so it also joins the two units of its slots in parallel.
    for k in range(32):
        net = f"tap{k}" if k < 31 else "ladder_top"
        (x, _), = sheet.pin(f"Msel1_{k}", net)
        if k % 2:
            node(sheet, f"node{k}", net, x, LADDER_BOTTOM_HEAD)
        else:
            node(sheet, f"node{k}", net, x, TOP_HEAD)
            node(sheet, f"node{k}_lower", net, x, LOWER_BOTTOM_HEAD)
        link(sheet, net, f"node{k}", f"Msel1_{k}")

    # the hysteresis source's riser lands over the ladder's top node
    wire(sheet, "ladder_top", "met2", UPPER_TRACK, "node31")
    return OV_STRING_HEIGHT, {
        "top": [(slot(2), JUMP_TRACK)], "ladder_top": [(OV_LADDER_TOP_X, UPPER_TRACK)],
        "tap": points["tap"], "vdd": points["vdd"],
        "vss": [(slot(0) + 1.0, JUMP_LOW_TRACK), (slot(77) - 0.2, JUMP_LOW_TRACK)] + points["vss"],
    }


COMPARATOR_HEIGHT = 9.7
AXIS = 42.8

# The core reuses some of these device names at its own level, so the sheet keeps the
# comparator's devices under the instance's name.
INSTANCE = "xcomparator_"

NFET, PFET, PFET_LVT = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"

# x, y, model, w, l, devices, nets (diffusion and gate in turn), devices contacted above ("all"
# for every one), licon-to-gate gap
COMPARATOR_STRIPS = [
    # enable, output gate and stage enable, each NFET under its PFET partner
    (1.1, 1.2, NFET, 0.42, 0.15, ["Mclamp_enable", "Menable_n"],
     ["second", "en_b", "vss", "en", "en_b"], "all", 0.24),
    (3.4, 1.2, NFET, 0.42, 0.15, ["Mgate_n0", "Mgate_n1"],
     ["good_b", "second", "gate_mid", "en", "vss"], "all", 0.24),
    (5.7, 1.2, NFET, 0.42, 0.15, ["Mout_n"], ["vss", "good_b", "good"], "all", 0.24),
    (7.2, 1.2, NFET, 0.42, 0.15, ["Mstage_enable"], ["pstage", "en", "stage_sink0"], "all", 0.24),
    (1.9, 6.0, PFET, 0.84, 0.15, ["Menable_p"], ["vdd", "en", "en_b"], (), 0.24),
    (3.4, 6.0, PFET, 0.42, 0.15, ["Mgate_p0", "Mgate_p1"],
     ["vdd", "second", "good_b", "en", "vdd"], (), 0.24),
    (5.7, 6.0, PFET, 0.84, 0.15, ["Mout_p"], ["vdd", "good_b", "good"], (), 0.24),
    (7.2, 6.0, PFET, 0.42, 0.15, ["Mstage_off"], ["pstage", "en", "vdd"], (), 0.24),

    # stage sink, an uncontacted series strip
    (8.7, 1.2, NFET, 2, 4, ["Mstage_sink1", "Mstage_sink2", "Mstage_sink3", "Mstage_sink4"],
     ["stage_sink0", "nbias", None, "nbias", None, "nbias", None, "nbias", "vss"], "all", None),

    # tail units and switch
    (8.7, 6.0, PFET, 2, 4, ["Mtail0", "Mtail1", "Mtail2", "Mtail3"],
     ["vdd", "pbias", "tail_source", "pbias", "vdd", "pbias", "tail_source", "pbias", "vdd"],
     (), None),
    (26.6, 6.0, PFET, 1, 0.15, ["Mtail_switch"], ["tail_source", "en_b", "tail"], (), 0.24),

    # input pair, ABBA by device with two fingers each, between the dummies
    (34.97, 4.83, PFET_LVT, 2, 1,
     ["Mdummy0", "Mdummy0", "Mref0", "Mref0", "Mtap0", "Mtap0",
      "Mtap1", "Mtap1", "Mref1", "Mref1", "Mdummy1", "Mdummy1"],
     ["tail", "tail", "tail", "tail", "tail", "vref", "mirror", "vref", "tail",
      "tap", "first", "tap", "tail", "tap", "first", "tap", "tail",
      "vref", "mirror", "vref", "tail", "tail", "tail", "tail", "tail"],
     ["Mdummy0", "Mtap0", "Mtap1", "Mdummy1"], None),

    # vref clamp, its gate on the axis under the vref track
    (34.51, 2.78, NFET, 0.42, 16, ["Mclamp_bias"], ["second", "vref", "vss"], "all", None),

    # mirror load ABBA in half-width fingers, dummies, and the gain devices outside them
    (29.95, 1.2, NFET, 0.5, 2, ["Mgain0", "Mgain0", "Mload_dummy0"],
     ["vss", "first", "second", "first", "vss", "vss", "vss"], (), None),
    (38.09, 1.2, NFET, 0.5, 2, ["Mload_diode", "Mload_out", "Mload_out", "Mload_diode"],
     ["mirror", "mirror", "vss", "mirror", "first", "mirror", "vss", "mirror", "mirror"], "all", None),
    (48.51, 1.2, NFET, 0.5, 2, ["Mload_dummy1", "Mgain1", "Mgain1"],
     ["vss", "vss", "vss", "first", "second", "first", "vss"], (), None),

    # second stage switch and units over the stage source
    (57.0, 6.0, PFET, 1, 0.15, ["Msecond_switch"], ["second", "en_b", "second_source"], (), 0.24),
    (58.6, 6.0, PFET, 2, 4, ["Msecond0", "Msecond1", "Msecond2", "Msecond3"],
     ["vdd", "pstage", "second_source", "pstage", "vdd", "pstage", "second_source", "pstage", "vdd"],
     (), None),
    (58.6, 1.6, PFET, 2, 4, ["Mstage_source4", "Mstage_source3", "Mstage_source2", "Mstage_source1"],
     ["vdd", "pstage", None, "pstage", None, "pstage", None, "pstage", "pstage"], "all", None),
]

# The clamp's gate puts field poly on vref under the pair. A poly plate on tap lies over the pair
# where the clamp lies under it, 8 um long so that the two inputs' extracted capacitances agree
# with the core's routes to them included.
COMPARATOR_PLATES = [(38.8, 7.96, 46.8, 8.9, "tap_plate", "tap")]

# kind, net, x1, y1, x2, y2 of the outer edge, and the x of the met2 ties on the top and bottom
COMPARATOR_RINGS = [
    # guard around the block, pair's well, PFET wells
    ("p", "vss", 0.385, 0.135, 85.215, 9.55, [], [1.0, 12.5, 25.0, 37.5, 50.0, 62.5, 75.0, 84.6]),
    ("n", "tail", 34.195, 3.81, 51.405, 7.85, [36.4, 49.2], []),
    ("n", "vdd", 1.105, 4.98, 32.515, 8.83, [1.5, 9.0, 17.0, 25.0, 31.5], []),
    ("n", "vdd", 56.28, 0.92, 76.89, 8.83, [57.0, 66.0, 76.0], []),
]

# device, net and y of the tap strip that its terminals on the net are tied to in li
COMPARATOR_STRAPS = [
    # NFET sources and dummies
    ("Menable_n", "vss", 0.34), ("Mgate_n1", "vss", 0.34), ("Mout_n", "vss", 0.34),
    ("Mstage_sink4", "vss", 0.34),
    ("Mgain0", "vss", 0.34), ("Mload_dummy0", "vss", 0.34), ("Mload_diode", "vss", 0.34),
    ("Mload_dummy1", "vss", 0.34), ("Mgain1", "vss", 0.34),
    ("Mclamp_bias", "vss", 1.45),

    # PFET sources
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
COMPARATOR_WIRES = [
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

COMPARATOR_LANDINGS = {
    "tap": [(44.08, 8.125)],
    "vref": [(41.52, 3.535)],
    "en": [(5.75, 3.035)],
    "pbias": [(17.4, 5.665)],
    "nbias": [(16.1, 3.535)],
    "good": [(7.15, 4.535)],
    "vdd": [(3.0, 8.625), (83.0, 8.625)],
    "vss": [(2.0, 0.34), (84.0, 0.34)],
}


def comparator(sheet):
    named = lambda names: [INSTANCE + name for name in names]
    for x, y, model, w, l, devices, nets, top, gap in COMPARATOR_STRIPS:
        top = devices if top == "all" else top
        mos(sheet, x, y, model, w, l, named(devices), nets, named(top), gap)
    for x1, y1, x2, y2, device, net in COMPARATOR_PLATES:
        plate(sheet, x1, y1, x2, y2, INSTANCE + device, net)
    for kind, net, x1, y1, x2, y2, top, bottom in COMPARATOR_RINGS:
        ring(sheet, kind, net, x1, y1, x2, y2, top, bottom)
    for device, net, y in COMPARATOR_STRAPS:
        strap(sheet, INSTANCE + device, net, y)
    for net, layer, track, *ends in COMPARATOR_WIRES:
        wire(sheet, net, layer, track, *[INSTANCE + e if isinstance(e, str) else e for e in ends])
    return COMPARATOR_HEIGHT, COMPARATOR_LANDINGS


LVT, STANDARD = "nfet_01v8_lvt", "nfet_01v8"
HYSTERESIS_HEIGHT = 24.36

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
# channel between them and no two nets meet in met1. The sink's cascode stands in the channel over
# the sink switch, with its source straight over the switch's drain and its drain on ladder_top's
# track.
LOGIC = [
    (63.4, 14.4, STANDARD, 0.42, 0.5, ["Mstep_switch", "Msink_switch"],
     ["step_sink", "hyst_sel", "sink", "sink_on", "cascode"]),
    (64.2, 16.34, STANDARD, 0.42, 0.5, ["Msink_cascode"], ["ladder_top", "level", "cascode"]),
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
     ["level", "sink_on", "dump_p0", "en_b", "sink_dump"]),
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

# The level generator fills the corner right of the lvt rows, the source over an n-tap of its own
# and the replica beside the lvt diodes, whose sources tie to the top lvt row's tap. Strips are
# (x, y, model, w, l, devices, nets, devices contacted above).
LEVEL_DIODES = [f"Mlevel_lvt_{i}" for i in range(4)]
LEVEL = [
    (78.77, 1.0, "pfet_01v8", 2, 4, ["Mlevel_source"], ["level", "pbias", "vdd"], ["Mlevel_source"]),
    (78.77, 11.0, STANDARD, 0.42, 0.5, ["Mlevel_replica"], ["level", "level", "level_foot"],
     ["Mlevel_replica"]),
    (80.2, 11.0, LVT, 2, 0.5, LEVEL_DIODES,
     ["vss", "level_foot", "level_foot", "level_foot", "vss", "level_foot", "level_foot", "level_foot", "vss"],
     []),
]
LEVEL_TAP = (78.77, 83.37, 0.32)
LEVEL_WELL = (78.59, 0.14, 83.55, 3.18)
LEVEL_FOOT_Y = 10.665

# met2 tracks, then met1 risers between two tracks of one net
HYSTERESIS_WIRES = [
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
    ("vdd", "met2", 23.975, 1.6, "Msink_dump", "Msink_on_p0", "Mor_p0", "Menable_p", "Mout_p",
     "Mdivider_switch_1", "Mdivider_switch_3", "Mdivider_switch_5", 83.8),

    # logic channel
    ("hyst_sel", "met2", 16.05, 63.7, "Mstep_switch"),
    ("sink_on", "met2", 16.05, "Msink_switch", "Msink_on_n0", "Msink_on_n1", "Msink_on_p2", "Mdump_n0",
     "Mdump_p0"),
    ("good_b", "met2", 16.05, "Mor_n1", "Mor_p1", "Mout_n", "Mout_p"),
    ("ladder_top", "met2", 16.55, "Msink_cascode", 65.0),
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
    ("level", "met2", 18.55, "Msink_cascode", "Mdump_p0", 78.5),

    # level generator, its supply and bias landing on the cell's met3
    ("level", "met2", 12.5, "Mlevel_replica", 78.5),
    ("level", "met3", 78.5, 12.5, 18.55),
    ("level_foot", "li", LEVEL_FOOT_Y, "Mlevel_replica", LEVEL_DIODES[-1]),
    ("pbias", "met2", 3.335, "Mlevel_source", 81.8),
    ("vdd", "met2", 2.68, "Mlevel_source", 83.8),
]

HYSTERESIS_LANDINGS = {
    "vss": [(0.4, 0.215), (0.4, 23.975), (84.9, 13.935)],
    "vdd": [(1.6, 23.975), (83.8, 23.975), (83.8, 2.68)],
    "nbias": [(17.6, 0.215)],
    "pbias": [(81.8, 3.335)],
    "hyst_sel": [(63.7, 16.05)],
    "ladder_top": [(65.0, 16.55)],
    "preset_int": [(67.0, 17.05)],
    "good": [(74.1, 16.55)],
    "en": [(75.1, 16.55)],
    "hyst_on": [(76.6, 16.55)],
    "cmp_good": [(77.7, 16.55)],
    "top": [(80.1, 17.05)],
}


def hysteresis(sheet):
    # sink strings and their dummies, each vss terminal tied to the tap above its row
    series_rows(sheet, SINK_ROWS, "nbias", "p", "vss")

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
    link(sheet, "cascode", "Msink_switch", "Msink_cascode")

    # level generator with its n-tap and well
    for x, y, model, w, l, devices, nets, top in LEVEL:
        mos(sheet, x, y, model, w, l, devices, nets, top_gates=top, gap=0.065)
    tap(sheet, *LEVEL_TAP, "n", "vdd", [])
    sheet.box("nwell", *LEVEL_WELL)
    strap(sheet, "Mlevel_source", "vdd", LEVEL_TAP[2] + 0.205)
    strap(sheet, "Mlevel_replica", "level_foot", LEVEL_FOOT_Y)
    for device in LEVEL_DIODES:
        strap(sheet, device, "vss", LOGIC_TAP_Y)
        strap(sheet, device, "level_foot", LEVEL_FOOT_Y)
    link(sheet, "level", "Mlevel_source", "Mlevel_replica")

    for net, layer, track, *ends in HYSTERESIS_WIRES:
        wire(sheet, net, layer, track, *ends)
    return HYSTERESIS_HEIGHT, {net: list(points) for net, points in HYSTERESIS_LANDINGS.items()}


OV_HYSTERESIS_HEIGHT = 15.27

# Source rows from the bottom, in the form of lgw_core's sink rows with an n-tap above each row.
# The standard string fills the bottom row. The lvt string runs back and forth through the five
# rows above it, beside the control logic, with a dummy of its own size at both ends of each row.
SOURCE_ROWS = [
    (0.55, 2.85, 75.4, [
        (0.25, PFET, 2, 4, "Mdummy_standard_", 0, 0, "vdd", "vdd", "vdd"),
        (5.185, PFET, 2, 4, "Msource_standard_", 0, 14, "pbias", "vdd", "source_out"),
        (70.32, PFET, 2, 4, "Mdummy_standard_", 1, 1, "vdd", "vdd", "vdd"),
    ]),
    (3.915, 5.215, 69.0, [
        (0.25, PFET_LVT, 0.42, 8, "Mdummy_lvt_", 0, 0, "vdd", "vdd", "vdd"),
        (9.185, PFET_LVT, 0.42, 8, "Msource_lvt_", 0, 5, "pbias", "vdd", "source_lvt_6"),
        (59.62, PFET_LVT, 0.42, 8, "Mdummy_lvt_", 1, 1, "vdd", "vdd", "vdd"),
    ]),
    (6.28, 7.58, 69.0, [
        (0.25, PFET_LVT, 0.42, 8, "Mdummy_lvt_", 2, 2, "vdd", "vdd", "vdd"),
        (9.185, PFET_LVT, 0.42, 8, "Msource_lvt_", 11, 6, "pbias", "source_lvt_12", "source_lvt_6"),
        (59.62, PFET_LVT, 0.42, 8, "Mdummy_lvt_", 3, 3, "vdd", "vdd", "vdd"),
    ]),
    (8.645, 9.945, 69.0, [
        (0.25, PFET_LVT, 0.42, 8, "Mdummy_lvt_", 4, 4, "vdd", "vdd", "vdd"),
        (9.185, PFET_LVT, 0.42, 8, "Msource_lvt_", 12, 17, "pbias", "source_lvt_12", "source_lvt_18"),
        (59.62, PFET_LVT, 0.42, 8, "Mdummy_lvt_", 5, 5, "vdd", "vdd", "vdd"),
    ]),
    (11.01, 12.31, 69.0, [
        (0.25, PFET_LVT, 0.42, 8, "Mdummy_lvt_", 6, 6, "vdd", "vdd", "vdd"),
        (9.185, PFET_LVT, 0.42, 8, "Msource_lvt_", 23, 18, "pbias", "source_lvt_24", "source_lvt_18"),
        (59.62, PFET_LVT, 0.42, 8, "Mdummy_lvt_", 7, 7, "vdd", "vdd", "vdd"),
    ]),
    (13.375, 14.675, 91.0, [
        (0.25, PFET_LVT, 0.42, 8, "Mdummy_lvt_", 8, 8, "vdd", "vdd", "vdd"),
        (9.185, PFET_LVT, 0.42, 8, "Msource_lvt_", 24, 29, "pbias", "source_lvt_24", "source_out"),
        (59.62, PFET_LVT, 0.42, 8, "Mdummy_lvt_", 9, 9, "vdd", "vdd", "vdd"),
    ]),
]

# Control logic beside the lvt rows, in lgw_core's form, under the top row's n-tap. The source
# switch and its dump share one lvt diffusion at the left of the p-channel row.
OV_LOGIC = [
    (73.0, 5.305, NFET, 0.42, 0.15, ["Msource_off_n", "Mdump_off_n1", "Mdump_off_n0"],
     ["source_off", "source_on", "vss", "source_off", "dump_off_n0", "en", "dump_off"]),
    (76.1, 5.305, NFET, 0.42, 0.15, ["Msource_on_n0", "Msource_on_n1", "Msource_on_n2"],
     ["source_on", "hyst_on_b", "vss", "preset_int", "source_on", "en_b", "vss"]),
    (79.2, 5.305, NFET, 0.42, 0.15, ["Mor_n0", "Mor_n1"], ["vss", "preset_int", "good_b", "good", "vss"]),
    (81.5, 5.305, NFET, 0.42, 0.15, ["Menable_n", "Mhyst_inv_n"],
     ["en_b", "en", "vss", "ov_hyst_on", "hyst_on_b"]),
    (83.8, 5.305, NFET, 0.84, 0.15, ["Mout_n"], ["ov_good", "good_b", "vss"]),
    (70.6, 12.405, PFET_LVT, 0.42, 0.5, ["Msource_switch", "Msource_dump"],
     ["ladder_top", "source_off", "source_out", "dump_off", "vss"]),
    (73.0, 12.405, PFET, 0.84, 0.15, ["Msource_off_p", "Mdump_off_p1", "Mdump_off_p0"],
     ["source_off", "source_on", "vdd", "source_off", "dump_off", "en", "vdd"]),
    (76.1, 12.405, PFET, 0.84, 0.15, ["Msource_on_p0", "Msource_on_p1", "Msource_on_p2"],
     ["vdd", "hyst_on_b", "source_on_p0", "preset_int", "source_on_p1", "en_b", "source_on"]),
    (79.2, 12.405, PFET, 0.84, 0.15, ["Mor_p0", "Mor_p1"], ["vdd", "preset_int", "or_mid", "good", "good_b"]),
    (81.5, 12.405, PFET, 0.84, 0.15, ["Menable_p", "Mhyst_inv_p"],
     ["en_b", "en", "vdd", "ov_hyst_on", "hyst_on_b"]),
    (83.8, 12.405, PFET, 1.68, 0.15, ["Mout_p"], ["ov_good", "good_b", "vdd"]),
    (85.3, 12.405, "pfet_01v8_hvt", 2, 0.15, DIVIDER_SWITCH,
     ["top", "en_b", "vdd", "en_b", "top", "en_b", "vdd", "en_b", "top", "en_b", "vdd", "en_b", "top"]),
]
OV_LOGIC_TAP = (72.0, 91.0, 4.58)

# the n-well under the source rows, their taps and the p-channel logic, clear of the n-channel row
OV_WELLS = [(0.07, 0.37, 75.58, 3.44), (0.07, 3.44, 69.18, 15.265), (69.18, 12.225, 91.18, 15.265)]

# met2 tracks, then met1 risers between two tracks of one net
OV_HYSTERESIS_WIRES = [
    # string joins at the row ends, and both strings' output to the source switch
    ("source_lvt_6", "met2", 4.975, "Msource_lvt_5", "Msource_lvt_6"),
    ("source_lvt_12", "met2", 7.34, "Msource_lvt_11", "Msource_lvt_12"),
    ("source_lvt_18", "met2", 9.705, "Msource_lvt_17", "Msource_lvt_18"),
    ("source_lvt_24", "met2", 12.07, "Msource_lvt_23", "Msource_lvt_24"),
    ("source_out", "met2", 14.37, "Msource_lvt_29", "Msource_standard_14", "Msource_switch"),

    # pbias riser through every row, over the first gate of each lvt row
    ("pbias", "met1", 13.475, 0.215, 3.58),
    ("pbias", "met1", 13.475, 3.58, 5.945),
    ("pbias", "met1", 13.475, 5.945, 8.31),
    ("pbias", "met1", 13.475, 8.31, 10.675),
    ("pbias", "met1", 13.475, 10.675, 13.04),

    # rails, the n-taps joined at the left end of every row
    ("vdd", "met1", 0.4, 3.055, 14.88),
    ("vdd", "met2", 14.88, 0.4, "Mdump_off_p1", "Msource_on_p0", "Mor_p0", "Menable_p", "Mout_p",
     "Mdivider_switch_1", "Mdivider_switch_3", "Mdivider_switch_5", 92.0),
    ("vss", "met2", 4.84, "Msource_dump", "Msource_off_n", "Msource_on_n0", "Msource_on_n2", "Mor_n0", "Mor_n1",
     "Menable_n", "Mout_n", 94.6),

    # logic channel
    ("source_off", "met2", 6.955, "Msource_switch", "Msource_off_n", "Msource_off_p", "Mdump_off_n1",
     "Mdump_off_p1"),
    ("hyst_on_b", "met2", 6.955, "Msource_on_n0", "Msource_on_p0", "Mhyst_inv_n", "Mhyst_inv_p"),
    ("top", "met2", 6.955, *DIVIDER_SWITCH, 90.9),
    ("dump_off", "met2", 7.455, "Msource_dump", "Mdump_off_n0", "Mdump_off_p0"),
    ("preset_int", "met2", 7.455, "Msource_on_n1", "Msource_on_p1", "Mor_n0", "Mor_p0"),
    ("good", "met2", 7.455, "Mor_n1", "Mor_p1"),
    ("ov_hyst_on", "met2", 7.455, "Mhyst_inv_n", "Mhyst_inv_p"),
    ("source_on", "met2", 7.955, "Msource_off_n", "Msource_off_p", "Msource_on_n0", "Msource_on_n1",
     "Msource_on_p2"),
    ("good_b", "met2", 7.955, "Mor_n1", "Mor_p1", "Mout_n", "Mout_p"),
    ("en", "met2", 8.455, "Mdump_off_n0", "Mdump_off_p0", "Menable_n", "Menable_p"),
    ("ov_good", "met2", 8.455, "Mout_n", "Mout_p"),
    ("ladder_top", "met2", 8.955, OV_LADDER_TOP_X, "Msource_switch"),
    ("en_b", "met2", 8.955, "Msource_on_n2", "Msource_on_p2", "Menable_n", "Menable_p", *DIVIDER_SWITCH),
]

OV_HYSTERESIS_LANDINGS = {
    "pbias": [(17.6, 0.215)],
    "vdd": [(1.6, 14.88), (92.0, 14.88)],
    "vss": [(94.6, 4.84)],
    "top": [(90.9, 6.955)],
    "preset_int": [(78.6, 7.455)],
    "good": [(80.55, 7.455)],
    "ov_hyst_on": [(82.85, 7.455)],
    "en": [(76.0, 8.455)],
    "ov_good": [(83.95, 8.455)],
    "ladder_top": [(OV_LADDER_TOP_X, 8.955)],
}


def ovhysteresis(sheet):
    # source strings and their dummies, each vdd terminal tied to the n-tap above its row
    series_rows(sheet, SOURCE_ROWS, "pbias", "n", "vdd")

    # control logic with its p-tap and well
    for x, y, model, w, l, devices, nets in OV_LOGIC:
        pmos = model.startswith("pfet")
        mos(sheet, x, y, model, w, l, devices, nets, top_gates=() if pmos else devices,
            gap=0.065 if l >= 0.5 else 0.24)
        rail, rail_y = ("vdd", SOURCE_ROWS[-1][1] + 0.205) if pmos else ("vss", OV_LOGIC_TAP[2] + 0.205)
        for i, device in enumerate(devices):
            if rail in (nets[2 * i], nets[2 * i + 2]):
                strap(sheet, device, rail, rail_y)
    tap(sheet, *OV_LOGIC_TAP, "p", "vss", [])
    for well in OV_WELLS:
        sheet.box("nwell", *well)

    for net, layer, track, *ends in OV_HYSTERESIS_WIRES:
        wire(sheet, net, layer, track, *ends)
    return OV_HYSTERESIS_HEIGHT, {net: list(points) for net, points in OV_HYSTERESIS_LANDINGS.items()}


def centroids(row=STRING_ROW, groups=STRING_GROUPS):
    # each group's centroid from the row's centre in slots, each unit weighted by its length
    centre = (len(row) - 1) / 2
    units = []
    for index, entry in enumerate(row):
        if isinstance(entry[0], str):
            short = entry[0].startswith("Rstep") or entry[0] in ("Rdummy_top", "Rdummy_bottom")
            units.append((index, entry[0], UNIT_L if short else BIG_L))
        else:
            units += [(index, unit[0], UNIT_L) for unit in entry if unit]
    offsets = {}
    for group, prefix in groups.items():
        members = [(index, length) for index, device, length in units if device.startswith(prefix)]
        offsets[group] = sum(index * length for index, length in members) / sum(length for _, length in members) - centre
    return offsets


def write_lef(path, name, regions, pins, width, height, outputs):
    names = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3"}
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', f"MACRO {name}",
             "  CLASS BLOCK ;", f"  FOREIGN {name} 0 0 ;", "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;"]
    rect = lambda box: f"        RECT {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f} ;"
    for net in sorted(pins):
        use = {"vdd": "POWER", "vss": "GROUND"}.get(net, "SIGNAL")
        direction = "OUTPUT" if net in outputs else "INOUT" if use != "SIGNAL" else "INPUT"
        lines += [f"  PIN {net}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, box in pins[net]:
            lines += [f"      LAYER {names[layer]} ;", rect(box)]
        lines += ["    END", f"  END {net}"]

    # everything that is not a pin is an obstruction, shape by shape
    lines.append("  OBS")
    for layer in names:
        pinned = db.Region()
        for net in pins:
            for pin_layer, box in pins[net]:
                if pin_layer == layer:
                    pinned.insert(box.to_itype(0.001))
        rest = regions[layer] - pinned
        lines.append(f"    LAYER {names[layer]} ;")
        for polygon in rest.each():
            for piece in polygon.decompose_trapezoids():
                lines.append("  " + rect(piece.bbox().to_dtype(0.001)))
    lines += ["  END", f"END {name}", "END LIBRARY"]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


# the cell from the bottom up, between the vss and vdd rails, with each edge wire ending on the edge
EDGE = 0.16
RAIL = 1.4
H, C, S = 1.8, 30.8, 43.5
HEIGHT = round(S + STRING_HEIGHT + 1.6, 3)
VSS_RAIL, VDD_RAIL = RAIL / 2, HEIGHT - RAIL / 2

# The wires between the blocks, in the channel over the hysteresis block, the channel over the
# comparator, and in met3 across the blocks between landings, as (net, layer, track, from, to).
# H, C and S are the bottoms of the hysteresis block, the comparator and the string. Every port
# leaves the cell on met2 at its left or right edge. Over the comparator, vref and tap run as
# mirror images about the input pair's axis, tap's half ending open at the right edge.
CELL_WIRES = [
    # over the hysteresis block
    ("vdd", "met2", 26.8, 1.6, 3.0), ("vdd", "met2", 26.8, 83.0, 83.8),
    ("vss", "met2", 27.5, 0.4, 2.0), ("vss", "met2", 27.5, 84.0, 84.9),
    ("nbias", "met2", 28.2, EDGE, 17.6), ("hyst_sel", "met2", 28.2, 63.7, WIDTH - EDGE),
    ("pbias", "met2", 28.9, EDGE, 17.4), ("preset_int", "met2", 28.9, 67.0, WIDTH - EDGE),
    ("good", "met2", 29.6, 7.15, 74.1), ("hyst_on", "met2", 29.6, 76.6, WIDTH - EDGE),
    ("en", "met2", 30.3, EDGE, 75.1), ("cmp_good", "met2", 30.3, 77.7, WIDTH - EDGE),
    ("pbias", "met2", 26.8, 15.0, 81.8),

    # over the comparator
    ("vref", "met2", 41.2, EDGE, 41.52), ("tap", "met2", 41.2, TAP_X, WIDTH - EDGE - 0.5),
    ("ladder_top", "met2", 41.9, 63.8, 65.0),
    ("top", "met2", 42.6, 3.8, 80.1),
    ("vss", "met2", 43.3, 61.4, 84.0),

    # supplies
    ("vss", "met3", 0.4, VSS_RAIL, H + 0.215), ("vss", "met3", 0.4, H + 23.975, 27.5),
    ("vss", "met3", 84.9, VSS_RAIL, H + 13.935), ("vss", "met3", 84.9, H + 13.935, 27.5),
    ("vss", "met3", 2.0, 27.5, C + 0.34), ("vss", "met3", 2.0, C + 0.34, S + 0.5),
    ("vss", "met3", 84.0, 27.5, C + 0.34), ("vss", "met3", 84.0, C + 0.34, 43.3), ("vss", "met3", 84.0, 43.3, S + 0.5),
    ("vss", "met3", 61.4, 43.3, S + 8.26),
    ("vdd", "met3", 1.6, H + 23.975, 26.8), ("vdd", "met3", 83.8, H + 23.975, 26.8),
    ("vdd", "met3", 83.8, H + 2.68, H + 23.975),
    ("vdd", "met3", 3.0, 26.8, C + 8.625), ("vdd", "met3", 3.0, C + 8.625, VDD_RAIL),
    ("vdd", "met3", 83.0, 26.8, C + 8.625), ("vdd", "met3", 83.0, C + 8.625, VDD_RAIL),
    ("vdd", "met3", 58.5, S + 15.2, VDD_RAIL),

    # bias, enable and the comparator's output
    ("nbias", "met3", 17.6, H + 0.215, 28.2), ("nbias", "met3", 16.1, 28.2, C + 3.535),
    ("pbias", "met3", 17.4, 28.9, C + 5.665),
    ("pbias", "met3", 15.0, 26.8, 28.9), ("pbias", "met3", 81.8, H + 3.335, 26.8),
    ("en", "met3", 75.1, H + 16.55, 30.3), ("en", "met3", 5.75, 30.3, C + 3.035),
    ("good", "met3", 74.1, H + 16.55, 29.6), ("good", "met3", 7.15, 29.6, C + 4.535),

    # hysteresis controls and output
    ("hyst_sel", "met3", 63.7, H + 16.05, 28.2), ("preset_int", "met3", 67.0, H + 17.05, 28.9),
    ("hyst_on", "met3", 76.6, H + 16.55, 29.6), ("cmp_good", "met3", 77.7, H + 16.55, 30.3),

    # string ends, and the comparator's inputs
    ("ladder_top", "met3", 65.0, H + 16.55, 41.9), ("ladder_top", "met3", 63.8, 41.9, S + 41.0),
    ("top", "met3", 80.1, H + 17.05, 42.6), ("top", "met3", 3.8, 42.6, S + 42.4),
    ("tap", "met3", TAP_X, C + 8.125, 41.2), ("tap", "met3", TAP_X, 41.2, S + 17.8),
    ("vref", "met3", 41.52, C + 3.535, 41.2),
]
PORTS = ["vref", "trim4", "trim3", "trim2", "trim1", "trim0", "hyst_sel", "hyst_on", "preset_int", "en",
         "pbias", "nbias", "cmp_good", "vdd", "vss"]


def draw(name, blocks, wires, ports, outputs, width, height, folder, stubs=()):
    sheet = Sheet(name)
    landings = {}
    for block, (x, y), rename in blocks:
        sheet.origin, sheet.rename = (x, y), rename
        _, points = block(sheet)
        for net, xy in points.items():
            landings.setdefault(rename.get(net, net), set()).update((snap(x + px), snap(y + py)) for px, py in xy)
    sheet.origin, sheet.rename = (0.0, 0.0), {}
    vss_rail, vdd_rail = RAIL / 2, height - RAIL / 2

    # every met3 end meets a landing of its net or a met2 wire of this list
    tracks = {(net, snap(track)) for net, layer, track, *_ in wires if layer == "met2"}
    for net, layer, track, *ends in wires:
        if layer == "met3":
            for y in ends:
                assert (snap(track), snap(y)) in landings.get(net, ()) or (net, snap(y)) in tracks \
                    or y in (vss_rail, vdd_rail), f"{net} met3 at x {track} ends on nothing at y {y}"
        wire(sheet, net, layer, track, *ends)

    # met3 lines that end open, drawn without a via at either end
    for net, layer, track, y1, y2 in stubs:
        sheet.box(layer, track - 0.2, y1 - 0.2, track + 0.2, y2 + 0.2)

    # rails and edge pins
    for net, y1 in (("vss", 0.0), ("vdd", height - RAIL)):
        for layer in ("met2", "met3"):
            port(sheet, net, layer, 0.0, y1, width, y1 + RAIL)
        for i in range(int((width - 2.0) / 2.0) + 1):
            sheet.square("via2", 1.0 + 2.0 * i, y1 + RAIL / 2, 0.1)
    for net, layer, track, start, end in wires:
        if layer == "met2" and (EDGE in (start, end) or width - EDGE in (start, end)):
            x = 0.0 if start == EDGE else width - 0.5
            port(sheet, net, "met2", x, track - 0.15, x + 0.5, track + 0.15)
    sheet.box("boundary", 0.0, 0.0, width, height)

    layout, cell, regions = build(sheet)
    named = {net for net, *_ in sheet.pins}
    assert named == set(ports), f"ports without a pin: {set(ports) - named}"
    box = cell.dbbox()
    assert [round(v, 3) for v in (box.left, box.bottom, box.right, box.top)] == [0.0, 0.0, width, height], box
    (folder / "gds").mkdir(parents=True, exist_ok=True)
    layout.write(str(folder / "gds" / f"{name}.gds"))
    pins = {}
    for net, layer, box in sheet.pins:
        pins.setdefault(net, []).append((layer, box))
    write_lef(folder / "lef" / f"{name}.lef", name, regions, pins, width, height, outputs)
    print(f"{name} {width:.2f} x {height:.2f} um, {width * height:.0f} um²")


def core(folder):
    blocks = [(hysteresis, (0.0, H), {}), (comparator, (0.0, C), {}), (string, (0.0, S), {})]
    draw("lgw_core", blocks, CELL_WIRES, PORTS, {"cmp_good"}, WIDTH, HEIGHT, folder)
    for group, offset in centroids().items():
        print(f"{group} centroid {offset:+.2f} slots from the string row's centre")


# The overvoltage cell, as lgw_core's, with the comparator centred on the cell so that the tap and
# vref lines are mirror images about its pair's axis. The comparator's inputs are exchanged, so its
# tap input takes vref and its vref input the overvoltage tap.
OV_WIDTH = 95.2
OV_COMPARATOR_X = (OV_WIDTH - WIDTH) / 2
OV_H, OV_C, OV_S = 1.8, 21.0, 33.0
OV_HEIGHT = round(OV_S + OV_STRING_HEIGHT + 1.6, 3)
OV_VDD_RAIL = OV_HEIGHT - RAIL / 2

OV_CELL_WIRES = [
    # over the hysteresis block
    ("vdd", "met2", 17.7, 1.6, 7.8), ("good", "met2", 17.7, 11.95, 80.55), ("vdd", "met2", 17.7, 87.8, 92.0),
    ("vss", "met2", 18.4, 0.6, 6.8), ("vss", "met2", 18.4, 88.8, 94.6),
    ("nbias", "met2", 19.1, EDGE, 20.9), ("preset_int", "met2", 19.1, 78.6, OV_WIDTH - EDGE),
    ("pbias", "met2", 19.8, EDGE, 22.2), ("ov_hyst_on", "met2", 19.8, 82.85, OV_WIDTH - EDGE),
    ("en", "met2", 20.5, EDGE, 76.0), ("ov_good", "met2", 20.5, 83.95, OV_WIDTH - EDGE),

    # over the comparator, tap's half ending open at the left edge
    ("tap", "met2", 31.4, EDGE + 0.5, OV_TAP_X), ("vref", "met2", 31.4, 48.88, OV_WIDTH - EDGE),
    ("top", "met2", 32.1, 3.8, 90.9),
    ("vss", "met2", 32.8, 65.0, 93.6),

    # supplies
    ("vss", "met3", 0.6, VSS_RAIL, 18.4), ("vss", "met3", 6.8, 18.4, OV_C + 0.34),
    ("vss", "met3", 94.6, VSS_RAIL, OV_H + 4.84), ("vss", "met3", 94.6, OV_H + 4.84, 18.4),
    ("vss", "met3", 88.8, 18.4, OV_C + 0.34),
    ("vss", "met3", 2.4, 18.4, OV_S + 0.5), ("vss", "met3", 93.6, 18.4, 32.8), ("vss", "met3", 93.6, 32.8, OV_S + 0.5),
    ("vss", "met3", 65.0, 32.8, OV_S + 2.64),
    ("vdd", "met3", 1.6, OV_H + 14.88, 17.7), ("vdd", "met3", 92.0, OV_H + 14.88, 17.7),
    ("vdd", "met3", 7.8, 17.7, OV_C + 8.625), ("vdd", "met3", 7.8, OV_C + 8.625, OV_VDD_RAIL),
    ("vdd", "met3", 87.8, 17.7, OV_C + 8.625), ("vdd", "met3", 87.8, OV_C + 8.625, OV_VDD_RAIL),
    ("vdd", "met3", 62.1, OV_S + 9.58, OV_VDD_RAIL),

    # bias, enable and the comparator's output
    ("nbias", "met3", 20.9, 19.1, OV_C + 3.535),
    ("pbias", "met3", 17.6, OV_H + 0.215, 19.8), ("pbias", "met3", 22.2, 19.8, OV_C + 5.665),
    ("en", "met3", 76.0, OV_H + 8.455, 20.5), ("en", "met3", 10.55, 20.5, OV_C + 3.035),
    ("good", "met3", 80.55, OV_H + 7.455, 17.7), ("good", "met3", 11.95, 17.7, OV_C + 4.535),

    # hysteresis controls and output
    ("preset_int", "met3", 78.6, OV_H + 7.455, 19.1), ("ov_hyst_on", "met3", 82.85, OV_H + 7.455, 19.8),
    ("ov_good", "met3", 83.95, OV_H + 8.455, 20.5),

    # string ends, and the comparator's inputs
    ("ladder_top", "met3", OV_LADDER_TOP_X, OV_H + 8.955, OV_S + UPPER_TRACK),
    ("top", "met3", 90.9, OV_H + 6.955, 32.1), ("top", "met3", 3.8, 32.1, OV_S + JUMP_TRACK),
    ("tap", "met3", OV_TAP_X, OV_C + 3.535, 31.4), ("tap", "met3", OV_TAP_X, 31.4, OV_S + 12.18),
    ("vref", "met3", 48.88, OV_C + 8.125, 31.4),
]
# vref's line runs on past its channel as long as the tap's line from its landing to the tree
OV_CELL_STUBS = [("vref", "met3", 48.88, 31.4, OV_S + 12.18 + 8.125 - 3.535)]
OV_PORTS = ["vref", "ovtrim4", "ovtrim3", "ovtrim2", "ovtrim1", "ovtrim0", "ov_hyst_on", "preset_int", "en",
            "pbias", "nbias", "ov_good", "vdd", "vss"]


# The comparator's poly plate takes vref here, while tap takes the clamp and the longer line to the
# tree, so this core lengthens the plate to the right by a piece in the comparator's frame.
OV_PLATE = (46.8, 7.96, 54.8, 8.9)


def ovplate(sheet):
    sheet.box("poly", *OV_PLATE)
    return 0.0, {}


def ovcore(folder):
    blocks = [(ovhysteresis, (0.0, OV_H), {}),
              (comparator, (OV_COMPARATOR_X, OV_C), {"tap": "vref", "vref": "tap"}),
              (ovplate, (OV_COMPARATOR_X, OV_C), {}),
              (ovstring, (0.0, OV_S), {})]
    draw("lgw_ovcore", blocks, OV_CELL_WIRES, OV_PORTS, {"ov_good"}, OV_WIDTH, OV_HEIGHT, folder, OV_CELL_STUBS)
    for group, offset in centroids(OV_STRING_ROW, OV_STRING_GROUPS).items():
        print(f"{group} centroid {offset:+.2f} slots from the string row's centre")


def main(folder=ROOT / "build"):
    core(folder)
    ovcore(folder)


if __name__ == "__main__":
    main()
