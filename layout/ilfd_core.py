import argparse
import os

import klayout.db as db

# LAYERS
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "rpm": (86, 20),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut size, cut space, enclosure by the metals on either side
CUTS = {
    "mcon": (0.17, 0.19, 0.06),
    "via1": (0.15, 0.17, 0.085),
    "via2": (0.20, 0.20, 0.085),
    "via3": (0.20, 0.20, 0.09),
}
STACK = ["li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]

GATE = 0.15
CONTACTED = 0.28  # source or drain between two gates
END = 0.29  # source or drain at a strip end
PITCH = GATE + CONTACTED
BAR = 0.37  # gate bar, poly under a row of contacts
BAR_GAP = 0.36  # diffusion to gate bar, past the other comb's endcaps

# FLOOR PLAN
XI = 10.5  # inner edge of each MIM column
MIM_GAP = 2.0
MIM_TOP = -1.0
RES_PITCH = 1.0
RES_INNER = 30.6  # first bank resistor segment
RES_BOTTOM = -63.0
RES_SEGMENT = 50.0
TANK_STRAP = 4.0  # met4 joining the top plates down each column
VSSA_X = 5.8
VSSA_HALF = 0.9  # half width of each vssa line
INJ_G_X = 0.0
CG_X = [1.0, -1.0, 2.0, -2.0]  # cg0 to cg3, both sides of inj_g
TAB_X = 7.9  # inner end of the bank and tank plate tabs
SOUTH = -66.6
BK_Y = [-63.9, -64.55, -65.2, -65.85]
PAIR_UNITS = "ABBABAAB"  # common centroid, and mirrored A for B about the axis


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.flip = False
        self.transpose = False

    def shapes(self, layer, purpose=LAYERS):
        return self.cell.shapes(self.layout.layer(*purpose[layer]))

    def x(self, value):
        return -value if self.flip else value

    def rect(self, layer, x1, y1, x2, y2):
        if self.transpose:
            x1, y1, x2, y2 = y1, x1, y2, x2
        x1, x2 = sorted((snap(self.x(x1)), snap(self.x(x2))))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.shapes(layer).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.shapes(layer, LABELS).insert(db.DText(text, db.DTrans(snap(self.x(x)), snap(y))))

    def cuts(self, layer, x1, y1, x2, y2, margin=None):
        """Fill a metal overlap with as many cuts as fit, centred."""
        size, space, enclosure = CUTS[layer]
        margin = enclosure if margin is None else margin
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = max(1, int((x2 - x1 - 2 * margin - size) / (size + space) + 1e-6) + 1)
        rows = max(1, int((y2 - y1 - 2 * margin - size) / (size + space) + 1e-6) + 1)
        left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
        bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
        for column in range(columns):
            for row in range(rows):
                cx = left + column * (size + space)
                cy = bottom + row * (size + space)
                self.rect(layer, cx, cy, cx + size, cy + size)

    def stack(self, low, high, x1, y1, x2, y2):
        """Metals from low to high over one rectangle, with every cut between them."""
        layers = STACK[STACK.index(low):STACK.index(high) + 1]
        for layer in layers:
            if layer in CUTS:
                self.cuts(layer, x1, y1, x2, y2)
            else:
                self.rect(layer, x1, y1, x2, y2)

    def mirrored(self, draw):
        """Draw the p-side part, then its n-side twin mirrored about the axis."""
        for flip in (False, True):
            self.flip = flip
            draw("n" if flip else "p")
        self.flip = False


# TRANSISTORS
def gate_x(x0, k):
    return x0 + END + k * PITCH


def region_x(x0, count, i):
    """Centre of source or drain region i of a strip with count gates."""
    if i == 0:
        return x0 + END - 0.055 - 0.085
    if i == count:
        return gate_x(x0, count - 1) + GATE + 0.055 + 0.085
    return gate_x(x0, i - 1) + GATE + CONTACTED / 2


def strip_length(count):
    return 2 * END + count * GATE + (count - 1) * CONTACTED


def column_span(y1, y2, size, space, margin):
    count = max(1, int((y2 - y1 - 2 * margin - size) / (size + space) + 1e-6) + 1)
    span = count * size + (count - 1) * space
    start = snap((y1 + y2 - span) / 2)
    return [start + k * (size + space) for k in range(count)]


def nfet(d, x0, y0, width, gates, bottom_bar=None, top_bar=None, raised=(), raise_to=None, strap=0.26):
    """A strip of nfet fingers with vertical gates, on diffusion from y0 to y0 + width.

    gates holds, for each gate, the gate bars it reaches ("b", "t" or "tb"), and "db" or "dt" for a
    dummy that gets its own contact outboard of it there. The met1 straps of the regions in raised
    run up to raise_to, to meet a tap strip or a source plate.
    Returns the region centres and the y span of the contact straps.
    """
    count = len(gates)
    length = strip_length(count)
    bottom_bar = y0 - BAR_GAP - BAR if bottom_bar is None else bottom_bar
    top_bar = y0 + width + BAR_GAP if top_bar is None else top_bar
    d.rect("diff", x0, y0, x0 + length, y0 + width)
    d.rect("nsdm", x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + width + 0.125)

    for k, kind in enumerate(gates):
        gx = gate_x(x0, k)
        low = bottom_bar if "b" in kind else y0 - 0.13
        high = top_bar + BAR if "t" in kind else y0 + width + 0.13
        d.rect("poly", gx, low, gx + GATE, high)

    licons = column_span(y0, y0 + width, 0.17, 0.17, 0.06)
    li_low, li_high = licons[0] - 0.08, licons[-1] + 0.17 + 0.08
    mcons = column_span(li_low, li_high, 0.17, 0.19, 0.06)
    centres = [region_x(x0, count, i) for i in range(count + 1)]
    for i, cx in enumerate(centres):
        for ly in licons:
            d.rect("licon", cx - 0.085, ly, cx + 0.085, ly + 0.17)
        d.rect("li", cx - 0.085, li_low, cx + 0.085, li_high)
        for my in mcons:
            d.rect("mcon", cx - 0.085, my, cx + 0.085, my + 0.17)
        d.rect("met1", cx - strap / 2, li_low, cx + strap / 2, raise_to if i in raised else li_high)

    # dummies: gate, source and drain all on the strip's end net, so LVS drops them. The gate
    # contact sits outboard, clear of the next gate's own bar segment.
    for k, kind in enumerate(gates):
        if kind not in ("db", "dt"):
            continue
        gx = gate_x(x0, k)
        side = -1 if k == 0 else 1
        outer = centres[0] if k == 0 else centres[-1]
        cx = gx + GATE / 2 + 0.23 * side
        bar_y = bottom_bar if kind == "db" else top_bar
        d.rect("poly", min(gx, cx - 0.185), bar_y, max(gx + GATE, cx + 0.185), bar_y + BAR)
        d.rect("licon", cx - 0.085, bar_y + 0.1, cx + 0.085, bar_y + 0.27)
        d.rect("npc", cx - 0.185, bar_y, cx + 0.185, bar_y + BAR)
        d.rect("li", cx - 0.165, bar_y, cx + 0.165, bar_y + BAR)
        low, high = (bar_y, li_high) if kind == "db" else (li_low, bar_y + BAR)
        d.rect("li", outer - 0.085, low, outer + 0.085, high)
    return centres, (li_low, li_high), (bottom_bar, top_bar)


def gate_contact(d, x1, x2, y, metal=True):
    """Poly bar with contacts, npc, li and (optionally) met1, from x1 to x2 at height y."""
    d.rect("poly", x1, y, x2, y + BAR)
    licons = column_span(x1, x2, 0.17, 0.17, 0.08)
    for lx in licons:
        d.rect("licon", lx, y + 0.1, lx + 0.17, y + 0.27)
    d.rect("npc", licons[0] - 0.1, y, licons[-1] + 0.27, y + BAR)
    d.rect("li", x1, y, x2, y + BAR)
    if metal:
        for mx in column_span(x1, x2, 0.17, 0.19, 0.06):
            d.rect("mcon", mx, y + 0.1, mx + 0.17, y + 0.27)
        d.rect("met1", x1, y, x2, y + BAR)


def tap_strip(d, x1, x2, yc):
    """Substrate tap row, contacted to a met1 strip."""
    y1, y2 = yc - 0.21, yc + 0.21
    d.rect("tap", x1, y1, x2, y2)
    d.rect("psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    for lx in column_span(x1, x2, 0.17, 0.17, 0.12):
        d.rect("licon", lx, yc - 0.085, lx + 0.17, yc + 0.085)
    d.rect("li", x1, y1, x2, y2)
    for mx in column_span(x1, x2, 0.17, 0.19, 0.06):
        d.rect("mcon", mx, yc - 0.085, mx + 0.17, yc + 0.085)
    d.rect("met1", x1, y1, x2, y2)


# PASSIVES
def mim(d, x1, y1, side):
    """cap_mim_m3_1 of side by side: capm on a met3 bottom plate, via3 up to a met4 top plate."""
    d.rect("capm", x1, y1, x1 + side, y1 + side)
    d.rect("met3", x1 - 0.14, y1 - 0.14, x1 + side + 0.14, y1 + side + 0.14)
    d.cuts("via3", x1, y1, x1 + side, y1 + side, margin=0.2)
    d.rect("met4", x1, y1, x1 + side, y1 + side)


def poly_resistor(d, xc, y1, width, length, top_metal=True, bottom_metal=True):
    """One vertical res_high_po body from y1 up, with a contact head at each end."""
    x1, x2 = xc - width / 2, xc + width / 2
    d.rect("poly", x1, y1 - 2.08, x2, y1 + length + 2.08)
    d.rect("polyres", x1, y1, x2, y1 + length)
    slots = max(1, int((width - 0.16 - 0.19) / 0.36 + 1e-6) + 1)
    pitch = (width - 0.16 - 0.19) / (slots - 1) if slots > 1 else 0
    for y_edge, sign, metal in ((y1, -1, bottom_metal), (y1 + length, 1, top_metal)):
        near, far = y_edge, y_edge + sign * 2.0
        for slot in range(slots):
            lx = x1 + 0.08 + slot * pitch if slots > 1 else xc - 0.095
            d.rect("licon", lx, near, lx + 0.19, far)
        li_near, li_far = y_edge - sign * 0.08, far + sign * 0.08
        d.rect("li", x1, li_near, x2, li_far)
        if metal:
            for mx in column_span(x1, x2, 0.17, 0.19, 0.06):
                for my in column_span(*sorted((li_near, li_far)), 0.17, 0.19, 0.06):
                    d.rect("mcon", mx, my, mx + 0.17, my + 0.17)
            d.rect("met1", x1, li_near, x2, li_far)


def resistor_implants(d, x1, y1, x2, y2):
    """rpm, psdm and npc as one rectangle over a group of poly resistors."""
    for layer in ("rpm", "psdm", "npc"):
        d.rect(layer, x1, y1, x2, y2)


def strap_vias(d, cx, span, band):
    """Via1 down a strap where its met1 span meets a met2 band."""
    low = max(span[0], band[0]) + 0.085
    high = min(span[1], band[1]) - 0.085
    for vy in column_span(low, high, 0.15, 0.17, 0.0):
        d.rect("via1", cx - 0.075, vy, cx + 0.075, vy + 0.15)


# CORE
FIXED_SIDE = 14.75
# The bank keeps the place that it had under an 18.25 um fixed MIM, clear of M_inj's gate bar.
BANK_TOP = MIM_TOP - 18.25 - MIM_GAP


def bank_sides():
    """Side of each MIM, and its capm top edge: the fixed one, then the bank down the column."""
    placed, top = {"f": (FIXED_SIDE, MIM_TOP)}, BANK_TOP
    for name, side in [(3, 13.85), (2, 9.8), (1, 6.9), (0, 4.9)]:
        placed[name] = (side, top)
        top -= side + MIM_GAP
    return placed


PAIR_Y0 = -8.33
PAIR_WIDTH = 4.0
TAP_Y = -10.1
XCD_SIDE = 5.0
XCD_Y = -14.7  # centre of the trim MIM
INJ_TAP_Y = -19.3
INJ_Y0 = -24.2
INJ_WIDTH = 4.0
INJ_FINGERS = 6
SHUNT_Y = -1.5
BRIDGE = (-17.5, -12.0)  # vssa met3 joining both fixed MIM plates through the trim MIM plate
BLOCK_X = 8.9
SWITCH_GAP = 0.27  # diffusion space between a bank switch's two halves


def draw_pair(d):
    gates = ["db"] + ["tb"] * 2 * len(PAIR_UNITS) + ["dt"]
    nets = ["cs", "cs"]
    for unit in PAIR_UNITS:
        nets += ["out_p" if unit == "A" else "out_n", "cs"]
    nets += ["cs"]
    length = strip_length(len(gates))
    x0, y0 = -length / 2, PAIR_Y0
    centres, span, (bottom, top) = nfet(d, x0, y0, PAIR_WIDTH, gates)

    # gate rows: every finger contacted at both ends, one bar segment to each run of like units.
    # XMp (A, gate out_n) meets its met2 at the top and XMn (B, gate out_p) at the bottom; the
    # other device's segments in each row reach their tank block through a met1 rail.
    rails = {"top": (top + BAR + 0.16, top + BAR + 0.48), "bottom": (bottom - 0.48, bottom - 0.16)}
    runs = []
    for u, unit in enumerate(PAIR_UNITS):
        if runs and runs[-1][0] == unit:
            runs[-1][2] = u
        else:
            runs.append([unit, u, u])
    for unit, first, last in runs:
        x1, x2 = gate_x(x0, 1 + 2 * first), gate_x(x0, 2 + 2 * last) + GATE
        for y, own, rail in ((top, "A", rails["top"]), (bottom, "B", rails["bottom"])):
            gate_contact(d, x1, x2, y)
            if unit == own:
                d.cuts("via1", x1, y, x2, y + BAR)
            else:
                d.rect("met1", x1, min(y, rail[0]), x2, max(y + BAR, rail[1]))
    d.rect("met1", x0 - 1.2, rails["top"][0], x0 + length, rails["top"][1])
    d.cuts("via1", x0 - 1.2, rails["top"][0], x0 - 0.5, rails["top"][1])
    d.rect("met1", x0, rails["bottom"][0], x0 + length + 1.2, rails["bottom"][1])
    d.cuts("via1", x0 + length + 0.5, rails["bottom"][0], x0 + length + 1.2, rails["bottom"][1])

    # met2: out_p below, cs in the middle, out_n above, each closing on its own side block
    bands = {"out_p": (y0 + 0.1, y0 + 1.15), "cs": (y0 + 1.45, y0 + 2.55), "out_n": (y0 + 2.85, y0 + 3.9)}
    for cx, net in zip(centres, nets):
        strap_vias(d, cx, span, bands[net])
    d.rect("met2", x0 - 0.38, bottom, x0 + length, bands["out_p"][1])
    d.rect("met2", x0, bands["cs"][0], x0 + length, bands["cs"][1])
    d.rect("met2", x0, bands["out_n"][0], x0 + length + 0.38, top + BAR)

    # tank taps, mirrored: met2 block, via2 and via3 up to the column's met4
    def block(side):
        d.rect("met2", -BLOCK_X, rails["bottom"][0], x0 - 0.38, rails["top"][1])
        d.stack("met2", "met4", -BLOCK_X, bottom, -BLOCK_X + 1.5, top + BAR)
        d.rect("met4", -XI - 1.0, bottom, -4.6, -0.7)
    d.mirrored(block)

    # cs rises to the north edge; 12 via2 carry the whole tail
    d.cuts("via2", -2.8, bands["cs"][0], -0.4, bands["cs"][1])
    d.rect("met3", -2.8, bands["cs"][0], -0.4, 0.0)
    d.label("met3", "cs", -1.6, -0.2)


def draw_injection(d):
    gates = ["b"] * INJ_FINGERS
    nets = ["vssa", "inj_d"] * (INJ_FINGERS // 2) + ["vssa"]
    length = strip_length(len(gates))
    x0, y0 = -length / 2, INJ_Y0
    sources = {i for i, net in enumerate(nets) if net == "vssa"}
    centres, span, (bottom, _) = nfet(d, x0, y0, INJ_WIDTH, gates, raised=sources, raise_to=INJ_TAP_Y,
                                      strap=0.285)
    x1, x2 = gate_x(x0, 0), gate_x(x0, INJ_FINGERS - 1) + GATE
    gate_contact(d, x1, x2, bottom)
    tap_strip(d, -7.0, 7.0, INJ_TAP_Y)

    # The drains leave through met2 over the strip's lower half and the sources through met2
    # over its upper half, so that each strap carries about half its column's current.
    split = y0 + INJ_WIDTH / 2
    plate = (span[1] + 0.15, INJ_TAP_Y + 0.21)
    band = (y0 + 0.15, split - 0.15)
    for cx, net in zip(centres, nets):
        strap_vias(d, cx, span, band if net == "inj_d" else (split, plate[1]))

    # sources: a met1 and met2 plate to both vssa lines
    outer, inner = VSSA_X + VSSA_HALF, VSSA_X - VSSA_HALF
    d.rect("met2", x0, split, x0 + length, plate[0])
    d.stack("met1", "met2", -outer, plate[0], outer, plate[1])

    def plate_end(side):
        d.stack("met2", "met3", -outer, plate[0], -inner, plate[1])
    d.mirrored(plate_end)

    # inj_d: met2 over the drains, met4 up through the trim MIM's top plate to the north edge
    d.rect("met2", x0, band[0], 1.6, band[1])
    d.stack("met2", "met4", 0.4, band[0], 1.6, band[1])
    half = XCD_SIDE / 2
    d.rect("met4", 0.4, band[0], 1.6, XCD_Y - half + 1.0)
    mim(d, -half, XCD_Y - half, XCD_SIDE)
    d.rect("met4", 0.4, XCD_Y + half - 1.0, 1.6, 0.0)
    d.label("met4", "inj_d", 1.0, -0.2)

    # inj_g comes up the axis from the south edge on met3
    d.cuts("via1", x1, bottom, x2, bottom + BAR)
    d.rect("met2", x1, bottom, x2, bottom + BAR)
    d.cuts("via2", INJ_G_X - 0.2, bottom, INJ_G_X + 0.2, bottom + BAR)
    d.rect("met3", INJ_G_X - 0.2, SOUTH, INJ_G_X + 0.2, bottom + BAR)
    d.label("met3", "inj_g", INJ_G_X, SOUTH + 0.2)


def draw_shunt(d):
    # XRsh lies across the axis; draw it upright and transpose
    d.transpose = True
    poly_resistor(d, SHUNT_Y, -4.85, 1.41, 9.7)
    resistor_implants(d, SHUNT_Y - 0.905, -4.85 - 2.28, SHUNT_Y + 0.905, 4.85 + 2.28)
    d.transpose = False

    def head(side):
        d.stack("met1", "met4", -6.93, SHUNT_Y - 0.705, -4.77, SHUNT_Y + 0.705)
    d.mirrored(head)


def draw_taps(d):
    tap_strip(d, -7.0, 7.0, TAP_Y)

    def vssa(side):
        x1, x2 = -VSSA_X - VSSA_HALF, -VSSA_X + VSSA_HALF
        d.stack("met1", "met3", x1, TAP_Y - 0.21, x2, TAP_Y + 0.21)
        d.rect("met3", x1, SOUTH, x2, TAP_Y + 0.21)
        d.rect("met3", -XI, BRIDGE[0], -XCD_SIDE / 2, BRIDGE[1])
        d.label("met3", "vssa", -VSSA_X, SOUTH + 0.2)
    d.mirrored(vssa)  # the level above must tie both lines at the south edge, each taking half the tail


def draw_bank_row(d, bit, side, top, switch_fingers, pull_fingers, pull_width, offset):
    yc = top - side / 2 - offset
    y0 = yc - 1.5
    bar = y0 - BAR_GAP - BAR
    tap_y = y0 + 3.0 + 0.9
    mid = (yc - 0.65, yc + 0.65)

    # switch, on the axis: two half strips, the n half the p half's mirror with the nodes swapped,
    # so that bip and bin carry the same diffusion
    half = switch_fingers // 2
    x2 = SWITCH_GAP / 2 + strip_length(half)
    x1 = -x2
    upper, lower = (y0 + 1.6, y0 + 2.9), (y0 + 0.1, y0 + 1.4)

    def switch(which):
        centres, span, _ = nfet(d, x1, y0, 3.0, ["b"] * half, bottom_bar=bar)
        for i, cx in enumerate(centres):
            node = which if i % 2 == 0 else {"p": "n", "n": "p"}[which]
            strap_vias(d, cx, span, upper if node == "p" else lower)
    d.mirrored(switch)
    d.rect("nsdm", x1, y0 - 0.125, x2, y0 + 3.125)
    d.rect("met2", x1 - 0.45, upper[0], x2 - 0.02, upper[1])
    d.rect("met2", x1 + 0.02, lower[0], x2 + 0.45, lower[1])
    d.rect("met2", x1 - 0.45, mid[0], x1 - 0.15, upper[1])
    d.rect("met2", x2 + 0.15, lower[0], x2 + 0.45, mid[1])

    # pull-downs, tabs to the plates, taps: p side, mirrored for n
    pull_length = strip_length(pull_fingers)

    def pull_down(which):
        px0 = x1 - 1.0 - pull_length
        nets = ["bip" if i % 2 else "vssa" for i in range(pull_fingers + 1)]
        sources = {i for i, net in enumerate(nets) if net == "vssa"}
        py0 = yc - pull_width / 2
        pcentres, pspan, _ = nfet(d, px0, py0, pull_width, ["b"] * pull_fingers, bottom_bar=bar,
                                  raised=sources, raise_to=tap_y)
        for cx, net in zip(pcentres, nets):
            if net == "bip":
                strap_vias(d, cx, pspan, mid)
        d.rect("met2", -TAB_X - 0.8, mid[0], x1 - 0.15, mid[1])
        d.cuts("via2", -TAB_X - 0.8, mid[0], -TAB_X, mid[1])
        d.rect("met3", -XI, mid[0], -TAB_X, mid[1])
        d.stack("met1", "met3", -VSSA_X - VSSA_HALF, tap_y - 0.21, -VSSA_X + VSSA_HALF, tap_y + 0.21)
    d.mirrored(pull_down)
    tap_strip(d, -7.0, 7.0, tap_y)

    # one gate bar across the row
    gx1 = x1 - 1.0 - pull_length + END
    gate_contact(d, gx1, -gx1, bar)
    cg = CG_X[bit]
    d.rect("met2", cg - 0.2, bar, cg + 0.2, bar + BAR)
    d.cuts("via1", cg - 0.2, bar, cg + 0.2, bar + BAR)
    d.cuts("via2", cg - 0.2, bar, cg + 0.2, bar + BAR)
    d.rect("met3", cg - 0.2, SOUTH, cg + 0.2, bar + BAR)
    d.label("met3", f"cg{bit}", cg, SOUTH + 0.2)
    return mid


def draw_column(d):
    """The MIM columns, the bank rows between them and the bank resistors outside them."""
    placed = bank_sides()
    # switch fingers, pull-down fingers and finger width, row offset below the plate centre
    rows = {3: (16, 4, 3.0, 1.5), 2: (8, 2, 3.0, 0.0), 1: (4, 1, 3.0, 0.0), 0: (2, 1, 1.5, 0.0)}
    mids = {}
    for bit, (switch_fingers, pull_fingers, pull_width, offset) in rows.items():
        side, top = placed[bit]
        mids[bit] = draw_bank_row(d, bit, side, top, switch_fingers, pull_fingers, pull_width, offset)

    bottom = min(top - side for side, top in placed.values())
    segments = [-(RES_INNER + j * RES_PITCH) for j in range(8)]
    body = RES_BOTTOM + 2.08

    def column(which):
        for name, (side, top) in placed.items():
            mim(d, -XI - side, top - side, side)
        d.rect("met4", -XI - TANK_STRAP, bottom, -XI, MIM_TOP)
        d.label("met4", "out_" + which, -XI - placed["f"][0] / 2, MIM_TOP - 0.3)

        # bank resistors: two 50 um bodies in series for each bit, joined by li at the top
        for x in segments:
            poly_resistor(d, x, body, 0.35, RES_SEGMENT, top_metal=False)
        resistor_implants(d, segments[-1] - 0.635, RES_BOTTOM - 0.2, segments[0] + 0.635,
                          body + RES_SEGMENT + 2.28)
        for bit in range(4):
            node, bias = segments[2 * bit], segments[2 * bit + 1]
            d.rect("li", bias - 0.175, body + RES_SEGMENT - 0.08, node + 0.175, body + RES_SEGMENT + 2.08)
            head = (RES_BOTTOM, body + 0.08)
            mid = mids[bit]
            side, top = placed[bit]
            outer = -XI - side
            d.cuts("via1", node - 0.175, head[0], node + 0.175, head[1])
            d.rect("met2", node - 0.2, head[0], node + 0.2, mid[1])
            d.rect("met2", node - 0.2, mid[0], outer - 0.9, mid[1])
            d.cuts("via2", outer - 1.6, mid[0], outer - 0.9, mid[1])
            d.rect("met3", outer - 1.6, mid[0], outer, mid[1])
            d.cuts("via1", bias - 0.175, head[0], bias + 0.175, head[1])
            d.rect("met2", bias - 0.2, BK_Y[bit] - 0.17, bias + 0.2, head[1])
            d.cuts("via1", bias - 0.2, BK_Y[bit] - 0.17, bias + 0.2, BK_Y[bit] + 0.17)
    d.mirrored(column)

    for bit, y in enumerate(BK_Y):
        d.rect("met1", segments[-1] - 0.3, y - 0.17, -segments[-1] + 0.3, y + 0.17)
        d.label("met1", f"bk{bit}", -12.0 - 2.0 * bit, y)


def build():
    d = Drawing("ilfd_core")
    draw_shunt(d)
    draw_pair(d)
    draw_taps(d)
    draw_injection(d)
    draw_column(d)
    return d


# layer, colour and stipple for the picture, bottom up
PALETTE = [
    ("diff", 0x2ca02c, 2), ("tap", 0x1b5e20, 2), ("poly", 0xd62728, 2), ("polyres", 0x8c564b, 1),
    ("li", 0x9467bd, 9), ("met1", 0x1f77b4, 5), ("met2", 0xe377c2, 6), ("met3", 0x17becf, 7),
    ("capm", 0x444444, 3), ("met4", 0xff7f0e, 8),
]


def picture(gds, png, pixels=900):
    """Render the cell, one colour a layer."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds)
    for layer, colour, stipple in PALETTE:
        node = lay.LayerPropertiesNode()
        node.source = "%d/%d@1" % LAYERS[layer]
        node.fill_color = node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    for layer, purpose in LABELS.values():
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{purpose}@1"
        node.frame_color = 0x000000
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.5")
    view.set_config("apply-text-trans", "false")
    view.zoom_fit()
    box = view.box()
    height = round(pixels * box.height() / box.width())
    view.save_image_with_options(png, pixels, height, 0, 0, 0, box, False)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png", help="also write a picture of the cell")
    args = parser.parse_args()
    d = build()
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    d.layout.write(args.gds)
    box = d.cell.dbbox()
    print(f"{args.gds}: ilfd_core {box.width():.2f} x {box.height():.2f} um")
    if args.png:
        picture(args.gds, args.png)


if __name__ == "__main__":
    main()
