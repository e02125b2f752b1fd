from primitives import (BAR, GATE, Drawing, column_span, gate_contact, gate_x, mim, nfet, poly_resistor,
                        resistor_implants, strip_length, tap_strip, write)

# FLOOR PLAN
# The clock enters at the south edge and out_p leaves at the north edge. Everything on the signal
# path is mirrored about the axis (x = 0), with the p side to the west.
SOUTH = -1.5
NORTH = 55.0
MIM_SIDE = 10.0
MIM_Y = 4.0  # capm bottom edge of the input row
CIN_X = 7.0  # inner capm edge of each input MIM; Ccm sits between them on the axis
LEAD_X = 12.0  # each input lead
GATE_TAB = (8.0, 9.0)  # each input MIM's bottom plate, north to the preamplifier
RES_Y = 2.5  # where every divider and input resistor body starts
SEGMENT = 50.0
SEGMENTS = 14  # divider segments a column
RIN_X = 20.0
COLUMN_X = 21.0  # innermost divider segment
RES_PITCH = 0.7
COLUMN_END = COLUMN_X + (SEGMENTS - 1) * RES_PITCH
VDDA_X = (COLUMN_END + 1.3, COLUMN_END + 3.3)  # a vdda strap each side
VSSA_X = (COLUMN_END + 3.8, COLUMN_END + 5.8)  # east only
CROSS_Y = (0.6, 1.2)  # met2 taking the divider from the west column to the east
VCM_Y = (1.6, 2.2)

# tail mirror: the preamplifier's tail below a shared gate bar, the limiter's and the diode above
TAIL_LENGTH = 0.5
TAIL_WIDTH = 2.0
P_TAP_Y = 15.3
P_Y0 = 16.2
BAR_Y = P_Y0 + TAIL_WIDTH + 0.36
T_Y0 = BAR_Y + BAR + 0.36
T_TAP_Y = T_Y0 + TAIL_WIDTH + 0.91
T_UNITS = "TTTTTDTTTT"  # the diode beside the centre
TAP_HALF = 10.3
RISERS = {"tail_pre": (-1.6, -0.2), "tail": (0.2, 1.6)}
SOURCE_BAR = 0.7  # half height of the met2 over each tail tap

# pairs and their loads
PAIR_UNITS = "ABBA"  # common centroid, A the west device and B the east one
PAIR_WIDTH = 3.5
PRE_Y0 = 24.5
LIM_Y0 = 33.2
LOAD_X = 5.5
LOAD_WIDTH = 2.85
LOAD_RISE = 2.75  # load body start above the strip's bottom edge
PRE_LOAD = 4.0
LIM_LOAD = 2.8
JOIN = (0.5, 1.2)  # each gate join, beyond the strip's end
RISER_GAP = 0.25  # of a gate riser inside the load's outer edge
STRAP_X = (5.0, 6.0)  # out_p and out_n met4 straps, mirrored

# dummy injection gate, north-east
CDUM_X = 7.5
CDUM_Y = 43.0
MDUM_X0 = 8.7
MDUM_Y0 = 37.5
MDUM_FINGERS = 10
MDUM_WIDTH = 4.0
RDUM_X = 18.5
RDUM_Y = 40.0
VBIAS_X = (19.3, 19.7)


def strap_vias(d, cx, span, band):
    """Via1 down a strap where its met1 span meets a met2 band."""
    low = max(span[0], band[0]) + 0.085
    high = min(span[1], band[1]) - 0.085
    for vy in column_span(low, high, 0.15, 0.17, 0.0):
        d.rect("via1", cx - 0.075, vy, cx + 0.075, vy + 0.15)


def head_span(y_edge, top):
    """met1 of a resistor head at the body edge y_edge, above the body if top."""
    return (y_edge - 0.08, y_edge + 2.08) if top else (y_edge - 2.08, y_edge + 0.08)


# INPUT ROW
def draw_inputs(d):
    def input_mim(side):
        mim(d, -CIN_X - MIM_SIDE, MIM_Y, MIM_SIDE)
        d.rect("met4", -LEAD_X - 0.5, SOUTH, -LEAD_X + 0.5, MIM_Y + 0.5)
        d.label("met4", "in_" + side, -LEAD_X, SOUTH + 0.3)
    d.mirrored(input_mim)

    # Ccm: vcm on its top plate, its bottom plate tied to the mirror's tap
    mim(d, -MIM_SIDE / 2, MIM_Y, MIM_SIDE)
    d.rect("met4", -0.5, VCM_Y[0], 0.5, MIM_Y + 0.5)
    d.stack("met2", "met4", -0.5, VCM_Y[0], 0.5, VCM_Y[1])
    d.rect("met3", -1.0, MIM_Y + MIM_SIDE, 1.0, P_TAP_Y + 0.21)
    d.stack("met1", "met3", -1.0, P_TAP_Y - 0.21, 1.0, P_TAP_Y + 0.21)


# DIVIDER
def bottom_tap(d, x, band):
    """met1 on a segment's bottom head, with via1 to a met2 band."""
    head = head_span(RES_Y, False)
    for my in column_span(*head, 0.17, 0.19, 0.06):
        d.rect("mcon", x - 0.085, my, x + 0.085, my + 0.17)
    d.rect("met1", x - 0.175, head[0], x + 0.175, head[1])
    d.cuts("via1", x - 0.175, band[0], x + 0.175, band[1])


def draw_divider(d):
    """Rcm1 and Rcm2 as 50 um segments in series, a column each side, with each Rin inside its column."""
    top = RES_Y + SEGMENT
    west = [-(COLUMN_END - k * RES_PITCH) for k in range(SEGMENTS)]  # outer to inner
    east = [COLUMN_X + k * RES_PITCH for k in range(SEGMENTS)]  # inner to outer
    chain = west + east  # vdda at the first bottom head, vssa at the last
    for x in chain:
        poly_resistor(d, x, RES_Y, 0.35, SEGMENT, top_metal=False, bottom_metal=False)
    for k in range(len(chain) - 1):
        if chain[k] < 0 < chain[k + 1]:
            continue
        y1, y2 = head_span(top, True) if k % 2 == 0 else head_span(RES_Y, False)
        x1, x2 = sorted((chain[k], chain[k + 1]))
        d.rect("li", x1 - 0.175, y1, x2 + 0.175, y2)

    # vdda at the outer west end, vcm after Rcm1's 8 segments, the crossing, vssa at the outer east end
    bottom_tap(d, chain[0], VCM_Y)
    d.rect("met2", -VDDA_X[1], VCM_Y[0], chain[0] + 0.2, VCM_Y[1])
    d.cuts("via2", -VDDA_X[1], VCM_Y[0], -VDDA_X[0], VCM_Y[1])
    bottom_tap(d, chain[7], VCM_Y)
    d.rect("met2", chain[7] - 0.2, VCM_Y[0], RIN_X + 0.2, VCM_Y[1])
    bottom_tap(d, west[-1], CROSS_Y)
    bottom_tap(d, east[0], CROSS_Y)
    d.rect("met2", west[-1] - 0.2, CROSS_Y[0], east[0] + 0.2, CROSS_Y[1])
    bottom_tap(d, chain[-1], CROSS_Y)
    d.rect("met2", chain[-1] - 0.2, CROSS_Y[0], VSSA_X[1], CROSS_Y[1])
    d.cuts("via2", VSSA_X[0], CROSS_Y[0], VSSA_X[1], CROSS_Y[1])

    # Rin: vcm at the bottom, the gate at the top, then met3 to the gate tab
    rin_top = RES_Y + 18.0

    def rin(side):
        poly_resistor(d, -RIN_X, RES_Y, 0.35, 18.0)
        d.cuts("via1", -RIN_X - 0.175, VCM_Y[0], -RIN_X + 0.175, VCM_Y[1])
        pad = (rin_top, rin_top + 0.7)
        d.cuts("via1", -RIN_X - 0.175, pad[0], -RIN_X + 0.175, pad[1])
        d.stack("met2", "met3", -RIN_X - 0.3, pad[0], -RIN_X + 0.3, pad[1])
        d.rect("met3", -RIN_X - 0.3, pad[0], -GATE_TAB[0], pad[1])
        resistor_implants(d, -COLUMN_END - 0.635, RES_Y - 2.28, -COLUMN_X + 0.635, top + 2.28)
        resistor_implants(d, -RIN_X - 0.635, RES_Y - 2.28, -RIN_X + 0.635, rin_top + 2.28)
    d.mirrored(rin)


# TAIL MIRROR
def draw_tails(d):
    p_gates = 24
    p_length = strip_length(p_gates, TAIL_LENGTH)
    p_x0 = -p_length / 2
    p_nets = ["vssa" if i % 2 == 0 else "tail_pre" for i in range(p_gates + 1)]
    p_sources = {i for i, net in enumerate(p_nets) if net == "vssa"}
    p_centres, p_span, _ = nfet(d, p_x0, P_Y0, TAIL_WIDTH, ["t"] * p_gates, top_bar=BAR_Y, raised=p_sources,
                                raise_to=P_TAP_Y, length=TAIL_LENGTH)
    p_band = (P_Y0 + 0.25, P_Y0 + 1.75)
    for cx, net in zip(p_centres, p_nets):
        if net == "tail_pre":
            strap_vias(d, cx, p_span, p_band)
    d.rect("met2", p_centres[1] - 0.13, p_band[0], p_centres[-2] + 0.13, p_band[1])

    t_gates = 2 * len(T_UNITS)
    t_length = strip_length(t_gates, TAIL_LENGTH)
    t_x0 = -t_length / 2
    t_nets = ["vssa"]
    for unit in T_UNITS:
        t_nets += ["tail" if unit == "T" else "ib_inbuf", "vssa"]
    t_sources = {i for i, net in enumerate(t_nets) if net == "vssa"}
    t_centres, t_span, _ = nfet(d, t_x0, T_Y0, TAIL_WIDTH, ["b"] * t_gates, bottom_bar=BAR_Y, raised=t_sources,
                                raise_to=T_TAP_Y, length=TAIL_LENGTH)
    t_band = (T_Y0 + 0.25, T_Y0 + 1.75)
    for cx, net in zip(t_centres, t_nets):
        if net == "tail":
            strap_vias(d, cx, t_span, t_band)
        elif net == "ib_inbuf":
            d.rect("met1", cx - 0.13, BAR_Y, cx + 0.13, t_span[0])  # the diode's drain to its gate
    d.rect("met2", t_centres[1] - 0.13, t_band[0], t_centres[-2] + 0.13, t_band[1])

    # shared gate bar, out to the west edge as ib_inbuf
    x1 = gate_x(p_x0, 0, TAIL_LENGTH)
    x2 = gate_x(p_x0, p_gates - 1, TAIL_LENGTH) + TAIL_LENGTH
    gate_contact(d, x1, x2, BAR_Y)
    d.rect("met1", x1 - 1.3, BAR_Y, x1, BAR_Y + BAR)
    d.cuts("via1", x1 - 1.3, BAR_Y, x1 - 0.6, BAR_Y + BAR)
    d.rect("met2", -VDDA_X[1] - 0.5, BAR_Y, x1 - 0.6, BAR_Y + BAR)
    d.label("met2", "ib_inbuf", -VDDA_X[1] - 0.3, BAR_Y + BAR / 2)

    # taps, each under a met2 source bar to the vssa strap
    for y in (P_TAP_Y, T_TAP_Y):
        tap_strip(d, -TAP_HALF, TAP_HALF, y)
        d.cuts("via1", -TAP_HALF, y - 0.21, TAP_HALF, y + 0.21)
        d.rect("met2", -TAP_HALF, y - SOURCE_BAR, VSSA_X[1], y + SOURCE_BAR)
        d.cuts("via2", VSSA_X[0], y - SOURCE_BAR, VSSA_X[1], y + SOURCE_BAR)

    # tails up to the pairs on met3, each crossing both of its pair's drain bands
    for net, band, y0 in (("tail_pre", p_band, PRE_Y0), ("tail", t_band, LIM_Y0)):
        x1, x2 = RISERS[net]
        d.cuts("via2", x1, band[0], x2, band[1])
        d.rect("met3", x1, band[0], x2, y0 + 3.45)


# PAIRS
def draw_pair(d, y0, tail):
    """One pair on the axis, ABBA with a shorted dummy at each end. A's gate joins at the west end,
    B's at the east, each on met3 from its bottom pad to its top pad.

    Returns A's and B's drain bands, the y span of the bottom pads and the x span of the east join.
    """
    gates = ["db"] + ["tb"] * (2 * len(PAIR_UNITS)) + ["dt"]
    nets = [tail, tail]
    for unit in PAIR_UNITS:
        nets += [unit, tail]
    nets += [tail]
    length = strip_length(len(gates))
    x0 = -length / 2
    centres, span, (bottom, top) = nfet(d, x0, y0, PAIR_WIDTH, gates)

    # 1 um bands, for three via1 a strap
    bands = {"A": (y0 + 0.05, y0 + 1.05), tail: (y0 + 1.25, y0 + 2.25), "B": (y0 + 2.45, y0 + 3.45)}
    for cx, net in zip(centres, nets):
        strap_vias(d, cx, span, bands[net])
    # A's drains lie at both ends of the strip, so B's band runs as far over the strip, mirrored,
    # for equal loads
    reach = max(cx for cx, net in zip(centres, nets) if net == "A") + 0.13
    outer = LOAD_X + LOAD_WIDTH / 2
    d.rect("met2", -outer, bands["A"][0], reach, bands["A"][1])
    d.rect("met2", -reach, bands["B"][0], outer, bands["B"][1])
    d.rect("met2", centres[0] - 0.13, bands[tail][0], centres[-1] + 0.13, bands[tail][1])
    riser = RISERS[tail]
    d.cuts("via2", riser[0], bands[tail][0], riser[1], bands[tail][1])

    # gate bars: A's segments reach a met2 rail over the top bar and a met1 rail under the bottom
    # one, B's a met2 rail over the bottom bar and a met1 rail over the top one
    rails = {"top": (top + BAR + 0.16, top + BAR + 0.48), "bottom": (bottom - 0.48, bottom - 0.16)}
    runs = []
    for u, unit in enumerate(PAIR_UNITS):
        if runs and runs[-1][0] == unit:
            runs[-1][2] = u
        else:
            runs.append([unit, u, u])
    spans = {"A": [], "B": []}
    for unit, first, last in runs:
        x1, x2 = gate_x(x0, 1 + 2 * first), gate_x(x0, 2 + 2 * last) + GATE
        spans[unit].append((x1, x2))
        for y, own, rail in ((top, "A", rails["top"]), (bottom, "B", rails["bottom"])):
            gate_contact(d, x1, x2, y)
            if unit == own:
                d.cuts("via1", x1, y, x2, y + BAR)
            else:
                d.rect("met1", x1, min(y, rail[0]), x2, max(y + BAR, rail[1]))

    west = (x0 - JOIN[1], x0 - JOIN[0])
    east = (x0 + length + JOIN[0], x0 + length + JOIN[1])
    low = (y0 - 1.4, y0 - 0.25)
    high = (top - 0.165, rails["top"][1] + 0.19)
    d.rect("met2", west[0], top, spans["A"][-1][1], top + BAR)
    d.rect("met1", west[0], rails["bottom"][0], spans["A"][-1][1], rails["bottom"][1])
    d.stack("met2", "met3", west[0], high[0], west[1], high[1])
    d.stack("met1", "met3", west[0], low[0], west[1], low[1])
    d.rect("met2", spans["B"][0][0], bottom, east[1], bottom + BAR)
    d.rect("met1", spans["B"][0][0], rails["top"][0], east[1], rails["top"][1])
    d.stack("met1", "met3", east[0], high[0], east[1], high[1])
    d.stack("met2", "met3", east[0], low[0], east[1], low[1])
    for x1, x2 in (west, east):
        d.rect("met3", x1, low[0], x2, high[1])
    return bands["A"], bands["B"], low, east


def draw_loads(d, y0, length, bands, vdda_metal):
    """A mirrored pair of load resistors beside a pair, each drain band crossing its load's bottom head.

    A met2 pad between the bands' heights on each bottom head is where the drain node goes on up,
    at the same place on both sides. Returns the pad's y span.
    """
    body = y0 + LOAD_RISE
    head = head_span(body, False)
    top_head = head_span(body + length, True)
    pad = (bands[0][1], bands[1][0])
    x1, x2 = LOAD_X - LOAD_WIDTH / 2, LOAD_X + LOAD_WIDTH / 2
    for sign, band in ((-1, bands[0]), (1, bands[1])):
        d.flip = sign < 0
        poly_resistor(d, LOAD_X, body, LOAD_WIDTH, length)
        d.cuts("via1", x1, max(band[0], head[0]), x2, min(band[1], head[1]))
        d.rect("met2", x1, pad[0], x2, pad[1])
        d.cuts("via1", x1, pad[0] + 0.1, x2, pad[1] - 0.1)

        # vdda from the top head to this side's strap
        if vdda_metal == "met2":
            # kept off the head's top, where the limiter's band passes
            bar = (top_head[0], top_head[1] - 0.4)
            d.cuts("via1", x1, bar[0], x2, bar[1])
            d.rect("met2", x1, bar[0], VDDA_X[1], bar[1])
            d.cuts("via2", VDDA_X[0], bar[0], VDDA_X[1], bar[1])
        else:
            d.stack("met1", "met3", x1, top_head[0], x2, top_head[1])
            d.rect("met3", x1, top_head[0], VDDA_X[1], top_head[1])
    d.flip = False
    return pad


def draw_signal(d):
    pre_a, pre_b, pre_low, join = draw_pair(d, PRE_Y0, "tail_pre")
    pre_pad = draw_loads(d, PRE_Y0, PRE_LOAD, (pre_a, pre_b), "met2")
    lim_a, lim_b, lim_low, _ = draw_pair(d, LIM_Y0, "tail")
    lim_pad = draw_loads(d, LIM_Y0, LIM_LOAD, (lim_a, lim_b), "met3")
    outer = LOAD_X + LOAD_WIDTH / 2

    # one implant over both loads of a side
    def implants(side):
        resistor_implants(d, -outer - 0.2, PRE_Y0 + LOAD_RISE - 2.28, -outer + LOAD_WIDTH + 0.2,
                          LIM_Y0 + LOAD_RISE + LIM_LOAD + 2.28)
    d.mirrored(implants)

    # g_p and g_n: each input MIM's bottom plate up to its preamplifier join; both pairs' joins
    # lie at the same x
    x_join = join[0]
    for sign in (-1, 1):
        d.flip = sign < 0
        d.rect("met3", GATE_TAB[0], MIM_Y + MIM_SIDE, GATE_TAB[1], pre_low[1])
        d.rect("met3", x_join, pre_low[0], GATE_TAB[1], pre_low[1])

        # pre_n and pre_p: from each preamplifier load's pad up to the limiter's join
        riser = (outer - RISER_GAP - 0.5, outer - RISER_GAP)
        d.stack("met2", "met3", riser[0], pre_pad[0], riser[1], pre_pad[1])
        d.rect("met3", riser[0], pre_pad[0], riser[1], lim_low[1])
        d.rect("met3", x_join, lim_low[0], riser[1], lim_low[1])

        # out_p and out_n: up to met4 on each limiter load's pad, then equal straps north
        d.stack("met2", "met4", LOAD_X - 1.2, lim_pad[0], LOAD_X + 1.2, lim_pad[1])
        d.rect("met4", STRAP_X[0], lim_pad[0], STRAP_X[1], NORTH)
    d.flip = False
    d.label("met4", "out_p", -sum(STRAP_X) / 2, NORTH - 0.3)


# DUMMY INJECTION GATE
def draw_dummy(d):
    # Cdum on out_n's strap, with its bottom plate on Mdum's gate and Rdum
    mim(d, CDUM_X, CDUM_Y, MIM_SIDE)
    d.rect("met4", STRAP_X[1], CDUM_Y + MIM_SIDE - 1.0, CDUM_X + 0.5, CDUM_Y + MIM_SIDE)

    # Mdum: every diffusion on vssa, raised to its tap, which a met1 bar takes to the vssa strap
    tap_y = MDUM_Y0 - 0.91
    _, _, (_, top) = nfet(d, MDUM_X0, MDUM_Y0, MDUM_WIDTH, ["t"] * MDUM_FINGERS,
                          raised=set(range(MDUM_FINGERS + 1)), raise_to=tap_y)
    x1 = gate_x(MDUM_X0, 0)
    x2 = gate_x(MDUM_X0, MDUM_FINGERS - 1) + GATE
    gate_contact(d, x1, x2, top)
    middle = (x1 + x2) / 2
    d.stack("met1", "met3", middle - 0.6, top, middle + 0.6, top + BAR)
    d.rect("met3", middle - 0.6, top, middle + 0.6, CDUM_Y)
    tap_strip(d, MDUM_X0 - 0.5, MDUM_X0 + strip_length(MDUM_FINGERS) + 0.5, tap_y)
    d.rect("met1", MDUM_X0, tap_y - 0.21, VSSA_X[1], tap_y + 0.21)
    d.stack("met1", "met3", VSSA_X[0], tap_y - 0.21, VSSA_X[1], tap_y + 0.21)

    # Rdum: vbias_inj at the bottom head, north to the edge; g_dum at the top head into Cdum's plate
    poly_resistor(d, RDUM_X, RDUM_Y, 0.35, 3.3)
    resistor_implants(d, RDUM_X - 0.635, RDUM_Y - 2.28, RDUM_X + 0.635, RDUM_Y + 3.3 + 2.28)
    bottom = head_span(RDUM_Y, False)
    d.cuts("via1", RDUM_X - 0.175, bottom[0] + 0.6, RDUM_X + 0.175, bottom[0] + 1.6)
    d.rect("met2", RDUM_X - 0.2, bottom[0] + 0.6, VBIAS_X[1], bottom[0] + 1.6)
    d.rect("met2", VBIAS_X[0], bottom[0] + 0.6, VBIAS_X[1], NORTH)
    d.label("met2", "vbias_inj", sum(VBIAS_X) / 2, NORTH - 0.3)
    top_head = head_span(RDUM_Y + 3.3, True)
    pad = (top_head[0] + 0.6, top_head[0] + 1.6)
    d.cuts("via1", RDUM_X - 0.175, pad[0], RDUM_X + 0.175, pad[1])
    d.rect("met2", RDUM_X - 0.8, pad[0], RDUM_X + 0.2, pad[1])
    d.cuts("via2", RDUM_X - 0.8, pad[0], RDUM_X - 0.35, pad[1])
    d.rect("met3", CDUM_X + MIM_SIDE, pad[0], RDUM_X + 0.2, pad[1])


# SUPPLIES
def draw_supplies(d):
    def strap(side):
        d.rect("met3", -VDDA_X[1], SOUTH, -VDDA_X[0], NORTH)
    d.mirrored(strap)
    d.rect("met3", -VDDA_X[1], SOUTH, VDDA_X[1], SOUTH + 1.0)
    d.label("met3", "vdda", -sum(VDDA_X) / 2, NORTH - 0.3)
    d.rect("met3", VSSA_X[0], SOUTH, VSSA_X[1], NORTH)
    d.label("met3", "vssa", sum(VSSA_X) / 2, NORTH - 0.3)


def build():
    d = Drawing("inbuf")
    draw_inputs(d)
    draw_divider(d)
    draw_tails(d)
    draw_signal(d)
    draw_dummy(d)
    draw_supplies(d)
    return d


if __name__ == "__main__":
    write(build, "inbuf")
