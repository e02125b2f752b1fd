from primitives import (BAR, BAR_GAP, END, GATE, Drawing, column_span, gate_contact, gate_x, mim, nfet,
                        poly_resistor, resistor_implants, strip_length, tap_strip, write)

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


def strap_vias(d, cx, span, band):
    """Via1 down a strap where its met1 span meets a met2 band."""
    low = max(span[0], band[0]) + 0.085
    high = min(span[1], band[1]) - 0.085
    for vy in column_span(low, high, 0.15, 0.17, 0.0):
        d.rect("via1", cx - 0.075, vy, cx + 0.075, vy + 0.15)


# CORE
FIXED_SIDE = 15.0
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


if __name__ == "__main__":
    write(build, "ilfd_core")
