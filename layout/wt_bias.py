"""Layout of wt_bias from the kit's PCells: usage python3 layout/wt_bias.py build/gds/wt_bias.gds"""

import os
import sys

tech = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
os.environ["KLAYOUT_PATH"] = tech
sys.path[:0] = [tech + "/python", tech + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "m3pin": (30, 2), "m3label": (30, 25),
}

layout = db.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("wt_bias")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    box(name, x - half, y - half, x + half, y + half)


# PCells, one variant each
cache = {}


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in cache:
        cache[key] = layout.create_cell(kind, "SG13_dev", params)
    return cache[key]


def extent(cell, name):
    return db.Region(cell.begin_shapes_rec(layer[name])).bbox()


def span(item):
    """Length of an item along its row: its active, or the device it stands in for."""
    return item.get("span") or extent(item["cell"], "activ").width()


# Channels: one Metal3 bus a net at the left edge of each column, every row runs to its own.
# Buses of a net in both columns are joined by a Metal4 strap over the block.
BUS_PITCH = 600


class Channel:
    def __init__(self, x, nets, pitch=BUS_PITCH):
        self.nets = nets
        self.array_x = x + len(nets) * pitch + 1500
        self.bus_x = {net: self.array_x - 1500 - pitch * n for n, net in enumerate(nets)}
        self.span = {}


def via2_at(net, y):
    x = ch.bus_x[net]
    square("via2", x, y, 95)
    low, high = ch.span.get(net, (y, y))
    ch.span[net] = (min(low, y), max(high, y))


def m1_to_bus(net, y, x_from):
    x = ch.bus_x[net]
    box("m1", x - 200, y - 130, x_from, y + 130)
    square("via1", x, y, 95)
    square("m2", x, y, 195)
    via2_at(net, y)


def m2_to_bus(net, y, x_from):
    x = ch.bus_x[net]
    box("m2", x - 200, y - 100, x_from, y + 100)
    via2_at(net, y)


# Rows of devices
# Every strip of the bottom net (and every strip and gate of a dummy) drops to a Metal1 bar under
# the row. Other nets join on Metal2 tracks over the active area. The first gate group runs to the
# channel on Metal1 above the row, a second one on a Metal2 track above that.
GAP = 600


class Row:
    def __init__(self, y, items, tracks, bottom=None, extra=0, pmos=False):
        self.y = y
        self.items = items
        self.tracks = tracks
        self.bottom = bottom
        self.extra = extra
        self.pmos = pmos

    def height(self):
        w = max(item["cell_h"] for item in self.items)
        upper = self.upper_y(w) + 100 if self.groups_count() > 1 else self.gate_y(w) + 195
        return upper - (self.bottom_y() - 195)

    def gate_y(self, w):
        return w + 330 + self.extra

    def upper_y(self, w):
        return self.gate_y(w) + 520

    def bottom_y(self):
        return -330 - self.extra

    def groups_count(self):
        count, last = 0, None
        for item in self.items:
            if item["dummy"]:
                last = None
            elif item["gate"] != last:
                count, last = count + 1, item["gate"]
        return count

    def draw(self):
        y0 = self.y
        x = ch.array_x
        strips = []
        fingers = []
        for item in self.items:
            cell = item["cell"]
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y0)))
            metal = sorted({(s.bbox().center().x) for s in cell.each_shape(layer["m1"]) if s.bbox().height() >= item["cell_h"] - 5})
            assert len(metal) == len(item["nets"]), (item, metal)
            for sx, net in zip(metal, item["nets"]):
                strips.append((x + sx, "dummy" if item["dummy"] else net))
            polys = sorted({(s.bbox().left, s.bbox().right) for s in cell.each_shape(layer["poly"])})
            for left, right in polys:
                fingers.append((x + left, x + right, item))
            x += span(item) + GAP
        self.right = x - GAP
        w = max(item["cell_h"] for item in self.items)
        yg, yb, yu = y0 + self.gate_y(w), y0 + self.bottom_y(), y0 + self.upper_y(w)

        # bottom bar: bottom net and dummies
        dropped = [sx for sx, net in strips if net in ("dummy", self.bottom)]
        dropped += [(left + right) // 2 for left, right, item in fingers if item["dummy"]]
        if dropped:
            for sx, net in strips:
                if net in ("dummy", self.bottom):
                    box("m1", sx - 80, yb, sx + 80, y0)
            for left, right, item in fingers:
                if item["dummy"]:
                    centre = (left + right) // 2
                    box("poly", min(left, centre - 150), yb - 150, max(right, centre + 150), y0 - 180)
                    square("cont", centre, yb, 80)
            x_left = min(dropped) - 80
            box("m1", x_left, yb - 130, max(dropped) + 80, yb + 130)
            m1_to_bus(self.bottom, yb, x_left)

        # gate groups above the row; a dummy splits a group
        groups = []
        previous = None
        for left, right, item in fingers:
            if item["dummy"]:
                previous = None
                continue
            if groups and previous is not None and groups[-1][0] == item["gate"]:
                groups[-1][2] = right
            else:
                groups.append([item["gate"], left, right])
            previous = item
        assert len(groups) <= 2, [g[0] for g in groups]
        for n, (net, left, right) in enumerate(groups):
            if right - left < 300:
                centre = (left + right) // 2
                left, right = centre - 150, centre + 150
            box("poly", left, y0 + w + 180, right, yg + 150)
            for f_left, f_right, f_item in fingers:
                if not f_item["dummy"] and left <= f_left and f_right <= right and f_item["cell_h"] < w:
                    box("poly", f_left, y0 + f_item["cell_h"] + 180, f_right, y0 + w + 180)
            for f_left, f_right, f_item in fingers:
                if f_item["dummy"] or f_left < left or f_right > right:
                    continue
                square("cont", (f_left + f_right) // 2, yg, 80)
            centre = (left + right) // 2
            box("m1", min(left, centre - 200), yg - 130, max(right, centre + 200), yg + 130)
            if n == 0:
                m1_to_bus(net, yg, left)
            else:
                square("via1", centre, yg, 95)
                box("m2", centre - 100, yg - 145, centre + 100, yu + 100)
                m2_to_bus(net, yu, centre + 100)

        # Metal2 tracks
        spans = {}
        for sx, net in strips:
            if net in ("dummy", self.bottom):
                continue
            spans.setdefault(net, []).append(sx)
        intervals = []
        for net, xs in spans.items():
            left = ch.bus_x[net] - 200 if net in ch.bus_x else min(xs) - 150
            intervals.append((left, max(xs) + 150, net, xs))
        ends = [None] * len(self.tracks)
        for left, right, net, xs in sorted(intervals):
            for t, end in enumerate(ends):
                if end is None or end + 210 <= left:
                    ends[t] = right
                    break
            else:
                raise RuntimeError(f"no track for {net} at y {y0}")
            ty = y0 + self.tracks[t]
            for sx in xs:
                box("m1", sx - 105, ty - 215, sx + 105, ty + 215)
                box("m1", sx - 80, y0, sx + 80, ty)
                square("via1", sx, ty, 95)
            if net in ch.bus_x:
                m2_to_bus(net, ty, right)
            else:
                box("m2", left, ty - 100, right, ty + 100)

        # pSD over the whole pmos row, gate bars included
        if self.pmos:
            box("psd", ch.array_x - 180, y0 + min(-300, self.bottom_y() - 330), self.right + 180, y0 + max(w + 300, self.gate_y(w) + 330))


def device(kind, w, l, ng, nets, gate, dummy=False):
    cell = pcell(kind, w=w, l=l, ng=str(ng))
    return {"cell": cell, "cell_h": extent(cell, "activ").height(), "nets": nets, "gate": gate, "dummy": dummy}


def dummy(kind, w, l, ng, supply):
    return device(kind, w, l, ng, [supply] * (ng + 1), supply, dummy=True)


def poly_dummy(kind, w, l, supply):
    """An end dummy of a long-channel row: the device's gate poly alone, over field oxide, tied
    to the supply. It sits where a dummy device would, so the edge finger sees the same poly
    neighbour for the gate etch; it has no diffusion of its own."""
    source = pcell(kind, w=w, l=l, ng="1")
    key = ("poly_dummy", kind, w, l)
    if key not in cache:
        cache[key] = layout.create_cell(f"{kind}_poly_dummy_{len(cache)}")
        for shape in source.each_shape(layer["poly"]):
            cache[key].shapes(layer["poly"]).insert(shape.bbox())
    return {"cell": cache[key], "cell_h": extent(source, "activ").height(), "span": extent(source, "activ").width(),
            "nets": [], "gate": supply, "dummy": True}


def dummy_row(items, supply):
    """A row of dummies, device for device like the live row beside it."""
    return [dict(item, nets=[supply] * len(item["nets"]), gate=supply, dummy=True) for item in items]


def stack_nets(count, ng, first, last, prefix):
    """Strip nets of a series stack: device k runs from node k-1 to node k."""
    nodes = [first] + [f"{prefix}{k}" for k in range(1, count)] + [last]
    nets = []
    for k in range(count):
        nets.append([nodes[k] if s % 2 == 0 else nodes[k + 1] for s in range(ng + 1)])
    return nets


def pleg(name, drain, gate, width, ng, count, switch, switch_l, supply="vdd", off="vss"):
    items = [dummy("pmos", width, "0.36u", ng, supply)]
    for nets in stack_nets(count, ng, drain, f"{name}_n{count}", f"{name}_n"):
        items.append(device("pmos", width, "0.36u", ng, nets, gate))
    items.append(device("pmos", switch, switch_l, 1, [f"{name}_n{count}", supply], off))
    items.append(dummy("pmos", width, "0.36u", ng, supply))
    return items


def nleg(name, drain, gate, supply="vss", on="vdd"):
    items = [dummy("nmos", "4.2u", "1.24u", 2, supply)]
    for nets in stack_nets(8, 2, drain, f"{name}_n8", f"{name}_n"):
        items.append(device("nmos", "4.2u", "1.24u", 2, nets, gate))
    items.append(device("nmos", "0.36u", "0.13u", 1, [f"{name}_n8", supply], on))
    items.append(dummy("nmos", "4.2u", "1.24u", 2, supply))
    return items


def row_length(items):
    return sum(span(item) + GAP for item in items) - GAP


def ptap(y, length, net="vss"):
    cell = pcell("ptap1", w=f"{length / 1000:.3f}u", l="0.5u")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(ch.array_x, y)))
    m1_to_bus(net, y + 250, ch.array_x + 230)
    return y + 500


def ntap(y, length, net="vdd"):
    cell = pcell("ntap1", w=f"{length / 1000:.3f}u", l="1u")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(ch.array_x, y)))
    m1_to_bus(net, y + 500, ch.array_x + 230)
    return y + 1000


def stack_rows(y, rows, pitch_extra=250):
    for items, kwargs in rows:
        row = Row(0, items, **kwargs)
        row.y = y - (row.bottom_y() - 195)
        row.draw()
        y += row.height() + pitch_extra
    return y


# Left column: vn diode legs, the switches, then the vp diode and copy legs. The switches sit
# between the two arrays, which keeps the vp and gp buses short, and supply buses keep vp and vn
# apart in the channel.
ch = left = Channel(0, ["vdd", "vp", "vss", "vn", "fast", "gp", "slow", "gn"], pitch=1200)

# vn legs between dummy rows, leg 0 inside
ntracks = {"tracks": [200, 620, 1040], "bottom": "vss"}
nlegs = [nleg(name, "vn", gate) for name, gate in [("xnd2", "gn"), ("xnd0", "vn"), ("xnd1", "gn"), ("xnd3", "gn")]]
nrows = [dummy_row(nlegs[0], "vss")] + nlegs + [dummy_row(nlegs[-1], "vss")]
nlength = row_length(nlegs[0])
y = ptap(0, nlength)
y = stack_rows(y + 400, [(items, ntracks) for items in nrows])
y = ptap(y + 200, nlength)
switches_n = [
    ([device("nmos", "0.5u", "0.13u", 1, ["gn", "vss"], "fast")], {"tracks": [250], "bottom": "vss", "extra": 60}),
    ([device("nmos", "4u", "0.13u", 1, ["vn", "gn"], "slow")], {"tracks": [600, 1800]}),
    ([device("nmos", "4u", "0.13u", 1, ["vp", "gp"], "slow")], {"tracks": [600, 1800]}),
]
y = stack_rows(y + 400, switches_n)
y = ptap(y + 200, 12000)

y += 3000
nwell_bottom = y
y = ntap(y, 10000)
switches_p = [
    ([device("pmos", "4u", "0.13u", 1, ["vn", "gn"], "fast")], {"tracks": [600, 1800], "pmos": True}),
    ([device("pmos", "4u", "0.13u", 1, ["vp", "gp"], "fast")], {"tracks": [600, 1800], "pmos": True}),
    ([device("pmos", "0.5u", "0.13u", 1, ["gp", "vdd"], "slow")], {"tracks": [250], "bottom": "vdd", "extra": 60, "pmos": True}),
]
y = stack_rows(y + 600, switches_p)
box("nwell", left.array_x - 1000, nwell_bottom - 1000, left.array_x + 11000, y + 1000)

# vp diode (d) and copy (c) in one array, d c c d | c d d c by row between dummy rows, so both
# groups share one centroid and leg 0 of each sits in the middle
legs_bottom = y + 600
order = [("xpd1", "vp", "gp"), ("xpc1", "vn", "gp"), ("xpc2", "vn", "gp"), ("xpd0", "vp", "vp"),
         ("xpc0", "vn", "vp"), ("xpd2", "vp", "gp"), ("xpd3", "vp", "gp"), ("xpc3", "vn", "gp")]
ptracks = {"tracks": [400, 1000, 1600, 2200], "bottom": "vdd", "pmos": True}
# vp and copy legs (spice/wt_bias.spice): device width, fingers, stack count, switch W and L
VP_LEG = ("2.57u", 1, 5, "0.3u", "0.19u")
COPY_LEG = ("4.1u", 2, 4, "0.52u", "0.13u")
plegs = [pleg(name, drain, gate, *(VP_LEG if drain == "vp" else COPY_LEG))
         for name, drain, gate in order]
plength = max(row_length(items) for items in plegs)
y = ntap(legs_bottom, plength)
y = stack_rows(y + 600, [(items, ptracks) for items in [dummy_row(plegs[0], "vdd")] + plegs[:4]])
y = ntap(y + 600, plength)
y = stack_rows(y + 600, [(items, ptracks) for items in plegs[4:] + [dummy_row(plegs[-1], "vdd")]])
y = ntap(y + 600, plength)
box("nwell", left.array_x - 1000, legs_bottom - 1000, left.array_x + plength + 1000, y + 1000)
left_top = y + 1000

# Right column: input mirror, cascode, resistors and the range decode
ch = right = Channel(left.array_x + 51000, ["vss", "vdd", "mid", "vbn", "vcn", "ibias", "range", "slow", "fast"])

# Input mirror: rows of four 0.3u/16u fingers between dummy rows, with a dummy gate of poly alone
# at each row end. The end dummy's own active stood 0.6 um from the row's on an island of its
# own, so its diffusion did nothing for the edge finger, and at 16u a few nm of gate edge are
# nothing to the length; as a device of all-vss terminals it cost about 6% of a bench's CPU
# (doc/design_notes.md). The dummy rows keep their devices, which give the outer rows active
# neighbours. The finger count is the one in spice/wt_bias.spice and will move in steps of four
# when the current is centred. Substrate ties split the rows into groups of at most 12, so every
# row stays within LU.b's 20 um of a tie for any count.
MIRROR_FINGERS = 236
assert MIRROR_FINGERS % 4 == 0
mirror = [poly_dummy("nmos", "0.3u", "16u", "vss"),
          device("nmos", "1.2u", "16u", 4, ["vss" if s % 2 == 0 else "mid" for s in range(5)], "vbn"),
          poly_dummy("nmos", "0.3u", "16u", "vss")]
mirror_rows = [dummy_row(mirror, "vss")] + [mirror] * (MIRROR_FINGERS // 4) + [dummy_row(mirror, "vss")]
mirror_groups = -(-len(mirror_rows) // 12)
mirror_length = row_length(mirror)
mtracks = {"tracks": [150], "bottom": "vss", "extra": 60}
y = ptap(0, mirror_length)
for group in range(mirror_groups):
    rows = mirror_rows[len(mirror_rows) * group // mirror_groups:len(mirror_rows) * (group + 1) // mirror_groups]
    y = stack_rows(y + 400, [(items, mtracks) for items in rows])
    y = ptap(y + 200, mirror_length)

cascode = [device("nmos", "40u", "4u", 4, ["mid", "vbn", "mid", "vbn", "mid"], "vcn")]
y = stack_rows(y + 600, [(cascode, {"tracks": [2000, 4000, 6000, 8000]})])
y = ptap(y + 600, 20000)

# resistors lying along x; R90 puts the far head (y = l + 130..430) at x = -(l + 430)..-(l + 130)
for name, length, left_net, right_net in [("xrset", "35u", "vbn", "ibias"), ("xrfilt", "8u", "vcn", "ibias")]:
    cell = pcell("rppd", w="0.5u", l=length, b="0")
    body = int(float(length[:-1]) * 1000)
    x0 = ch.array_x + body + 1500
    yc = y + 1500
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, db.Vector(x0, yc - 250))))
    m1_to_bus(left_net, yc, x0 - body - 280)
    square("via1", x0 + 280, yc, 95)
    box("m2", x0 + 180, yc - 145, x0 + 380, yc + 900)
    m2_to_bus(right_net, yc + 800, x0 + 380)
    y = yc + 1000

# range decode: two kit inverters, one above the other
inverter = layout.create_cell("sg13g2_inv_1")
stdcells = db.Layout()
stdcells.read(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
inverter.copy_tree(stdcells.cell("sg13g2_inv_1"))
y += 2500
for input_net, output_net in [("range", "slow"), ("slow", "fast")]:
    x = ch.array_x
    top.insert(db.CellInstArray(inverter.cell_index(), db.Trans(x, y)))
    m1_to_bus("vss", y, x)
    m1_to_bus("vdd", y + 3780, x)
    square("via1", x + 465, y + 1685, 95)
    m2_to_bus(input_net, y + 1685, x + 620)
    square("via1", x + 970, y + 2600, 95)
    m2_to_bus(output_net, y + 2600, x + 1120)
    y += 6000

# buses, straps between the columns, port labels
# A strap sits where both buses of its net already reach, or else at the nearer end, so no bus
# runs further than its own rows need.
used = []
for net in [net for net in left.nets if net in right.nets]:
    (low_left, high_left), (low_right, high_right) = left.span[net], right.span[net]
    if max(low_left, low_right) <= min(high_left, high_right):
        ys = min(high_left, high_right)
    else:
        ys = high_left if high_left < low_right else low_left
    while any(abs(ys - other) < BUS_PITCH for other in used):
        ys -= BUS_PITCH
    used.append(ys)
    box("m4", left.bus_x[net] - 200, ys - 150, right.bus_x[net] + 200, ys + 150)
    for channel in (left, right):
        square("via3", channel.bus_x[net], ys, 95)
        low, high = channel.span[net]
        channel.span[net] = (min(low, ys), max(high, ys))
for channel in (left, right):
    for net, (low, high) in channel.span.items():
        x = channel.bus_x[net]
        box("m3", x - 150, low - 250, x + 150, high + 250)
ports = {"vp": left, "vn": left, "vdd": left, "vss": left, "ibias": right, "vbn": right, "vcn": right, "range": right}
for net, channel in ports.items():
    low, high = channel.span[net]
    x, yl = channel.bus_x[net], (low + high) // 20 * 10
    box("m3pin", x - 150, yl - 150, x + 150, yl + 150)
    top.shapes(layer["m3label"]).insert(db.Text(net, x, yl))

os.makedirs(os.path.dirname(os.path.abspath(sys.argv[1])), exist_ok=True)
layout.write(sys.argv[1])
print(f"{sys.argv[1]}: {top.bbox().width() / 1000:.1f} x {top.bbox().height() / 1000:.1f} um")
