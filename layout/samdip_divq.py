import sys

import gdstk

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "polyres": (66, 13),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "rpm": (86, 20),
    "urpm": (79, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

PIN_DATATYPE = 16
LABEL_DATATYPE = 5


def grid(value):
    return round(value / 0.005) * 0.005


def rectangle(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((grid(x0), grid(x1)))
    y0, y1 = sorted((grid(y0), grid(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))
    return (x0, y0, x1, y1)


def grow(rect, amount):
    return (rect[0] - amount, rect[1] - amount, rect[2] + amount, rect[3] + amount)


def bounding(boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def terminal(layer, rect):
    return {"layer": layer, "rect": rect, "center": ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)}


class Mirrored:
    """Draws into a cell through x -> -x, so that one half of the block serves both."""

    def __init__(self, cell):
        self.cell = cell

    def add(self, *shapes):
        for shape in shapes:
            shape.mirror((0, 0), (0, 1))
            self.cell.add(shape)


# CONTACTS AND VIAS
LICON = 0.17
MCON = 0.17


def spread(low, high, size, pitch):
    count = max(1, int((high - low - size) / pitch + 1e-6) + 1)
    first = (low + high) / 2 - ((count - 1) * pitch + size) / 2
    return [grid(first + index * pitch) for index in range(count)]


def via1(cell, x, y):
    rectangle(cell, "via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def via2(cell, x, y):
    rectangle(cell, "via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def via3(cell, x, y):
    rectangle(cell, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def stack12(cell, x, y):
    """met1 to met3 at one point, with its own met1 and met2 pads."""
    rectangle(cell, "met1", x - 0.16, y - 0.2, x + 0.16, y + 0.2)
    via1(cell, x, y)
    rectangle(cell, "met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    via2(cell, x, y)


def track(cell, y, x0, x1):
    return rectangle(cell, "met2", x0, y - 0.15, x1, y + 0.15)


def link(cell, x, landings, low=None, high=None):
    """A met3 riser at x, with a via2 onto the met2 at each landing height."""
    low = min(landings + ([low] if low is not None else []))
    high = max(landings + ([high] if high is not None else []))
    rectangle(cell, "met3", x - 0.2, low - 0.2, x + 0.2, high + 0.2)
    for y in landings:
        via2(cell, x, y)


# SUBSTRATE AND WELL TAPS
def tap_box(cell, x0, y0, x1, y1, implant="psdm"):
    """A tap of any shape down to met1, which is returned."""
    rectangle(cell, "tap", x0, y0, x1, y1)
    rectangle(cell, implant, *grow((x0, y0, x1, y1), 0.125))
    vertical = (y1 - y0) > (x1 - x0)
    if vertical:
        cx = (x0 + x1) / 2
        for y in spread(y0 + 0.12, y1 - 0.12, LICON, 0.34):
            rectangle(cell, "licon", cx - 0.085, y, cx + 0.085, y + LICON)
        rectangle(cell, "li1", cx - 0.085, y0 + 0.04, cx + 0.085, y1 - 0.04)
        for y in spread(y0 + 0.06, y1 - 0.06, MCON, 0.36):
            rectangle(cell, "mcon", cx - 0.085, y, cx + 0.085, y + MCON)
        return rectangle(cell, "met1", cx - 0.145, y0 + 0.02, cx + 0.145, y1 - 0.02)
    cy = (y0 + y1) / 2
    for x in spread(x0 + 0.12, x1 - 0.12, LICON, 0.34):
        rectangle(cell, "licon", x, cy - 0.085, x + LICON, cy + 0.085)
    rectangle(cell, "li1", x0 + 0.04, cy - 0.085, x1 - 0.04, cy + 0.085)
    for x in spread(x0 + 0.06, x1 - 0.06, MCON, 0.36):
        rectangle(cell, "mcon", x, cy - 0.085, x + MCON, cy + 0.085)
    return rectangle(cell, "met1", x0 + 0.02, cy - 0.16, x1 - 0.02, cy + 0.16)


TAP_HEIGHT = 0.41


def tap_rail(cell, x0, x1, y):
    return tap_box(cell, x0, y, x1, y + TAP_HEIGHT)


# MOSFET STRIPS
SD = 0.29          # source or drain between two gates, one licon column
ENDCAP = 0.13
BAR_GAP = 0.35     # diffusion edge to gate bar
BAR = 0.33
DUMMY_GAP = 0.27
TRACK_PITCH = 0.5


def bar_y(y0, w, side):
    return (y0 + w + BAR_GAP, y0 + w + BAR_GAP + BAR) if side == "top" else (y0 - BAR_GAP - BAR, y0 - BAR_GAP)


def bar_track_y(y0, w, side):
    low, high = bar_y(y0, w, side)
    return grid((low + high) / 2)


def local_tracks(y0, w, count):
    middle = y0 + w / 2
    return [grid(middle + (index - (count - 1) / 2) * TRACK_PITCH) for index in range(count)]


def sd_column(cell, x, y0, w, reach=None):
    """Contacts one source or drain column up to met1; reach stretches the met1 to a height."""
    licons = spread(y0 + 0.06, y0 + w - 0.06, LICON, 0.34)
    for y in licons:
        rectangle(cell, "licon", x - 0.085, y, x + 0.085, y + LICON)
    li = (x - 0.085, licons[0] - 0.08, x + 0.085, licons[-1] + LICON + 0.08)
    rectangle(cell, "li1", *li)
    mcons = spread(li[1], li[3], MCON, 0.36)
    for y in mcons:
        rectangle(cell, "mcon", x - 0.085, y, x + 0.085, y + MCON)
    low, high = mcons[0] - 0.06, mcons[-1] + MCON + 0.06
    if reach is not None:
        low, high = min(low, reach), max(high, reach)
    rectangle(cell, "met1", x - 0.13, low, x + 0.13, high)
    return li


def gate_bar(cell, x0, x1, low, high, metal=True):
    """Poly bar with licons, li and optionally met1."""
    rectangle(cell, "poly", x0, low, x1, high)
    middle = (low + high) / 2
    licons = spread(x0 + 0.05, x1 - 0.05, LICON, 0.34)
    for x in licons:
        rectangle(cell, "licon", x, middle - 0.085, x + LICON, middle + 0.085)
    rectangle(cell, "npc", min(licons[0] - 0.1, x0 - 0.05), middle - 0.185,
              max(licons[-1] + LICON + 0.1, x1 + 0.05), middle + 0.185)
    rectangle(cell, "li1", x0, low, x1, high)
    if not metal:
        return
    for x in spread(x0, x1, MCON, 0.36):
        rectangle(cell, "mcon", x, middle - 0.085, x + MCON, middle + 0.085)
    width = max(x1 - x0, 0.27)
    mx0 = (x0 + x1) / 2 - width / 2
    rectangle(cell, "met1", mx0, middle - 0.16, mx0 + width, middle + 0.16)


def strip(cell, x0, y0, w, l, sds, gates, side, tracks=None, reach=None):
    """One diffusion with gates left to right.

    sds names the net of each source or drain, gates the net of each finger, and side gives each gate
    net's bar, "top" or "bottom". tracks maps a net to the heights of the met2 tracks over the strip that
    its columns are tied to; reach maps a net to a height that its met1 columns stretch to. Returns the
    gate bars as net -> (x0, x1, track height).
    """
    tracks = tracks or {}
    reach = reach or {}
    pitch = SD + l
    x1 = x0 + len(sds) * SD + len(gates) * l
    rectangle(cell, "diff", x0, y0, x1, y0 + w)

    for index, net in enumerate(sds):
        cx = x0 + index * pitch + SD / 2
        sd_column(cell, cx, y0, w, reach.get(net))
        for y in tracks.get(net, []):
            via1(cell, cx, y)

    bars = {}
    for index, net in enumerate(gates):
        gx = x0 + SD + index * pitch
        low, high = bar_y(y0, w, side[net])
        if side[net] == "top":
            rectangle(cell, "poly", gx, y0 - ENDCAP, gx + l, high)
        else:
            rectangle(cell, "poly", gx, low, gx + l, y0 + w + ENDCAP)
        span = bars.get(net, (gx, gx + l))
        bars[net] = (min(span[0], gx), max(span[1], gx + l))

    result = {}
    for net, (bx0, bx1) in bars.items():
        if bx1 - bx0 < 0.27:
            middle = (bx0 + bx1) / 2
            bx0, bx1 = middle - 0.135, middle + 0.135
        elif l < 0.27:
            bx0, bx1 = bx0 - 0.06, bx1 + 0.06
        low, high = bar_y(y0, w, side[net])
        gate_bar(cell, bx0, bx1, low, high)
        ty = bar_track_y(y0, w, side[net])
        vias = spread(bx0 + 0.1, bx1 - 0.1, 0.15, 0.5)
        for x in vias:
            via1(cell, x + 0.075, ty)
        result[net] = (bx0, bx1, ty)
    return result, (x0, x1)


def dummy(cell, x0, y0, w, l, tie):
    """A one-finger device on its own diffusion, gate, source and drain on one net, met1 reaching tie."""
    x1 = x0 + 2 * SD + l
    rectangle(cell, "diff", x0, y0, x1, y0 + w)
    left = sd_column(cell, x0 + SD / 2, y0, w, tie)
    right_x = x1 - SD / 2
    licons = spread(y0 + 0.06, y0 + w - 0.06, LICON, 0.34)
    for y in licons:
        rectangle(cell, "licon", right_x - 0.085, y, right_x + 0.085, y + LICON)
    low, high = bar_y(y0, w, "top")
    rectangle(cell, "li1", right_x - 0.085, licons[0] - 0.08, right_x + 0.085, high)
    rectangle(cell, "li1", left[0], left[1], left[2], high)
    gx = x0 + SD
    rectangle(cell, "poly", gx, y0 - ENDCAP, gx + l, high)
    middle = gx + l / 2
    head = max(l, 0.27) / 2
    gate_bar(cell, middle - head, middle + head, low, high, metal=False)
    rectangle(cell, "li1", x0 + SD / 2 - 0.085, low, right_x + 0.085, high)
    return x1


def row(cell, x0, y0, w, l, sds, gates, side, tracks=None, reach=None, tie=None, lvt=False, split=False):
    """A strip between two dummies, with its implant and, for the clock switches, the lvtn marker.

    split draws the strip as two diffusions, the second the mirror of the first, with a dummy between
    them, so that both devices of an ABBA pair get the same drain area and the same neighbours.
    """
    dummy_width = 2 * SD + l
    left = x0 - DUMMY_GAP - dummy_width
    dummy(cell, left, y0, w, l, tie)
    if split:
        half = len(gates) // 2
        bars, (_, x1) = strip(cell, x0, y0, w, l, sds[:half + 1], gates[:half], side, tracks, reach)
        x1 = dummy(cell, x1 + DUMMY_GAP, y0, w, l, tie)
        more, (_, x1) = strip(cell, x1 + DUMMY_GAP, y0, w, l, sds[:half + 1][::-1], gates[:half][::-1], side,
                              tracks, reach)
        for net, (bx0, bx1, ty) in more.items():
            first = bars.get(net, (bx0, bx1, ty))
            bars[net] = (min(first[0], bx0), max(first[1], bx1), ty)
    else:
        bars, (_, x1) = strip(cell, x0, y0, w, l, sds, gates, side, tracks, reach)
    right = dummy(cell, x1 + DUMMY_GAP, y0, w, l, tie)
    box = (left, y0, right, y0 + w)
    rectangle(cell, "nsdm", *grow(box, 0.125))
    if lvt:
        rectangle(cell, "lvtn", left - 0.18, y0 - 0.3, right + 0.18, y0 + w + 0.3)
    return bars, box


# POLY RESISTORS
CONTACT_SLOT_WIDTH = 0.19
CONTACT_SLOT_LENGTH = 2.0
CONTACT_SLOT_PITCH = 0.71
POLY_END_OVERHANG = 0.08
LI_BACKOFF = 0.08
MCON_PITCH = 0.36
MCON_INSET = 0.01
MET1_BACKOFF = 0.055
MET1_END = 0.03
NPC_ENCLOSURE = 0.095
RESISTOR_IMPLANT_ENCLOSURE = 0.3
RESISTOR_IMPLANT_MIN_WIDTH = 1.27
XHIGH_WIDTH = 0.35
XHIGH_PITCH = 0.83


def mcon_array(cell, x0, y0, x1, y1, margin=0.1):
    columns = int((x1 - x0 - 2 * margin - MCON) / MCON_PITCH + 1e-9) + 1
    rows = int((y1 - y0 - MCON) / MCON_PITCH + 1e-9) + 1
    left = grid((x0 + x1) / 2 - ((columns - 1) * MCON_PITCH + MCON) / 2)
    for row_index in range(rows):
        for column in range(columns):
            cx = left + column * MCON_PITCH
            cy = y0 + row_index * MCON_PITCH
            rectangle(cell, "mcon", cx, cy, cx + MCON, cy + MCON)


def resistor_end(cell, x, edge, width, direction):
    def span(near, far):
        return sorted((edge + direction * near, edge + direction * far))

    slots = max(1, int((width - 2 * POLY_END_OVERHANG - CONTACT_SLOT_WIDTH) / CONTACT_SLOT_PITCH + 1e-9) + 1)
    first = x - (slots - 1) * CONTACT_SLOT_PITCH / 2
    low, high = span(0, CONTACT_SLOT_LENGTH)
    for slot in range(slots):
        cx = first + slot * CONTACT_SLOT_PITCH
        rectangle(cell, "licon", cx - CONTACT_SLOT_WIDTH / 2, low, cx + CONTACT_SLOT_WIDTH / 2, high)

    low, high = span(-LI_BACKOFF, CONTACT_SLOT_LENGTH + POLY_END_OVERHANG)
    rectangle(cell, "li1", x - width / 2, low, x + width / 2, high)

    rows = int((CONTACT_SLOT_LENGTH - MCON_INSET - MCON) / MCON_PITCH + 1e-9) + 1
    for row_index in range(rows):
        low, high = span(MCON_INSET + row_index * MCON_PITCH, MCON_INSET + row_index * MCON_PITCH + MCON)
        mcon_array(cell, x - width / 2, low, x + width / 2, low + MCON)

    half = max(0.125, width / 2 - 0.05)
    low, high = span(-MET1_BACKOFF, CONTACT_SLOT_LENGTH + POLY_END_OVERHANG - MET1_END)
    return terminal("met1", rectangle(cell, "met1", x - half, low, x + half, high))


def poly_resistor(cell, x, y, width, length):
    """Body centred on (x, y), length along y."""
    bottom = grid(y - length / 2)
    top = grid(y + length / 2)
    reach = CONTACT_SLOT_LENGTH + POLY_END_OVERHANG
    poly = rectangle(cell, "poly", x - width / 2, bottom - reach, x + width / 2, top + reach)
    rectangle(cell, "polyres", x - width / 2, bottom, x + width / 2, top)
    rectangle(cell, "npc", *grow(poly, NPC_ENCLOSURE))
    return poly, resistor_end(cell, x, top, width, +1), resistor_end(cell, x, bottom, width, -1)


def resistor_implants(cell, poly_box, implant):
    """psdm and the resistor implant over a group of resistors, at least the implant's width."""
    x0, y0, x1, y1 = grow(poly_box, RESISTOR_IMPLANT_ENCLOSURE)
    if x1 - x0 < RESISTOR_IMPLANT_MIN_WIDTH:
        middle = (x0 + x1) / 2
        x0, x1 = middle - RESISTOR_IMPLANT_MIN_WIDTH / 2, middle + RESISTOR_IMPLANT_MIN_WIDTH / 2
    box = (grid(x0), grid(y0), grid(x1), grid(y1))
    rectangle(cell, "psdm", *box)
    return rectangle(cell, implant, *box)


def high_po(cell, x, y, width=2.0, length=2.2):
    poly, top, bottom = poly_resistor(cell, grid(x), grid(y), width, length)
    return {"a": top, "b": bottom, "poly": poly}


def xhigh_po_0p35(cell, x, y, length):
    poly, top, bottom = poly_resistor(cell, grid(x), grid(y), XHIGH_WIDTH, length)
    return {"a": top, "b": bottom, "poly": poly}


def xhigh_ladder(cell, x, y, units=12, length=1.0):
    """Units in series left to right, a dummy at each end; nodes from the left end to the right end."""
    first = x - XHIGH_PITCH
    polys = []
    ends = []
    for index in range(units + 2):
        poly, top, bottom = poly_resistor(cell, grid(first + index * XHIGH_PITCH), grid(y), XHIGH_WIDTH, length)
        polys.append(poly)
        ends.append((top, bottom))
    resistor_implants(cell, bounding(polys), "urpm")

    active = ends[1:-1]
    nodes = [active[0][1]]
    for index in range(units):
        side = 0 if index % 2 == 0 else 1
        nodes.append(active[index][side])
        if index + 1 < units:
            left = active[index][side]["rect"]
            right = active[index + 1][side]["rect"]
            rectangle(cell, "met1", left[0], left[1], right[2], left[3])

    dummies = []
    for top, bottom in (ends[0], ends[-1]):
        dummies.append(rectangle(cell, "met1", bottom["rect"][0], bottom["rect"][1], top["rect"][2], top["rect"][3]))
    return {"nodes": nodes, "dummies": dummies}


# MIM CAPACITOR
VIA3_PITCH = 0.4
VIA3_CAPM_INSET = 0.3
MET4_VIA3_ENCLOSURE = 0.105
MET3_CAPM_ENCLOSURE = 0.2
BOTTOM_VIA_GAP = 1.3
BOTTOM_MET4_ENCLOSURE = 0.14
BOTTOM_MET3_END = 0.16


def mim_m3_1(cell, x, y, width, length):
    """capm's lower left corner at (x, y); the bottom plate's via3 column stands on the right."""
    x, y = grid(x), grid(y)
    capm = rectangle(cell, "capm", x, y, x + width, y + length)

    columns = int((width - 2 * VIA3_CAPM_INSET - 0.2) / VIA3_PITCH + 1e-9) + 1
    rows = int((length - 2 * VIA3_CAPM_INSET - 0.2) / VIA3_PITCH + 1e-9) + 1
    for column in range(columns):
        for row_index in range(rows):
            vx = x + VIA3_CAPM_INSET + column * VIA3_PITCH
            vy = y + VIA3_CAPM_INSET + row_index * VIA3_PITCH
            rectangle(cell, "via3", vx, vy, vx + 0.2, vy + 0.2)
    via_box = (x + VIA3_CAPM_INSET, y + VIA3_CAPM_INSET,
               x + VIA3_CAPM_INSET + (columns - 1) * VIA3_PITCH + 0.2,
               y + VIA3_CAPM_INSET + (rows - 1) * VIA3_PITCH + 0.2)
    top = rectangle(cell, "met4", *grow(via_box, MET4_VIA3_ENCLOSURE))

    column_x = x + width + BOTTOM_VIA_GAP
    bottom_rows = int((length + 2 * MET3_CAPM_ENCLOSURE - 0.2 - 0.2) / VIA3_PITCH + 1e-9) + 1
    start = y + length / 2 - ((bottom_rows - 1) * VIA3_PITCH + 0.2) / 2
    for row_index in range(bottom_rows):
        vy = grid(start + row_index * VIA3_PITCH)
        rectangle(cell, "via3", column_x, vy, column_x + 0.2, vy + 0.2)
    column_box = (column_x, grid(start), column_x + 0.2, grid(start + (bottom_rows - 1) * VIA3_PITCH) + 0.2)
    rectangle(cell, "met4", *grow(column_box, BOTTOM_MET4_ENCLOSURE))
    plate = rectangle(cell, "met3", x - MET3_CAPM_ENCLOSURE, y - MET3_CAPM_ENCLOSURE,
                      column_x + 0.2 + BOTTOM_MET3_END, y + length + MET3_CAPM_ENCLOSURE)
    return {"top": top, "plate": plate, "capm": capm}


# FLOORPLAN
# Heights are of the diffusion's lower edge; x is that of the slave (right) half, the master is its mirror.
HALF = 20.6
Y_TAP_A = 0.0
Y_MIM_A = 1.5
Y_TAP = [16.2, 23.57, 30.94, 39.31, 45.68]
Y_TAIL = [17.59, 24.96]
Y_CLOCK = 32.33
Y_PAIR = 40.70
BUS = {"ip": 47.0, "qp": 48.0, "in": 49.0, "qn": 50.0}
SHIELDS = [46.5, 47.5, 48.5, 49.5, 50.5]  # vss, between and outside the data tracks
BUS_TOP, BUS_BOTTOM = max(BUS.values()), min(BUS.values())
Y_LOAD = 54.18
Y_TOP = Y_LOAD - 1.88
Y_VDD = (Y_LOAD + 2.82, Y_LOAD + 3.72)

W_TAIL, L_TAIL, NF_TAIL = 5.0, 0.35, 23
W_CLOCK, W_PAIR, L_FAST = 6.0, 4.0, 0.15
CLOCK_MIDDLE = Y_CLOCK + W_CLOCK / 2
CLOCK_LOW, CLOCK_HIGH = grid(CLOCK_MIDDLE - 0.25), grid(CLOCK_MIDDLE + 0.25)
# the clock buses cross at the centre, so each latch has its track clock on the lower one
CLOCK_BUS = {"right": {"ckng": CLOCK_LOW, "ckpg": CLOCK_HIGH}, "left": {"ckpg": CLOCK_LOW, "ckng": CLOCK_HIGH}}

X_TAIL = 4.2
X_CLOCK = 6.6
X_PAIR = (6.6, 12.75)
X_LOADS = [(-6.5, None), (-3.9, "ip"), (-1.3, "qn"), (1.3, "qp"), (3.9, "in"), (6.5, None)]
X_LADDER = -19.135
X_HEADER = 9.0
X_SWITCH = 11.6
X_BUS = 14.6
X_SHIELD = 15.6

# riser columns of one half; X_IP and X_IN stand above the clock risers of the same columns
X_TS = 4.6
X_IP, X_TST, X_IN = 7.0, 8.0, 9.0
X_QN, X_TSH, X_QP = 12.2, 13.2, 14.2
X_CLOCK_TOP, X_CLOCK_BOTTOM = 9.0, 7.0
# centre risers
X_CKPG, X_VCLK, X_CKNG, X_IB = -0.75, 0.0, 0.75, -2.25


def tap_met1_top(index):
    return Y_TAP[index] + TAP_HEIGHT / 2 + 0.16


def latch(cell, nets, clock_bus):
    """One latch in slave coordinates; nets renames the slave's nets for the master."""
    def n(name):
        return nets.get(name, name)

    # tail, two rows
    tail_tracks = []
    for index, y0 in enumerate(Y_TAIL):
        ts_y = local_tracks(y0, W_TAIL, 1)[0]
        sds = ["vss" if k % 2 == 0 else "ts" for k in range(NF_TAIL + 1)]
        bars, box = row(cell, X_TAIL, y0, W_TAIL, L_TAIL, sds, ["ib"] * NF_TAIL, {"ib": "top"},
                        tracks={"ts": [ts_y]}, reach={"vss": tap_met1_top(index) - 0.05},
                        tie=tap_met1_top(index) - 0.05)
        track(cell, ts_y, X_TS - 0.2, box[2] - 1.0)
        tail_tracks.append(ts_y)

    # clock switches, ABBA twice
    ts_y, tst_y, _, _, tsh_y, _ = local_tracks(Y_CLOCK, W_CLOCK, 6)
    sds = ["tst", "ts", "tsh", "ts"] * 2 + ["tst"]
    gates = ["ckng", "ckpg", "ckpg", "ckng"] * 2
    bars, box = row(cell, X_CLOCK, Y_CLOCK, W_CLOCK, L_FAST, sds, gates, {"ckng": "top", "ckpg": "bottom"},
                    tracks={"ts": [ts_y], "tst": [tst_y], "tsh": [tsh_y]}, tie=tap_met1_top(2) - 0.05, lvt=True)
    track(cell, ts_y, X_TS - 0.2, box[2] - 1.0)
    track(cell, tst_y, box[0] + 0.9, box[2] - 0.8)
    track(cell, tsh_y, box[0] + 0.9, X_TSH + 0.2)
    top_bar, bottom_bar = bars["ckng"], bars["ckpg"]
    track(cell, top_bar[2], top_bar[0] - 0.1, top_bar[1] + 0.1)
    track(cell, bottom_bar[2], X_CLOCK_BOTTOM - 0.2, bottom_bar[1] + 0.1)
    link(cell, X_CLOCK_TOP, [top_bar[2], clock_bus[n("ckng")]])
    link(cell, X_CLOCK_BOTTOM, [bottom_bar[2], clock_bus[n("ckpg")]])
    link(cell, X_TS, [ts_y] + tail_tracks)

    # input and latch pairs, ABBA each
    # the tail tracks share the middle height, so qn and qp each have one of them beside it
    qn_p, tail_p, qp_p = local_tracks(Y_PAIR, W_PAIR, 3)
    tracks = {"tst": [tail_p], "tsh": [tail_p], "qn": [qn_p], "qp": [qp_p]}
    pair_tie = tap_met1_top(3) - 0.05
    ds, ds_box = row(cell, X_PAIR[0], Y_PAIR, W_PAIR, L_FAST, ["qn", "tst", "qp", "tst", "qn"],
                     ["ip", "in", "in", "ip"], {"ip": "top", "in": "bottom"}, tracks=tracks, tie=pair_tie,
                     split=True)
    ls, ls_box = row(cell, X_PAIR[1], Y_PAIR, W_PAIR, L_FAST, ["qn", "tsh", "qp", "tsh", "qn"],
                     ["qp", "qn", "qn", "qp"], {"qp": "top", "qn": "bottom"}, tracks=tracks, tie=pair_tie,
                     split=True)
    rectangle(cell, "nsdm", ds_box[2], ds_box[1] - 0.125, ls_box[0], ds_box[3] + 0.125)
    track(cell, tail_p, X_PAIR[0] - 0.1, ds_box[2] - 0.9)
    track(cell, tail_p, X_PAIR[1] - 0.1, ls_box[2] - 0.9)
    track(cell, qn_p, X_PAIR[0] - 0.1, ls_box[2] - 0.9)
    track(cell, qp_p, X_PAIR[0] - 0.1, ls_box[2] - 0.9)
    for bar, x in ((ds["ip"], X_IP), (ds["in"], X_IN), (ls["qp"], X_QP), (ls["qn"], X_QN)):
        track(cell, bar[2], min(bar[0] - 0.1, x - 0.2), max(bar[1] + 0.1, x + 0.2))

    # risers
    # A data riser spans from the lower gate bar to the top data track and a tail riser up to the upper
    # gate bar, whatever they land on, so that p and n cross the same tracks.
    low, high = ds["in"][2], ds["ip"][2]
    link(cell, X_IP, [high, BUS[n("ip")]], low=low, high=BUS_TOP)
    link(cell, X_IN, [low, BUS[n("in")]], high=BUS_TOP)
    link(cell, X_QN, [low, qn_p, BUS[n("qn")]], high=BUS_TOP)
    link(cell, X_QP, [qp_p, high, BUS[n("qp")]], low=low, high=BUS_TOP)
    link(cell, X_TST, [tail_p, tst_y], high=high)
    link(cell, X_TSH, [tail_p, tsh_y], high=high)


def tail_capacitor(cell, riser):
    """A 10 x 10 MIM over the tail, its plate on vss, its top plate taken to a centre riser."""
    mim = mim_m3_1(cell, 7.5, 18.5, 10, 10)
    y = Y_TAP[1] + TAP_HEIGHT / 2
    # via2 may not stand under capm
    rectangle(cell, "met2", 17.75, y - 0.185, 18.55, y + 0.185)
    for x in (17.95, 18.35):
        via1(cell, x, y)
        via2(cell, x, y)
    top = mim["top"]
    rectangle(cell, "met4", riser - 0.2, 23.2, top[0] + 0.5, 23.8)
    via3(cell, riser, 23.5)


def clock_coupling(cell):
    """The clock's MIM, its bias resistor and the riser to the clock bus, in master coordinates."""
    mim = mim_m3_1(cell, -17.6, Y_MIM_A, 14, 14)
    resistor = xhigh_po_0p35(cell, -0.415, 8.5, 8.0)
    resistor_implants(cell, resistor["poly"], "urpm")
    pad = resistor["a"]["rect"]
    rectangle(cell, "met1", X_CKPG - 0.2, 13.3, pad[2], 13.7)
    stack12(cell, X_CKPG, 13.5)
    rectangle(cell, "met3", mim["plate"][2] - 0.1, 13.2, X_CKPG + 0.2, 13.8)
    bottom = resistor["b"]["rect"]
    rectangle(cell, "met1", bottom[0], 3.0, 0.0, 3.5)
    return mim


MASTER = {"qn": "ip", "qp": "in", "ip": "qp", "in": "qn", "tst": "tmt", "tsh": "tmh", "ts": "tm",
          "ckng": "ckpg", "ckpg": "ckng"}


def label(cell, text, layer, x, y, half=0.15):
    number = LAYERS[layer][0]
    cell.add(gdstk.rectangle((x - half, y - half), (x + half, y + half), layer=number, datatype=PIN_DATATYPE))
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=LABEL_DATATYPE))


def build():
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell("samdip_divq")
    mirror = Mirrored(cell)

    # LATCHES
    latch(cell, {}, CLOCK_BUS["right"])
    latch(mirror, MASTER, CLOCK_BUS["left"])
    tail_capacitor(cell, X_VCLK)
    tail_capacitor(mirror, -X_IB)

    # TAPS AND SPINES
    for y in [Y_TAP_A] + Y_TAP:
        tap_rail(cell, -HALF, HALF, y)
    for side in (-1, 1):
        rectangle(cell, "met1", side * HALF, Y_TAP_A + 0.05, side * (HALF - 0.4), Y_TAP[-1] + 0.36)

    # CENTRE: MIRROR, CLOCK BIAS RESISTORS, RISERS
    ib_row1 = bar_track_y(Y_TAIL[0], W_TAIL, "top")
    ib_row2 = bar_track_y(Y_TAIL[1], W_TAIL, "top")
    y_ref = Y_TAIL[0] + W_TAIL - 4.0
    row(cell, -0.465, y_ref, 4.0, L_TAIL, ["vss", "ib"], ["ib"], {"ib": "top"},
        reach={"vss": tap_met1_top(0) - 0.05, "ib": ib_row1}, tie=tap_met1_top(0) - 0.05)
    rectangle(cell, "met1", -0.175, ib_row1 - 0.16, 0.45, ib_row1 + 0.16)
    for y in (ib_row1, ib_row2):
        track(cell, y, -(X_TAIL + 15.2), X_TAIL + 15.2)

    # CLOCK BUSES, CROSSING AT THE CENTRE
    # ckpg jogs on met2 and ckng on met1, as mirror images
    end = X_CLOCK_TOP + 0.5
    track(cell, CLOCK_LOW, -end, 0.15)
    rectangle(cell, "met2", -0.15, CLOCK_LOW, 0.15, CLOCK_HIGH)
    track(cell, CLOCK_HIGH, -0.15, end)
    track(cell, CLOCK_LOW, 0.33, end)
    track(cell, CLOCK_HIGH, -end, -0.33)
    rectangle(cell, "met1", -0.15, CLOCK_LOW - 0.15, 0.66, CLOCK_LOW + 0.15)
    rectangle(cell, "met1", -0.15, CLOCK_LOW - 0.15, 0.15, CLOCK_HIGH + 0.15)
    rectangle(cell, "met1", -0.66, CLOCK_HIGH - 0.15, 0.15, CLOCK_HIGH + 0.15)
    via1(cell, 0.5, CLOCK_LOW)
    via1(cell, -0.5, CLOCK_HIGH)

    # DATA BUS BETWEEN VSS SHIELDS
    for y in BUS.values():
        track(cell, y, -X_BUS, X_BUS)
    for y in SHIELDS:
        track(cell, y, -X_SHIELD - 0.2, X_SHIELD + 0.2)
    for side in (-1, 1):
        rectangle(cell, "met1", side * (X_SHIELD - 0.15), tap_met1_top(4) - 0.1, side * (X_SHIELD + 0.15),
                  SHIELDS[-1] + 0.2)
        for y in SHIELDS:
            via1(cell, side * X_SHIELD, y)

    clock_coupling(cell)
    clock_coupling(mirror)
    stack12(cell, X_VCLK, 3.25)
    link(cell, X_CKPG, [13.5, CLOCK_LOW])
    link(cell, X_CKNG, [13.5, CLOCK_LOW])

    # LOADS, COMMON CENTROID BETWEEN DUMMIES
    polys = []
    for x, net in X_LOADS:
        load = high_po(cell, x, Y_LOAD)
        polys.append(load["poly"])
        bottom, top = load["b"]["rect"], load["a"]["rect"]
        if net is None:
            # a dummy is shorted at its outer edge, so its inner side looks like a load's
            outer = bottom[0] if x < 0 else bottom[2] - 0.3
            rectangle(cell, "met1", outer, bottom[1], outer + 0.3, top[3])
            continue
        rectangle(cell, "met1", x - 0.2, BUS_BOTTOM - 0.2, x + 0.2, bottom[1] + 0.2)
        via1(cell, x, BUS[net])
    resistor_implants(cell, bounding(polys), "rpm")

    # vdd between every two loads, on li1 and met1, so that no load couples to its neighbour
    for index in range(len(X_LOADS) - 1):
        x = (X_LOADS[index][0] + X_LOADS[index + 1][0]) / 2
        rectangle(cell, "met1", x - 0.15, Y_LOAD - 3.3, x + 0.15, Y_VDD[0] + 0.1)
        rectangle(cell, "li1", x - 0.13, Y_LOAD - 3.3, x + 0.13, Y_LOAD + 3.3)
        for y in spread(Y_LOAD - 3.3, Y_LOAD + 3.3, MCON, 0.72):
            rectangle(cell, "mcon", x - 0.085, y, x + 0.085, y + MCON)

    # CLOCK BIAS LADDER
    ladder = xhigh_ladder(cell, X_LADDER, Y_LOAD)
    nodes = ladder["nodes"]
    vss_end = nodes[0]["rect"]
    rectangle(cell, "met1", ladder["dummies"][0][0], tap_met1_top(4) - 0.1, vss_end[2], vss_end[1] + 0.3)
    right_dummy = ladder["dummies"][1]
    rectangle(cell, "met1", right_dummy[0], tap_met1_top(4) - 0.1, right_dummy[2], right_dummy[1] + 0.3)
    vclk_x = (nodes[7]["rect"][0] + nodes[7]["rect"][2]) / 2
    vclk_y = Y_LOAD + 1.42
    rectangle(cell, "met1", vclk_x - 0.16, vclk_y - 0.2, vclk_x + 0.16, vclk_y + 0.2)
    via1(cell, vclk_x, vclk_y)
    track(cell, vclk_y, vclk_x - 0.2, X_VCLK + 0.2)
    link(cell, X_VCLK, [3.25, vclk_y])

    # HEADER
    vtop_y = Y_LOAD - 0.58
    header = strip(cell, X_HEADER, Y_TOP, 4.0, L_FAST, ["vdd", "vtop"], ["pd"], {"pd": "bottom"},
                   tracks={"vtop": [vtop_y]}, reach={"vdd": Y_VDD[0] + 0.3})[0]
    header_diff = (X_HEADER, Y_TOP, X_HEADER + 2 * SD + L_FAST, Y_TOP + 4.0)
    rectangle(cell, "psdm", *grow(header_diff, 0.125))
    ntap_x = X_HEADER + 1.3
    ntap = tap_box(cell, ntap_x, Y_TOP, ntap_x + 0.41, Y_TOP + 4.0, implant="nsdm")
    rectangle(cell, "met1", ntap[0], ntap[3] - 0.1, ntap[2], Y_VDD[0] + 0.3)
    rectangle(cell, "nwell", X_HEADER - 0.18, Y_TOP - 0.18, ntap_x + 0.41 + 0.18, Y_TOP + 4.18)
    vtop_node = nodes[12]["rect"]
    vtop_x = (vtop_node[0] + vtop_node[2]) / 2
    rectangle(cell, "met1", vtop_x - 0.16, vtop_y - 0.2, vtop_x + 0.16, vtop_y + 0.2)
    via1(cell, vtop_x, vtop_y)
    track(cell, vtop_y, vtop_x - 0.2, header_diff[2] - SD / 2 + 0.16)

    # MIRROR SWITCH
    switch = strip(cell, X_SWITCH, Y_TOP, 1.0, L_FAST, ["ib", "vss"], ["pd"], {"pd": "bottom"},
                   tracks={"ib": [Y_TOP + 0.5]}, reach={"vss": Y_TOP + 1.4})[0]
    switch_diff = (X_SWITCH, Y_TOP, X_SWITCH + 2 * SD + L_FAST, Y_TOP + 1.0)
    rectangle(cell, "nsdm", *grow(switch_diff, 0.125))
    switch_tap = tap_box(cell, X_SWITCH, Y_TOP + 1.3, X_SWITCH + 1.35, Y_TOP + 1.3 + TAP_HEIGHT)
    rectangle(cell, "met1", X_SWITCH + 1.05, tap_met1_top(4) - 0.1, X_SWITCH + 1.35, switch_tap[3])
    pd_y = header["pd"][2]
    track(cell, pd_y, header["pd"][0] - 0.1, switch["pd"][1] + 0.1)
    # ib rises on both sides of the centre and passes under all four loads alike
    track(cell, Y_TOP + 0.5, X_LOADS[1][0] - 1.2, X_SWITCH + SD / 2 + 0.2)
    for x in (X_IB, -X_IB):
        link(cell, x, [ib_row1, ib_row2, Y_TOP + 0.5])

    # SUPPLY RAIL
    rectangle(cell, "met1", X_LOADS[0][0] - 1.2, Y_VDD[0], ntap[2] + 0.2, Y_VDD[1])

    # PORTS
    middle_vdd = (Y_VDD[0] + Y_VDD[1]) / 2
    label(cell, "vdd", "met1", 0.0, middle_vdd)
    label(cell, "vss", "met1", 0.0, Y_TAP_A + TAP_HEIGHT / 2)
    label(cell, "ckp", "met4", -10.6, Y_MIM_A + 7.0)
    label(cell, "ckn", "met4", 10.6, Y_MIM_A + 7.0)
    label(cell, "ib", "met2", -1.4, ib_row1)
    label(cell, "pd", "met2", X_HEADER + 1.6, pd_y)
    for net, y in BUS.items():
        label(cell, net, "met2", -(X_BUS - 0.3), y)
    return library


if __name__ == "__main__":
    build().write_gds(sys.argv[1])
