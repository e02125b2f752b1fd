import argparse
import os

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44),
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
BAR = 0.37  # gate bar, poly under a row of contacts
BAR_GAP = 0.36  # diffusion to gate bar, past the other comb's endcaps


def snap(value):
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.flip = False
        self.transpose = False
        self.origin = (0.0, 0.0)  # added after any flip, to draw one part at several places

    def shapes(self, layer, purpose=LAYERS):
        return self.cell.shapes(self.layout.layer(*purpose[layer]))

    def x(self, value):
        return self.origin[0] + (-value if self.flip else value)

    def y(self, value):
        return self.origin[1] + value

    def rect(self, layer, x1, y1, x2, y2):
        if self.transpose:
            x1, y1, x2, y2 = y1, x1, y2, x2
        x1, x2 = sorted((snap(self.x(x1)), snap(self.x(x2))))
        y1, y2 = sorted((snap(self.y(y1)), snap(self.y(y2))))
        self.shapes(layer).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.shapes(layer, LABELS).insert(db.DText(text, db.DTrans(snap(self.x(x)), snap(self.y(y)))))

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
        outer = self.flip
        for flip in (False, True):
            self.flip = outer != flip
            draw("n" if flip else "p")
        self.flip = outer


# TRANSISTORS
def gate_x(x0, k, length=GATE):
    return x0 + END + k * (length + CONTACTED)


def region_x(x0, count, i, length=GATE):
    """Centre of source or drain region i of a strip with count gates."""
    if i == 0:
        return x0 + END - 0.055 - 0.085
    if i == count:
        return gate_x(x0, count - 1, length) + length + 0.055 + 0.085
    return gate_x(x0, i - 1, length) + length + CONTACTED / 2


def strip_length(count, length=GATE):
    return 2 * END + count * length + (count - 1) * CONTACTED


def column_span(y1, y2, size, space, margin):
    count = max(1, int((y2 - y1 - 2 * margin - size) / (size + space) + 1e-6) + 1)
    span = count * size + (count - 1) * space
    start = snap((y1 + y2 - span) / 2)
    return [start + k * (size + space) for k in range(count)]


def nfet(d, *args, **options):
    return mos(d, "n", *args, **options)


def pfet(d, *args, **options):
    return mos(d, "p", *args, **options)


NWELL_ENCLOSURE = 0.18  # of p+ diffusion


def mos(d, kind, x0, y0, width, gates, bottom_bar=None, top_bar=None, raised=(), raise_to=None, strap=0.26,
        length=GATE):
    """A strip of nfet or pfet fingers (kind "n" or "p") with vertical gates, on diffusion from y0 to y0 + width.

    gates holds, for each gate, the gate bars it reaches ("b", "t" or "tb"), and "db" or "dt" for a
    dummy that gets its own contact outboard of it there. The met1 straps of the regions in raised
    run on to raise_to, above or below the strip, to meet a tap strip or a source plate. length is
    the gate length.
    Returns the region centres and the y span of the contact straps.
    """
    count = len(gates)
    span = strip_length(count, length)
    bottom_bar = y0 - BAR_GAP - BAR if bottom_bar is None else bottom_bar
    top_bar = y0 + width + BAR_GAP if top_bar is None else top_bar
    d.rect("diff", x0, y0, x0 + span, y0 + width)
    d.rect("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, x0 + span + 0.125, y0 + width + 0.125)
    if kind == "p":
        d.rect("nwell", x0 - NWELL_ENCLOSURE, y0 - NWELL_ENCLOSURE, x0 + span + NWELL_ENCLOSURE,
               y0 + width + NWELL_ENCLOSURE)

    for k, kind in enumerate(gates):
        gx = gate_x(x0, k, length)
        low = bottom_bar if "b" in kind else y0 - 0.13
        high = top_bar + BAR if "t" in kind else y0 + width + 0.13
        d.rect("poly", gx, low, gx + length, high)

    licons = column_span(y0, y0 + width, 0.17, 0.17, 0.06)
    li_low, li_high = licons[0] - 0.08, licons[-1] + 0.17 + 0.08
    mcons = column_span(li_low, li_high, 0.17, 0.19, 0.06)
    centres = [region_x(x0, count, i, length) for i in range(count + 1)]
    for i, cx in enumerate(centres):
        for ly in licons:
            d.rect("licon", cx - 0.085, ly, cx + 0.085, ly + 0.17)
        d.rect("li", cx - 0.085, li_low, cx + 0.085, li_high)
        for my in mcons:
            d.rect("mcon", cx - 0.085, my, cx + 0.085, my + 0.17)
        low, high = (min(li_low, raise_to), max(li_high, raise_to)) if i in raised else (li_low, li_high)
        d.rect("met1", cx - strap / 2, low, cx + strap / 2, high)

    # dummies: gate, source and drain all on the strip's end net, so LVS drops them. The gate
    # contact sits outboard, clear of the next gate's own bar segment, at a fixed distance from
    # the gate's outer edge so that its li meets the end region's for every gate length.
    for k, kind in enumerate(gates):
        if kind not in ("db", "dt"):
            continue
        gx = gate_x(x0, k, length)
        side = -1 if k == 0 else 1
        outer = centres[0] if k == 0 else centres[-1]
        cx = (gx + length + 0.155) if side > 0 else (gx - 0.155)
        bar_y = bottom_bar if kind == "db" else top_bar
        d.rect("poly", min(gx, cx - 0.185), bar_y, max(gx + length, cx + 0.185), bar_y + BAR)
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


def gate_pad(d, x, y, gx, length=GATE):
    """A single gate contact at x on a bar at y, the bar reaching the gate at gx; returns the pad's middle."""
    d.rect("poly", min(gx, x - 0.185), y, max(gx + length, x + 0.185), y + BAR)
    d.rect("licon", x - 0.085, y + 0.1, x + 0.085, y + 0.27)
    d.rect("npc", x - 0.185, y, x + 0.185, y + BAR)
    d.rect("li", x - 0.165, y, x + 0.165, y + BAR)
    d.rect("mcon", x - 0.085, y + 0.1, x + 0.085, y + 0.27)
    d.rect("met1", x - 0.145, y, x + 0.145, y + BAR)
    return y + BAR / 2


def tap_strip(d, x1, x2, yc, kind="p"):
    """Substrate tap row (kind "p") or n-well tap row (kind "n", with its well), contacted to a met1 strip."""
    y1, y2 = yc - 0.21, yc + 0.21
    d.rect("tap", x1, y1, x2, y2)
    d.rect("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    if kind == "n":
        d.rect("nwell", x1 - NWELL_ENCLOSURE, y1 - NWELL_ENCLOSURE, x2 + NWELL_ENCLOSURE, y2 + NWELL_ENCLOSURE)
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


# layer, colour and stipple for the picture, bottom up
PALETTE = [
    ("nwell", 0xdddddd, 1), ("diff", 0x2ca02c, 2), ("tap", 0x1b5e20, 2), ("poly", 0xd62728, 2), ("polyres", 0x8c564b, 1),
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


def write(build, name, argv=None):
    """Command line of a block's script: draw it into the GDS given, and optionally its picture."""
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--png", help="also write a picture of the cell")
    args = parser.parse_args(argv)
    d = build()
    os.makedirs(os.path.dirname(os.path.abspath(args.gds)), exist_ok=True)
    d.layout.write(args.gds)
    box = d.cell.dbbox()
    print(f"{args.gds}: {name} {box.width():.2f} x {box.height():.2f} um")
    if args.png:
        picture(args.gds, args.png)

