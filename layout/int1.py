import os
import pya

OUT = os.path.join("build", "layout", "int1.gds")

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("int1")


# LAYERS
def layer(number, datatype=0):
    return ly.layer(number, datatype)


ACTIV, POLY, CONT, NWELL, TGO = layer(1), layer(5), layer(6), layer(31), layer(44)
METAL = [None, layer(8), layer(10), layer(30), layer(50), layer(67), layer(126), layer(134)]
PIN = {3: layer(30, 2)}
TEXT = {3: layer(30, 25)}
VIA = {1: layer(19), 2: layer(29), 3: layer(49), 4: layer(66), 5: layer(125), 6: layer(133)}
VIA_SIZE = {1: 0.19, 2: 0.19, 3: 0.19, 4: 0.19, 5: 0.42, 6: 0.9}
PAD = {1: 0.4, 2: 0.4, 3: 0.4, 4: 0.4, 5: 0.8, 6: 2.0, 7: 2.0}

UNIT = "11.5u"
PITCH = 13.5
TRACK = 0.6


# DRAWING
def rect(lay, x1, y1, x2, y2):
    top.shapes(lay).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(level, x, y, count=1):
    """Cut from metal level to level + 1 with its two pads, count cuts in a row along x."""
    size, space = VIA_SIZE[level], 0.25 if level < 5 else 0.84
    span = count * size + (count - 1) * space
    for k in range(count):
        cx = x - span / 2 + k * (size + space)
        rect(VIA[level], cx, y - size / 2, cx + size, y + size / 2)
    for metal in (level, level + 1):
        half = PAD[metal] / 2
        rect(METAL[metal], x - span / 2 - half + size / 2, y - half, x + span / 2 + half - size / 2, y + half)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)


def place(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"PCell {name} not found in SG13_dev")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def boxes(cell, lay):
    return sorted((s.dbbox() for s in cell.shapes(lay).each() if s.is_box()), key=lambda b: (b.left, b.bottom))


# NETS AND DROPS
# A drop is one terminal on its via pad: (net, x, y, row). Top-row drops reach the channel on Metal2,
# bottom-row and cap drops on Metal4.
drops = []
above = []


def drop(net, x, y, row):
    drops.append((net, x, y, row))


# MOS
def mos(model, w, l, ng, x, row, d, g, s, align):
    """Places one HV MOS with its S bar below, gate bar and D bar above, and returns its right edge."""
    name = "nmosHV" if model == "n" else "pmosHV"
    finger = w / ng
    y = align + 0.9 if row == "top" else align - (finger + 1.5)
    cell = place(name, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)
    strips = [b for b in boxes(cell, METAL[1]) if b.height() > 0.3]
    fingers = boxes(cell, POLY)
    sources, drains = strips[0::2], strips[1::2]

    # S BAR
    for b in sources:
        rect(METAL[1], x + b.left, y - 0.9, x + b.right, y + b.bottom)
    rect(METAL[1], x + sources[0].left - 0.12, y - 0.9, x + max(sources[-1].right, sources[0].right + 0.12), y - 0.5)

    # GATE BAR
    for b in fingers:
        rect(POLY, x + b.left, y + b.top - 0.01, x + b.right, y + finger + 0.75)
    rect(POLY, x - 0.8, y + finger + 0.45, x + fingers[-1].right, y + finger + 0.75)
    rect(POLY, x - 0.8, y + finger + 0.35, x - 0.3, y + finger + 0.85)
    rect(CONT, x - 0.63, y + finger + 0.52, x - 0.47, y + finger + 0.68)
    rect(METAL[1], x - 0.75, y + finger + 0.4, x - 0.35, y + finger + 0.8)

    # D BAR
    for b in drains:
        rect(METAL[1], x + b.left, y + b.top, x + b.right, y + finger + 1.5)
    rect(METAL[1], x + drains[0].left - 0.12, y + finger + 1.1, x + max(drains[-1].right, drains[0].right + 0.12), y + finger + 1.5)

    drop(g, x - 0.55, y + finger + 0.6, row)
    drop(s, x + sources[0].center().x, y - 0.7, row)
    drop(d, x + drains[0].center().x, y + finger + 1.3, row)
    return x + strips[-1].right, y - 0.9, y + finger + 1.5


def rppd(w, l, x, row, a, b, align):
    cell = place("rppd", {"w": f"{w}u", "l": f"{l}u", "b": "0", "ps": "0.18u"}, x, align - (l + 0.43))
    y = align - (l + 0.43)
    pads = boxes(cell, METAL[1])
    low, high = pads[0], pads[-1]
    drop(a, x + low.center().x - 0.4, y + low.center().y, row)
    drop(b, x + high.center().x + 0.4, y + high.center().y, row)
    return x + w, y - 0.7


def tap(kind, length, x, y, net, row, drop_x):
    place(kind, {"w": f"{length}u", "l": "1u"}, x, y)
    rect(METAL[1], drop_x - 0.2, y + 0.03, x + 0.3, y + 0.97)
    drop(net, drop_x, y + 0.5, row)


# CAP ARRAY PLAN
# Core columns -4..4 and rows -6..6 with a ring of dummies. Every net is point-symmetric about the
# centre except the odd C1 counts, which sit in the centre column with their offsets summing to zero.
CORE_X, CORE_Y = 4, 6
UNITS = {  # name: (top net, bottom net)
    "c1p": ("C1TP", "BOTP"), "c1n": ("C1TN", "BOTN"),
    "c2p": ("VGP", "OUTN"), "c2n": ("VGN", "OUTP"),
    "c3p": ("C3TP", "BOTP"), "c3n": ("C3TN", "BOTN"),
    "dum": ("VSS", "VSS"),
}
plan = {}
for cy in range(-6, 7):
    plan[(0, cy)] = "dum" if cy in (-6, 0, 6) else "c1p" if cy in (-5, -3, 1, 2, 5) else "c1n"
columns = {
    1: ["c2p", "c2n", "c3p", "c2p", "c2n", "c2p", "c3p", "c2n", "c2p", "c2n", "c3p", "c2p", "c2n"],
    2: ["c2n", "c2p", "c3n", "c2n", "c2p", "c2n", "c3n", "c2p", "c2n", "c2p", "c3n", "c2n", "c2p"],
    3: ["c2p", "c2n", "dum", "c2p", "c2n", "c2p", "dum", "c2n", "c2p", "c2n", "dum", "c2p", "c2n"],
    4: ["c2n", "c2p", "dum", "c2n", "c2p", "c2n", "dum", "c2p", "c2n", "c2p", "dum", "c2n", "c2p"],
}
for cx, units in columns.items():
    for cy, unit in zip(range(-6, 7), units):
        plan[(cx, cy)] = unit
        plan[(-cx, -cy)] = unit
for cx in range(-CORE_X - 1, CORE_X + 2):
    for cy in range(-CORE_Y - 1, CORE_Y + 2):
        plan.setdefault((cx, cy), "ring")

count = {}
for unit in plan.values():
    count[unit] = count.get(unit, 0) + 1
assert (count["c1p"], count["c1n"], count["c2p"], count["c2n"], count["c3p"], count["c3n"]) == (5, 5, 40, 40, 6, 6), count
for unit in ("c1p", "c1n", "c2p", "c2n", "c3p", "c3n"):
    spots = [key for key, value in plan.items() if value == unit]
    assert sum(k[0] for k in spots) == 0 and sum(k[1] for k in spots) == 0, unit


# FLOOR PLAN
LEFT = 20.0                      # left zone holds the cap collectors' Metal3 verticals
BOTTOM_TOP = 0.0                 # top edge of the bottom row

# BOTTOM ROW
# NMOS on the substrate, then the rppd group, then an NWell island for the PMOS switches.
x = LEFT + 3.0
lows = []
bottom_n = [
    ("n", 4, 4, 1, "VBN", "VBN", "VSS"),            # xbn
    ("n", 0.5, 3, 1, "VBNC", "VBNC", "VSS"),        # xbnc
    ("n", 4, 4, 1, "VBPC", "VBN", "VSS"),           # xbnp
    ("n", 12.5, 1, 1, "OUTP", "VBNC", "FOLDP"),     # xncp
    ("n", 25, 4, 2, "FOLDP", "VBN", "VSS"),         # xsnp
    ("n", 25, 4, 2, "FOLDP", "CMFB", "VSS"),        # xcmp
    ("n", 25, 4, 2, "FOLDN", "CMFB", "VSS"),        # xcmn
    ("n", 25, 4, 2, "FOLDN", "VBN", "VSS"),         # xsnn
    ("n", 12.5, 1, 1, "OUTN", "VBNC", "FOLDN"),     # xncn
    ("n", 1, 0.45, 1, "CSOP", "P1D", "OUTP"),       # xsop1
    ("n", 1, 0.45, 1, "CSOP", "P2D", "VCMO"),       # xsop2
    ("n", 1, 0.45, 1, "CSON", "P2D", "VCMO"),       # xson2
    ("n", 1, 0.45, 1, "CSON", "P1D", "OUTN"),       # xson1
    ("n", 0.5, 0.45, 1, "CSGP", "P1", "CMS"),       # xsgp1
    ("n", 0.5, 0.45, 1, "CSGP", "P2", "VBN"),       # xsgp2
    ("n", 0.5, 0.45, 1, "CSGN", "P2", "VBN"),       # xsgn2
    ("n", 0.5, 0.45, 1, "CSGN", "P1", "CMS"),       # xsgn1
    ("n", 4, 0.45, 1, "BOTP", "P1D", "INP"),        # xsip
    ("n", 4, 0.45, 1, "BOTN", "P1D", "INN"),        # xsin
    ("n", 1, 0.45, 1, "DREF", "P2DB", "VSS"),       # xgrn1
    ("n", 1, 0.45, 1, "DREF", "DB", "VSS"),         # xgrn2
    ("n", 1, 0.45, 1, "DGND", "D", "VSS"),          # xggn2
    ("n", 1, 0.45, 1, "DGND", "P2DB", "VSS"),       # xggn1
    ("n", 10, 0.45, 1, "BOTP", "DREF", "VREF"),     # xdrp
    ("n", 5, 0.45, 1, "BOTP", "DGND", "VSS"),       # xdzp
    ("n", 5, 0.45, 1, "BOTN", "DREF", "VSS"),       # xdzn
    ("n", 10, 0.45, 1, "BOTN", "DGND", "VREF"),     # xdgn
    ("n", 2, 0.45, 1, "C1TP", "P1", "VCMI"),        # xtip
    ("n", 2, 0.45, 1, "C1TN", "P1", "VCMI"),        # xtin
    ("n", 4, 0.45, 1, "C1SP", "P2", "VGP"),         # xtvp
    ("n", 4, 0.45, 1, "C1SN", "P2", "VGN"),         # xtvn
    ("n", 4, 0.45, 1, "VGP", "P2B", "VGP"),         # xdvp
    ("n", 4, 0.45, 1, "VGN", "P2B", "VGN"),         # xdvn
    ("n", 2, 0.45, 1, "C3TP", "P1", "VCMO"),        # xtcp
    ("n", 2, 0.45, 1, "C3TN", "P1", "VCMO"),        # xtcn
    ("n", 4, 0.45, 1, "C3SP", "P2", "OUTP"),        # xtop
    ("n", 4, 0.45, 1, "C3SN", "P2", "OUTN"),        # xton
    ("n", 1, 0.45, 1, "RSTB", "RST", "VSS"),        # xrin
    ("n", 1, 0.45, 1, "VGP", "RST", "VGN"),         # xrvg
    ("n", 1, 0.45, 1, "VGN", "RST", "VCMI"),        # xrvcm
    ("n", 2, 0.45, 1, "OUTP", "RST", "OUTN"),       # xrout
]
n_start = x
for model, w, l, ng, d, g, s in bottom_n:
    right, low, _ = mos(model, w, l, ng, x + 0.8, "bottom", d, g, s, BOTTOM_TOP)
    lows.append(low)
    x = right + 1.6

# RPPD GROUP
x += 2.0
r_start = x
for a, b in (("C3TP", "C3SP"), ("C1TP", "C1SP"), ("C1TN", "C1SN"), ("C3TN", "C3SN")):
    l = 13.6 if a.startswith("C1") else 11.3
    right, low = rppd(2, l, x, "bottom", a, b, BOTTOM_TOP)
    lows.append(low)
    x = right + 2.0
n_end = x

# SUBSTRATE TIE
tie_y = min(lows) - 2.5
tap("ptap1", round(n_end - n_start, 2), n_start, tie_y, "VSS", "bottom", n_start - 1.2)

# PMOS ISLAND
x += 4.0
island_start = x
bottom_p = [
    ("p", 2, 0.4, 1, "CSOP", "P1DB", "OUTP"),       # xsop1b
    ("p", 2, 0.4, 1, "CSOP", "P2DB", "VCMO"),       # xsop2b
    ("p", 2, 0.4, 1, "CSON", "P2DB", "VCMO"),       # xson2b
    ("p", 2, 0.4, 1, "CSON", "P1DB", "OUTN"),       # xson1b
    ("p", 4, 0.4, 1, "GRX", "P2DB", "VDDA"),        # xgrp1
    ("p", 4, 0.4, 1, "DREF", "DB", "GRX"),          # xgrp2
    ("p", 4, 0.4, 1, "DGND", "D", "GGX"),           # xggp2
    ("p", 4, 0.4, 1, "GGX", "P2DB", "VDDA"),        # xggp1
    ("p", 4, 0.4, 1, "C3TP", "P1B", "VCMO"),        # xtcpb
    ("p", 4, 0.4, 1, "C3TN", "P1B", "VCMO"),        # xtcnb
    ("p", 8, 0.4, 1, "C3SP", "P2B", "OUTP"),        # xtopb
    ("p", 8, 0.4, 1, "C3SN", "P2B", "OUTN"),        # xtonb
    ("p", 2, 0.4, 1, "RSTB", "RST", "VDDA"),        # xrip
    ("p", 4, 0.4, 1, "OUTP", "RSTB", "OUTN"),       # xroutb
]
plows = []
for model, w, l, ng, d, g, s in bottom_p:
    right, low, _ = mos(model, w, l, ng, x + 0.8, "bottom", d, g, s, BOTTOM_TOP)
    plows.append(low)
    x = right + 1.6
island_end = x
island_tie = min(plows) - 2.5
tap("ntap1", round(island_end - island_start, 2), island_start, island_tie, "VDDA", "bottom", island_start - 1.2)
rect(NWELL, island_start - 1.5, island_tie - 1.0, island_end + 1.0, BOTTOM_TOP + 0.6)
rect(TGO, n_start - 0.5, min(lows) - 0.8, r_start - 1.0, BOTTOM_TOP + 0.6)
rect(TGO, island_start - 1.5, min(plows) - 0.8, island_end + 1.0, BOTTOM_TOP + 0.6)

# CHANNEL
CHANNEL_TRACKS = 60
channel_bottom = BOTTOM_TOP + 1.0
channel_top = channel_bottom + CHANNEL_TRACKS * TRACK + 0.4

# TOP ROW
# PMOS on VDDA, with the input quad in an NWell of its own on TAIL. A tie row below reaches only about
# 18 um of finger within the 20 um latch-up distance, so every group also has a tie row above.
TOP_BOTTOM = channel_top + 3.0


def tie_above(start, length, low, y):
    """A further NWell tie row at y, strapped on Metal1 down the left edge to the tie row at low."""
    place("ntap1", {"w": f"{length}u", "l": "1u"}, start, y)
    rect(METAL[1], start - 1.4, y + 0.03, start + 0.3, y + 0.97)
    rect(METAL[1], start - 1.4, low + 0.03, start - 1.0, y + 0.97)


tops = []
x = LEFT + 3.0
left_start = x
top_left = [
    ("p", 16, 4, 1, "IB", "IB", "VDDA"),            # xbp
    ("p", 8, 4, 1, "VBN", "IB", "VDDA"),            # xbpn
    ("p", 8, 4, 1, "VBNC", "IB", "VDDA"),           # xbpnc
    ("p", 1, 2, 1, "VBPC", "VBPC", "VDDA"),         # xbpc
    ("p", 50, 4, 2, "TOPP", "IB", "VDDA"),          # xtopp
    ("p", 12.5, 0.5, 1, "OUTP", "VBPC", "TOPP"),    # xpcp
    ("p", 12.5, 0.5, 1, "OUTN", "VBPC", "TOPN"),    # xpcn
    ("p", 50, 4, 2, "TOPN", "IB", "VDDA"),          # xtopn
]
for model, w, l, ng, d, g, s in top_left:
    right, _, high = mos(model, w, l, ng, x + 0.8, "top", d, g, s, TOP_BOTTOM)
    tops.append(high)
    x = right + 1.6
left_end = x
tie_y = TOP_BOTTOM - 2.2
tap("ntap1", round(left_end - left_start, 2), left_start, tie_y, "VDDA", "top", left_start - 1.2)
left_tie = max(tops) + 0.5
tie_above(left_start, round(left_end - left_start, 2), tie_y, left_tie)
rect(NWELL, left_start - 1.6, tie_y - 1.0, left_end + 1.0, left_tie + 2.0)

# INPUT QUAD
# Each input device is split in halves on a diagonal, with a dummy at each end of both rows. The
# upper row sits 3.2 um to the right so that its Metal2 drops pass between those of the lower row,
# and a TAIL tie row runs between the two rows.
quad_start = left_end + 5.0
QUAD_SHIFT = 3.2
HALF_W, HALF_NG = 60, 2
QUAD_FINGER = HALF_W / HALF_NG
middle_tie = TOP_BOTTOM + QUAD_FINGER + 2.7
UPPER = middle_tie + 2.2


def dummy(x, align):
    """A shorted dummy: gate, source and drain joined on Metal1 and tied to TAIL."""
    y = align + 0.9
    height = QUAD_FINGER
    cell = place("pmosHV", {"w": f"{height}u", "l": "1.5u", "ng": "1"}, x, y)
    strips = boxes(cell, METAL[1])
    rect(METAL[1], x - 0.75, y - 0.9, x + strips[0].right, y - 0.5)
    rect(METAL[1], x + strips[0].left, y - 0.9, x + strips[0].right, y)
    rect(METAL[1], x - 0.75, y - 0.9, x - 0.35, y + height + 1.5)
    rect(METAL[1], x - 0.75, y + height + 1.1, x + strips[1].right, y + height + 1.5)
    rect(METAL[1], x + strips[1].left, y + height, x + strips[1].right, y + height + 1.5)
    finger = boxes(cell, POLY)[0]
    rect(POLY, x + finger.left, y + finger.top - 0.01, x + finger.right, y + height + 0.75)
    rect(POLY, x - 0.8, y + height + 0.45, x + finger.right, y + height + 0.75)
    rect(POLY, x - 0.8, y + height + 0.35, x - 0.3, y + height + 0.85)
    rect(CONT, x - 0.63, y + height + 0.52, x - 0.47, y + height + 0.68)
    drop("TAIL", x - 0.55, y - 0.7, "top")
    return x + strips[-1].right


x = quad_start
x = dummy(x + 0.8, TOP_BOTTOM) + 1.6
x, _, _ = mos("p", HALF_W, 1.5, HALF_NG, x + 0.8, "top", "FOLDN", "GP", "TAIL", TOP_BOTTOM)
x += 1.6
x, _, _ = mos("p", HALF_W, 1.5, HALF_NG, x + 0.8, "top", "FOLDP", "GN", "TAIL", TOP_BOTTOM)
x += 1.6
x = dummy(x + 0.8, TOP_BOTTOM)
x = quad_start + QUAD_SHIFT
x = dummy(x + 0.8, UPPER) + 1.6
x, _, _ = mos("p", HALF_W, 1.5, HALF_NG, x + 0.8, "top", "FOLDP", "GN", "TAIL", UPPER)
x += 1.6
x, _, _ = mos("p", HALF_W, 1.5, HALF_NG, x + 0.8, "top", "FOLDN", "GP", "TAIL", UPPER)
x += 1.6
x = dummy(x + 0.8, UPPER)
quad_end = x + 0.6
quad_top = UPPER + 0.9 + QUAD_FINGER + 1.5
tap("ntap1", round(quad_end - quad_start, 2), quad_start, tie_y, "TAIL", "top", quad_start - 0.9)
quad_tie = quad_top + 1.0
rect(METAL[1], quad_start - 1.4, tie_y + 0.03, quad_start + 0.3, tie_y + 0.97)
for y in (middle_tie, quad_tie):
    tie_above(quad_start, round(quad_end - quad_start, 2), tie_y, y)
rect(NWELL, quad_start - 1.8, tie_y - 1.0, quad_end + 1.0, quad_tie + 2.0)

# TAIL SOURCE
x = quad_end + 5.0
right_start = x
right, _, high = mos("p", 100, 4, 4, x + 0.8, "top", "TAIL", "IB", "VDDA", TOP_BOTTOM)
right_end = right + 1.0
tap("ntap1", round(right_end - right_start, 2), right_start, tie_y, "VDDA", "top", right_start - 1.2)
right_tie = high + 0.5
tie_above(right_start, round(right_end - right_start, 2), tie_y, right_tie)
rect(NWELL, right_start - 1.6, tie_y - 1.0, right_end + 1.0, right_tie + 2.0)
rect(TGO, left_start - 1.6, tie_y - 1.0, right_end + 1.0, quad_tie + 2.0)
top_row_top = quad_tie + 2.0

# CAP ARRAY
# Bottom plates reach Metal4 row lines through Via4; top plates reach TopMetal2 column lines
# through TopVia2. Every ring dummy joins its top plate to its own bottom plate with a TopMetal1 tab.
AX = LEFT + 1.0
AY = top_row_top + 20.0
COLUMNS = 2 * CORE_X + 3
cap_cell = ly.create_cell("cmim", "SG13_dev", {"w": UNIT, "l": UNIT})
BOTTOM_SLOTS = {"BOTP": 1.0, "OUTN": 3.4, "VSS": 5.8, "OUTP": 8.2, "BOTN": 10.6}
TOP_SLOTS = (1.75, 5.75, 9.75)
# Left-zone verticals and top-plate collectors are mirror-symmetric about VSS, so that VGP and VGN have
# partner nets as neighbours. The C3 collectors are spaced wider to keep them off the C1 plates.
LEFT_ORDER = ("BOTP", "OUTN", "C3TP", "C1TP", "VGP", "VSS", "VGN", "C1TN", "C3TN", "OUTP", "BOTN")
COLLECT = {net: 2.0 + k * 1.5 for k, net in enumerate(LEFT_ORDER)}
TOP_COLLECT = {"C3TP": AY - 6.5, "C1TP": AY - 9.2, "VGP": AY - 11.0, "VSS": AY - 12.8, "VGN": AY - 14.6,
               "C1TN": AY - 16.4, "C3TN": AY - 19.1}
PARTNER = {}
for p_net, n_net in (("VGP", "VGN"), ("GP", "GN"), ("OUTP", "OUTN"), ("C1TP", "C1TN"), ("C3TP", "C3TN"),
                     ("BOTP", "BOTN"), ("C1SP", "C1SN"), ("C3SP", "C3SN"), ("CSOP", "CSON"), ("CSGP", "CSGN"),
                     ("FOLDP", "FOLDN"), ("TOPP", "TOPN"), ("INP", "INN"), ("DREF", "DGND"), ("GRX", "GGX"),
                     ("DB", "D")):
    PARTNER[p_net], PARTNER[n_net] = n_net, p_net


def origin(cx, cy):
    return AX + (cx + CORE_X + 1) * PITCH, AY + (cy + CORE_Y + 1) * PITCH


def tab(x0, y0, side):
    """TopMetal1 tab from a dummy's top plate onto its own Metal5 plate, stretched outwards."""
    s = 11.5
    if side == "left":
        rect(METAL[6], x0 - 3.6, y0 + 4.9, x0 + 1.0, y0 + 6.6)
        rect(METAL[5], x0 - 3.6, y0 + 4.9, x0, y0 + 6.6)
        rect(VIA[5], x0 - 2.81, y0 + 5.54, x0 - 2.39, y0 + 5.96)
    elif side == "right":
        rect(METAL[6], x0 + s - 1.0, y0 + 4.9, x0 + s + 3.6, y0 + 6.6)
        rect(METAL[5], x0 + s, y0 + 4.9, x0 + s + 3.6, y0 + 6.6)
        rect(VIA[5], x0 + s + 2.39, y0 + 5.54, x0 + s + 2.81, y0 + 5.96)
    elif side == "bottom":
        rect(METAL[6], x0 + 4.9, y0 - 3.6, x0 + 6.6, y0 + 1.0)
        rect(METAL[5], x0 + 4.9, y0 - 3.6, x0 + 6.6, y0)
        rect(VIA[5], x0 + 5.54, y0 - 2.81, x0 + 5.96, y0 - 2.39)
    else:
        rect(METAL[6], x0 + 4.9, y0 + s - 1.0, x0 + 6.6, y0 + s + 3.6)
        rect(METAL[5], x0 + 4.9, y0 + s, x0 + 6.6, y0 + s + 3.6)
        rect(VIA[5], x0 + 5.54, y0 + s + 2.39, x0 + 5.96, y0 + s + 2.81)


row_lines = {}      # (cy, net): rightmost x
column_lines = {}   # (cx, net): list of unit y
for (cx, cy), unit in sorted(plan.items()):
    x0, y0 = origin(cx, cy)
    top.insert(pya.DCellInstArray(cap_cell.cell_index(), pya.DTrans(x0, y0)))
    if unit == "ring":
        side = "left" if cx < -CORE_X else "right" if cx > CORE_X else "bottom" if cy < 0 else "top"
        tab(x0, y0, side)
        top_net, bottom_net = None, "VSS"
    else:
        top_net, bottom_net = UNITS[unit]
    key = (cy, bottom_net)
    row_lines[key] = max(row_lines.get(key, x0), x0 + 11.5)
    for k in range(4):
        vx = x0 + 4.0 + k * 1.0
        rect(VIA[4], vx, y0 + BOTTOM_SLOTS[bottom_net] - 0.095, vx + 0.19, y0 + BOTTOM_SLOTS[bottom_net] + 0.095)
    if top_net:
        column_lines.setdefault((cx, top_net), []).append(y0)

# BOTTOM-PLATE ROW LINES
for (cy, net), right in row_lines.items():
    _, y0 = origin(0, cy)
    yc = y0 + BOTTOM_SLOTS[net]
    left = min(COLLECT[net], COLLECT[PARTNER.get(net, net)]) - 0.3
    rect(METAL[4], left, yc - 0.5, right, yc + 0.5)
    rect(VIA[3], COLLECT[net] - 0.095, yc - 0.095, COLLECT[net] + 0.095, yc + 0.095)
    rect(METAL[3], COLLECT[net] - 0.3, yc - 0.3, COLLECT[net] + 0.3, yc + 0.3)

# TOP-PLATE COLUMN LINES
# VGP and VGN take the outer slots of every column, which leaves the C3 or dummy line equally far from
# both. Neighbouring columns then face each other with opposite summing nodes.
SIDE = {"VGP": 0, "C1TP": 0, "VGN": 2, "C1TN": 2}


def column_order(nets):
    assert len(nets) <= 3, nets
    return sorted(nets, key=lambda net: (SIDE.get(net, 1), net))


for cx in range(-CORE_X, CORE_X + 1):
    nets = column_order({net for (c, net) in column_lines if c == cx})
    x0, _ = origin(cx, 0)
    for slot, net in zip(TOP_SLOTS, nets):
        xc = x0 + slot
        ys = column_lines[(cx, net)]
        yc = TOP_COLLECT[net]
        rect(METAL[7], xc - 1.0, yc - 1.0, xc + 1.0, max(ys) + 5.75 + 1.0)
        for y0 in ys:
            rect(VIA[6], xc - 0.45, y0 + 5.3, xc + 0.45, y0 + 6.2)
        via(6, xc, yc)
        via(5, xc, yc)
        via(4, xc, yc)

# TOP-PLATE COLLECTORS
for net, yc in TOP_COLLECT.items():
    pair = {net, PARTNER.get(net, net)}
    xs = [origin(cx, 0)[0] for (cx, n) in column_lines if n in pair]
    right = max(xs) + 12.0
    left = min(COLLECT[n] for n in pair) - 0.3
    rect(METAL[4], left, yc - 0.5, right, yc + 0.5)
    xv = COLLECT[net]
    rect(VIA[3], xv - 0.095, yc - 0.095, xv + 0.095, yc + 0.095)
    rect(METAL[3], xv - 0.3, yc - 0.3, xv + 0.3, yc + 0.3)

# LEFT-ZONE VERTICALS
for net, xv in COLLECT.items():
    ys = [origin(0, cy)[1] + BOTTOM_SLOTS[net] for (cy, n) in row_lines if n == net] if net in BOTTOM_SLOTS else []
    high = max(ys + [TOP_COLLECT.get(net, -1e9)])
    rect(METAL[3], xv - 0.3, channel_top + 0.2, xv + 0.3, high + 0.3)
    via(3, xv, channel_top + 0.5)
    above.append((net, xv, channel_top + 0.5))

# SMALL CAPS
bottom_xs = [d[1] for d in drops if d[3] == "bottom"]


def free_x(low, high):
    """First x in [low, high] clear of every Metal4 drop that rises into the channel."""
    x = low
    taken = bottom_xs + [a[1] for a in above]
    while x <= high:
        if all(abs(x - t) >= 0.9 for t in taken):
            return round(x, 3)
        x += 0.1
    raise RuntimeError(f"no free Metal4 column in [{low}, {high}]")


x = AX + COLUMNS * PITCH + 6.0
cap_y = AY
for top_net, bottom_net, size in (("CMS", "OUTP", 8.1), ("CMS", "OUTN", 8.1), ("CSGP", "CSOP", 8.1),
                                  ("CSGN", "CSON", 8.1), ("VBN", "VSS", 26.0), ("TAIL", "VDDA", 36.5)):
    place("cmim", {"w": f"{size}u", "l": f"{size}u"}, x, cap_y)
    xt = free_x(x + 1.0, x + size - 1.0)
    rect(METAL[6], xt - 0.85, cap_y - 3.9, xt + 0.85, cap_y + 1.0)
    rect(METAL[5], xt - 0.6, cap_y - 4.0, xt + 0.6, cap_y - 1.8)
    rect(VIA[5], xt - 0.21, cap_y - 2.81, xt + 0.21, cap_y - 2.39)
    via(4, xt, cap_y - 3.5)
    above.append((top_net, xt, cap_y - 3.5))
    xb = free_x(xt + 1.2, x + size - 0.5)
    via(4, xb, cap_y + 0.5)
    above.append((bottom_net, xb, cap_y + 0.5))
    x += size + 5.0

# TRACKS
# The order is mirror-symmetric about a VSS track, with every P net below it and its N partner at the
# same distance above, and a pair's two tracks share one span. Bias and clock nets sit at the outer
# edges. VCMI and VCMO are kept off the pairs because they come from a divider with little decoupling.
# VSS and VDDA take more tracks, as shields at the outer edge, between the C3 and C1 groups and beside
# GP and GN.
P_SIDE = ["VSS", "DB", "GRX", "DREF", "BOTP", "INP", "CSGP", "CSOP", "C3SP", "C3TP", "VSS", "C1SP", "C1TP",
          "TOPP", "FOLDP", "OUTP", "VDDA", "GP", "VGP"]
BELOW = ["P1", "P1B", "P1D", "P1DB", "P2", "P2B", "P2D", "P2DB", "RST", "RSTB", "VREF", "CMS", "CMFB", "VBN",
         "VBNC", "VCMI", "VCMO"]
ABOVE = ["VBPC", "IB", "TAIL"]
order = BELOW + P_SIDE + ["VSS"] + [PARTNER.get(net, net) for net in reversed(P_SIDE)] + ABOVE
nets = sorted({d[0] for d in drops} | {a[0] for a in above})
assert sorted(set(order)) == nets, set(order) ^ set(nets)
assert len(order) <= CHANNEL_TRACKS, len(order)
tracks = {}
for k, net in enumerate(order):
    tracks.setdefault(net, []).append(channel_bottom + 0.35 + k * TRACK)
span = {}
for net, x, *_ in drops + above:
    for name in {net, PARTNER.get(net, net)}:
        low, high = span.get(name, (x, x))
        span[name] = (min(low, x), max(high, x))
for net, (low, high) in span.items():
    for ty in tracks[net]:
        rect(METAL[3], low - 0.4, ty - 0.15, high + 0.4, ty + 0.15)


def land(level, x, ty):
    """Via from a vertical on level (2 or 4) onto its Metal3 track."""
    cut = VIA[2] if level == 2 else VIA[3]
    rect(cut, x - 0.095, ty - 0.095, x + 0.095, ty + 0.095)
    rect(METAL[level], x - 0.15, ty - 0.2, x + 0.15, ty + 0.2)


# A drop runs to the farthest of its net's tracks and lands on each one it passes.
for net, x, y, row in drops:
    if row == "top":
        via(1, x, y)
        rect(METAL[2], x - 0.15, min(tracks[net]) - 0.2, x + 0.15, y)
        for ty in tracks[net]:
            land(2, x, ty)
    else:
        stack(x, y, 1, 4)
        rect(METAL[4], x - 0.15, y, x + 0.15, max(tracks[net]) + 0.2)
        for ty in tracks[net]:
            land(4, x, ty)
for net, x, y in above:
    rect(METAL[4], x - 0.15, min(tracks[net]) - 0.2, x + 0.15, y)
    for ty in tracks[net]:
        land(4, x, ty)

# PORT LABELS
PORTS = ("INP INN VREF OUTP OUTN VGP VGN GP GN CMS CMFB D DB P1 P1B P1D P1DB P2 P2B P2D P2DB "
         "RST IB VCMI VCMO VDDA VSS").split()
for net in PORTS:
    if net not in tracks:
        raise RuntimeError(f"port {net} has no track")
    low, _ = span[net]
    ty = tracks[net][0]
    rect(PIN[3], low - 0.4, ty - 0.15, low + 0.4, ty + 0.15)
    top.shapes(TEXT[3]).insert(pya.DText(net, low + 0.1, ty))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
print(f"int1: {len(order)} tracks, {len(drops)} drops, bbox {top.dbbox()}")
