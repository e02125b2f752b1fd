from primitives import (BAR, BAR_GAP, Drawing, column_span, gate_contact, gate_pad, gate_x, mos, strip_length,
                        tap_strip, write)

# FLOOR PLAN
# Three rows: the nfets (tail mirror, inverters, pd switches) over the vssa rail, the input pair,
# and the pfets (load mirror, inverters, supply switch) under the vdda rail. The tail, the pair
# and the load mirror share the axis, the inverters stand west of it and the pd devices east.
VSSA_Y = -1.3
VSSA_RAIL = (-1.75, -1.09)
N_Y0 = 0.0
N_BAR = N_Y0 + 2.0 + BAR_GAP
PAIR_Y0 = 3.76
PAIR_W = 2.0
PAIR_LOW_BAR = PAIR_Y0 - BAR_GAP - BAR
PAIR_HIGH_BAR = PAIR_Y0 + PAIR_W + BAR_GAP
P_Y0 = 7.52
P_W = 4.0
P_BAR = P_Y0 - BAR_GAP - BAR
VDDA_Y = 12.5
VDDA_RAIL = (12.29, 12.9)
WEST, EAST = -7.6, 6.6

# bands over the strips, from each strip's diffusion edge
TAIL_BANDS = {"cs": (0.15, 0.85), "ib_c2c": (1.15, 1.85)}
PAIR_BANDS = {"cs": (0.05, 1.05), "mirror": (1.25, 1.95), "amp": (1.25, 1.95)}
LOAD_BANDS = {"mirror": (0.3, 1.0), "amp": (1.6, 2.3), "supply": (2.7, 3.7)}

TAIL_L = 0.5
TAIL_GAP = 0.6
INVERTERS = {"xmn1": -5.0, "xmn2": -7.0}  # west edge of each inverter's column
AMP_LINK = (0.9, 1.7)  # met3 from the pair's amp band to the load's
CS_LINK = (-0.4, 0.4)  # met3 from the tail's cs band to the pair's
PD_X = 6.0
XMOFF_X, XMPD_X, XMS_X = 3.6, 5.0, 2.0
STUB = 0.16


def via1(d, x, y):
    d.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def band_vias(d, cx, span, band):
    """Via1 down a strap where its met1 span meets a met2 band."""
    low = max(span[0], band[0]) + 0.085
    high = min(span[1], band[1]) - 0.085
    for vy in column_span(low, high, 0.15, 0.17, 0.0):
        d.rect("via1", cx - 0.075, vy, cx + 0.075, vy + 0.15)


def band(y0, rows, name):
    return y0 + rows[name][0], y0 + rows[name][1]


def vertical(d, x, y1, y2):
    d.rect("met2", x - STUB, min(y1, y2) - 0.16, x + STUB, max(y1, y2) + 0.16)


def link(d, x1, x2, ends):
    """met3 from x1 to x2 between met2 bands, with via2 cuts in each end's (x1, x2, (y1, y2))."""
    for cut_x1, cut_x2, (y1, y2) in ends:
        d.cuts("via2", cut_x1, y1, cut_x2, y2)
    d.rect("met3", x1, min(end[2][0] for end in ends), x2, max(end[2][1] for end in ends))


def implant(d, kind, x1, x2, y0, width):
    """One implant over a row of islands, whose own implants stand too close apart."""
    d.rect("nsdm" if kind == "n" else "psdm", x1 - 0.125, y0 - 0.125, x2 + 0.125, y0 + width + 0.125)


# NFET ROW
def draw_tail(d):
    """xdb between the two halves of xmt, all on one ib_c2c gate bar."""
    half = strip_length(2, TAIL_L)
    diode = strip_length(1, TAIL_L)
    start = -(2 * half + diode + 2 * TAIL_GAP) / 2
    x0 = start
    cs = band(N_Y0, TAIL_BANDS, "cs")
    ib = band(N_Y0, TAIL_BANDS, "ib_c2c")
    first = gate_x(x0, 0, TAIL_L)
    for part in ("a", "diode", "b"):
        if part == "diode":
            centres, span, _ = mos(d, "n", x0, N_Y0, 2.0, ["t"], top_bar=N_BAR, raised={0}, raise_to=VSSA_Y,
                                   length=TAIL_L)
            band_vias(d, centres[1], span, ib)
            diode_x = centres[1]
            x0 += diode + TAIL_GAP
        else:
            centres, span, _ = mos(d, "n", x0, N_Y0, 2.0, ["t", "t"], top_bar=N_BAR, raised={0, 2},
                                   raise_to=VSSA_Y, length=TAIL_L)
            band_vias(d, centres[1], span, cs)
            last = gate_x(x0, 1, TAIL_L) + TAIL_L
            x0 += half + TAIL_GAP
    gate_contact(d, first, last, N_BAR)
    implant(d, "n", start, XMOFF_X + strip_length(1), N_Y0, 2.0)
    d.rect("met2", first - 0.3, cs[0], last + 0.3, cs[1])

    # ib_c2c: the diode's drain band up to the gate bar, and east to xmoff and the port
    d.rect("met2", diode_x - STUB, ib[0], XMOFF_X + 0.15 + STUB, ib[1])
    vertical(d, diode_x, ib[1] - 0.16, N_BAR + BAR / 2)
    via1(d, diode_x, N_BAR + BAR / 2)
    d.label("met2", "ib_c2c", XMOFF_X, (ib[0] + ib[1]) / 2)
    return cs


def draw_pd_switches(d):
    """xmoff on ib_c2c and xmpd on amp, on one pd gate bar with the pd line up to xms."""
    ib = band(N_Y0, TAIL_BANDS, "ib_c2c")
    centres, span, _ = mos(d, "n", XMOFF_X, N_Y0, 0.42, ["t"], top_bar=N_BAR, raised={1}, raise_to=VSSA_Y)
    d.rect("met1", centres[0] - 0.13, span[1] - 0.1, centres[0] + 0.13, ib[1])
    band_vias(d, centres[0], (span[0], ib[1]), ib)

    centres, span, _ = mos(d, "n", XMPD_X, N_Y0, 0.84, ["t"], top_bar=N_BAR, raised={1}, raise_to=VSSA_Y)
    amp = band(PAIR_Y0, PAIR_BANDS, "amp")
    via1(d, centres[0], span[1] - 0.165)
    vertical(d, centres[0], span[1] - 0.165, amp[0] + 0.2)

    gate_contact(d, gate_x(XMOFF_X, 0), PD_X + 0.16, N_BAR)
    via1(d, PD_X, N_BAR + BAR / 2)
    via1(d, PD_X, P_BAR + BAR / 2)
    vertical(d, PD_X, N_BAR + BAR / 2, P_BAR + BAR / 2)
    d.label("met2", "pd", PD_X, (N_BAR + P_BAR) / 2)


# INPUT PAIR
def draw_pair(d):
    """xm1 and xm2 on one strip, their shared cs in the middle; in_p's bar below, in_n's above."""
    x0 = -strip_length(2) / 2
    centres, span, _ = mos(d, "n", x0, PAIR_Y0, PAIR_W, ["b", "t"], bottom_bar=PAIR_LOW_BAR,
                           top_bar=PAIR_HIGH_BAR)
    cs = band(PAIR_Y0, PAIR_BANDS, "cs")
    mirror = band(PAIR_Y0, PAIR_BANDS, "mirror")
    amp = band(PAIR_Y0, PAIR_BANDS, "amp")
    for cx, rows in zip(centres, (mirror, cs, amp)):
        band_vias(d, cx, span, rows)
    d.rect("met2", centres[1] - STUB, cs[0], centres[1] + STUB, cs[1])
    d.rect("met2", centres[0] - STUB, mirror[0], centres[0] + STUB, mirror[1])
    d.rect("met2", centres[2] - STUB, amp[0], XMPD_X + 0.15 + STUB, amp[1])

    gate_contact(d, WEST + 5.4, gate_x(x0, 0) + 0.15, PAIR_LOW_BAR)
    d.label("met1", "in_p", WEST + 5.6, PAIR_LOW_BAR + BAR / 2)
    gate_contact(d, gate_x(x0, 1), AMP_LINK[1] + 0.1, PAIR_HIGH_BAR)
    d.label("met1", "in_n", AMP_LINK[1] - 0.1, PAIR_HIGH_BAR + BAR / 2)
    return centres, cs, mirror, amp


# PFET ROW
def draw_load(d):
    """xmp1 (A) and xmp2 (B) as ABBA on one strip, sharing their supply sources, on the mirror gate bar."""
    x0 = -strip_length(4) / 2
    nets = ["mirror", "supply", "amp", "supply", "mirror"]
    centres, span, _ = mos(d, "p", x0, P_Y0, P_W, ["b"] * 4, bottom_bar=P_BAR)
    for cx, net in zip(centres, nets):
        band_vias(d, cx, span, band(P_Y0, LOAD_BANDS, net))
    gate_contact(d, gate_x(x0, 0), gate_x(x0, 3) + 0.15, P_BAR)
    mirror = band(P_Y0, LOAD_BANDS, "mirror")
    d.rect("met2", centres[0] - STUB, mirror[0], centres[-1] + STUB, mirror[1])
    return centres


def draw_supply_switch(d):
    """xms: four fingers from vdda to the mirror's supply band, on the pd gate bar."""
    centres, span, _ = mos(d, "p", XMS_X, P_Y0, P_W, ["b"] * 4, bottom_bar=P_BAR, raised={0, 2, 4},
                           raise_to=VDDA_Y)
    supply = band(P_Y0, LOAD_BANDS, "supply")
    for cx in (centres[1], centres[3]):
        band_vias(d, cx, span, supply)
    gate_contact(d, gate_x(XMS_X, 0), PD_X + 0.16, P_BAR)
    return centres


# INVERTERS
def inverter(d, x0, n_width, p_width):
    """An nfet in the bottom row and a pfet in the top row, one over the other: their gate contacts
    and their drains line up in two met2 columns. Returns the gate and drain columns."""
    for kind, y0, width in (("n", N_Y0, n_width), ("p", P_Y0, p_width)):
        rail = VSSA_Y if kind == "n" else VDDA_Y
        options = {"top_bar": N_BAR} if kind == "n" else {"bottom_bar": P_BAR}
        centres, span, _ = mos(d, kind, x0, y0, width, ["t" if kind == "n" else "b"], raised={0}, raise_to=rail,
                               **options)
        gate = gate_pad(d, x0 - 0.16, N_BAR if kind == "n" else P_BAR, gate_x(x0, 0))
        via1(d, x0 - 0.16, gate)
        end = span[1] - 0.165 if kind == "n" else span[0] + 0.165
        via1(d, centres[1], end)
        if kind == "n":
            low_gate, low_drain = gate, end
        else:
            high_gate, high_drain = gate, end
    vertical(d, x0 - 0.16, low_gate, high_gate)
    vertical(d, centres[1], low_drain, high_drain)
    return x0 - 0.16, centres[1]


def draw_inverters(d):
    amp_x, buf_x = inverter(d, INVERTERS["xmn1"], 0.5, 1.0)
    buf_gate_x, out_x = inverter(d, INVERTERS["xmn2"], 1.0, 2.0)
    # buf across on met1, over the amp and out columns
    y = (N_BAR + PAIR_LOW_BAR) / 2 + 2.0
    d.rect("met1", buf_gate_x - 0.17, y - 0.16, buf_x + 0.17, y + 0.16)
    via1(d, buf_gate_x, y)
    via1(d, buf_x, y)
    d.label("met2", "out", out_x, y - 0.6)
    return amp_x


def build():
    d = Drawing("cml2cmos")
    tail_cs = draw_tail(d)
    draw_pd_switches(d)
    pair, pair_cs, pair_mirror, pair_amp = draw_pair(d)
    load = draw_load(d)
    draw_supply_switch(d)
    amp_x = draw_inverters(d)

    # cs and amp on met3 between the rows
    link(d, *CS_LINK, [(*CS_LINK, tail_cs), (-STUB, STUB, pair_cs)])
    load_amp = band(P_Y0, LOAD_BANDS, "amp")
    d.rect("met2", amp_x - STUB, load_amp[0], AMP_LINK[1] + 0.1, load_amp[1])
    d.rect("met2", AMP_LINK[0] - 0.1, pair_amp[0], AMP_LINK[1] + 0.1, pair_amp[1])
    link(d, *AMP_LINK, [(*AMP_LINK, pair_amp), (*AMP_LINK, load_amp)])
    vertical(d, amp_x, N_BAR + BAR / 2, load_amp[1] - 0.16)

    # mirror: the pair's drain band straight up through the load's gate bar to its band
    load_mirror = band(P_Y0, LOAD_BANDS, "mirror")
    x = pair[0]
    d.rect("met2", x - STUB, pair_mirror[0], x + STUB, load_mirror[1])
    via1(d, x, P_BAR + BAR / 2)

    # supply band from the load's sources to xms's drains
    supply = band(P_Y0, LOAD_BANDS, "supply")
    d.rect("met2", load[1] - STUB, supply[0], XMS_X + strip_length(4) - 0.4, supply[1])

    # rails and well
    tap_strip(d, WEST, EAST, VSSA_Y)
    d.rect("met1", WEST, VSSA_RAIL[0], EAST, VSSA_RAIL[1])
    d.label("met1", "vssa", EAST - 0.3, VSSA_Y)
    tap_strip(d, WEST, EAST, VDDA_Y, "n")
    d.rect("met1", WEST, VDDA_RAIL[0], EAST, VDDA_RAIL[1])
    d.label("met1", "vdda", EAST - 0.3, VDDA_Y)
    d.rect("nwell", WEST - 0.18, P_Y0 - 0.18, EAST + 0.18, VDDA_Y + 0.39)
    return d


if __name__ == "__main__":
    write(build, "cml2cmos")
