from primitives import (BAR, BAR_GAP, Drawing, column_span, gate_contact, gate_pad, gate_x, mos, poly_resistor,
                        region_x, resistor_implants, strip_length, tap_strip, write)

# FLOOR PLAN
# From the top: the pull-downs on the lines, the line tracks, the line row, the vdda rail, the
# pfet mirror, a channel of met3 tracks, the nfet row, the vssa rail. The start-up and
# power-down devices sit west of the mirror and the nfet row, on both sides of the channel,
# and XR1 lies east of the nfet row.
TOP_TAP_Y = 10.4
PULL_Y0 = 8.0
TRACK_Y0 = 2.5
TRACK_PITCH = 0.55
TRACK_HALF = 0.15
LINE_Y0 = 0.0
LINE_BAR = LINE_Y0 - BAR_GAP - BAR
VDDA_Y = -1.6
VDDA_RAIL = (-2.6, -1.39)  # 1.2 um of met1 for the whole supply current
MIRROR_Y0 = -5.7
MIRROR_BAR = MIRROR_Y0 - BAR_GAP - BAR
CHANNEL_Y0 = -6.95
CHANNEL_PITCH = 0.67
CHANNEL_HALF = 0.185  # a via2 needs 0.085 of met3 on two adjacent sides
NFET_BAR = -12.27
NFET_Y0 = NFET_BAR - BAR_GAP - 2.8
VSSA_Y = -16.8
VSSA_RAIL = (-17.5, -16.59)

# channel tracks, top down
CHANNEL = ["vssa", "vdda", "pd", "pdb", "kick", "pref", "nref", "pmirror"]
STUB = 0.16  # half width of a met2 stub

# LINE ROW
# Every unit is an island of its own with the schematic's junctions, and the row is symmetric
# about its centre unit, so that each line's units share one centroid.
LINES = ["pmirror", "ib_inbuf", "vbias_inj", "ib_pre1", "ib_pre2", "ib_pre3", "ib_pre4", "ib_c2c"]
LINE_UNITS = {"pmirror": 8, "ib_inbuf": 6, "vbias_inj": 18, "ib_pre1": 6, "ib_pre2": 6, "ib_pre3": 6, "ib_pre4": 6,
              "ib_c2c": 3}
UNIT_W, UNIT_L = 1.2, 0.5
UNIT_PITCH = 1.35
SLOTS = 61  # 59 units and a dummy at each end
LINE_END_X = 42.0  # gate bar contacts beyond the dummies
PULL_FIRST = 23  # unit column of the first line pull-down

# BETA MULTIPLIER
NFET_UNITS = ["XMNA", "XM2A", "XM2B", "XM1", "XM2C", "XM2D", "XMNB"]  # common centroid about XM1
NFET_W, NFET_L, NFET_FINGERS = 2.8, 0.7, 4
NFET_GAP = 0.6
NFET_NETS = {"XM1": ("nref", "vssa"), "XM2": ("pref", "rtop"), "XMN": ("pmirror", "vssa")}  # drain, source
NFET_BANDS = {"rtop": (0.2, 0.7), "pmirror": (0.95, 1.45), "pref": (1.6, 2.1), "nref": (2.25, 2.75)}
NFET_WEST = {"nref": -17.6, "pref": -18.2, "pmirror": -18.8}  # staggered band ends, each net rising west of the last
MIRROR_W, MIRROR_L = 2.4, 1.0
MIRROR_UNITS = "ABBA"  # two fingers a unit: A is XM3 (pref), B is XM4 (nref)
MIRROR_BANDS = {"pref": (0.25, 0.85), "nref": (1.5, 2.1)}
NREF_DOWN_X = 7.36  # XM4's drains down to the nfet gate bar

# XR1, on its side east of the nfet row
R1_W, R1_L = 2.85, 8.865  # the schematic's 8.867 on the 5 nm grid
R1_X = 21.0  # west end of the body
R1_Y = -14.0

# EDGES AND SUPPLY LINKS
PD_X = 44.0
VSSA_X = 45.0
VSSA_LINK_X = -41.6
VDDA_LINK_X = -19.44


def channel_y(net):
    return CHANNEL_Y0 - CHANNEL_PITCH * CHANNEL.index(net)


def track_y(net):
    return TRACK_Y0 + TRACK_PITCH * LINES.index(net)


def via1(d, x, y):
    d.rect("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(d, x, y):
    d.rect("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def stub(d, x, y_from, net, via=True):
    """met2 from a via1 at y_from to the net's channel track, with a via2 there."""
    y = channel_y(net)
    if via:
        via1(d, x, y_from)
    if y_from < y:
        d.rect("met2", x - STUB, y_from - 0.16, x + STUB, y + 0.2)
    else:
        d.rect("met2", x - STUB, y - 0.2, x + STUB, y_from + 0.16)
    via2(d, x, y)


def track(d, net, x1, x2):
    y = channel_y(net)
    d.rect("met3", x1 - 0.3, y - CHANNEL_HALF, x2 + 0.3, y + CHANNEL_HALF)


def implant(d, kind, x1, x2, y0, width):
    """One implant over a row of islands, whose own implants stand too close apart."""
    d.rect("nsdm" if kind == "n" else "psdm", x1 - 0.125, y0 - 0.125, x2 + 0.125, y0 + width + 0.125)


def strap_vias(d, cx, span, band):
    """Via1 down a strap where its met1 span meets a met2 band."""
    low = max(span[0], band[0]) + 0.085
    high = min(span[1], band[1]) - 0.085
    for vy in column_span(low, high, 0.15, 0.17, 0.0):
        d.rect("via1", cx - 0.075, vy, cx + 0.075, vy + 0.15)


# LINE ROW
def line_slots():
    """Net of each slot: pairs of units at equal distance from the centre, each line spread over the row."""
    pairs = {net: count // 2 for net, count in LINE_UNITS.items()}
    centre = next(net for net, count in LINE_UNITS.items() if count % 2)
    total = sum(pairs.values())
    placed = dict.fromkeys(pairs, 0)
    order = []
    for k in range(total):
        # the net furthest behind its even share of the distances so far
        net = min(pairs, key=lambda name: ((placed[name] + 0.5) / pairs[name] if pairs[name] else 9, LINES.index(name)))
        placed[net] += 1
        order.append(net)
    middle = SLOTS // 2
    slots = [None] * SLOTS
    slots[middle] = centre
    for k, net in enumerate(order):
        slots[middle - 1 - k] = slots[middle + 1 + k] = net
    return slots


def draw_line_row(d):
    slots = line_slots()
    middle = SLOTS // 2
    span = strip_length(1, UNIT_L)
    for i, net in enumerate(slots):
        xc = (i - middle) * UNIT_PITCH
        x0 = xc - span / 2
        if net is None:
            # dummy: gate, drain and source on vdda, its contact outboard
            d.flip = i > middle
            mos(d, "p", -UNIT_PITCH * middle - span / 2, LINE_Y0, UNIT_W, ["dt"], raised={0, 1}, raise_to=VDDA_Y,
                length=UNIT_L)
            d.flip = False
            continue
        drain = 0 if i < middle else 1
        centres, strap, _ = mos(d, "p", x0, LINE_Y0, UNIT_W, ["b"], bottom_bar=LINE_BAR, raised={1 - drain},
                                raise_to=VDDA_Y, length=UNIT_L)
        cx = centres[drain]
        y = track_y(net)
        d.rect("met1", cx - 0.13, strap[1] - 0.1, cx + 0.13, y + 0.16)
        via1(d, cx, y)

    row = UNIT_PITCH * middle + span / 2
    implant(d, "p", -row, row, LINE_Y0, UNIT_W)

    # pmirror gate bar under the row, li only so that the source straps cross it
    gate_contact(d, -LINE_END_X - 0.2, LINE_END_X + 0.2, LINE_BAR, metal=False)

    def end(side):
        x = -LINE_END_X
        d.rect("mcon", x - 0.085, LINE_BAR + 0.1, x + 0.085, LINE_BAR + 0.27)
        d.rect("met1", x - 0.145, LINE_BAR, x + 0.145, LINE_BAR + BAR)
        via1(d, x, LINE_BAR + BAR / 2)
        d.rect("met2", x - STUB, LINE_BAR, x + STUB, track_y("pmirror") + TRACK_HALF)
    d.mirrored(end)

    # tracks: pmirror from end to end, the lines out to their pins at the east edge
    for net in LINES:
        y = track_y(net)
        west = -LINE_END_X - STUB if net == "pmirror" else -UNIT_PITCH * (middle - 1) - 0.6
        east = LINE_END_X + STUB if net == "pmirror" else LINE_END_X + 0.6
        d.rect("met2", west, y - TRACK_HALF, east, y + TRACK_HALF)
        if net != "pmirror":
            d.label("met2", net, east - 0.2, y)

    # supply
    west, east = -UNIT_PITCH * middle - 0.8, UNIT_PITCH * middle + 0.8
    tap_strip(d, west, east, VDDA_Y, "n")
    d.rect("met1", west, VDDA_RAIL[0], east, VDDA_RAIL[1])
    d.label("met1", "vdda", east - 0.3, VDDA_Y)
    d.rect("nwell", west - 0.2, MIRROR_Y0 - 0.18, east + 0.2, LINE_Y0 + UNIT_W + 0.18)


def draw_pull_downs(d):
    """XMD1 to XMD7 above the tracks, each line's own, on one pd bar."""
    nets = LINES[1:]
    width = 1.0
    bar = PULL_Y0 + width + BAR_GAP
    gates = []
    for k, net in enumerate(nets):
        # each drain comes down above a line unit's source, clear of the units' drain straps
        unit_source = region_x(UNIT_PITCH * (PULL_FIRST + k) - strip_length(1, UNIT_L) / 2, 1, 0, UNIT_L)
        x0 = unit_source - region_x(0, 1, 1)
        centres, strap, _ = mos(d, "n", x0, PULL_Y0, width, ["t"], top_bar=bar, raised={0}, raise_to=TOP_TAP_Y)
        cx = centres[1]
        y = track_y(net)
        d.rect("met1", cx - 0.13, y - 0.16, cx + 0.13, strap[0] + 0.1)
        via1(d, cx, y)
        gates.append(gate_x(x0, 0))
    gate_contact(d, gates[0], PD_X + 0.3, bar, metal=False)
    implant(d, "n", gates[0] - 0.29, gates[-1] + 0.44, PULL_Y0, width)
    tap_strip(d, gates[0] - 0.8, VSSA_X + 0.3, TOP_TAP_Y)

    # pd down the east edge on met3 to its channel track
    d.rect("mcon", PD_X - 0.085, bar + 0.1, PD_X + 0.085, bar + 0.27)
    d.stack("met1", "met3", PD_X - 0.17, bar, PD_X + 0.17, bar + BAR)
    d.rect("met3", PD_X - 0.17, channel_y("pd") - CHANNEL_HALF, PD_X + 0.17, bar + BAR)
    d.label("met3", "pd", PD_X, 0.0)

    # the top strip's vssa down the east edge to the vssa rail
    d.stack("met1", "met3", VSSA_X - 0.25, TOP_TAP_Y - 0.21, VSSA_X + 0.25, TOP_TAP_Y + 0.21)
    d.rect("met3", VSSA_X - 0.25, VSSA_RAIL[0], VSSA_X + 0.25, TOP_TAP_Y + 0.21)
    d.stack("met1", "met3", VSSA_X - 0.25, VSSA_RAIL[0], VSSA_X + 0.25, VSSA_RAIL[1])


# BETA MULTIPLIER
def nfet_row(d):
    """The pair's and the diode's units in one row under the nref gate bar, and their met2 bands."""
    lengths = [strip_length(NFET_FINGERS + (1 if unit.startswith("XMN") else 0), NFET_L) for unit in NFET_UNITS]
    total = sum(lengths) + NFET_GAP * (len(lengths) - 1)
    x0 = -total / 2
    first = last = None
    east_end = x0 + total
    for unit, length in zip(NFET_UNITS, lengths):
        drain_net, source_net = NFET_NETS[unit[:3]]
        gates = ["t"] * NFET_FINGERS
        if unit == "XMNA":
            gates = ["db"] + gates
        elif unit == "XMNB":
            gates = gates + ["db"]
        offset = 1 if unit == "XMNA" else 0
        regions = len(gates) + 1
        sources = {offset + k for k in range(0, NFET_FINGERS + 1, 2)}
        if unit == "XMNA":
            sources.add(0)
        if unit == "XMNB":
            sources.add(regions - 1)
        raised = sources if source_net == "vssa" else set()
        centres, span, _ = mos(d, "n", x0, NFET_Y0, NFET_W, gates, top_bar=NFET_BAR, raised=raised,
                               raise_to=VSSA_Y, length=NFET_L)
        for i, cx in enumerate(centres):
            net = source_net if i in sources else drain_net
            if net != "vssa":
                strap_vias(d, cx, span, band(NFET_Y0, NFET_BANDS[net]))
        real = [k for k, kind in enumerate(gates) if kind == "t"]
        if first is None:
            first = gate_x(x0, real[0], NFET_L)
        last = gate_x(x0, real[-1], NFET_L) + NFET_L
        x0 += length + NFET_GAP

    gate_contact(d, first, last, NFET_BAR)
    implant(d, "n", -total / 2, east_end, NFET_Y0, NFET_W)
    d.rect("met1", NFET_WEST["nref"], NFET_BAR, first, NFET_BAR + BAR)
    west = -total / 2
    for net, (low, high) in NFET_BANDS.items():
        start = NFET_WEST.get(net, west)
        stop = R1_X - 1.0 if net == "rtop" else east_end
        d.rect("met2", start, NFET_Y0 + low, stop, NFET_Y0 + high)
    # nref band up to its gate bar
    for x in (-0.9 * total / 2, 0.0, 0.9 * total / 2):
        d.rect("met2", x - STUB, NFET_Y0 + NFET_BANDS["nref"][0], x + STUB, NFET_BAR + BAR)
        via1(d, x, NFET_BAR + BAR / 2)
    return -total / 2, east_end


def band(y0, rows):
    return y0 + rows[0], y0 + rows[1]


def mirror_strip(d):
    """XM3 and XM4 interleaved ABBA under one pref gate bar, a dummy at each end."""
    gates = ["dt"] + ["b"] * 2 * len(MIRROR_UNITS) + ["dt"]
    length = strip_length(len(gates), MIRROR_L)
    x0 = -length / 2
    nets = ["vdda", "vdda"]
    for unit in MIRROR_UNITS:
        nets += ["pref" if unit == "A" else "nref", "vdda"]
    nets += ["vdda"]
    raised = {i for i, net in enumerate(nets) if net == "vdda"}
    centres, span, _ = mos(d, "p", x0, MIRROR_Y0, MIRROR_W, gates, bottom_bar=MIRROR_BAR, raised=raised,
                           raise_to=VDDA_Y, length=MIRROR_L)
    for cx, net in zip(centres, nets):
        if net != "vdda":
            strap_vias(d, cx, span, band(MIRROR_Y0, MIRROR_BANDS[net]))
    first, last = gate_x(x0, 1, MIRROR_L), gate_x(x0, len(gates) - 2, MIRROR_L) + MIRROR_L
    gate_contact(d, first, last, MIRROR_BAR)

    # pref: band down to the gate bar; the bar's met1 runs west to the pref rise
    pref = band(MIRROR_Y0, MIRROR_BANDS["pref"])
    nref = band(MIRROR_Y0, MIRROR_BANDS["nref"])
    d.rect("met2", first, pref[0], last, pref[1])
    for x in (-0.6 * length / 2, 0.0, 0.6 * length / 2):
        d.rect("met2", x - STUB, MIRROR_BAR, x + STUB, pref[1])
        via1(d, x, MIRROR_BAR + BAR / 2)
    d.rect("met1", NFET_WEST["pref"], MIRROR_BAR, first, MIRROR_BAR + BAR)

    # nref: band east to its drop onto the nfet gate bar
    d.rect("met2", first, nref[0], NREF_DOWN_X + STUB, nref[1])
    d.rect("met2", NREF_DOWN_X - STUB, NFET_BAR, NREF_DOWN_X + STUB, nref[1])
    via1(d, NREF_DOWN_X, NFET_BAR + BAR / 2)


def beta_links(d):
    # pref rises from the nfet row's band to the mirror's gate bar, through its channel track
    x = NFET_WEST["pref"] + STUB
    d.rect("met2", x - STUB, NFET_Y0 + NFET_BANDS["pref"][0], x + STUB, MIRROR_BAR + BAR)
    via1(d, x, MIRROR_BAR + BAR / 2)
    via2(d, x, channel_y("pref"))

    # pmirror rises from the nfet row's band to the line row's track, through its channel track
    x = NFET_WEST["pmirror"] + STUB
    d.rect("met2", x - STUB, NFET_Y0 + NFET_BANDS["pmirror"][0], x + STUB, track_y("pmirror") + TRACK_HALF)
    via2(d, x, channel_y("pmirror"))

    # nref from the nfet gate bar up to its channel track
    x = NFET_WEST["nref"] + 0.26
    stub(d, x, NFET_BAR + BAR / 2, "nref")

    # vdda down from the rail to its channel track
    stub(d, VDDA_LINK_X, VDDA_Y, "vdda")


def draw_r1(d):
    # XR1 lies on its side: draw it upright and transpose
    d.transpose = True
    poly_resistor(d, R1_Y, R1_X, R1_W, R1_L)
    resistor_implants(d, R1_Y - R1_W / 2 - 0.46, R1_X - 2.28, R1_Y + R1_W / 2 + 0.46, R1_X + R1_L + 2.28)
    d.transpose = False
    # rtop band onto the west head; the east head down to the vssa rail
    low, high = band(NFET_Y0, NFET_BANDS["rtop"])
    d.cuts("via1", R1_X - 1.8, low, R1_X - 1.0, high)
    east = R1_X + R1_L
    d.rect("met1", east - 0.08, VSSA_RAIL[0], east + 2.08, R1_Y - R1_W / 2 + 0.5)


# START-UP AND POWER-DOWN
def single(d, kind, x0, width, length, pad_x, source, source_net, drain_net, gate_net):
    """One finger: p in the mirror's band with its bar below, n in the nfet row's band with its bar above.

    source is the region (0 west, 1 east) that carries source_net; a vdda or vssa source runs to its
    rail, other nets get a stub to their channel track unless they are joined locally (None).
    Returns the region centres and the strap span.
    """
    if kind == "p":
        y0, bar, rail = MIRROR_Y0, MIRROR_BAR, VDDA_Y
        centres, span, _ = mos(d, "p", x0, y0, width, ["b"], bottom_bar=bar,
                               raised={source} if source_net == "vdda" else (), raise_to=rail, length=length)
        end = span[0] + 0.165
    else:
        y0 = span_y(width)
        bar, rail = NFET_BAR, VSSA_Y
        centres, span, _ = mos(d, "n", x0, y0, width, ["t"], top_bar=bar,
                               raised={source} if source_net == "vssa" else (), raise_to=rail, length=length)
        end = span[1] - 0.165
    gx = gate_x(x0, 0, length)
    stub(d, pad_x, gate_pad(d, pad_x, bar, gx, length), gate_net)
    for region, net in ((source, source_net), (1 - source, drain_net)):
        on_rail = (kind, net) in (("p", "vdda"), ("n", "vssa"))
        if net is not None and not on_rail:
            stub(d, centres[region], end, net)
    return centres, span


def span_y(width):
    """Bottom of an nfet island in the start-up row, whose tops line up."""
    return NFET_BAR - BAR_GAP - width


def bridge(d, x1, x2, span):
    """met1 between two straps at mid height, for a net joined locally."""
    y = (span[0] + span[1]) / 2
    d.rect("met1", x1, y - 0.13, x2, y + 0.13)


def draw_start_up(d):
    short = strip_length(1)

    # nfets west of the nfet row
    single(d, "n", -39.5, 1.0, 0.15, -39.5 + 0.29 - 0.45, 0, "vssa", "nref", "pd")  # XMP2
    single(d, "n", -38.0, 0.5, 0.15, -38.0 + 0.29 - 0.45, 0, "vssa", "pdb", "pd")  # XMI2
    single(d, "n", -36.5, 2.0, 0.5, -36.5 + 0.29 - 0.45, 0, "vssa", "kick", "nref")  # XMS2
    for x in (-34.6, -31.5):
        # XMS4 and XMS3, then XMS6 and XMS5: the pdb switch below the kick device
        target = "pref" if x == -34.6 else "pmirror"
        low, span = single(d, "n", x, 0.42, 0.15, x + 0.29 - 0.45, 0, "vssa", None, "pdb")
        x_kick = x + short + 0.6
        high, _ = single(d, "n", x_kick, 0.42, 0.5, x_kick + 0.29 - 0.45, 0, None, target, "kick")
        bridge(d, low[1], high[0], span)
        implant(d, "n", x, x_kick + strip_length(1, 0.5), span_y(0.42), 0.42)
    x8 = -28.2
    left, span = single(d, "n", x8, 1.0, 0.15, x8 + 0.29 - 0.74, 0, "nref", None, "kick")  # XMS8
    x7 = x8 + short + 0.6
    right, _ = single(d, "n", x7, 1.0, 0.15, x7 + 0.29 + 0.15 + 0.14 + 0.6, 1, "vdda", None, "pdb")  # XMS7
    bridge(d, left[1], right[0], span)
    implant(d, "n", x8, x7 + short, span_y(1.0), 1.0)

    # pfets above them, each stub clear of the nfets' stubs below
    x1 = -41.0
    single(d, "p", x1, 0.42, 10.0, x1 + 0.29 + 5.0, 1, "vdda", "kick", "vssa")  # XMS1
    for x, drain in ((-24.9, "pdb"), (-23.4, "pref"), (-21.9, "pmirror")):
        gate = "pd" if drain == "pdb" else "pdb"
        single(d, "p", x, 1.0, 0.15, x + 0.29 - 0.45, 0, "vdda", drain, gate)  # XMI1, XMP1, XMP3

    # channel tracks
    spans = {"vssa": (VSSA_LINK_X, x1 + 5.3), "vdda": (-26.3, VDDA_LINK_X), "pd": (-39.7, PD_X),
             "pdb": (-37.5, -22.06), "kick": (-40.85, -28.65), "pref": (-32.4, -18.04), "nref": (-39.0, -17.3),
             "pmirror": (-29.3, -18.64)}
    for net, (x_a, x_b) in spans.items():
        track(d, net, x_a, x_b)

    # vssa track down to the rail at the west edge
    d.rect("met2", VSSA_LINK_X - STUB, VSSA_RAIL[0], VSSA_LINK_X + STUB, channel_y("vssa") + 0.2)
    via2(d, VSSA_LINK_X, channel_y("vssa"))
    d.cuts("via1", VSSA_LINK_X - STUB, VSSA_RAIL[0], VSSA_LINK_X + STUB, VSSA_RAIL[1])


def draw_vssa(d):
    west, east = VSSA_LINK_X - 0.3, VSSA_X + 0.3
    tap_strip(d, west, east, VSSA_Y)
    d.rect("met1", west, VSSA_RAIL[0], east, VSSA_RAIL[1])
    d.label("met1", "vssa", east - 0.3, VSSA_Y)


def build():
    d = Drawing("bias")
    draw_line_row(d)
    draw_pull_downs(d)
    nfet_row(d)
    mirror_strip(d)
    beta_links(d)
    draw_r1(d)
    draw_start_up(d)
    draw_vssa(d)
    return d


if __name__ == "__main__":
    write(build, "bias")
