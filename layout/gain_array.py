"""Drawn common-centroid gain array of both IQVGA channels (writes build/gds/gain_array.gds)."""

import sys
from pathlib import Path

import gdstk

from transistor_groups import pair_group, switch, tail_group

# layer, datatype
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
TAP = (65, 44)
RPM = (86, 20)
PSDM = (94, 20)
NPC = (95, 20)
TEXT = {MET1: 5, MET2: 5, MET3: 5, MET4: 5}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, size, space, x1, y1, x2, y2, margin):
    """Fill a rectangle with as many square cuts as fit inside the given margin."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin + space) // pitch + 1e-9))
    ny = max(1, int((y2 - y1 - 2 * margin + space) // pitch + 1e-9))
    x0 = (x1 + x2 - nx * pitch + space) / 2
    y0 = (y1 + y2 - ny * pitch + space) / 2
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


def via_stack(cell, x1, y1, x2, y2, bottom, top):
    """Cuts and landing metal between two metal levels over a rectangle (1 = met1 ... 4 = met4)."""
    metals = [None, MET1, MET2, MET3, MET4]
    rules = {1: (VIA1, 0.15, 0.17, 0.085), 2: (VIA2, 0.20, 0.20, 0.085), 3: (VIA3, 0.20, 0.20, 0.09)}
    for level in range(bottom, top + 1):
        box(cell, metals[level], x1, y1, x2, y2)
    count = 0
    for level in range(bottom, top):
        layer, size, space, margin = rules[level]
        count = cuts(cell, layer, size, space, x1, y1, x2, y2, margin)
    return count


# res_high_po unit, w = 2, drawn body 10.94 (extracts as l = 11.1)
UNIT_W = 2.0
UNIT_BODY = 10.94
HEAD = 2.16
UNIT_H = UNIT_BODY + 2 * HEAD


def resistor(cell, x, y):
    """One unit with its lower left poly corner at (x, y); returns the two met1 head pads."""
    top = y + UNIT_H
    box(cell, POLY, x, y, x + UNIT_W, top)
    box(cell, POLYRES, x, y + HEAD - 0.08, x + UNIT_W, top - HEAD + 0.08)
    pads = []
    for base in (y, top - HEAD):
        box(cell, LI, x, base, x + UNIT_W, base + HEAD)
        for offset in (0.195, 0.905, 1.615):
            box(cell, LICON, x + offset, base + 0.08, x + offset + 0.19, base + 2.08)
        cuts(cell, MCON, 0.17, 0.19, x, base, x + UNIT_W, base + HEAD, 0.06)
        box(cell, MET1, x, base, x + UNIT_W, base + HEAD)
        pads.append((x, base, x + UNIT_W, base + HEAD))
    return pads[0], pads[1]


def implants(cell, x1, y1, x2, y2):
    """p+ poly resistor implants over a block of units whose poly spans the rectangle."""
    box(cell, RPM, x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    box(cell, PSDM, x1 - 0.11, y1 - 0.11, x2 + 0.11, y2 + 0.11)
    box(cell, NPC, x1 - 0.095, y1 - 0.095, x2 + 0.095, y2 + 0.095)


def tap_strip(cell, x1, y1, x2, y2):
    """p+ substrate tap with li, mcon and met1 over the whole strip."""
    box(cell, TAP, x1, y1, x2, y2)
    box(cell, PSDM, x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    box(cell, LI, x1, y1, x2, y2)
    cuts(cell, LICON, 0.17, 0.17, x1, y1, x2, y2, 0.12)
    cuts(cell, MCON, 0.17, 0.19, x1, y1, x2, y2, 0.06)
    box(cell, MET1, x1, y1, x2, y2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT[layer]))


# Units of each half, as in netlist/gain_array.spice: (legs, dlegs); R_L halves are dlegs
SEGMENTS = {0: (4, 1), 1: (2, 1), 2: (4, 0), 3: (6, 1), 4: (12, 0)}
LOAD_DLEGS = 4

PITCH = 2.8
JOINT_GAP = 0.6
TRACK_SPACE = 0.3
CHANNEL_MARGIN = 0.5
WIDE = 1.5
NARROW = 0.5


def critical(net):
    return net.split("_")[0] in ("sp", "sn") or net.startswith(("ma", "mb"))


def track_width(net):
    return WIDE if critical(net) else NARROW


def channel_columns():
    """Columns of one channel in the upper band, each as four units (top net, bottom net) from the top.

    The lower band is the point reflection of the upper one, so every resistor has its twin
    about the array's centre. Legs of both halves share a column (a above b), with the midpoint
    nets facing the band's middle channel. A segment with an odd count of dlegs per half puts
    its half-a dlegs in the upper band and its half-b dlegs at their reflected places below.
    """
    load, legs, dlegs = [], [], []
    for side in ("dp", "dn"):
        for index in range(LOAD_DLEGS // 2):
            load.append([("cm", "j1"), ("j1", "j2"), ("j2", "j3"), ("j3", side)])
    for segment, (leg_count, dleg_count) in SEGMENTS.items():
        ma, mb = f"ma{segment}", f"mb{segment}"
        for index in range(leg_count // 2):
            legs.append([("sp", "j1"), ("j1", ma), (mb, "j2"), ("j2", "sn")])
        for index in range(dleg_count):
            dlegs.append(("a", [("sp", "j1"), ("j1", "j2"), ("j2", "j3"), ("j3", ma)],
                          "b", [("sn", "j1"), ("j1", "j2"), ("j2", "j3"), ("j3", mb)]))
    return load, legs, dlegs


def upper_band():
    """Content of the upper band's active columns, I at even places; Q is I mirrored."""
    load, legs, dlegs = channel_columns()
    upper_dlegs = []
    lower_dlegs = []
    for index, (_, first, _, second) in enumerate(dlegs):
        # half a above and half b below, or the other way round for every second segment's dleg
        upper_dlegs.append(first if index % 2 == 0 else second)
        lower_dlegs.append(second if index % 2 == 0 else first)
    columns = interleave(load, legs, upper_dlegs)
    return columns, lower_dlegs


def interleave(load, legs, dlegs):
    """Spread the column kinds along the band so that no kind bunches at one end."""
    order = []
    pools = [list(load), list(legs), list(dlegs)]
    total = sum(len(pool) for pool in pools)
    taken = [0, 0, 0]
    for step in range(total):
        # take from the pool that is furthest behind its share
        lag = [(step + 1) * len(pool) / total - taken[k] if taken[k] < len(pool) else -1
               for k, pool in enumerate(pools)]
        k = lag.index(max(lag))
        order.append(pools[k][taken[k]])
        taken[k] += 1
    return order


def flipped(column):
    return [(bottom, top) for top, bottom in reversed(column)]


def grid():
    """Every unit of the array as (top net, bottom net), by row from the top and column from the left.

    Rows 0 and 9 are dummy rows, columns 0 and the last are dummy columns. Rows 1 to 4 are the
    upper band and rows 5 to 8 the lower band. Joints between units of one string are named
    j<column>_<n> and become straps, every other name becomes a track.
    """
    columns, lower_dlegs = upper_band()
    active = 2 * len(columns)
    upper = [None] * active
    for index, column in enumerate(columns):
        upper[2 * index] = [(top + "_i" if top[0] != "j" else top, bottom + "_i" if bottom[0] != "j" else bottom)
                            for top, bottom in column]
        upper[active - 1 - 2 * index] = [(top + "_q" if top[0] != "j" else top,
                                          bottom + "_q" if bottom[0] != "j" else bottom)
                                         for top, bottom in column]

    partners = iter(lower_dlegs)
    partner_of = {}
    for index, column in enumerate(columns):
        if column[0][0] in ("sp", "sn") and column[1][1][0] == "j":
            partner_of[index] = next(partners)

    lower = [None] * active
    for index, column in enumerate(columns):
        image = flipped(partner_of.get(index, column))
        for place, suffix in ((active - 1 - 2 * index, "_i"), (2 * index, "_q")):
            lower[place] = [(top + suffix if top[0] != "j" else top, bottom + suffix if bottom[0] != "j" else bottom)
                            for top, bottom in image]

    width = active + 2
    rows = [[("ring", "vss") for _ in range(width)]]
    for band in (upper, lower):
        for level in range(4):
            row = [None] * width
            for place, column in enumerate(band):
                top, bottom = column[level]
                names = [name if name[0] != "j" else f"{name}c{place + 1}{'u' if band is upper else 'l'}"
                         for name in (top, bottom)]
                row[place + 1] = tuple(names)
            rows.append(row)
    rows.append([("vss", "ring") for _ in range(width)])

    # dummy columns: one string from the top channel to the bottom channel
    for column in (0, width - 1):
        for row in range(1, 9):
            top = "vss" if row == 1 else f"d{column}_{row - 1}"
            bottom = "vss" if row == 8 else f"d{column}_{row}"
            rows[row][column] = (top, bottom)
    return rows


def is_joint(net):
    return net[0] in "jd" and net not in ("dp_i", "dn_i", "dp_q", "dn_q")


NET_ORDER = ["vss", "sp", "sn", "dp", "dn", "cm"] + [f"m{side}{k}" for k in range(5) for side in "ab"]


def net_key(net):
    base, _, channel = net.partition("_")
    return NET_ORDER.index(base), channel


def side_order(nets):
    """I's tracks, a vss shield, then Q's in reverse order.

    Each side then reads the same from either end with I and Q exchanged, so the reflection
    about the array's horizontal axis, which maps I's columns onto Q's, also maps every I track
    onto its Q twin, neighbours included. The shield keeps I and Q tracks from coupling.
    """
    if not nets:
        return []
    own = sorted((net for net in nets if net.endswith("_i")), key=net_key)
    twins = [net[:-2] + "_q" for net in reversed(own)]
    assert set(own + twins) | {"vss"} == set(nets) | {"vss"}, nets
    return own + ["vss"] + twins


class Array:
    """The unit array with its channel tracks; coordinates of every track kept for the buses."""

    def __init__(self, cell, x0, y0):
        self.cell = cell
        self.rows = grid()
        self.columns = len(self.rows[0])
        self.x0 = x0
        self.tracks = {}        # net -> list of (y1, y2)
        self.straps = []        # (net, layer, x1, y1, x2, y2) for the strap report
        self.vias = []          # (net, level, cuts)
        gaps = []
        for row in range(len(self.rows) - 1):
            upper = side_order({bottom for top, bottom in self.rows[row] if not is_joint(bottom)})
            lower = side_order({top for top, bottom in self.rows[row + 1] if not is_joint(top)})
            gaps.append((upper, lower))

        # rows from the top down, then shift everything so that y0 is the bottom
        y = 0.0
        self.row_y = []
        gap_tracks = []
        for row in range(len(self.rows)):
            y -= UNIT_H
            self.row_y.append(y)
            if row == len(self.rows) - 1:
                break
            upper, lower = gaps[row]
            if not upper and not lower:
                y -= JOINT_GAP
                gap_tracks.append([])
                continue
            placed = []
            y -= CHANNEL_MARGIN
            for side, nets in (("upper", upper), ("lower", lower)):
                for net in nets:
                    width = track_width(net)
                    placed.append((side, net, y - width, y))
                    y -= width + TRACK_SPACE
                y -= TRACK_SPACE
            y -= CHANNEL_MARGIN - 2 * TRACK_SPACE
            gap_tracks.append(placed)
        shift = y0 - y
        self.row_y = [value + shift for value in self.row_y]
        self.gap_tracks = [[(side, net, a + shift, b + shift) for side, net, a, b in placed] for placed in gap_tracks]
        self.top = shift
        self.bottom = y0
        self.left = x0
        self.right = x0 + (self.columns - 1) * PITCH + UNIT_W
        self.axis = (self.left + self.right) / 2

    def column_x(self, column):
        return self.x0 + column * PITCH

    def draw(self):
        cell = self.cell
        pads = {}
        for row, units in enumerate(self.rows):
            for column, (top, bottom) in enumerate(units):
                low, high = resistor(cell, self.column_x(column), self.row_y[row])
                pads[row, column] = (high, low)
        implants(cell, self.left, self.bottom, self.right, self.top)

        for gap, placed in enumerate(self.gap_tracks):
            for column in range(self.columns):
                upper_net = self.rows[gap][column][1]
                lower_net = self.rows[gap + 1][column][0]
                upper_pad = pads[gap, column][1]
                lower_pad = pads[gap + 1, column][0]
                if is_joint(upper_net):
                    assert upper_net == lower_net, (gap, column, upper_net, lower_net)
                    box(cell, MET1, upper_pad[0], lower_pad[1], upper_pad[2], upper_pad[3])
                    continue
                for side, net, pad in (("upper", upper_net, upper_pad), ("lower", lower_net, lower_pad)):
                    _, _, y1, y2 = next(t for t in placed if t[0] == side and t[1] == net)
                    x1, x2 = pad[0], pad[2]
                    if side == "upper":
                        box(cell, MET1, x1, y1, x2, pad[3])
                    else:
                        box(cell, MET1, x1, pad[1], x2, y2)
                    self.vias.append((net, 1, via_stack(cell, x1, y1, x2, y2, 1, 2)))
            for side, net, y1, y2 in placed:
                self.tracks.setdefault(net, []).append((y1, y2))
        return pads

    def track_extent(self, net):
        """x range of a net's tracks: over its own columns and out to its side's buses."""
        channel = net.rpartition("_")[2]
        places = [self.column_x(column) for row in self.rows for column, unit in enumerate(row) if net in unit]
        if net == "vss":
            return None
        if channel == "i":
            return min(places), max(places) + UNIT_W
        return min(places), max(places) + UNIT_W


BUS_WIDTH = 2.0
BUS_SPACE = 0.5
BUS_NETS = ["dp", "dn", "cm", "sp", "sn"] + [f"m{side}{k}" for k in range(5) for side in "ab"]


def draw_tracks_and_buses(cell, array, bus_gap=1.0):
    """met2 tracks along every channel and met3 buses down each side, I on the left and Q mirrored."""
    buses = {}
    for index, base in enumerate(BUS_NETS):
        offset = bus_gap + index * (BUS_WIDTH + BUS_SPACE)
        buses[base + "_i"] = (array.left - offset - BUS_WIDTH, array.left - offset)
        buses[base + "_q"] = (array.right + offset, array.right + offset + BUS_WIDTH)
    outer = bus_gap + len(BUS_NETS) * (BUS_WIDTH + BUS_SPACE)
    for net, ranges in array.tracks.items():
        for y1, y2 in ranges:
            if net == "vss":
                x1, x2 = array.left - outer, array.right + outer
            else:
                lowest, highest = array.track_extent(net)
                if net.endswith("_i"):
                    x1, x2 = buses[net][0], highest
                else:
                    x1, x2 = lowest, buses[net][1]
            box(cell, MET2, x1, y1, x2, y2)
            array.straps.append((net, MET2, x1, y1, x2, y2))
            if net != "vss":
                bx1, bx2 = buses[net]
                array.vias.append((net, 2, via_stack(cell, bx1, y1, bx2, y2, 2, 3)))
    return buses, outer


RING = 1.2
RING_GAP = 1.5


def draw_ring(cell, x1, y1, x2, y2):
    """Substrate tap ring whose inner edge is the given rectangle."""
    for rect in ((x1 - RING, y1 - RING, x2 + RING, y1), (x1 - RING, y2, x2 + RING, y2 + RING),
                 (x1 - RING, y1, x1, y2), (x2, y1, x2 + RING, y2)):
        tap_strip(cell, *rect)


def draw_buses(cell, array, buses, reach):
    """Each bus from the lowest to the highest point it must meet; reach adds points outside the array."""
    for net, (x1, x2) in buses.items():
        # I's and Q's buses of a net span the same height, so that they stay twins
        base = net[:-2]
        ys = [y for twin in (base + "_i", base + "_q") for y1, y2 in array.tracks.get(twin, []) for y in (y1, y2)]
        ys += reach.get(base + "_i", []) + reach.get(base + "_q", [])
        box(cell, MET3, x1, min(ys), x2, max(ys))
        array.straps.append((net, MET3, x1, min(ys), x2, max(ys)))


def tie_dummy_rows(cell, array, ring_low, ring_high):
    """Outer heads of the dummy rows straight to the ring."""
    for column in range(array.columns):
        x = array.column_x(column)
        box(cell, MET1, x, array.row_y[0] + UNIT_H - HEAD, x + UNIT_W, ring_high)
        box(cell, MET1, x, ring_low, x + UNIT_W, array.row_y[-1] + HEAD)


def tie_vss_tracks(cell, array, left, right):
    """vss tracks down to the ring's met1 at both ends."""
    for y1, y2 in array.tracks["vss"]:
        box(cell, MET2, left - RING, y1, right + RING, y2)
        for x1, x2 in ((left - RING, left), (right, right + RING)):
            via_stack(cell, x1, y1, x2, y2, 1, 2)


# ohm per square and ohm per cut, from the resist and contact lines of the kit's Magic tech file
SHEET = {MET1: 0.125, MET2: 0.125, MET3: 0.047, MET4: 0.047}
CUT = {1: 4.5, 2: 3.41, 3: 3.41}


def strap_report(array, nets):
    """Drawn resistance of each critical strap, I against Q: squares along the long side, plus cuts in parallel."""
    totals = {}
    for net, layer, x1, y1, x2, y2 in array.straps:
        length, width = max(x2 - x1, y2 - y1), min(x2 - x1, y2 - y1)
        totals[net] = totals.get(net, 0.0) + SHEET[layer] * length / width
    for net, level, count in array.vias:
        totals[net] = totals.get(net, 0.0) + CUT[level] / count
    worst = 0.0
    print("strap     I ohm    Q ohm   I-Q ohm")
    for base in nets:
        r_i, r_q = totals.get(base + "_i", 0.0), totals.get(base + "_q", 0.0)
        worst = max(worst, abs(r_i - r_q))
        print(f"{base:6s} {r_i:8.3f} {r_q:8.3f} {r_i - r_q:9.4f}")
    print(f"largest I-Q difference {worst:.4f} ohm")
    return worst


def place_group(cell, draw, centre_x, bottom):
    """Draw a transistor group centred at centre_x with its lowest edge at bottom."""
    scratch = gdstk.Cell("measure")
    _, (x1, y1, x2, y2) = draw(scratch, (0, 0))
    risers, bbox = draw(cell, (snap(centre_x - (x2 - x1) / 2), snap(bottom)))
    return risers, bbox


def bar(cell, array, net, bus, riser, y, width=2.0):
    """met4 bar from a side bus across to a group's riser, with via3 at both ends."""
    x1, x2 = sorted((bus[0], riser[0]))
    x3, x4 = sorted((bus[1], riser[2]))
    box(cell, MET4, min(x1, x3), y, max(x2, x4), y + width)
    array.straps.append((net, MET4, min(x1, x3), y, max(x2, x4), y + width))
    for x_low, x_high in ((bus[0], bus[1]), (riser[0], riser[2])):
        array.vias.append((net, 3, via_stack(cell, x_low, y, x_high, y + width, 3, 4)))


def unit_kinds(array):
    """Each unit's place and whether it belongs to I, Q or the dummies."""
    last = array.columns - 1
    for row, units in enumerate(array.rows):
        for column in range(array.columns):
            if row in (0, len(array.rows) - 1) or column in (0, last):
                kind = "dummy"
            else:
                # I at even places of the upper band and odd places of the lower band
                upper = row <= 4
                kind = "I" if ((column - 1) % 2 == 0) == upper else "Q"
            yield array.column_x(column), array.row_y[row], kind


Array.units = unit_kinds


PAIR = {"fingers": 20, "finger_width": 10.0, "length": 0.5}
TAIL = {"fingers": 50, "finger_width": 10.0, "length": 1.0}
SWITCH_FINGERS = {0: 9, 1: 5, 2: 8, 3: 13, 4: 24}
SWITCH_ROWS = {0: 2, 1: 3, 2: 4, 3: 5, 4: 6}
GROUP_GAP = 3.0


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("gain_array")

    # transistor groups under the array, centred on its axis
    probe = Array(gdstk.Cell("measure"), 0, 0)
    centre = (probe.left + probe.right) / 2
    tails, tail_box = place_group(cell, lambda c, o: tail_group(c, o, **TAIL), centre, 0)
    pairs, pair_box = place_group(cell, lambda c, o: pair_group(c, o, **PAIR), centre, tail_box[3] + GROUP_GAP)

    strip = pair_box[3] + GROUP_GAP
    array = Array(cell, 0, strip + RING + RING_GAP)
    array.draw()
    buses, outer = draw_tracks_and_buses(cell, array)

    # side buses down to the groups
    reach = {}
    for group, group_box, nets in ((pairs, pair_box, ("sp", "sn", "dp", "dn")), (tails, tail_box, ("sp", "sn"))):
        for index, base in enumerate(nets):
            y = group_box[1] + 2.0 + index * 3.0
            for net in (base + "_i", base + "_q"):
                risers = sorted(group[net], key=lambda r: r[0])
                riser = risers[0] if net.endswith("_i") else risers[-1]
                bar(cell, array, net, buses[net], riser, y)
                reach.setdefault(net, []).append(y)
    # midpoint switches beside the buses, Q's the mirror image of I's, joined by met4 gate lines
    switch_right = array.left - outer - RING_GAP
    reach_left = switch_right
    for segment, fingers in SWITCH_FINGERS.items():
        scratch = gdstk.Cell("switch")
        straps, (x1, y1, x2, y2) = switch(scratch, (0, 0), fingers=fingers)
        row_y = array.row_y[SWITCH_ROWS[segment]]
        dy = snap(row_y + (UNIT_H - (y2 - y1)) / 2 - y1)
        dx = snap(switch_right - x2)
        reach_left = min(reach_left, x1 + dx)
        gate_ends = []
        for channel, sign in (("i", 1), ("q", -1)):
            for polygon in scratch.polygons:
                copy = polygon.copy()
                copy.translate(dx, dy)
                if sign < 0:
                    copy.mirror((array.axis, 0), (array.axis, 1))
                cell.add(copy)
            for name, net in (("ma", f"ma{segment}_{channel}"), ("mb", f"mb{segment}_{channel}")):
                sx1, sy1, sx2, sy2 = straps[name][0]
                sx1, sx2 = sx1 + dx, sx2 + dx
                if sign < 0:
                    sx1, sx2 = 2 * array.axis - sx2, 2 * array.axis - sx1
                bx1, bx2 = buses[net]
                x_low, x_high = min(sx1, bx1), max(sx2, bx2)
                box(cell, MET2, x_low, sy1 + dy, x_high, sy2 + dy)
                array.straps.append((net, MET2, x_low, sy1 + dy, x_high, sy2 + dy))
                array.vias.append((net, 2, via_stack(cell, bx1, sy1 + dy, bx2, sy2 + dy, 2, 3)))
                reach.setdefault(net, []).extend([sy1 + dy, sy2 + dy])
            gx1, gy1, gx2, gy2 = straps["g"][0]
            gx1, gx2 = gx1 + dx, gx2 + dx
            if sign < 0:
                gx1, gx2 = 2 * array.axis - gx2, 2 * array.axis - gx1
            via_stack(cell, gx1, gy1 + dy, gx2, gy2 + dy, 2, 4)
            gate_ends.append((gx1, gx2))
        gate = "vdd" if segment == 0 else f"g{segment}"
        gy1, gy2 = straps["g"][0][1] + dy, straps["g"][0][3] + dy
        box(cell, MET4, gate_ends[0][0], gy1, gate_ends[1][1], gy2)
        label(cell, MET4, gate, array.axis, (gy1 + gy2) / 2)
    draw_buses(cell, array, buses, reach)

    left = reach_left - RING_GAP
    right = 2 * array.axis - left
    low, high = -RING_GAP, array.top + RING_GAP
    draw_ring(cell, left, low, right, high)
    tap_strip(cell, left, strip, right, strip + RING)
    tie_dummy_rows(cell, array, strip + RING, high)
    tie_vss_tracks(cell, array, left, right)

    for net in ("dp_i", "dn_i", "cm_i", "dp_q", "dn_q", "cm_q"):
        x1, x2 = buses[net]
        y1, y2 = array.tracks[net][0]
        label(cell, MET3, net, (x1 + x2) / 2, (y1 + y2) / 2)
    label(cell, MET1, "vss", left - RING / 2, (low + high) / 2)
    return library, array


CRITICAL = ["sp", "sn"] + [f"m{side}{k}" for k in range(5) for side in "ab"]
LIMIT_OHM = 0.2


def main():
    library, array = build()
    out = Path(__file__).resolve().parent.parent / "build" / "gds" / "gain_array.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out)
    (x1, y1), (x2, y2) = library.top_level()[0].bounding_box()
    print(f"wrote {out}: {x2 - x1:.1f} x {y2 - y1:.1f} um, {(x2 - x1) * (y2 - y1) / 1e6:.4f} mm2")
    worst = strap_report(array, CRITICAL)
    if worst > LIMIT_OHM:
        print(f"error: an I-Q strap difference of {worst:.3f} ohm exceeds {LIMIT_OHM} ohm", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
