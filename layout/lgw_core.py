from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/gds/lgw_core.gds"

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "res": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "met1_label": (68, 5),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "rpm": (86, 20),
    "hvtp": (78, 44), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}

# hysteresis sink strings, interleaved over the sink rows
SINK_STRINGS = [("Mbase_standard_", 12), ("Mbase_lvt_", 14), ("Mstep_standard_", 23), ("Mstep_lvt_", 24)]
SINK_ROWS = 4

BIG_L = 33.74
COLUMN = 0.6
DEVICE_GAP = 0.6
FLAVOUR_GAP = 1.2
RES_PITCH = 1.4
TRACK_PITCH = 0.7
TRUNK_PITCH = 0.8
CHANNEL_MARGIN = 0.9
FINGER_W = 4


def read_netlist(names):
    subckts, current = {}, None
    for name in names:
        text = (ROOT / "cells" / name).read_text().replace("\n+", " ")
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "MRX":
                current["lines"].append(words)
            elif current is not None and not words[0].startswith("."):
                raise ValueError(f"{name}: no drawing for {words[0]}")
    return subckts


def flatten(subckts, cell, prefix="", nets=None):
    ports = subckts[cell]["ports"]
    nets = nets or {p: p for p in ports}
    local = lambda n: nets.get(n, f"{prefix}{n}")
    devices = []
    for words in subckts[cell]["lines"]:
        plain = [w for w in words if "=" not in w]
        params = dict(w.split("=") for w in words if "=" in w)
        if words[0][0] == "X":
            inner = plain[-1]
            mapping = dict(zip(subckts[inner]["ports"], map(local, plain[1:-1])))
            devices += flatten(subckts, inner, f"{prefix}{plain[0].lower()}_", mapping)
            continue
        kind = "res" if words[0][0] == "R" else ("pmos" if "pfet" in plain[-1] else "nmos")
        terminals = ["a", "b"] if kind == "res" else ["d", "g", "s", "b"]
        devices.append({
            "name": words[0], "path": prefix + words[0], "kind": kind, "model": plain[-1],
            "nets": dict(zip(terminals, map(local, plain[1:5]))),
            "w": float(params["w"]), "l": float(params["l"]),
        })
    return devices


class Shapes:
    def __init__(self):
        self.boxes, self.pins = [], []

    def add(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, half):
        self.add(layer, x - half, y - half, x + half, y + half)

    def contact(self, x, y, net):
        self.square("mcon", x, y, 0.085)
        self.pins.append((net, x, y + 0.145))

    def bbox(self, layers=None):
        chosen = [b for b in self.boxes if layers is None or b[0] in layers]
        return (min(b[1] for b in chosen), min(b[2] for b in chosen),
                max(b[3] for b in chosen), max(b[4] for b in chosen))


def flavour(device):
    return next((f for f in ("lvt", "hvt") if device["model"].endswith(f)), "")


def draw_mos(shapes, x, device):
    w, l = device["w"], device["l"]
    nets = device["nets"]
    gap = max(0.055, COLUMN - l / 2 - 0.085)
    extension = gap + 0.235
    gate = x + extension + l / 2
    right = gate + l / 2 + extension
    shapes.add("diff", x, 0, right, w)

    # gate with its contact below the diffusion
    shapes.add("poly", gate - l / 2, -0.17, gate + l / 2, w + 0.13)
    pad = max(l / 2, 0.165)
    shapes.add("poly", gate - pad, -0.5, gate + pad, -0.17)
    shapes.add("npc", gate - 0.185, -0.52, gate + 0.185, -0.15)
    shapes.square("licon", gate, -0.335, 0.085)
    shapes.add("li", gate - 0.085, -0.505, gate + 0.085, -0.165)
    shapes.contact(gate, -0.335, nets["g"])

    # source and drain columns
    count = max(1, int((w + 0.03) / 0.34 + 1e-6))
    first = (w - (0.34 * count - 0.17)) / 2 + 0.085
    for side, net in ((-1, nets["s"]), (1, nets["d"])):
        column = gate + side * (l / 2 + gap + 0.085)
        for i in range(count):
            shapes.square("licon", column, first + 0.34 * i, 0.085)
        top = max(first + 0.34 * (count - 1) + 0.165, first + 0.275)
        shapes.add("li", column - 0.085, first - 0.165, column + 0.085, top)
        shapes.contact(column, first, net)
    return right


def draw_res(shapes, x, device):
    l = device["l"]
    shapes.add("poly", x - 0.175, -2.08, x + 0.175, l + 2.08)
    shapes.add("res", x - 0.175, 0, x + 0.175, l)
    for y1, y2 in ((-2.0, 0), (l, l + 2.0)):
        shapes.add("licon", x - 0.095, y1, x + 0.095, y2)
        shapes.add("li", x - 0.175, y1, x + 0.175, y2)
    shapes.contact(x, -1.915, device["nets"]["a"])

    # the top head comes down beside the body
    shapes.square("mcon", x, l + 1.915, 0.085)
    shapes.add("met1", x - 0.13, l + 1.77, x + 0.83, l + 2.06)
    shapes.pins.append((device["nets"]["b"], x + 0.7, l + 2.06))
    return x + RES_PITCH


def implant_band(shapes, layer, boxes, enclosure):
    region = db.Region()
    for x1, y1, x2, y2 in boxes:
        region.insert(db.DBox(x1 - enclosure, y1 - enclosure, x2 + enclosure, y2 + enclosure).to_itype(0.001))
    region = region.sized(300).sized(-300).merged()
    for polygon in region.each():
        box = polygon.bbox().to_dtype(0.001)
        shapes.add(layer, box.left, box.bottom, box.right, box.top)


def tap_line(shapes, x1, x2, y, vertical=False):
    if vertical:
        shapes.add("tap", y, x1, y + 0.41, x2)
        shapes.add("li", y + 0.12, x1 + 0.04, y + 0.29, x2 - 0.04)
    else:
        shapes.add("tap", x1, y, x2, y + 0.41)
        shapes.add("li", x1 + 0.04, y + 0.12, x2 - 0.04, y + 0.29)
    count = max(1, int(x2 - x1 - 0.24))
    for i in range(count + 1):
        along = round((x1 + 0.205 + (x2 - x1 - 0.41) * i / count) / 0.005) * 0.005
        shapes.square("licon", *((y + 0.205, along) if vertical else (along, y + 0.205)), 0.085)


def draw_row(devices, style):
    shapes = Shapes()
    if style == "res":
        x = 0.5
        for device in devices:
            x = draw_res(shapes, x, device)
        left, bottom, right, top = shapes.bbox(["poly"])
        for layer, margin in (("rpm", 0.3), ("psdm", 0.2), ("npc", 0.2)):
            shapes.add(layer, left - margin, bottom - margin, right + margin, top + margin)
        return shapes

    # wide devices are drawn as parallel fingers, which LVS merges again
    fingers = []
    for device in devices:
        count = -int(-device["w"] // FINGER_W)
        fingers += [dict(device, w=round(device["w"] / count / 0.005) * 0.005)] * count

    x, diffs, previous = 1.0, [], None
    for device in fingers:
        if previous is not None:
            x += DEVICE_GAP if flavour(device) == flavour(previous) else FLAVOUR_GAP
        start = x
        x = draw_mos(shapes, x, device)
        diffs.append((device, (start, 0, x, device["w"])))
        previous = device
    bodies = {d["nets"]["b"] for d in devices}
    assert len(bodies) == 1, f"one body net a row, found {bodies}"
    body = bodies.pop()
    pmos = devices[0]["kind"] == "pmos"
    implant, tap_implant = ("psdm", "nsdm") if pmos else ("nsdm", "psdm")
    implant_band(shapes, implant, [b for _, b in diffs], 0.125)
    for name in ("lvt", "hvt"):
        marked = [b for d, b in diffs if flavour(d) == name]
        if marked:
            implant_band(shapes, "lvtn" if name == "lvt" else "hvtp", marked, 0.18)
    height = max(d["w"] for d in fingers)

    # body tie, a strip above the row or a guard ring around it
    if style == "strip":
        y = height + 0.8
        tap_line(shapes, 0.1, x + 0.3, y)
        shapes.add(tap_implant, -0.025, y - 0.125, x + 0.425, y + 0.535)
        shapes.contact(0.4, y + 0.205, body)
        well = (-0.4, -0.8, x + 0.8, y + 0.71)
    else:
        x1, y1, x2, y2 = -0.2, -1.3, x + 1.0, height + 0.8
        tap_line(shapes, x1, x2, y1)
        tap_line(shapes, x1, x2, y2 - 0.41)
        tap_line(shapes, y1, y2, x1, vertical=True)
        tap_line(shapes, y1, y2, x2 - 0.41, vertical=True)
        shapes.add(tap_implant, x1 - 0.125, y1 - 0.125, x2 + 0.125, y1 + 0.535)
        shapes.add(tap_implant, x1 - 0.125, y2 - 0.535, x2 + 0.125, y2 + 0.125)
        shapes.add(tap_implant, x1 - 0.125, y1 - 0.125, x1 + 0.535, y2 + 0.125)
        shapes.add(tap_implant, x2 - 0.535, y1 - 0.125, x2 + 0.125, y2 + 0.125)
        shapes.contact(x1 + 0.205, y1 + 0.205, body)
        well = (x1 - 0.4, y1 - 0.4, x2 + 0.4, y2 + 0.4)
    if pmos:
        shapes.add("nwell", *well)
    return shapes


def symmetric_order(first, second):
    # mirror pairs shared out evenly, so that both strings have the array's centroid
    size = len(first) + len(second)
    kinds = [None] * size
    if size % 2:
        kinds[size // 2] = 0 if len(first) % 2 else 1
    pairs = size // 2
    second_pairs = len(second) // 2
    for k in range(pairs):
        pick = int((k + 1) * second_pairs / pairs) > int(k * second_pairs / pairs)
        kinds[k] = kinds[size - 1 - k] = int(pick)
    pools = [iter(first), iter(second)]
    return [next(pools[kind]) for kind in kinds]


def tree_order(switches, net):
    order = []
    for device in switches:
        if device["nets"]["s"] == net:
            order += tree_order(switches, device["nets"]["d"]) + [device]
    return order


def plan_rows(devices):
    placed = set()

    def take(select):
        chosen = [d for d in devices if d["path"] not in placed and select(d)]
        placed.update(d["path"] for d in chosen)
        return chosen

    big = take(lambda d: d["kind"] == "res" and d["l"] == BIG_L)
    dummies = [d for d in big if "dummy" in d["name"]]
    upper = [d for d in big if d["name"].startswith("Rtop")]
    lower = [d for d in big if d["name"].startswith("Rlow")]
    ladder = take(lambda d: d["kind"] == "res" and d["path"].startswith("xdivider_"))[::-1]

    by_name = {d["path"]: d for d in devices}
    units = [((u + 0.5) / count, s, by_name[f"{prefix}{u}"])
             for s, (prefix, count) in enumerate(SINK_STRINGS) for u in range(count)]
    sinks = [d for *_, d in sorted(units, key=lambda t: t[:2])]
    placed.update(d["path"] for d in sinks)
    share = -(-len(sinks) // SINK_ROWS)

    switches = take(lambda d: d["model"].endswith("nfet_01v8_lvt"))
    quad = take(lambda d: d["model"].endswith("pfet_01v8_lvt"))
    tree = tree_order(switches, "tap")
    assert len(tree) == len(switches), "the tap tree does not end on tap"

    rows = [(dummies[:1] + symmetric_order(upper, lower) + dummies[1:], "res"),
            (ladder, "res"),
            (tree, "strip"),
            (quad, "ring"),
            (take(lambda d: d["kind"] == "pmos"), "strip"),
            (take(lambda d: d["kind"] == "nmos"), "strip")]
    rows += [(sinks[i:i + share], "strip") for i in range(0, len(sinks), share)]
    rows.append((take(lambda d: d["kind"] == "res"), "res"))
    rows = [row for row in rows if row[0]]
    missing = [d["path"] for d in devices if d["path"] not in placed]
    assert not missing, f"devices without a row: {missing}"
    return rows


def pack(intervals):
    tracks, ends = {}, []
    for net, (low, high) in sorted(intervals.items(), key=lambda item: item[1]):
        slot = next((i for i, end in enumerate(ends) if end + 0.5 < low), len(ends))
        if slot == len(ends):
            ends.append(high)
        ends[slot] = high
        tracks[net] = slot
    return tracks, len(ends)


def main():
    subckts = read_netlist(["lgw_divider.sp", "lgw_comparator.sp", "lgw_core.sp"])
    ports = subckts["lgw_core"]["ports"]
    rows = [draw_row(devices, style) for devices, style in plan_rows(flatten(subckts, "lgw_core"))]

    # centre every row on the widest
    extents = [row.bbox() for row in rows]
    width = max(x2 - x1 for x1, _, x2, _ in extents)
    shifts = [round(((width - (x2 - x1)) / 2 - x1) / 0.01) * 0.01 for x1, _, x2, _ in extents]
    pins = [[(net, x + dx, y) for net, x, y in row.pins] for row, dx in zip(rows, shifts)]
    for row_pins in pins:
        xs = sorted(x for _, x, _ in row_pins)
        assert all(b - a >= 0.5 for a, b in zip(xs, xs[1:])), "two pins share a column"

    # one met3 trunk for each net that reaches more than one channel
    reach = {}
    for r, row_pins in enumerate(pins):
        for net, x, _ in row_pins:
            reach.setdefault(net, {}).setdefault(r, []).append(x)
    trunks = {}
    for net in sorted(reach, key=lambda n: -len(reach[n])):
        if len(reach[net]) < 2:
            continue
        span = (min(reach[net]), max(reach[net]))
        xs = sorted(x for xs in reach[net].values() for x in xs)
        target = round(xs[len(xs) // 2] / 0.1) * 0.1
        for k in range(2000):
            x = target + (k + 1) // 2 * TRUNK_PITCH * (1 if k % 2 else -1)
            if all(abs(x - tx) >= TRUNK_PITCH or ts[1] < span[0] or ts[0] > span[1]
                   for tx, ts in trunks.values()):
                break
        else:
            raise RuntimeError(f"no free column for the trunk of {net}")
        trunks[net] = (x, span)

    # stack rows and channels from the top down
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("lgw_core")
    index = {name: layout.layer(*number) for name, number in LAYERS.items()}
    draw = lambda layer, x1, y1, x2, y2: cell.shapes(index[layer]).insert(db.DBox(x1, y1, x2, y2))
    track_y, cursor, labelled = {}, 0.0, set()
    for r, (row, dx) in enumerate(zip(rows, shifts)):
        x1, bottom, x2, top = extents[r]
        dy = round((cursor - top) / 0.01) * 0.01
        for layer, bx1, by1, bx2, by2 in row.boxes:
            draw(layer, bx1 + dx, by1 + dy, bx2 + dx, by2 + dy)
        intervals = {}
        for net, x, _ in pins[r]:
            low, high = intervals.get(net, (x, x))
            intervals[net] = (min(low, x), max(high, x))
        for net in intervals:
            if net in trunks:
                tx = trunks[net][0]
                intervals[net] = (min(intervals[net][0], tx), max(intervals[net][1], tx))
        tracks, count = pack({n: (lo - 0.3, hi + 0.3) for n, (lo, hi) in intervals.items()})
        channel_top = bottom + dy - CHANNEL_MARGIN
        for net, (lo, hi) in intervals.items():
            y = channel_top - 0.15 - tracks[net] * TRACK_PITCH
            track_y[net, r] = y
            draw("met2", lo - 0.3, y - 0.15, hi + 0.3, y + 0.15)
        for net, x, ytop in pins[r]:
            y = track_y[net, r]
            draw("met1", x - 0.13, y - 0.16, x + 0.13, ytop + dy)
            draw("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            if net in ports and net not in labelled:
                cell.shapes(index["met1_label"]).insert(db.DText(net, db.DTrans(x, y)))
                labelled.add(net)
        cursor = channel_top - 0.3 - (count - 1) * TRACK_PITCH - CHANNEL_MARGIN

    for net, (x, span) in trunks.items():
        ys = [track_y[net, r] for r in reach[net]]
        draw("met3", x - 0.2, min(ys) - 0.2, x + 0.2, max(ys) + 0.2)
        for y in ys:
            draw("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    missing = set(ports) - labelled
    assert not missing, f"ports without a pin: {missing}"
    GDS.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(GDS))
    box = cell.dbbox()
    print(f"lgw_core {box.width():.2f} x {box.height():.2f} um, {len(trunks)} trunks")


if __name__ == "__main__":
    main()
