"""Draws the delay line wt_line: one row for cs, c0 to c17 and one beside it for rs, r1, r2."""
import os
import sys

tech = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
os.environ["KLAYOUT_PATH"] = tech
sys.path[:0] = [tech + "/python", tech + "/python/pycell4klayout-api/source/python"]
import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ACTIV, GATPOLY, CONT, PSD, METAL1, VIA1, METAL2, VIA2, METAL3, NWELL = (
    (1, 0), (5, 0), (6, 0), (14, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0))
LABEL = {METAL1: (8, 25), METAL2: (10, 25)}

# cell pitch and height, um
WIDTH = 3.2
HEIGHT = 11.2
ROW_GAP = 0.8

# horizontal bands, bottom and top in um
VSS_RAIL = (0.0, 0.84)
VN_LINE = (1.07, 1.37)
NN_BAND = (2.85, 3.05)
IN_BAND = (3.27, 3.53)
NP_BAND = (3.75, 3.95)
VP_LINE = (9.18, 9.48)
VDD_RAIL = (9.8, 11.0)

# device origins in the cell: switches on the left, limiters on the right so that both
# drains on the output lie at the right, joined by the output stub
PS_AT, PL_AT = (0.23, 4.2), (2.02, 4.2)
NS_AT = (0.23, 1.6)
# PMOS switch, as in spice/wt_osi.spice; its source strips run up to the vdd rail from its top
PS_W = 3.5
PS_TOP = PS_AT[1] + PS_W / 2
# NMOS limiter, as in spice/wt_osi.spice; its drain contact lies 0.11 um past the gate
NL_W, NL_L = 2.0, 0.65
# The limiter's top is level with the output stub, so its own drain strip reaches the stub and
# the cell keeps its height. In a dummy that strip faces the next cell's input band unjoined, so
# it keeps the 0.18 um Metal1 space to the cell's edge, and the switches moved 0.07 um left.
NL_AT = (1.76, IN_BAND[1] - NL_W)
NL_GATE = NL_AT[0] + 0.34
NL_DRAIN = NL_GATE + NL_L + 0.11


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(left, bottom, right, top))


def via1(cell, x, y):
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via2(cell, x, y):
    box(cell, VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def poly_contact(cell, x, y):
    box(cell, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def devices(layout):
    specs = {"ps": ("pmos", {"w": f"{PS_W:g}u", "l": "0.13u", "ng": "2"}),
             "pl": ("pmos", {"w": "4.8u", "l": "0.24u", "ng": "1"}),
             "nl": ("nmos", {"w": f"{NL_W}u", "l": f"{NL_L}u", "ng": "1"}),
             "ns": ("nmos", {"w": "2u", "l": "0.13u", "ng": "2"}),
             "ptap": ("ptap1", {"w": f"{WIDTH}u", "l": "0.6u"}),
             "ntap": ("ntap1", {"w": f"{WIDTH}u", "l": "1u"})}
    return {key: layout.create_cell(name, "SG13_dev", params) for key, (name, params) in specs.items()}


def limiter_gates(cell):
    """Gate contacts beyond the limiters' far ends: the PMOS one widens only clear of the drain contacts."""
    box(cell, GATPOLY, 2.36, 9.0, 2.6, 9.48)
    box(cell, GATPOLY, 2.33, 9.18, 2.63, 9.48)
    poly_contact(cell, 2.48, 9.33)
    box(cell, GATPOLY, NL_GATE, 1.05, NL_GATE + NL_L, NL_AT[1])
    poly_contact(cell, 2.4, 1.22)


def common(cell, parts):
    """Devices, taps, wells, implant and the supply rails, the same in a working cell and a dummy."""
    for key, at in (("ps", PS_AT), ("pl", PL_AT), ("ns", NS_AT), ("nl", NL_AT),
                    ("ptap", (0, 0.12)), ("ntap", (0, 9.9))):
        cell.insert(db.DCellInstArray(parts[key].cell_index(), db.DTrans(*at)))

    # one well and one pSD over the row, 0.2 um past the cell so that neighbours merge
    box(cell, NWELL, -0.2, 3.89, WIDTH + 0.2, 11.14)
    box(cell, PSD, -0.2, 3.9, WIDTH + 0.2, 9.3)

    box(cell, METAL1, 0, VSS_RAIL[0], WIDTH, VSS_RAIL[1])
    box(cell, METAL1, 0, VDD_RAIL[0], WIDTH, VDD_RAIL[1])
    box(cell, METAL2, 0, VN_LINE[0], WIDTH, VN_LINE[1])
    box(cell, METAL2, 0, VP_LINE[0], WIDTH, VP_LINE[1])

    # switch sources to the rails
    for x in (0.3, 1.32):
        box(cell, METAL1, x, PS_TOP, x + 0.16, VDD_RAIL[0])
        box(cell, METAL1, x, VSS_RAIL[1], x + 0.16, 1.6)


def draw_osi(layout, parts):
    cell = layout.create_cell("wt_osi")
    common(cell, parts)

    # input: both switch gates joined in poly, contact between the fingers, band to the left edge
    for x in (0.57, 1.08):
        box(cell, GATPOLY, x, 2.6, x + 0.13, 4.2)
    box(cell, GATPOLY, 0.57, 3.25, 1.21, 3.55)
    poly_contact(cell, 0.89, 3.4)
    box(cell, METAL1, 0, IN_BAND[0], 1.02, IN_BAND[1])

    # np and nn: switch drain to limiter source
    box(cell, METAL1, 0.81, NP_BAND[0], 0.97, 4.2)
    box(cell, METAL1, 2.09, NP_BAND[0], 2.25, 4.2)
    box(cell, METAL1, 0.81, NP_BAND[0], 2.25, NP_BAND[1])
    box(cell, METAL1, 0.81, 2.6, 0.97, NN_BAND[1])
    box(cell, METAL1, 0.81, NN_BAND[0], NL_AT[0] + 0.23, NN_BAND[1])

    # output: a strip down from the PMOS limiter's drain, and the stub to the right edge over the
    # NMOS limiter's drain strip
    box(cell, METAL1, 2.71, IN_BAND[0], 2.87, 4.2)
    box(cell, METAL1, 2.71, IN_BAND[0], WIDTH, IN_BAND[1])

    # limiter gates to vp and vn
    limiter_gates(cell)
    box(cell, METAL1, 2.31, 9.19, 2.65, 9.47)
    via1(cell, 2.48, 9.33)
    box(cell, METAL1, 2.23, 1.08, 2.57, 1.36)
    via1(cell, 2.4, 1.22)
    return cell


def draw_dummy(layout, parts):
    """The same devices with every PMOS terminal on vdd and every NMOS terminal on vss."""
    cell = layout.create_cell("wt_osi_dummy")
    common(cell, parts)

    # switch gates: PMOS fingers up to a contact under the vdd rail, NMOS fingers down
    for x in (0.57, 1.08):
        box(cell, GATPOLY, x, PS_TOP, x + 0.13, PS_TOP + 0.5)
        box(cell, GATPOLY, x, 1.1, x + 0.13, 1.6)
    box(cell, GATPOLY, 0.57, PS_TOP + 0.25, 1.21, PS_TOP + 0.55)
    box(cell, GATPOLY, 0.57, 1.05, 1.21, 1.35)
    poly_contact(cell, 0.89, PS_TOP + 0.4)
    poly_contact(cell, 0.89, 1.2)
    box(cell, METAL1, 0.3, PS_TOP - 0.2, 1.48, VDD_RAIL[0])
    box(cell, METAL1, 0.3, VSS_RAIL[1], 1.48, 1.8)

    # limiters: gate pad and both strips under one plate on the rail
    limiter_gates(cell)
    box(cell, METAL1, 2.09, 8.8, 2.87, VDD_RAIL[0])
    box(cell, METAL1, NL_AT[0] + 0.07, VSS_RAIL[1], NL_DRAIN + 0.16, 1.8)
    return cell


def label(top, layer, text, x, y):
    top.shapes(top.layout().layer(*LABEL[layer])).insert(db.DText(text, db.DTrans(x, y)))


def strap(top, x, bottom, top_y, from_metal1):
    """A Metal3 strap from one row's line or rail to the other's."""
    box(top, METAL3, x - 0.15, bottom - 0.15, x + 0.15, top_y + 0.15)
    for y in (bottom, top_y):
        via2(top, x, y)
        if from_metal1:
            via1(top, x, y)
            box(top, METAL2, x - 0.15, y - 0.25, x + 0.15, y + 0.25)


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    parts = devices(layout)
    osi, dummy = draw_osi(layout, parts), draw_dummy(layout, parts)
    top = layout.create_cell("wt_line")

    # line row with a dummy at each end, reference row under the line's end (r2 under c17)
    line = ["dummy", "cs"] + [f"c{k}" for k in range(18)] + ["dummy"]
    reference = ["dummy", "rs", "r1", "r2", "dummy"]
    row_b = -(HEIGHT + ROW_GAP)
    first_b = len(line) - len(reference)
    places = [(name, column * WIDTH, 0.0) for column, name in enumerate(line)]
    places += [(name, column * WIDTH, row_b) for column, name in enumerate(reference, first_b)]
    for name, x, y in places:
        top.insert(db.DCellInstArray((dummy if name == "dummy" else osi).cell_index(), db.DTrans(x, y)))
    at = {name: (x, y) for name, x, y in places if name != "dummy"}

    # rows joined over the last dummy column
    x0 = (len(line) - 1) * WIDTH
    for k, (band, from_metal1) in enumerate(((VP_LINE, False), (VN_LINE, False),
                                             (VDD_RAIL, True), (VSS_RAIL, True))):
        y = sum(band) / 2
        strap(top, x0 + 0.55 + 0.7 * k, row_b + y, y, from_metal1)

    # ports
    for name, port in (("cs", "g0"), ("rs", "gr")):
        x, y = at[name]
        label(top, METAL1, port, x + 0.5, y + sum(IN_BAND) / 2)
    outputs = [(f"c{k}", f"tap{k}") for k in range(18)] + [("r1", "r1o"), ("r2", "rep")]
    for name, port in outputs:
        x, y = at[name]
        label(top, METAL1, port, x + NL_DRAIN + 0.08, y + 3.0)
    label(top, METAL2, "vp", WIDTH * 1.5, sum(VP_LINE) / 2)
    label(top, METAL2, "vn", WIDTH * 1.5, sum(VN_LINE) / 2)
    label(top, METAL1, "vdd", WIDTH * 1.5, sum(VDD_RAIL) / 2)
    label(top, METAL1, "vss", WIDTH * 1.5, sum(VSS_RAIL) / 2)

    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/wt_line.gds")
