from collections import namedtuple

from primitives import (BAR, BAR_GAP, Drawing, column_span, gate_contact, gate_x, mim, nfet, poly_resistor,
                        region_x, resistor_implants, strip_length, tap_strip, write)

# LATCH SIZES
# pair widths are per finger; every pair has the same number of fingers on each side
Sizes = namedtuple("Sizes", "clock sense cross tail load")  # (finger width, fingers), tail fingers, (w, l)
STAGES = [
    Sizes((3.0, 4), (2.0, 2), (3.0, 8), 17, (2.85, 4.2)),
    Sizes((3.0, 3), (3.0, 3), (3.0, 3), 8, (1.41, 4.2)),
    Sizes((3.0, 2), (3.0, 2), (3.0, 2), 6, (1.41, 6.2)),
    Sizes((3.0, 2), (3.0, 2), (3.0, 2), 6, (1.41, 6.2)),
]
TAIL_LENGTH = 0.5
TAIL_WIDTH = 2.0

# FLOOR PLAN
TAP_Y = 0.0
TAIL_Y0 = 0.61
TAIL_BAR = TAIL_Y0 + TAIL_WIDTH + BAR_GAP
CS_BAND = (3.0, 3.55)
CLOCK_BAR = 3.9
STRAP = 0.26  # met1 and met2 straps of every source and drain
PAD = 0.4  # met2 and met3 pads and columns
JUNCTION = 1.0  # q band to q column, inward from the column's centre
XQ = 1.29  # q columns, over a cross-pair drain of stages 1 and 2
X_HOLD = 1.85  # hold's met2 link up the right side
X_D = 2.4  # data columns
X_CLK = 3.1  # clock columns
HALF = X_CLK + PAD / 2  # half width of a latch above its tail
DIODE_GAP = 0.75  # tail strip to line diode, for nsdm spacing
STAGE_GAP = 0.8

VSSA_RAIL = (-2.2, -0.21)
RAIL_HEIGHT = 2.0
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.4


def strap_vias(d, cx, span, band):
    """via1 down a strap where its met1 span meets a met2 band."""
    low = max(span[0], band[0]) + 0.085
    high = min(span[1], band[1]) - 0.085
    for vy in column_span(low, high, 0.15, 0.17, 0.0):
        d.rect("via1", cx - 0.075, vy, cx + 0.075, vy + 0.15)


def strap(d, cx, span, end):
    """met2 strap from a region's met1 strap to a band at end, with via1 all along the met1."""
    d.rect("met2", cx - STRAP / 2, min(span[0], end), cx + STRAP / 2, max(span[1], end))
    strap_vias(d, cx, span, span)


def pad_stack(d, x, y, low, high):
    """A PAD square at (x, y) from one metal up to another."""
    d.stack(low, high, x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)


def pair_nets(fingers, i):
    """Source "s", left drain "a" or right drain "b" for region i of a pair strip."""
    offset = abs(i - fingers)
    if offset % 2 == 0:
        return "s"
    return "a" if i < fingers else "b"


def split_bars(d, x0, fingers, y, gate=0.15):
    """Gate bars for the left and right halves of a pair strip at y, with one npc over both."""
    left = (gate_x(x0, 0, gate), gate_x(x0, fingers - 1, gate) + gate)
    right = (gate_x(x0, fingers, gate), gate_x(x0, 2 * fingers - 1, gate) + gate)
    for x1, x2 in (left, right):
        gate_contact(d, x1, x2, y)
    d.rect("npc", left[0], y, right[1], y + BAR)
    return left, right


class Latch:
    """One CML latch of ip/cml_latch.spice, drawn about its own axis at x = 0.

    The left half holds the q_n side (xmc1, xmd1, xmx1, xrn) and the right half mirrors it
    (xmc2, xmd2, xmx2, xrp); the slave of each stage is drawn mirrored.
    """

    def __init__(self, sizes):
        self.sizes = sizes
        clock_width, _ = sizes.clock
        sense_width, _ = sizes.sense
        cross_width, _ = sizes.cross
        load_width, load_length = sizes.load

        self.clock_y0 = CLOCK_BAR + BAR + BAR_GAP
        top = self.clock_y0 + clock_width
        self.hold_band = (top + 0.3, top + 0.8)
        self.track_band = (top + 1.0, top + 1.5)
        self.sense_y0 = self.track_band[1] + 0.35
        top = self.sense_y0 + sense_width
        self.data_bar = top + BAR_GAP
        self.sense_q_band = (self.data_bar + 0.6, self.data_bar + 1.1)
        self.cross_hold_band = (self.sense_q_band[1] + 0.3, self.sense_q_band[1] + 0.8)
        self.left_bar = self.cross_hold_band[1] + 0.3
        self.right_bar = self.left_bar + BAR + 0.35
        self.cross_y0 = self.right_bar + BAR + BAR_GAP
        top = self.cross_y0 + cross_width
        self.cross_q_band = (top + 0.3, top + 0.8)
        self.load_y1 = top + 3.3
        self.load_x = max(XQ, load_width / 2 + 0.3)
        self.top = self.load_y1 + load_length + 2.08
        self.tail_half = strip_length(sizes.tail, TAIL_LENGTH) / 2
        self.half = max(HALF, self.tail_half)

    def columns(self):
        """Local x and pin of every met3 column that rises to the channel."""
        return [(-X_CLK, "clk_p"), (-X_D, "d_p"), (-XQ, "q_n"), (XQ, "q_p"), (X_D, "d_n"), (X_CLK, "clk_n")]

    def column_bottoms(self):
        return {"clk": CLOCK_BAR + BAR / 2, "d": self.data_bar + BAR / 2, "q": self.sense_q_band[0]}

    def draw(self, d, x, flip, rail):
        d.origin, d.flip = (x, 0.0), flip
        self.draw_tail(d)
        self.draw_clock(d)
        self.draw_sense(d)
        self.draw_cross(d)
        self.draw_loads(d, rail)
        d.origin, d.flip = (0.0, 0.0), False

    # TAIL
    def draw_tail(self, d):
        fingers = self.sizes.tail
        length = strip_length(fingers, TAIL_LENGTH)
        x0 = -length / 2
        sources = set(range(0, fingers + 1, 2))
        centres, span, _ = nfet(d, x0, TAIL_Y0, TAIL_WIDTH, ["t"] * fingers, top_bar=TAIL_BAR,
                                raised=sources, raise_to=TAP_Y, length=TAIL_LENGTH)
        for i, cx in enumerate(centres):
            if i not in sources:
                strap(d, cx, span, CS_BAND[1])
        drains = [cx for i, cx in enumerate(centres) if i not in sources]
        d.rect("met2", min(drains) - STRAP / 2, CS_BAND[0], max(drains) + STRAP / 2, CS_BAND[1])

    # CLOCK PAIR
    def draw_clock(self, d):
        width, fingers = self.sizes.clock
        length = strip_length(2 * fingers)
        x0 = -length / 2
        y0 = self.clock_y0
        centres, span, _ = nfet(d, x0, y0, width, ["b"] * (2 * fingers), bottom_bar=CLOCK_BAR)
        left, right = split_bars(d, x0, fingers, CLOCK_BAR)

        # sources down to cs, track drains up to the track band, hold drains to the hold band
        ends = {"s": CS_BAND[0], "a": self.track_band[1], "b": self.hold_band[1]}
        for i, cx in enumerate(centres):
            strap(d, cx, span, ends[pair_nets(fingers, i)])
        d.rect("met2", centres[0] - STRAP / 2, CS_BAND[0], centres[-1] + STRAP / 2, CS_BAND[1])
        right_drains = [cx for i, cx in enumerate(centres) if pair_nets(fingers, i) == "b"]
        d.rect("met2", min(right_drains) - STRAP / 2, self.hold_band[0], X_HOLD + PAD / 2, self.hold_band[1])

        # gate bars out to the clock columns
        yc = CLOCK_BAR + BAR / 2
        for (x1, x2), column in ((left, -X_CLK), (right, X_CLK)):
            outer = min(x1, column - PAD / 2) if column < 0 else max(x2, column + PAD / 2)
            d.rect("met1", min(x1, outer), CLOCK_BAR, max(x2, outer), CLOCK_BAR + BAR)
            d.rect("met1", column - PAD / 2, yc - PAD / 2, column + PAD / 2, yc + PAD / 2)
            pad_stack(d, column, yc, "met1", "met3")

    # SENSE PAIR
    def draw_sense(self, d):
        width, fingers = self.sizes.sense
        length = strip_length(2 * fingers)
        x0 = -length / 2
        y0 = self.sense_y0
        centres, span, _ = nfet(d, x0, y0, width, ["t"] * (2 * fingers), top_bar=self.data_bar)
        left, right = split_bars(d, x0, fingers, self.data_bar)

        ends = {"s": self.track_band[0], "a": self.sense_q_band[1], "b": self.sense_q_band[1]}
        for i, cx in enumerate(centres):
            strap(d, cx, span, ends[pair_nets(fingers, i)])

        # track: clock's left drains and every sense source
        clock_length = strip_length(2 * self.sizes.clock[1])
        d.rect("met2", min(-clock_length / 2, centres[0] - STRAP / 2), self.track_band[0],
               centres[-1] + STRAP / 2, self.track_band[1])

        # q bands over each half's drains, out to the q columns
        self.q_bands(d, centres, fingers, self.sense_q_band)

        # hold rises past the sense pair to the cross pair's sources
        d.rect("met2", X_HOLD - PAD / 2, self.hold_band[0], X_HOLD + PAD / 2, self.cross_hold_band[1])

        # gate bars out to the data columns
        yc = self.data_bar + BAR / 2
        for (x1, x2), column in ((left, -X_D), (right, X_D)):
            outer = column - PAD / 2 if column < 0 else column + PAD / 2
            d.rect("met1", min(x1, outer), self.data_bar, max(x2, outer), self.data_bar + BAR)
            d.rect("met1", column - PAD / 2, yc - PAD / 2, column + PAD / 2, yc + PAD / 2)
            pad_stack(d, column, yc, "met1", "met3")

    def q_bands(self, d, centres, fingers, band):
        for side, column in (("a", -XQ), ("b", XQ)):
            drains = [cx for i, cx in enumerate(centres) if pair_nets(fingers, i) == side]
            x1 = min(drains + [column]) - (PAD / 2 if column < 0 else STRAP / 2)
            x2 = max(drains + [column]) + (PAD / 2 if column > 0 else STRAP / 2)
            d.rect("met2", x1, band[0], x2, band[1])
            # three via2 cuts for the load's current, on the inner side of the column
            inner = (column + JUNCTION, column - PAD / 2) if column < 0 else (column - JUNCTION, column + PAD / 2)
            d.cuts("via2", min(inner), band[0], max(inner), band[1])
            d.rect("met3", min(inner), band[0], max(inner), band[1])

    # CROSS-COUPLED PAIR
    def draw_cross(self, d):
        width, fingers = self.sizes.cross
        length = strip_length(2 * fingers)
        x0 = -length / 2
        y0 = self.cross_y0
        centres, span, _ = nfet(d, x0, y0, width, ["b"] * (2 * fingers), bottom_bar=self.right_bar)

        # Each half's gate bar sits on its own row below the strip, the left one lower, so that
        # each crosses to the opposite q column on met3 with the same length and no via in the way.
        left = (gate_x(x0, 0), gate_x(x0, fingers - 1) + 0.15)
        right = (gate_x(x0, fingers), gate_x(x0, 2 * fingers - 1) + 0.15)
        for k in range(fingers):
            gx = gate_x(x0, k)
            d.rect("poly", gx, self.left_bar, gx + 0.15, self.right_bar)
        gate_contact(d, *left, self.left_bar)
        gate_contact(d, *right, self.right_bar)
        inner = centres[fingers - 1]  # the drain next to the shared source
        for bar, via_x, column in ((self.left_bar, inner, XQ), (self.right_bar, -inner, -XQ)):
            yc = bar + BAR / 2
            d.cuts("via1", via_x - 0.14, bar, via_x + 0.14, bar + BAR)
            d.rect("met2", via_x - 0.14, bar, via_x + 0.14, bar + BAR)
            d.cuts("via2", via_x - 0.14, bar, via_x + 0.14, bar + BAR)
            d.rect("met3", min(via_x, column) - PAD / 2, yc - PAD / 2, max(via_x, column) + PAD / 2, yc + PAD / 2)

        ends = {"s": self.cross_hold_band[0], "a": self.cross_q_band[1], "b": self.cross_q_band[1]}
        for i, cx in enumerate(centres):
            strap(d, cx, span, ends[pair_nets(fingers, i)])
        sources = [cx for i, cx in enumerate(centres) if pair_nets(fingers, i) == "s"]
        d.rect("met2", min(sources) - STRAP / 2, self.cross_hold_band[0], max(max(sources) + STRAP / 2, X_HOLD + PAD / 2),
               self.cross_hold_band[1])
        self.q_bands(d, centres, fingers, self.cross_q_band)

    # LOADS
    def draw_loads(self, d, rail):
        width, length = self.sizes.load
        y1 = self.load_y1
        for xc, column in ((-self.load_x, -XQ), (self.load_x, XQ)):
            poly_resistor(d, xc, y1, width, length)
            head = y1 - 1.0
            d.stack("met1", "met3", column - 0.6, y1 - 1.9, column + 0.6, y1 - 0.1)
            d.rect("met1", xc - width / 2, y1 + length, xc + width / 2, rail)
        outer = self.load_x + width / 2 + 0.2
        resistor_implants(d, -outer, y1 - 2.28, outer, y1 + length + 2.28)

        # q columns from the sense pair's drains up past the loads
        for column in (-XQ, XQ):
            d.rect("met3", column - PAD / 2, self.sense_q_band[0], column + PAD / 2, head + PAD / 2)


# STAGES
DIODE_LENGTH = strip_length(2, TAIL_LENGTH)
MID_TAP_Y = CLOCK_BAR + BAR + BAR_GAP + 3.0 + 0.71  # second substrate tap row, for latch-up
TIE = 0.6  # met1 ties from the mid tap row down to the vssa rail


def pin_nets(stage):
    """Net of each latch pin of a stage's master and slave."""
    clock = "ck1" if stage == 1 else f"s{stage - 1}"
    out = "out" if stage == 4 else f"s{stage}"
    inner = f"s{stage}m"
    master = {"clk_p": clock + "_p", "clk_n": clock + "_n", "d_p": out + "_n", "d_n": out + "_p",
              "q_p": inner + "_p", "q_n": inner + "_n"}
    slave = {"clk_p": clock + "_n", "clk_n": clock + "_p", "d_p": inner + "_p", "d_n": inner + "_n",
             "q_p": out + "_p", "q_n": out + "_n"}
    return master, slave


class Stage:
    def __init__(self, number, sizes):
        self.number = number
        self.latch = Latch(sizes)
        self.offset = max(self.latch.tail_half + DIODE_GAP + DIODE_LENGTH / 2, HALF + 0.35)
        self.half = self.offset + self.latch.half

    def draw(self, d, x, rail):
        self.x = x
        latch = self.latch
        latch.draw(d, x - self.offset, False, rail)
        latch.draw(d, x + self.offset, True, rail)

        # line diode on the axis, its gate bar shared with both tails
        x0 = x - DIODE_LENGTH / 2
        centres, span, _ = nfet(d, x0, TAIL_Y0, TAIL_WIDTH, ["t", "t"], top_bar=TAIL_BAR, raised={0, 2},
                                raise_to=TAP_Y, length=TAIL_LENGTH)
        d.rect("met1", centres[1] - STRAP / 2, span[1], centres[1] + STRAP / 2, TAIL_BAR + BAR)
        first = x - self.offset - latch.tail_half + 0.29
        gate_contact(d, first, 2 * x - first, TAIL_BAR)

        # the line runs down to the south edge on met3
        yc = TAIL_BAR + BAR / 2
        pad_stack(d, x, yc, "met1", "met3")
        d.rect("met3", x - PAD / 2, VSSA_RAIL[0], x + PAD / 2, yc + PAD / 2)
        d.label("met3", f"ib_pre{self.number}", x, VSSA_RAIL[0] + 0.3)

    def columns(self):
        """(global x, net, bottom y) of every column that rises to the channel."""
        found = []
        bottoms = self.latch.column_bottoms()
        for nets, sign in zip(pin_nets(self.number), (1, -1)):
            centre = self.x - sign * self.offset
            for local, pin in self.latch.columns():
                found.append((centre + sign * local, nets[pin], bottoms[pin.split("_")[0]]))
        return found


# CHANNEL
def assign_tracks(spans):
    """Track level of each net, packing nets whose spans do not overlap onto one level."""
    levels, ends = {}, []
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1][0]):
        for level, end in enumerate(ends):
            if x1 > end + 0.4:
                levels[net] = level
                ends[level] = x2
                break
        else:
            levels[net] = len(ends)
            ends.append(x2)
    return levels


def draw_channel(d, columns, feeds, bottom, right_edge, shield_x):
    """met4 tracks over the latches, one via3 on each met3 column that ends on it.

    feeds are further (x, net) points that reach a track from above; the out nets run to right_edge.
    The stage-1 clock takes the two lowest tracks between two vdda shields, tied down at shield_x.
    """
    spans = {}
    for x, net, _ in columns + [(x, net, None) for x, net in feeds]:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in ("out_p", "out_n"):
        spans[net] = (spans[net][0], right_edge)
    clock = {"ck1_p": 1, "ck1_n": 2}
    levels = {net: level + 4 for net, level in assign_tracks(
        {net: span for net, span in spans.items() if net not in clock}).items()}
    levels.update(clock)
    track_y = {net: bottom + TRACK_WIDTH / 2 + level * TRACK_PITCH for net, level in levels.items()}
    for net, (x1, x2) in spans.items():
        y = track_y[net]
        d.rect("met4", x1 - PAD / 2, y - TRACK_WIDTH / 2, x2 + PAD / 2, y + TRACK_WIDTH / 2)
    for x, net, low in columns:
        y = track_y[net]
        d.rect("met3", x - PAD / 2, low, x + PAD / 2, y + PAD / 2)
        d.cuts("via3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for x, net in feeds:
        y = track_y[net]
        d.cuts("via3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for net in ("out_p", "out_n"):
        d.label("met4", net, right_edge, track_y[net])

    # vdda shields on either side of the clock tracks
    x1 = min(spans[net][0] for net in clock) - PAD / 2
    x2 = max(spans[net][1] for net in clock) + PAD / 2
    for level in (0, 3):
        y = bottom + TRACK_WIDTH / 2 + level * TRACK_PITCH
        d.rect("met4", x1, y - TRACK_WIDTH / 2, x2, y + TRACK_WIDTH / 2)
        for x in shield_x:
            d.cuts("via3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
    for x in shield_x:
        d.stack("met2", "met3", x - PAD / 2, bottom - 0.6 - PAD, x + PAD / 2, bottom - 0.6)
        d.rect("met3", x - PAD / 2, bottom - 0.6 - PAD, x + PAD / 2, bottom + 3 * TRACK_PITCH + TRACK_WIDTH)
    top = bottom + (max(levels.values()) + 1) * TRACK_PITCH
    return track_y, top

# PASSIVES
MIM_SIDE = 10.0
MIM_GAP = 1.0  # from the stage-1 axis to each coupling MIM
PASSIVE_GAP = 3.5  # channel top to the coupling MIMs
BIAS_LENGTH = 25.0  # ck1 bias resistors
SEGMENT = 25.0  # common-mode divider segments: 12 for xrcm1, 36 for xrcm2
SEGMENT_PITCH = 0.8
UPPER_SEGMENTS = 12
LOWER_SEGMENTS = 36
RISER = 1.0  # vssa and vdda met3 risers at the cell's ends


def head_stack(d, x, y, high="met3"):
    pad_stack(d, x, y, "met1", high)


def draw_passives(d, x1, bottom, track_y, left, right):
    """Coupling MIMs, their bias resistors, the common-mode divider and its MIM, above the channel."""
    p0 = bottom + PASSIVE_GAP
    y1 = p0 + 1.0  # resistor bodies
    heads = y1 + BIAS_LENGTH + 2.08
    vcm_line = (y1 + BIAS_LENGTH + 0.9, y1 + BIAS_LENGTH + 1.4)
    top_line = (heads + 0.5, heads + 1.5)
    plate = MIM_GAP + MIM_SIDE + 0.14
    bias_x = plate + 1.6

    # coupling MIMs and their bias resistors, mirrored about the stage-1 axis
    d.origin = (x1, 0.0)

    def coupling(side):
        mim(d, -MIM_GAP - MIM_SIDE, p0, MIM_SIDE)
        d.label("met4", "in_" + side, -MIM_GAP - MIM_SIDE / 2, p0 + MIM_SIDE / 2)
        tab = -MIM_GAP + 0.14
        d.rect("met3", tab - PAD, track_y["ck1_" + side] - PAD / 2, tab, p0)
        poly_resistor(d, -bias_x, y1, 0.35, BIAS_LENGTH)
        resistor_implants(d, -bias_x - 0.635, y1 - 2.28, -bias_x + 0.635, y1 + BIAS_LENGTH + 2.28)
        head_stack(d, -bias_x, p0)
        d.rect("met3", -bias_x, p0 - PAD / 2, -plate, p0 + PAD / 2)
        d.cuts("via1", -bias_x - 0.175, vcm_line[0], -bias_x + 0.175, vcm_line[1])
    d.mirrored(coupling)

    # common-mode MIM above them: bottom plate up to the vssa line, top plate out to vcm
    cm_y = p0 + MIM_SIDE + 2.0
    mim(d, -MIM_SIDE / 2, cm_y, MIM_SIDE)
    d.rect("met3", -0.5, cm_y + MIM_SIDE, 0.5, top_line[1])
    stack_x = MIM_SIDE / 2 + 1.9
    d.rect("met4", MIM_SIDE / 2 - 1.0, cm_y + 4.5, stack_x + PAD / 2, cm_y + 5.5)
    d.stack("met2", "met4", stack_x - 0.3, cm_y + 4.7, stack_x + 0.3, cm_y + 5.3)
    d.rect("met2", stack_x - PAD / 2, cm_y + 4.7, stack_x + PAD / 2, vcm_line[1])
    d.origin = (0.0, 0.0)

    # divider: 48 segments in series, joined alternately at the bottom and the top; xrcm2 runs from
    # the vssa end at the left, xrcm1 from the vcm junction to the vdda end at the right
    first = x1 + bias_x + 2.26
    count = LOWER_SEGMENTS + UPPER_SEGMENTS
    xs = [first + j * SEGMENT_PITCH for j in range(count)]
    metal = {0: "vssa", LOWER_SEGMENTS - 1: "vcm", LOWER_SEGMENTS: "vcm", count - 1: "vdda"}
    for j, x in enumerate(xs):
        poly_resistor(d, x, y1, 0.35, SEGMENT, top_metal=j in metal, bottom_metal=False)
    for j in range(count - 1):
        y = y1 - 2.08 if j % 2 == 0 else y1 + SEGMENT - 0.08
        d.rect("li", xs[j] - 0.175, y, xs[j + 1] + 0.175, y + 2.16)
    resistor_implants(d, xs[0] - 0.635, y1 - 2.28, xs[-1] + 0.635, y1 + SEGMENT + 2.28)
    d.cuts("via1", xs[LOWER_SEGMENTS - 1] - 0.175, vcm_line[0], xs[LOWER_SEGMENTS - 1] + 0.175, vcm_line[1])
    for j in (0, count - 1):
        d.rect("met1", xs[j] - 0.175, heads - 1.0, xs[j] + 0.175, sum(top_line) / 2 + PAD / 2)
        head_stack(d, xs[j], sum(top_line) / 2)

    # vcm from the bias resistors' heads over to the divider; vssa and vdda lines at the top edge
    d.rect("met2", x1 - bias_x - 0.3, vcm_line[0], xs[LOWER_SEGMENTS - 1] + 0.3, vcm_line[1])
    d.rect("met3", left, top_line[0], xs[0] + PAD / 2, top_line[1])
    d.rect("met3", xs[-1] - PAD / 2, top_line[0], right + RISER, top_line[1])
    return top_line[1]


# BLOCK
def build():
    d = Drawing("prescaler")
    stages = [Stage(number, sizes) for number, sizes in enumerate(STAGES, 1)]
    rail = max(stage.latch.top for stage in stages)

    # stages left to right
    x = 0.0
    for stage in stages:
        x += stage.half
        stage.draw(d, x, rail)
        x += stage.half + STAGE_GAP
    row = (stages[0].x - stages[0].half - 0.5, x - STAGE_GAP + 0.5)
    left = row[0] - 0.6 - RISER
    right = row[1] + 0.6

    # substrate taps and vssa
    tap_strip(d, row[0], row[1], TAP_Y)
    tap_strip(d, row[0], row[1], MID_TAP_Y)
    d.stack("met1", "met2", left, VSSA_RAIL[0], row[1] + TIE / 2, VSSA_RAIL[1])
    d.rect("met1", row[0], VSSA_RAIL[1], row[1], TAP_Y)
    d.rect("met1", row[1] - TIE / 2, VSSA_RAIL[1], row[1] + TIE / 2, MID_TAP_Y + 0.21)
    d.rect("met1", left, MID_TAP_Y - 0.21, row[0], MID_TAP_Y + 0.21)
    d.stack("met2", "met3", left, VSSA_RAIL[0], left + RISER, VSSA_RAIL[1])
    d.stack("met1", "met3", left, MID_TAP_Y - 0.21, left + RISER, MID_TAP_Y + 0.21)
    d.label("met1", "vssa", left + RISER / 2, sum(VSSA_RAIL) / 2)

    # vdda rail over the loads
    d.stack("met1", "met2", row[0], rail, right + RISER, rail + RAIL_HEIGHT)
    d.stack("met2", "met3", right, rail, right + RISER, rail + RAIL_HEIGHT)
    d.label("met1", "vdda", row[0] + 0.5, rail + RAIL_HEIGHT / 2)

    # channel: every latch pin that leaves its latch, and the stage-1 clock from the MIMs
    columns = [column for stage in stages for column in stage.columns()]
    x1 = stages[0].x
    feeds = [(x1 - MIM_GAP + 0.14 - PAD / 2, "ck1_p"), (x1 + MIM_GAP - 0.14 + PAD / 2, "ck1_n")]
    shield_x = [x1 - stages[0].offset, x1 + stages[0].offset]
    track_y, top = draw_channel(d, columns, feeds, rail + RAIL_HEIGHT + 0.6, right + RISER + 0.4, shield_x)

    # passives, then the risers up to their lines
    line = draw_passives(d, x1, top, track_y, left, right)
    d.rect("met3", left, VSSA_RAIL[0], left + RISER, line)
    d.rect("met3", right, rail, right + RISER, line)
    return d


if __name__ == "__main__":
    write(build, "prescaler")
