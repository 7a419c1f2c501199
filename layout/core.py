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
HVNTM_DIFF = 0.185         # hvntm.3: the tip implant encloses n+ diffusion inside the marker
HVI_DIFF = 0.18            # diff/tap.22: the thick-oxide marker encloses every diffusion and tap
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


def name_net(cell, layer, box, name):
    """Text alone, so that an inner net keeps its schematic name in extraction."""
    text_layer, _ = LABELS[layer]
    cell.shapes(cell.layout().layer(*text_layer)).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))


def place(parent, unit, x, y, mirror_x=False, flip_y=False):
    """Instance unit with its abutment box's lower left at (x, y); returns its terminals moved there."""
    if mirror_x:
        trans = db.DCplxTrans(1, 0, False, x + unit.box.right, y - unit.box.bottom) * db.DCplxTrans(db.DTrans.M90)
    elif flip_y:
        trans = db.DCplxTrans(1, 0, False, x - unit.box.left, y + unit.box.top) * db.DCplxTrans(db.DTrans.M0)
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
    # the box is only NFET_MARGIN_X beside the diffusion, so the tip implant and the
    # marker reach past it: in a row they overlap the neighbour's, and at a row end or
    # beside a shorter neighbour they still enclose this unit's diffusion
    unit.draw("hvntm", dbox(-HVNTM_DIFF, -HVNTM_DIFF, right + HVNTM_DIFF, w + HVNTM_DIFF))
    unit.draw("hvi", dbox(-HVI_DIFF, box.bottom, right + HVI_DIFF, box.top))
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
    unit.draw("hvi", tap.enlarged(HVI_DIFF, HVI_DIFF))
    unit.pin(net, "met1", metal)
    return unit


def fmt(value):
    return f"{value:g}".replace(".", "p")


# CORE FLOORPLAN
# Rows from bottom to top. Every row is symmetric about the cell's centre
# line, and the two quad rows and the two shifter rows mirror each other, so
# the P and N groups of each kind of device share one centroid.
PIECES = ["FP", "FN", "GP", "GN", "GN", "GP", "FN", "FP"]   # F feed, G gain resistor R
SHIFT_LOW = ["LSN", "LSP", "LSP", "LSN", "LSN", "LSP", "LSP", "LSN"]
SHIFT_HIGH = ["LSP", "LSN", "LSN", "LSP", "LSP", "LSN", "LSN", "LSP"]
QUAD_LOW = ["IP", "RP", "RN", "IN", "IN", "RN", "RP", "IP"]
QUAD_HIGH = ["IN", "RN", "RP", "IP", "IP", "RP", "RN", "IN"]
UPPER = ["CIP", "CRP", "CRN", "CIN", "SHP", "SHN", "SHN", "SHP", "CIN", "CRN", "CRP", "CIP"]

# kind, finger width and length of each group's two-finger units
FINGERS = {
    "IP": ("nfet", 25, 1), "RP": ("nfet", 25, 1), "IN": ("nfet", 25, 1), "RN": ("nfet", 25, 1),
    "CIP": ("nfet", 12.5, 0.5), "CRP": ("nfet", 12.5, 0.5), "CIN": ("nfet", 12.5, 0.5), "CRN": ("nfet", 12.5, 0.5),
    "SHP": ("nfet", 25, 0.5), "SHN": ("nfet", 25, 0.5),
    "LSP": ("pfet", 25, 1), "LSN": ("pfet", 25, 1),
}
PIECE_LENGTH = 25.65       # the poly.res marker, which Magic reports as l

# drain, gate and source tracks of each group
MOS = {
    "IP": ("DINP", "INP", "AP"), "RP": ("DREPP", "RGP", "AP"),
    "IN": ("DINN", "INN", "AN"), "RN": ("DREPN", "RGN", "AN"),
    "CIP": ("LOADP", "UP", "DINP"), "CRP": ("ERRP", "UP", "DREPP"),
    "CIN": ("LOADN", "UN", "DINN"), "CRN": ("ERRN", "UN", "DREPN"),
    "SHP": ("SUMP", "ERRP", "SP.force"), "SHN": ("SUMN", "ERRN", "SN.force"),
    "LSP": ("AP", "SP.sense", "SHP"), "LSN": ("AN", "SN.sense", "SHN"),
}
# top and bottom head tracks of each piece, first and second of its group
HEADS = {
    "FP": [("UP", "FEEDP"), ("SHP", "FEEDP")],
    "GP": [("SP.head", "RMIDP"), ("CR", "RMIDP")],
    "GN": [("SN.head", "RMIDN"), ("CR", "RMIDN")],
    "FN": [("UN", "FEEDN"), ("SHN", "FEEDN")],
}
# Links in series with R join the heads directly, so that no via stack or
# track adds to the voltage across R.
LINKS = {"CR": "met1", "RMIDN": "met1", "RMIDP": "met2"}
PORTS = ["INP", "INN", "SUMP", "SUMN", "AP", "AN", "UP", "UN", "CR", "SHP", "SHN",
         "RGP", "RGN", "LOADP", "LOADN", "ERRP", "ERRN", "VSSA"]
INNER = ["DINP", "DREPP", "DINN", "DREPN", "SP", "SN", "FEEDP", "FEEDN", "RMIDP", "RMIDN"]

# channels bottom to top: (track, width); nets reached from below come first
TRACK = 0.5
CHANNELS = {
    "pieces_low": [("VSSA", TRACK), ("FEEDP", TRACK), ("FEEDN", TRACK)],
    "pieces_high": [("UP", TRACK), ("UN", TRACK), ("SHP", TRACK), ("SHN", TRACK), ("SP.force", 1.0),
                    ("SN.force", 1.0), ("CR", TRACK), ("SP.sense", TRACK), ("SN.sense", TRACK),
                    ("AP", TRACK), ("AN", TRACK)],
    "shifters": [("SHP", TRACK), ("SHN", TRACK), ("VSSA", TRACK)],
    "quad_low": [("SP.sense", TRACK), ("SN.sense", TRACK), ("AP", TRACK), ("AN", TRACK), ("DINP", TRACK),
                 ("DREPP", TRACK), ("DINN", TRACK), ("DREPN", TRACK)],
    "gates": [("INP", TRACK), ("RGP", TRACK), ("INN", TRACK), ("RGN", TRACK)],
    "quad_high": [("AP", TRACK), ("AN", TRACK), ("DINP", TRACK), ("DREPP", TRACK), ("DINN", TRACK),
                  ("DREPN", TRACK), ("SP.force", 1.0), ("SN.force", 1.0), ("LOADP", TRACK), ("ERRP", TRACK),
                  ("LOADN", TRACK), ("ERRN", TRACK), ("SUMP", TRACK), ("SUMN", TRACK)],
    "upper": [("UP", TRACK), ("UN", TRACK), ("ERRP", TRACK), ("ERRN", TRACK)],
}
TRUNKS = ["VSSA", "SHP", "SHN", "UP", "UN", "SP.force", "SN.force", "SP.sense", "SN.sense", "AP", "AN",
          "DINP", "DREPP", "DINN", "DREPN", "ERRP", "ERRN"]

TRACK_GAP = 0.4
CHANNEL_MARGIN = 0.6
STUB = 0.4
DRAIN_STUB = 0.37         # the narrowest met3 pad that holds a via2 at its enclosure
STUB_INSET = 0.2
TRUNK = 0.6
TRUNK_PITCH = 1.2
METAL_SPACE = {"met2": 0.14, "met3": 0.3}


def net_of(track):
    return track.split(".")[0]


class Wiring:
    """Channels of metal 2 tracks, metal 3 stubs down to the device terminals and metal 3 trunks at the side."""

    def __init__(self, cell):
        self.cell = cell
        self.tracks = {}     # (channel, track) -> (bottom, top)
        self.spans = {}      # (channel, track) -> [left, right]
        self.landings = {}   # (channel, track) -> [(left, right)] where metal 3 comes down
        self.shapes = []     # (layer, box, wire) drawn here, for the spacing check

    def add(self, layer, box, net):
        draw(self.cell, layer, box)
        self.shapes.append((layer, box, net))

    def stack(self, box, bottom, net):
        via_stack(self.cell, box, bottom, "met3")
        for layer in STACK[STACK.index(bottom):STACK.index("met3") + 1]:
            self.shapes.append((layer, box, net))

    def channel(self, name, bottom):
        y = bottom + CHANNEL_MARGIN
        for track, width in CHANNELS[name]:
            self.tracks[name, track] = (y, y + width)
            y += width + TRACK_GAP
        return y - TRACK_GAP + CHANNEL_MARGIN

    def stub(self, name, track, layer, pin, x, width=STUB):
        """Metal 3 from a terminal at x to its track, with the via stacks at both ends."""
        bottom, top = self.tracks[name, track]
        net = track
        if pin.height() > 2 * width + 0.2:
            end = pin.top - width if bottom > pin.center().y else pin.bottom
            pad = dbox(x - width / 2, end, x + width / 2, end + width)
        else:
            pad = dbox(x - width / 2, pin.bottom, x + width / 2, pin.top)
        self.stack(pad, layer, net)
        self.add("met3", dbox(x - width / 2, min(pad.bottom, bottom), x + width / 2, max(pad.top, top)), net)
        self.land(name, track, x - width / 2, x + width / 2)
        self.reach(name, track, x - width / 2)
        self.reach(name, track, x + width / 2)

    def clear_x(self, name, track, pin, preferred, width=STUB):
        """The x nearest to preferred along a bar where a stub keeps clear of other nets' metal 3."""
        bottom, top = self.tracks[name, track]
        low, high = min(pin.bottom, bottom), max(pin.top, top)
        others = [box for layer, box, wire in self.shapes if layer == "met3" and wire != track]
        candidates = [pin.left + width / 2 + 0.05 * i for i in range(int((pin.width() - width) / 0.05) + 1)]
        for x in sorted(candidates, key=lambda x: abs(x - preferred)):
            stub = dbox(x - width / 2, low, x + width / 2, high).enlarged(METAL_SPACE["met3"] - 0.001, METAL_SPACE["met3"] - 0.001)
            if not any(stub.overlaps(box) for box in others):
                return x
        raise ValueError(f"no room for a stub to {track} on {pin}")

    def land(self, name, track, left, right):
        self.landings.setdefault((name, track), []).append((left, right))

    def trunk(self, track, x, reach=()):
        """Metal 3 up the side, joining the track of that name in every channel."""
        rows = [(name, self.tracks[name, track]) for name, key in self.tracks if key == track]
        low = min([bottom for _, (bottom, _) in rows] + list(reach))
        high = max([top for _, (_, top) in rows] + list(reach))
        self.add("met3", dbox(x - TRUNK / 2, low, x + TRUNK / 2, high), track)
        for name, (bottom, top) in rows:
            self.land(name, track, x - TRUNK / 2, x + TRUNK / 2)
            self.reach(name, track, x + TRUNK / 2)
        return dbox(x - TRUNK / 2, low, x + TRUNK / 2, high)

    def reach(self, name, track, x):
        span = self.spans.setdefault((name, track), [x, x])
        span[0], span[1] = min(span[0], x), max(span[1], x)

    def draw_tracks(self):
        for (name, track), (left, right) in self.spans.items():
            bottom, top = self.tracks[name, track]
            self.add("met2", dbox(left, bottom, right, top), track)

        # one via stack for landings that overlap or nearly touch, so that cuts never crowd
        for (name, track), landings in self.landings.items():
            bottom, top = self.tracks[name, track]
            merged = []
            for left, right in sorted(landings):
                if merged and left < merged[-1][1] + 0.5:
                    merged[-1][1] = max(merged[-1][1], right)
                else:
                    merged.append([left, right])
            for left, right in merged:
                self.stack(dbox(left, bottom, right, top), "met2", track)

    def check(self):
        """Shapes of different wires drawn here must keep their layer's spacing.

        A wire is a track name, so the Kelvin sense and force wires of SP and
        SN count as two until they meet on the head's metal 1, which is not
        checked here, and a short between them is a fault.
        """
        faults = []
        for layer, space in METAL_SPACE.items():
            shapes = [(box, wire) for shape_layer, box, wire in self.shapes if shape_layer == layer]
            for i, (box, wire) in enumerate(shapes):
                grown = box.enlarged(space - 0.001, space - 0.001)
                for other, other_wire in shapes[i + 1:]:
                    if other_wire != wire and grown.overlaps(other):
                        faults.append(f"{layer}: {wire} at {box} is too near {other_wire} at {other}")
        if faults:
            raise ValueError("\n".join(faults))


def place_row(cell, pattern, unit_of, dummy, y, flip_y=False):
    """Units left to right about x = 0, a dummy at each end; returns (group, pins, box) of each,
    dummies as group None, and the row's width and height."""
    units = [dummy] + [unit_of(group) for group in pattern] + [dummy]
    width = sum(unit.width() for unit in units)
    x = -width / 2
    placed = []
    for unit, group in zip(units, [None] + list(pattern) + [None]):
        pins = place(cell, unit, x, y, flip_y=flip_y)
        placed.append((group, pins, dbox(x, y, x + unit.width(), y + unit.height())))
        x += unit.width()
    return placed, width, max(unit.height() for unit in units)


def draw_core(layout):
    """Draws tanlix_core; returns the cell and each unit's group and centre, row by row."""
    cell = layout.create_cell("tanlix_core")
    wiring = Wiring(cell)

    units = {}

    def unit_of(group):
        kind, w, l = FINGERS[group]
        if (kind, w, l) not in units:
            units[kind, w, l] = (nfet_unit if kind == "nfet" else pfet_unit)(layout, w, l)
        return units[kind, w, l]

    piece = res_unit(layout, PIECE_LENGTH)
    dummies = {
        "quad": nfet_dummy(layout, 25, 1, "VSSA"),
        "upper": nfet_dummy(layout, 25, 0.5, "VSSA"),
        "shift": pfet_dummy(layout, 25, 1, "VSSA"),
        "piece": res_dummy(layout, PIECE_LENGTH, "VSSA"),
    }

    # ROWS
    y = 0.0
    y = wiring.channel("pieces_low", y)
    pieces, _, height = place_row(cell, PIECES, lambda group: piece, dummies["piece"], y)
    y = wiring.channel("pieces_high", y + height)
    shift_low, _, height = place_row(cell, SHIFT_LOW, unit_of, dummies["shift"], y, flip_y=True)
    y = wiring.channel("shifters", y + height)
    shift_high, _, height = place_row(cell, SHIFT_HIGH, unit_of, dummies["shift"], y)
    y = wiring.channel("quad_low", y + height)
    taps = []

    def tap_row(width, y):
        tap = substrate_tap(layout, width)
        taps.append(place(cell, tap, -width / 2, y)["VSSA"][0][1])
        return y + tap.height()

    def nfet_row(pattern, dummy, y, flip_y=False):
        """A row of nfet units between two substrate tap strips."""
        width = sum(unit.width() for unit in [dummy, dummy] + [unit_of(group) for group in pattern])
        y = tap_row(width, y)
        placed, _, height = place_row(cell, pattern, unit_of, dummy, y, flip_y)
        return placed, tap_row(width, y + height)

    quad_low, y = nfet_row(QUAD_LOW, dummies["quad"], y)
    y = wiring.channel("gates", y)
    quad_high, y = nfet_row(QUAD_HIGH, dummies["quad"], y, flip_y=True)
    y = wiring.channel("quad_high", y)
    upper, y = nfet_row(UPPER, dummies["upper"], y)
    wiring.channel("upper", y)

    # STUBS
    def left(pin):
        return pin.left + STUB_INSET

    def right(pin):
        return pin.right - STUB_INSET

    def mos_row(placed, low_channel, high_channel, flipped, gate_side, source_side):
        source_channel, gate_channel = (high_channel, low_channel) if flipped else (low_channel, high_channel)
        for group, pins, box in placed:
            if group is None:
                continue
            drain, gate, source = MOS[group]
            drain_pin = next(b for layer, b in pins["D"] if layer == "met2")
            drain_channel = source_channel if drain in dict(CHANNELS[source_channel]) else gate_channel
            wiring.stub(drain_channel, drain, "met2", drain_pin, drain_pin.center().x, DRAIN_STUB)
            gate_pin, source_pin = pins["G"][0][1], pins["S"][0][1]
            x = wiring.clear_x(gate_channel, gate, gate_pin, gate_side(gate_pin))
            wiring.stub(gate_channel, gate, "met1", gate_pin, x)
            x = wiring.clear_x(source_channel, source, source_pin, source_side(source_pin))
            wiring.stub(source_channel, source, "met1", source_pin, x)
            if "B" in pins:
                body = pins["B"][0][1]
                wiring.add("met1", dbox(body.left, min(body.top, source_pin.top), body.right,
                                        max(body.bottom, source_pin.bottom)), net_of(source))

    mos_row(shift_low, "pieces_high", "shifters", True, right, left)
    mos_row(shift_high, "shifters", "quad_low", False, right, right)
    mos_row(quad_low, "quad_low", "gates", False, right, right)
    mos_row(quad_high, "gates", "quad_high", True, left, left)
    mos_row(upper, "quad_high", "upper", False, left, right)

    seen = {}
    heads = {}
    for group, pins, box in pieces:
        if group is None:
            continue
        high, low = HEADS[group][seen.get(group, 0)]
        seen[group] = seen.get(group, 0) + 1
        for track, pin, channel in ((low, pins["A"][0][1], "pieces_low"), (high, pins["B"][0][1], "pieces_high")):
            if track in LINKS:
                heads.setdefault(track, []).append(pin)
            elif track.endswith(".head"):
                # Kelvin: the shifters' gates and the shunt's current reach the head by their own stubs
                net = net_of(track)
                outer, inner = (left(pin), right(pin) - 0.7) if net == "SP" else (right(pin), left(pin) + 0.7)
                wiring.stub(channel, net + ".sense", "met1", pin, outer)
                wiring.stub(channel, net + ".force", "met1", pin, inner, 1.0)
            else:
                wiring.stub(channel, track, "met1", pin, pin.center().x)

    links = {}
    for net, layer in LINKS.items():
        low = min(heads[net], key=lambda pin: pin.left)
        high = max(heads[net], key=lambda pin: pin.right)
        links[net] = dbox(low.left, low.bottom, high.right, low.top)
        if layer == "met1":
            wiring.add("met1", links[net], net)
        else:
            for pin in heads[net]:
                via_stack(cell, pin, "met1", layer)
            wiring.add(layer, links[net], net)
    centre = links["CR"].center().x
    wiring.stub("pieces_high", "CR", "met1", links["CR"], wiring.clear_x("pieces_high", "CR", links["CR"], centre), 1.0)

    # dummies to VSSA
    for placed, name in ((pieces, "pieces_low"), (shift_low, "shifters"), (shift_high, "shifters")):
        for group, pins, box in (placed[0], placed[-1]):
            pin = pins["VSSA"][0][1]
            wiring.stub(name, "VSSA", "met1", pin, pin.center().x)

    # TRUNKS
    half_width = max(box.right for row in (pieces, shift_low, shift_high, quad_low, upper) for _, _, box in row)
    trunk_x = {track: half_width + 1.5 + TRUNK_PITCH * i for i, track in enumerate(TRUNKS)}
    edge = max(trunk_x.values()) + TRUNK / 2 + 1.0
    trunks = {track: wiring.trunk(track, x, [tap.center().y for tap in taps] if track == "VSSA" else ())
              for track, x in trunk_x.items()}

    # taps and nfet dummies to VSSA
    x = trunk_x["VSSA"]
    for metal in taps:
        centre = metal.center().y
        wiring.add("met1", dbox(metal.right - 0.5, centre - 0.25, x + TRUNK / 2, centre + 0.25), "VSSA")
        wiring.stack(dbox(x - TRUNK / 2, centre - 0.25, x + TRUNK / 2, centre + 0.25), "met1", "VSSA")
    for placed in (quad_low, quad_high, upper):
        for group, pins, box in (placed[0], placed[-1]):
            source = pins["VSSA"][0][1]
            metal = min(taps, key=lambda tap: abs(tap.center().y - source.center().y))
            wiring.add("met1", dbox(source.left, min(source.bottom, metal.bottom), source.right,
                                    max(source.top, metal.top)), "VSSA")

    # PORTS
    for name in PORTS:
        if name in trunks:
            box = trunks[name]
            label = dbox(box.left, box.top - 1.0, box.right, box.top)
            port(cell, "met3", label, name)
        else:
            channel = next(channel for channel, track in wiring.tracks if track == name)
            wiring.reach(channel, name, edge)
            bottom, top_y = wiring.tracks[channel, name]
            port(cell, "met2", dbox(edge - 1.0, bottom, edge, top_y), name)

    # inner nets named for probing
    for name in INNER:
        if name in links:
            name_net(cell, LINKS[name], links[name], name)
            continue
        channel, track = next(key for key in wiring.spans if net_of(key[1]) == name)
        start = wiring.spans[channel, track][0]
        bottom, top_y = wiring.tracks[channel, track]
        name_net(cell, "met2", dbox(start, bottom, start + 1.0, top_y), name)

    wiring.draw_tracks()
    wiring.check()
    placement = [(group, box.center()) for row in (pieces, shift_low, shift_high, quad_low, quad_high, upper)
                 for group, _, box in row if group is not None]
    return cell, placement


def main(arguments):
    out = arguments[0] if arguments else "build/layout/tanlix_core.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    draw_core(layout)
    layout.write(out)


if __name__ == "__main__":
    main(sys.argv[1:])
