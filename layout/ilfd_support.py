from primitives import (BAR, Drawing, gate_contact, gate_x, mim, mos, poly_resistor, resistor_implants,
                        strip_length, tap_strip, write)

# NORTH EDGE
# The support abuts the core's south edge at y = 0 on the core's axis, so these pins meet the
# core's own (layout/ilfd_core.py). The replica sits on the axis at this edge, facing M_inj.
INJ_G_X = 0.0
CG_X = [1.0, -1.0, 2.0, -2.0]
VSSA_X = 5.8
VSSA_HALF = 0.9
SOUTH = -64.6

# DEVICE ROWS
NA_BAR = -0.77  # gate bars of the replica, XNk and XMa2
NA_TOP = -1.13
VSSA_Y = -3.43
NB_TOP = -4.04
PDB_Y = -6.77  # XNl gate bars and the pdb line
VMID_WELL = (-9.07, -7.45)
M_BAR = -7.35
M_Y0 = -8.13
VMID_Y = -8.68
VDDA_WELL_TOP = -10.34
P_BAR = -10.75
VHI = (-11.2, -10.9)
P_TOP = -11.45
VDDA_Y = -16.0

# SLICES: bit 0 nearest the axis; columns of the slice's met2 lines and resistors, 1 um apart
SLICE_PITCH = 5.5
SLICE_X0 = -11.5  # column 0 of bit 0
CG_COLUMN, RT_COLUMN, BK_COLUMN = 0, 1, 2
LO_COLUMN = [4, 4, 4, 3]
XNL_WIDTH = [1.0, 1.0, 1.0, 2.0]
XPR_WIDTH = [2.0, 2.0, 2.0, 4.0]
TRACK_Y = [-4.6, -3.4, -2.2, -1.0]  # met4 code lines, cg0 lowest
TRACK_HALF = 0.3
LINE = 0.2  # half width of the met2 and met3 lines

# CAPACITORS
MIM_TOP = -17.5
CINJ_SIDE = 10.0
CM_X = -17.0
CC_SIDE = 7.0
CC_X0 = 6.6
CC_PITCH = 7.9
# Other met3 keeps 1.2 um from a MIM's bottom plate, so the vssa lines step out below the rows.
PLATE_STEP = -16.0
PLATE_CLEAR = 6.4

# RESISTORS
RES_TOP = -31.0
RT_SEGMENT = 25.8
RC_LENGTH = 9.0
RINJ_X = 3.5
RINJ_LENGTH = 3.3
VBIAS_X = 2.5
DIVIDER_X0 = 6.0
DIVIDER_SEGMENTS = 16  # of each 500 um resistor
DIVIDER_SEGMENT = 31.25
VMID_COLUMN = 15
EAST = 37.6


def column(bit, k):
    return SLICE_X0 - SLICE_PITCH * bit + k


def via1_column(d, cx, y1, y2, half=0.075):
    d.cuts("via1", cx - half, y1, cx + half, y2, margin=0.0)


def line(d, layer, x, y1, y2, half=LINE):
    d.rect(layer, x - half, y1, x + half, y2)


def drop(d, x, y1, y2):
    """A via1 from a strap or pad at x, y1 to y2, under a met2 line."""
    d.rect("via1", x - 0.075, (y1 + y2) / 2 - 0.075, x + 0.075, (y1 + y2) / 2 + 0.075)


def island(d, x, y, low="met2", high="met4"):
    """A 0.5 um via stack between two metals, centred on x, y."""
    d.stack(low, high, x - 0.25, y - 0.25, x + 0.25, y + 0.25)


def single(d, kind, x0, y0, width, bar, top, raise_to=None, length=0.15, source=0):
    """One finger with its gate bar above (top) or below the diffusion at bar; the source region
    (0 west, 1 east) runs on to raise_to. Returns the region centres, strap span and gate x."""
    gates = ["t" if top else "b"]
    options = {"top_bar": bar} if top else {"bottom_bar": bar}
    centres, span, _ = mos(d, kind, x0, y0, width, gates, raised={source} if raise_to is not None else (),
                           raise_to=raise_to, length=length, **options)
    return centres, span, gate_x(x0, 0, length)


# INJECTION BIAS
def draw_replica(d):
    width, fingers = 1.6, 3
    x0 = -strip_length(fingers) / 2
    y0 = NA_TOP - width
    centres, span, _ = mos(d, "n", x0, y0, width, ["t"] * fingers, top_bar=NA_BAR, raised={0, 2},
                           raise_to=VSSA_Y)
    gate_contact(d, gate_x(x0, 0), gate_x(x0, fingers - 1) + 0.15, NA_BAR)

    # drains and gate to vbias_inj, which runs down beside the axis
    band = (span[0] + 0.2, span[1] - 0.2)
    for cx in (centres[1], centres[3]):
        via1_column(d, cx, *band)
    d.rect("met2", centres[1] - LINE, band[0] - 0.1, VBIAS_X + LINE, band[1] + 0.1)
    d.cuts("via1", -0.4, NA_BAR, 0.4, NA_BAR + BAR)
    d.rect("met2", -0.5, band[0] - 0.1, 0.5, NA_BAR + BAR)
    line(d, "met2", VBIAS_X, SOUTH, band[1] + 0.1)
    d.label("met2", "vbias_inj", VBIAS_X, SOUTH + 0.2)


def draw_injection(d):
    # inj_g comes down the axis on met3 to the coupling MIM's plate
    half = CINJ_SIDE / 2
    mim(d, -half, MIM_TOP - CINJ_SIDE, CINJ_SIDE)
    line(d, "met3", INJ_G_X, MIM_TOP, 0.0)
    d.label("met3", "inj_g", INJ_G_X, -0.2)
    d.rect("met4", -0.5, SOUTH, 0.5, MIM_TOP - CINJ_SIDE + 1.0)
    d.label("met4", "inj_in", 0.0, SOUTH + 0.2)

    # bias resistor: inj_g at its top head, vbias_inj at its bottom one
    y1 = RES_TOP - RINJ_LENGTH
    poly_resistor(d, RINJ_X, y1, 0.35, RINJ_LENGTH)
    top_head = (RES_TOP, RES_TOP + 2.0)
    via1_column(d, RINJ_X, top_head[0] + 0.3, top_head[1] - 0.3)
    # The via2 must stay clear of the capm, so the plate reaches down to it.
    landing = MIM_TOP - CINJ_SIDE - 0.9
    line(d, "met2", RINJ_X, top_head[0] + 0.2, landing + 0.3)
    d.rect("met3", RINJ_X - 0.3, landing - 0.3, RINJ_X + 0.3, MIM_TOP - CINJ_SIDE)
    d.cuts("via2", RINJ_X - LINE, landing - 0.2, RINJ_X + LINE, landing + 0.2)
    bottom_head = (y1 - 2.0, y1)
    via1_column(d, RINJ_X, bottom_head[0] + 0.3, bottom_head[1] - 0.3)
    d.rect("met2", VBIAS_X - LINE, bottom_head[0] + 0.2, RINJ_X + LINE, bottom_head[1] - 0.2)


# CODE SLICES
def draw_slice(d, bit):
    x_cg, x_rt, x_bk, x_lo = (column(bit, k) for k in (CG_COLUMN, RT_COLUMN, BK_COLUMN, LO_COLUMN[bit]))

    # XNk: drain on bk, source to the vssa strip below, gate bar at the north
    centres, span, gx = single(d, "n", x_bk - 0.58, NA_TOP - 0.42, 0.42, NA_BAR, True, raise_to=VSSA_Y)
    gate_contact(d, x_cg - LINE, gx + 0.15, NA_BAR)
    drop(d, x_cg, NA_BAR, NA_BAR + BAR)
    drop(d, x_bk, *span)

    # XNl: drain on lo, source to the vssa strip above, gate on the pdb line
    width = XNL_WIDTH[bit]
    centres, span, gx = single(d, "n", x_lo - 0.58, NB_TOP - width, width, PDB_Y, False, raise_to=VSSA_Y)
    gate_contact(d, gx - 0.11, gx + 0.26, PDB_Y)
    drop(d, x_lo, *span)
    lo_top = span[1]

    # XPk: drain on bk, source to the vmid strip below, gate bar at the north
    centres, span, gx = single(d, "p", x_bk - 0.58, M_Y0, 0.42, M_BAR, True, raise_to=VMID_Y)
    gate_contact(d, x_cg - LINE, gx + 0.15, M_BAR)
    drop(d, x_cg, M_BAR, M_BAR + BAR)
    drop(d, x_bk, *span)

    # XPr: drain on rt, source up to the vhi line, gate bar above that line
    width = XPR_WIDTH[bit]
    centres, span, gx = single(d, "p", x_rt - 0.15, P_TOP - width, width, P_BAR, True, raise_to=VHI[1],
                               source=1)
    gate_contact(d, x_cg - LINE, gx + 0.15, P_BAR)
    drop(d, x_cg, P_BAR, P_BAR + BAR)
    drop(d, x_rt, *span)
    rt_top = span[1]

    # resistors: Rc, then Rt and Rl in two segments each (one for the MSB) down and back up
    head = (RES_TOP + 0.3, RES_TOP + 1.7)
    poly_resistor(d, x_cg, RES_TOP - RC_LENGTH, 0.35, RC_LENGTH)
    code_head = (RES_TOP - RC_LENGTH - 1.7, RES_TOP - RC_LENGTH - 0.3)
    drop(d, x_cg, *code_head)
    line(d, "met2", x_cg, SOUTH, code_head[1] + 0.1)
    d.label("met2", f"code{bit}", x_cg, SOUTH + 0.2)
    if bit < 3:
        y1 = RES_TOP - RT_SEGMENT
        for k, top_metal in ((1, True), (2, True), (3, False), (4, True)):
            poly_resistor(d, column(bit, k), y1, 0.35, RT_SEGMENT, top_metal=top_metal, bottom_metal=False)
        for first in (1, 3):
            d.rect("li", column(bit, first) - 0.175, y1 - 2.08, column(bit, first + 1) + 0.175, y1 + 0.08)
        d.rect("li", column(bit, 2) - 0.175, RES_TOP - 0.08, column(bit, 3) + 0.175, RES_TOP + 2.08)
        bk_bottom = head[0] - 0.1
        drop(d, x_bk, *head)
    else:
        y1 = RES_TOP - RT_SEGMENT
        for k in (1, 3):
            poly_resistor(d, column(bit, k), y1, 0.35, RT_SEGMENT, bottom_metal=False)
        d.rect("li", column(bit, 1) - 0.175, y1 - 2.08, column(bit, 3) + 0.175, y1 + 0.08)
        bridge = (y1 - 1.8, y1 - 0.2)
        for my in (bridge[0] + 0.3, bridge[1] - 0.47):
            d.rect("mcon", x_bk - 0.085, my, x_bk + 0.085, my + 0.17)
        d.rect("met1", x_bk - 0.175, bridge[0] + 0.2, x_bk + 0.175, bridge[1] - 0.2)
        drop(d, x_bk, bridge[0] + 0.2, bridge[1] - 0.2)
        bk_bottom = bridge[0] + 0.1
    drop(d, x_cg, *head)
    drop(d, x_rt, *head)
    drop(d, x_lo, *head)

    # met2 lines: cg from the north pad down to Rc, bk from the north edge, rt and lo from their drains
    line(d, "met2", x_cg, head[0] - 0.1, NA_BAR + BAR)
    line(d, "met2", x_bk, bk_bottom, 0.0)
    line(d, "met2", x_rt, head[0] - 0.1, rt_top)
    line(d, "met2", x_lo, head[0] - 0.1, lo_top)
    d.label("met2", f"bk{bit}", x_bk, -0.2)

    # the slice's code line comes in on its met4 track
    island(d, x_cg, TRACK_Y[bit])


def draw_code_lines(d):
    """cg0 to cg3 from the north edge down to their met4 tracks, west to the slices, east to the MIMs."""
    for bit, x in enumerate(CG_X):
        y = TRACK_Y[bit]
        line(d, "met3", x, y - TRACK_HALF, 0.0)
        d.cuts("via3", x - LINE, y - TRACK_HALF, x + LINE, y + TRACK_HALF)
        d.label("met3", f"cg{bit}", x, -0.2)
        tab = CC_X0 + CC_PITCH * bit + CC_SIDE / 2
        d.rect("met4", column(bit, CG_COLUMN) - TRACK_HALF, y - TRACK_HALF, tab + 0.5, y + TRACK_HALF)
        d.rect("met4", tab - 0.5, MIM_TOP - 1.0, tab + 0.5, y + TRACK_HALF)
        mim(d, CC_X0 + CC_PITCH * bit, MIM_TOP - CC_SIDE, CC_SIDE)
    # one vssa plate under the four code MIMs
    d.rect("met3", CC_X0 - 0.14, MIM_TOP - CC_SIDE - 0.14, CC_X0 + 3 * CC_PITCH + CC_SIDE + 0.14, MIM_TOP + 0.14)


# ROW BUSES AND SHARED DEVICES
def draw_rows(d):
    west = column(3, 0) - 0.9
    tap_strip(d, west, 10.5, VSSA_Y)
    tap_strip(d, column(3, 0) - 0.5, column(0, 4) + 0.3, VMID_Y, "n")
    d.rect("nwell", column(3, 0) - 0.7, VMID_WELL[0], column(0, 4) + 0.5, VMID_WELL[1])
    d.rect("met1", column(0, 4), VMID_Y - 0.21, DIVIDER_X0 + VMID_COLUMN + 0.3, VMID_Y + 0.21)
    tap_strip(d, west, EAST, VDDA_Y, "n")
    d.rect("nwell", west - 0.18, VDDA_Y - 0.39, 15.2, VDDA_WELL_TOP)
    d.rect("nwell", 15.0, VDDA_Y - 0.45, EAST + 0.18, VDDA_Y + 0.45)
    d.label("met1", "vdda", EAST - 0.3, VDDA_Y)

    # pdb line along the XNl gate bars, vhi along the XPr sources
    d.rect("met1", column(3, LO_COLUMN[3]) - 0.5, PDB_Y, 10.8, PDB_Y + BAR)
    d.rect("met1", column(3, RT_COLUMN) + 0.2, VHI[0], 14.6, VHI[1])

    # vssa lines from the north edge to the strip and on to the MIM plates beside the axis
    def vssa(sign):
        inner, outer = sign * (VSSA_X - VSSA_HALF), sign * (VSSA_X + VSSA_HALF)
        d.stack("met1", "met3", inner, VSSA_Y - 0.21, outer, VSSA_Y + 0.21)
        d.rect("met3", inner, PLATE_STEP, outer, 0.0)
        d.rect("met3", sign * PLATE_CLEAR, MIM_TOP - 1.5, sign * (PLATE_CLEAR + 1.0), PLATE_STEP)
        d.rect("met3", inner, PLATE_STEP, sign * (PLATE_CLEAR + 1.0), PLATE_STEP + 1.0)
        d.label("met3", "vssa", sign * VSSA_X, -0.2)
    vssa(-1)
    vssa(1)

    # vmid divider's MIM, west of the axis, its top plate up to the vmid strip
    mim(d, CM_X, MIM_TOP - 10.0, 10.0)
    x = column(0, 0) - 0.75
    d.rect("met4", x - 0.25, MIM_TOP - 1.0, x + 0.25, -15.55)
    island(d, x, -15.8)
    line(d, "met2", x, -15.8, VMID_Y + 0.21)
    drop(d, x, VMID_Y - 0.21, VMID_Y + 0.21)


def draw_power_down(d):
    # XMa2: pd to pdb, in the north row
    pd_x = 8.3
    centres, span, gx = single(d, "n", 9.0, NA_TOP - 0.42, 0.42, NA_BAR, True, raise_to=VSSA_Y)
    gate_contact(d, pd_x - LINE, gx + 0.15, NA_BAR)
    drop(d, pd_x, NA_BAR, NA_BAR + BAR)
    drop(d, centres[1], *span)
    line(d, "met2", centres[1], PDB_Y, span[1])
    drop(d, centres[1], PDB_Y, PDB_Y + BAR)

    # XMa1, long for its power-down leakage, and XMa3, the dividers' high switch
    centres, span, gx = single(d, "p", 9.0, P_TOP - 0.42, 0.42, P_BAR, True, raise_to=VDDA_Y, length=1.0)
    drop(d, centres[1], *span)
    line(d, "met2", centres[1], span[0], PDB_Y + BAR)
    drop(d, centres[1], PDB_Y, PDB_Y + BAR)
    x0 = 11.5
    centres, span, _ = mos(d, "p", x0, P_TOP - 4.0, 4.0, ["t"] * 4, top_bar=P_BAR, raised={0, 2, 4},
                           raise_to=VDDA_Y, length=0.3)
    for cx in (centres[1], centres[3]):
        d.rect("met1", cx - 0.13, span[0], cx + 0.13, VHI[1])
    gate_contact(d, pd_x - LINE, gate_x(x0, 3, 0.3) + 0.3, P_BAR)
    d.rect("met1", gate_x(x0, 3, 0.3), P_BAR, EAST, P_BAR + BAR)
    d.label("met1", "pd", EAST - 0.3, P_BAR + BAR / 2)
    line(d, "met2", pd_x, P_BAR, NA_BAR + BAR)
    drop(d, pd_x, P_BAR, P_BAR + BAR)


def draw_dividers(d):
    """The vmid divider as one chain of 32 segments: vssa at its first top head, vmid at the 16th, vdda at the last."""
    y1 = RES_TOP - DIVIDER_SEGMENT
    count = 2 * DIVIDER_SEGMENTS
    xs = [DIVIDER_X0 + k for k in range(count)]
    ends = {0: "vssa", VMID_COLUMN: "vmid", count - 1: "vdda"}
    for k, x in enumerate(xs):
        poly_resistor(d, x, y1, 0.35, DIVIDER_SEGMENT, top_metal=k in ends, bottom_metal=False)
    for k in range(count - 1):
        if k % 2 == 0:
            d.rect("li", xs[k] - 0.175, y1 - 2.08, xs[k + 1] + 0.175, y1 + 0.08)
        else:
            d.rect("li", xs[k] - 0.175, RES_TOP - 0.08, xs[k + 1] + 0.175, RES_TOP + 2.08)
    resistor_implants(d, RINJ_X - 0.635, y1 - 2.28, xs[-1] + 0.635, RES_TOP + 2.28)

    head = (RES_TOP + 0.3, RES_TOP + 1.7)
    # vssa: up to the code MIMs' plate
    d.stack("met1", "met3", xs[0] - 0.25, head[0], xs[0] + 0.25, head[1])
    d.rect("met3", xs[0] - 0.25, head[0], PLATE_CLEAR + 0.6, head[1])
    d.rect("met3", PLATE_CLEAR + 0.1, head[0], PLATE_CLEAR + 0.6, MIM_TOP - CC_SIDE)
    # vmid and vdda: up to their strips
    for k, y in ((VMID_COLUMN, VMID_Y), (count - 1, VDDA_Y)):
        drop(d, xs[k], *head)
        line(d, "met2", xs[k], head[0] - 0.1, y + 0.21)
        drop(d, xs[k], y - 0.21, y + 0.21)

    west = column(3, 0) - 0.635
    east = column(0, 4) + 0.635
    resistor_implants(d, west, RES_TOP - RT_SEGMENT - 2.28, east, RES_TOP + 2.28)


def build():
    d = Drawing("ilfd_support")
    draw_replica(d)
    draw_injection(d)
    draw_code_lines(d)
    for bit in range(4):
        draw_slice(d, bit)
    draw_rows(d)
    draw_power_down(d)
    draw_dividers(d)
    return d


if __name__ == "__main__":
    write(build, "ilfd_support")
