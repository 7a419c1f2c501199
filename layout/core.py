#!/usr/bin/env python3
import math
import os
import sys

import klayout.db as db

GRID = 0.005

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "rpm": (86, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "hvi": (75, 20),
    "hvntm": (125, 20),
}
LABELS = {  # text purpose, pin purpose
    "li": ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
}

# CUTS: size, spacing, enclosure below (side, end), enclosure above (side, end)
CUTS = {
    "mcon": (0.17, 0.19, (0.0, 0.0), (0.03, 0.06)),
    "via": (0.15, 0.17, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.20, 0.20, (0.04, 0.085), (0.065, 0.065)),
}
STACK = ["li", "met1", "met2", "met3"]
CUT_BETWEEN = {"li": "mcon", "met1": "via", "met2": "via2"}

# DEVICE RULES
LICON = 0.17
LICON_SPACE = 0.17
SD_COLUMN = 0.29           # licon plus 0.06 to the gate and to the diffusion edge
DIFF_LICON = 0.06
POLY_ENDCAP = 0.13
GATE_LICON_TO_DIFF = 0.235  # the pfet's figure, used for both
POLY_LICON_ENCLOSURE = 0.08
NPC_ENCLOSURE = 0.10
LI_END = 0.08
MET1_SPACE = 0.14
MET1_BAR = 0.40            # height of the source and gate straps
DRAIN_STRAP = 0.60         # widest drain strap; narrower at short L to keep 0.2 um to the sources
NSDM_DIFF = 0.125
HVNTM_DIFF = 0.185
NWELL_DIFF = 0.33
TAP_LICON = 0.12
DIFF_TO_TAP = 0.38
PDIFF_TO_NTAP = 0.27
POLY_TO_TAP = 0.055
POLY_LICON_TO_TAP = 0.19    # licon.14
NFET_MARGIN_X = 0.15       # half the 0.3 um MV diffusion gap between units in a row
ROW_MARGIN_Y = 0.07        # half the metal 1 gap between rows
HV_NWELL_SPACE = 2.0       # Magic nwell.8, also between wells of different nets

# RESISTOR
RES_WIDTH = 2.85
RES_HEAD_CONTACT = 2.0     # licon slot length along the body
RES_SLOT = 0.19
RES_SLOT_PITCH = 0.71
RES_SLOT_INSET = 0.265
RES_POLY_END = 0.08
RES_RPM = 0.20
RES_PSDM = 0.11
RES_NPC = 0.095
RES_MARGIN_X = 0.105       # half the xhrpoly spacing


def snap(value):
    return round(value / GRID) * GRID


def dbox(x1, y1, x2, y2):
    return db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


class Unit:
    """A drawn primitive: its cell, terminal shapes and abutment box, all in cell coordinates."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.pins = {}      # terminal -> list of (layer, DBox)
        self.box = db.DBox()

    def draw(self, layer, box):
        self.cell.shapes(layer_index(self.layout, layer)).insert(box)
        return box

    def pin(self, name, layer, box):
        self.pins.setdefault(name, []).append((layer, box))

    def terminal(self, name, layer="met1"):
        return next(box for pin_layer, box in self.pins[name] if pin_layer == layer)

    def width(self):
        return self.box.width()

    def height(self):
        return self.box.height()


def layer_index(layout, layer):
    number, purpose = LAYERS[layer] if isinstance(layer, str) else layer
    return layout.layer(number, purpose)


def draw(cell, layer, box):
    cell.shapes(layer_index(cell.layout(), layer)).insert(box)
    return box


# CUT ARRAYS
def cut_row(count, size, space, low, high):
    span = count * size + (count - 1) * space
    start = snap(low + (high - low - span) / 2)
    return [start + i * (size + space) for i in range(count)]


def cut_positions(size, space, low, high):
    if high - low < size - 1e-9:
        raise ValueError(f"no room for a {size} um cut in {high - low:.3f} um")
    count = int(math.floor((high - low + space) / (size + space) + 1e-9))
    return cut_row(count, size, space, low, high)


def cuts(cell, layer, box, size, space):
    """Fill box with as many square cuts as fit, centred on the grid."""
    for x in cut_positions(size, space, box.left, box.right):
        for y in cut_positions(size, space, box.bottom, box.top):
            draw(cell, layer, dbox(x, y, x + size, y + size))


def via_stack(cell, box, bottom="met1", top="met3"):
    """Metal on every layer from bottom to top over box, with the cuts between them."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for layer in levels:
        draw(cell, layer, box)
    for layer in levels[:-1]:
        cut = CUT_BETWEEN[layer]
        size, space, below, above = CUTS[cut]
        inset = max(below[1], above[1])
        cuts(cell, cut, dbox(box.left + inset, box.bottom + inset,
                             box.right - inset, box.top - inset), size, space)
    return box


def port(cell, layer, box, name):
    """Label a terminal on its metal; the pin shape covers the same box."""
    text_layer, pin_layer = LABELS[layer]
    layout = cell.layout()
    cell.shapes(layout.layer(*pin_layer)).insert(box)
    cell.shapes(layout.layer(*text_layer)).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))


def place(parent, unit, x, y, mirror_x=False):
    """Instance unit with its abutment box's lower left at (x, y); returns its terminals moved there."""
    if mirror_x:
        trans = db.DCplxTrans(1, 0, False, x + unit.box.right, y - unit.box.bottom) * db.DCplxTrans(db.DTrans.M90)
    else:
        trans = db.DCplxTrans(1, 0, False, x - unit.box.left, y - unit.box.bottom)
    parent.insert(db.DCellInstArray(unit.cell.cell_index(), trans))
    return {name: [(layer, trans * box) for layer, box in shapes] for name, shapes in unit.pins.items()}


# MOS UNIT
def mos_core(unit, w, l):
    """Two gate fingers between S D S columns; diffusion from (0, 0) to (right, w)."""
    right = 3 * SD_COLUMN + 2 * l
    columns = [i * (SD_COLUMN + l) for i in range(3)]  # left edges of S, D, S
    gates = [c + SD_COLUMN for c in columns[:2]]
    unit.draw("diff", dbox(0, 0, right, w))

    # licon and li along each column
    licon_ys = cut_positions(LICON, LICON_SPACE, DIFF_LICON, w - DIFF_LICON)
    li_bottom, li_top = licon_ys[0] - LI_END, licon_ys[-1] + LICON + LI_END
    for c in columns:
        x = c + DIFF_LICON
        for y in licon_ys:
            unit.draw("licon", dbox(x, y, x + LICON, y + LICON))
        unit.draw("li", dbox(x, li_bottom, x + LICON, li_top))

    # mcon along each column
    size, space, _, (m1_side, m1_end) = CUTS["mcon"]
    mcon_ys = cut_positions(size, space, m1_end, w - m1_end)
    for c in columns:
        x = c + DIFF_LICON
        for y in mcon_ys:
            unit.draw("mcon", dbox(x, y, x + size, y + size))
    strip_bottom, strip_top = mcon_ys[0] - m1_end, mcon_ys[-1] + size + m1_end

    # gate fingers and the strap joining them
    gate_licon_y = w + GATE_LICON_TO_DIFF
    poly_top = gate_licon_y + LICON + POLY_LICON_ENCLOSURE
    for g in gates:
        unit.draw("poly", dbox(g, -POLY_ENDCAP, g + l, poly_top))
    unit.draw("poly", dbox(gates[0], gate_licon_y - POLY_LICON_ENCLOSURE, gates[1] + l, poly_top))
    licon_xs = cut_positions(LICON, LICON_SPACE, gates[0] + POLY_LICON_ENCLOSURE,
                             gates[1] + l - POLY_LICON_ENCLOSURE)
    for x in licon_xs:
        unit.draw("licon", dbox(x, gate_licon_y, x + LICON, gate_licon_y + LICON))
    gate_li = unit.draw("li", dbox(licon_xs[0] - LI_END, gate_licon_y,
                                   licon_xs[-1] + LICON + LI_END, gate_licon_y + LICON))
    unit.draw("npc", dbox(licon_xs[0] - NPC_ENCLOSURE, gate_licon_y - NPC_ENCLOSURE,
                          licon_xs[-1] + LICON + NPC_ENCLOSURE, gate_licon_y + LICON + NPC_ENCLOSURE))
    for x in cut_positions(size, space, gate_li.left, gate_li.right):
        unit.draw("mcon", dbox(x, gate_licon_y, x + size, gate_licon_y + size))
    gate_bar = unit.draw("met1", dbox(0, gate_licon_y - m1_side, right, gate_licon_y - m1_side + MET1_BAR))

    # drain strap on met1 and met2
    drain_centre = columns[1] + SD_COLUMN / 2
    drain_width = min(DRAIN_STRAP, SD_COLUMN + l - 0.3)
    drain = dbox(drain_centre - drain_width / 2, strip_bottom, drain_centre + drain_width / 2, strip_top)
    via_stack(unit.cell, drain, "met1", "met2")

    # source straps joined below the diffusion
    source_bar = unit.draw("met1", dbox(0, strip_bottom - MET1_SPACE - MET1_BAR, right, strip_bottom - MET1_SPACE))
    source_width = min(SD_COLUMN / 2 + 0.3, drain.left - 0.2)
    unit.draw("met1", dbox(0, source_bar.bottom, source_width, strip_top))
    unit.draw("met1", dbox(right - source_width, source_bar.bottom, right, strip_top))

    unit.pin("S", "met1", source_bar)
    unit.pin("D", "met1", drain)
    unit.pin("D", "met2", drain)
    unit.pin("G", "met1", gate_bar)
    return right, source_bar, gate_bar


def nfet_unit(layout, w, l, name=None):
    """sky130_fd_pr__nfet_g5v0d10v5, two fingers of w by l sharing the middle drain; body is the substrate."""
    unit = Unit(layout, name or f"nfet_w{fmt(w)}_l{fmt(l)}")
    right, source_bar, gate_bar = mos_core(unit, w, l)
    unit.box = dbox(-NFET_MARGIN_X, source_bar.bottom - ROW_MARGIN_Y, right + NFET_MARGIN_X, gate_bar.top + ROW_MARGIN_Y)

    # implants, spread to the box so that units in a row merge
    box = unit.box
    unit.draw("nsdm", dbox(box.left, -NSDM_DIFF, box.right, w + NSDM_DIFF))
    unit.draw("hvntm", dbox(box.left, -HVNTM_DIFF, box.right, w + HVNTM_DIFF))
    unit.draw("hvi", box)
    return unit


def pfet_unit(layout, w, l, name=None):
    """sky130_fd_pr__pfet_g5v0d10v5 in its own n-well inside an n-tap ring; terminal B is the ring's strap below."""
    unit = Unit(layout, name or f"pfet_w{fmt(w)}_l{fmt(l)}")
    right, source_bar, gate_bar = mos_core(unit, w, l)
    unit.draw("psdm", dbox(-NSDM_DIFF, -NSDM_DIFF, right + NSDM_DIFF, w + NSDM_DIFF))
    size, space, _, (m1_side, m1_end) = CUTS["mcon"]

    # ring: strips below the source strap and above the gate contacts, columns beside the diffusion
    body_top = source_bar.bottom - MET1_SPACE
    low_licon = body_top - m1_side - LICON
    gate_licon_top = w + GATE_LICON_TO_DIFF + LICON
    high_licon = gate_licon_top + max(POLY_LICON_TO_TAP, POLY_LICON_ENCLOSURE + POLY_TO_TAP) + TAP_LICON
    inner_left, inner_right = -PDIFF_TO_NTAP, right + PDIFF_TO_NTAP
    outer_left, outer_right = inner_left - SD_COLUMN, inner_right + SD_COLUMN
    low = dbox(outer_left, low_licon - TAP_LICON, outer_right, min(low_licon + LICON + TAP_LICON, -DIFF_TO_TAP))
    high = dbox(outer_left, high_licon - TAP_LICON, outer_right, high_licon + LICON + TAP_LICON)
    sides = [dbox(outer_left, low.top, inner_left, high.bottom), dbox(inner_right, low.top, outer_right, high.bottom)]
    for piece in [low, high] + sides:
        unit.draw("tap", piece)
        unit.draw("nsdm", piece.enlarged(NSDM_DIFF, NSDM_DIFF))

    # licon and li all round the ring
    licon_xs = cut_positions(LICON, LICON_SPACE, outer_left + DIFF_LICON, outer_right - DIFF_LICON)
    licon_ys = cut_positions(LICON, LICON_SPACE, low_licon + LICON + LICON_SPACE, high_licon - LICON_SPACE)
    for y in (low_licon, high_licon):
        for x in licon_xs:
            unit.draw("licon", dbox(x, y, x + LICON, y + LICON))
        unit.draw("li", dbox(outer_left, y, outer_right, y + LICON))
    for x in (outer_left + DIFF_LICON, inner_right + DIFF_LICON):
        for y in licon_ys:
            unit.draw("licon", dbox(x, y, x + LICON, y + LICON))
        unit.draw("li", dbox(x, low_licon, x + LICON, high_licon + LICON))

    # body strap on metal 1 below
    for x in cut_positions(size, space, outer_left + m1_end, outer_right - m1_end):
        unit.draw("mcon", dbox(x, low_licon, x + size, low_licon + size))
    body = unit.draw("met1", dbox(outer_left, low_licon - m1_side, outer_right, body_top))
    unit.pin("B", "met1", body)

    # well and marker
    well = unit.draw("nwell", dbox(outer_left, low.bottom, outer_right, high.top).enlarged(NWELL_DIFF, NWELL_DIFF))
    unit.draw("hvi", well)
    unit.box = well.enlarged(HV_NWELL_SPACE / 2, HV_NWELL_SPACE / 2)
    return unit


def tie_mos(unit, net):
    """Join every terminal of a MOS unit on metal 1 and label the result as one net."""
    source, gate, drain = unit.terminal("S"), unit.terminal("G"), unit.terminal("D")
    unit.draw("met1", dbox(drain.left, source.top, drain.right, gate.bottom))
    if "B" in unit.pins:
        body = unit.terminal("B")
        unit.draw("met1", dbox(body.left, body.top, body.right, source.bottom))
    unit.pins = {net: [("met1", source)]}
    return unit


def nfet_dummy(layout, w, l, net, name=None):
    return tie_mos(nfet_unit(layout, w, l, name or f"nfet_dummy_w{fmt(w)}_l{fmt(l)}"), net)


def pfet_dummy(layout, w, l, net, name=None):
    return tie_mos(pfet_unit(layout, w, l, name or f"pfet_dummy_w{fmt(w)}_l{fmt(l)}"), net)


# RESISTOR
def res_unit(layout, l, name=None):
    """sky130_fd_pr__res_high_po piece 2.85 um wide; l is the poly.res marker length, which Magic reports as l."""
    unit = Unit(layout, name or f"res_high_po_l{fmt(l)}")
    w = RES_WIDTH
    head = RES_HEAD_CONTACT + RES_POLY_END
    poly = unit.draw("poly", dbox(0, -head, w, l + head))
    unit.draw("polyres", dbox(0, 0, w, l))

    size, space, _, (m1_side, m1_end) = CUTS["mcon"]
    for name_end, (low, high) in (("A", (-RES_HEAD_CONTACT, 0)), ("B", (l, l + RES_HEAD_CONTACT))):
        x = RES_SLOT_INSET
        while x + RES_SLOT <= w - RES_SLOT_INSET + 1e-9:
            unit.draw("licon", dbox(x, low, x + RES_SLOT, high))
            x += RES_SLOT_PITCH
        unit.draw("li", dbox(0, low - RES_POLY_END, w, high + RES_POLY_END))
        metal = unit.draw("met1", dbox(0.02, low - 0.025, w - 0.02, high + 0.02))
        cuts(unit.cell, "mcon", dbox(metal.left + m1_side, metal.bottom + m1_side,
                                     metal.right - m1_side, metal.top - m1_side), size, space)
        unit.pin(name_end, "met1", metal)

    unit.box = dbox(-RES_MARGIN_X, poly.bottom - RES_RPM, w + RES_MARGIN_X, poly.top + RES_RPM)
    for layer, grow in (("rpm", RES_RPM), ("psdm", RES_PSDM), ("npc", RES_NPC)):
        unit.draw(layer, dbox(unit.box.left, poly.bottom - grow, unit.box.right, poly.top + grow))
    return unit


def res_dummy(layout, l, net, name=None):
    unit = res_unit(layout, l, name or f"res_dummy_l{fmt(l)}")
    low, high = unit.terminal("A"), unit.terminal("B")
    unit.draw("met1", dbox(low.left, low.top, low.left + 1.0, high.bottom))
    unit.pins = {net: [("met1", low)]}
    return unit


# SUBSTRATE TAP
def substrate_tap(layout, length, net="VSSA", name=None):
    """Horizontal p+ tap strip under the thick-oxide marker, from x = 0 to length."""
    unit = Unit(layout, name or f"ptap_{fmt(length)}")
    size, space, _, (m1_side, m1_end) = CUTS["mcon"]
    licon_xs = cut_positions(LICON, LICON_SPACE, TAP_LICON, length - TAP_LICON)
    for x in licon_xs:
        unit.draw("licon", dbox(x, 0, x + LICON, LICON))
    tap = unit.draw("tap", dbox(0, -TAP_LICON, length, LICON + TAP_LICON))
    unit.draw("psdm", tap.enlarged(NSDM_DIFF, NSDM_DIFF))
    li = unit.draw("li", dbox(licon_xs[0] - LI_END, 0, licon_xs[-1] + LICON + LI_END, LICON))
    for x in cut_positions(size, space, li.left + m1_end, li.right - m1_end):
        unit.draw("mcon", dbox(x, 0, x + size, size))
    metal = unit.draw("met1", dbox(0, -m1_side, length, LICON + m1_side))
    unit.box = tap.enlarged(NSDM_DIFF, NSDM_DIFF)
    unit.draw("hvi", unit.box)
    unit.pin(net, "met1", metal)
    return unit


def fmt(value):
    return f"{value:g}".replace(".", "p")


# TEST CELL
def label_terminals(parent, pins, prefix, skip=()):
    names = {}
    for terminal, shapes in pins.items():
        if terminal in skip:
            continue
        layer, box = shapes[0]
        name = prefix + terminal if prefix else terminal
        port(parent, layer, box, name)
        names[terminal] = name
    return names


def test_cell(layout):
    top = layout.create_cell("tanlix_core_test")
    netlist = []
    gap = 2.0
    x = 0.0

    # nfets in one row at their own pitch
    nfet_a = nfet_unit(layout, 25, 1)
    nfet_b = nfet_unit(layout, 12.5, 0.5)
    nfet_d = nfet_dummy(layout, 25, 1, "NDUM")
    row_y = 3.0
    for unit, prefix in ((nfet_a, "N1"), (nfet_b, "N2")):
        pins = place(top, unit, x, row_y)
        label_terminals(top, pins, prefix, skip="G")
        gate = pins["G"][0][1]
        stack = via_stack(top, dbox(gate.left, gate.bottom, gate.left + 1.0, gate.top), "met1", "met3")
        port(top, "met3", stack, prefix + "G")
        w, l = (25, 1) if unit is nfet_a else (12.5, 0.5)
        netlist.append(mos_line(f"X{prefix}", f"{prefix}D", f"{prefix}G", f"{prefix}S", "VSSA", "nfet", w, l))
        x += unit.width()
    pins = place(top, nfet_d, x, row_y)
    label_terminals(top, pins, "")
    netlist.append(mos_line("XND", "NDUM", "NDUM", "NDUM", "VSSA", "nfet", 25, 1))
    x += nfet_d.width()

    # substrate taps along both sides of the row
    tap = substrate_tap(layout, x)
    pins = place(top, tap, 0, row_y - tap.height())
    label_terminals(top, pins, "")
    place(top, tap, 0, row_y + max(nfet_a.height(), nfet_b.height(), nfet_d.height()))

    # pfets in their own wells, boxes abutting
    x += gap
    pfet = pfet_unit(layout, 25, 1)
    pfet_d = pfet_dummy(layout, 25, 1, "PDUM")
    for prefix in ("P1", "P2"):
        pins = place(top, pfet, x, 0)
        label_terminals(top, pins, prefix)
        netlist.append(mos_line(f"X{prefix}", f"{prefix}D", f"{prefix}G", f"{prefix}S", f"{prefix}B", "pfet", 25, 1))
        x += pfet.width()
    pins = place(top, pfet_d, x, 0)
    label_terminals(top, pins, "")
    netlist.append(mos_line("XPD", "PDUM", "PDUM", "PDUM", "PDUM", "pfet", 25, 1))
    x += pfet_d.width() + gap

    # resistor pieces at pitch
    res = res_unit(layout, 25.65)
    res_d = res_dummy(layout, 25.65, "RDUM")
    for prefix in ("R1", "R2"):
        pins = place(top, res, x, 0)
        label_terminals(top, pins, prefix)
        netlist.append(f"X{prefix} {prefix}A {prefix}B VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65")
        x += res.width()
    pins = place(top, res_d, x, 0)
    label_terminals(top, pins, "")
    netlist.append("XRD RDUM RDUM VSSA sky130_fd_pr__res_high_po w=2.85 l=25.65")
    return top, netlist


def mos_line(name, drain, gate, source, body, kind, w, l):
    # Two fingers: the shared drain counts once, each outer source once.
    area = SD_COLUMN * w
    perimeter = 2 * (SD_COLUMN + w)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_g5v0d10v5 "
            f"w={fmt_value(2 * w)} l={fmt_value(l)} ad={fmt_value(area)} as={fmt_value(2 * area)} "
            f"pd={fmt_value(perimeter)} ps={fmt_value(2 * perimeter)}")


def fmt_value(value):
    return f"{value:.6g}"


def write_spice(path, cell_name, netlist):
    nets = []
    for line in netlist:
        for token in line.split()[1:]:
            if "=" in token or token.startswith("sky130"):
                break
            if token not in nets:
                nets.append(token)
    with open(path, "w") as handle:
        handle.write(f".subckt {cell_name} {' '.join(nets)}\n")
        handle.write("\n".join(netlist) + "\n")
        handle.write(f".ends {cell_name}\n")


def main(arguments):
    out = arguments[0] if arguments else "build/layout"
    os.makedirs(out, exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    top, netlist = test_cell(layout)
    layout.write(os.path.join(out, "core_test.gds"))
    write_spice(os.path.join(out, "core_test.sp"), top.name, netlist)


if __name__ == "__main__":
    main(sys.argv[1:])
