"""Drawn common-centroid gain array of both IQVGA channels (writes build/gds/gain_array.gds)."""

import sys
from pathlib import Path

import gdstk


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
DIFF = (65, 20)
NSDM = (93, 44)
RPM = (86, 20)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
TEXT = {MET1: 5, MET2: 5, MET3: 5, MET4: 5}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def box(cell, layer, x1, y1, x2, y2):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=layer[0], datatype=layer[1]))
    return x1, y1, x2, y2


def middle(rectangle):
    x1, y1, x2, y2 = rectangle
    return (x1 + x2) / 2, (y1 + y2) / 2


def cuts(cell, layer, size, space, x1, y1, x2, y2, margin=0.0):
    """Fill a rectangle with as many square cuts as fit inside the given margin; return the count."""
    pitch = size + space
    if min(x2 - x1, y2 - y1) - 2 * margin < size - 1e-6:
        raise ValueError(f"no room for a cut of layer {layer} in {x2 - x1:.3f} x {y2 - y1:.3f}")
    nx = int((x2 - x1 - 2 * margin + space) / pitch + 1e-6)
    ny = int((y2 - y1 - 2 * margin + space) / pitch + 1e-6)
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


GROUP_GAP = 4.0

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


# transistor groups

# contact cuts
LICON_SIZE = 0.17
LICON_SPACE = 0.17
MCON_SIZE = 0.17
MCON_SPACE = 0.19
VIA1_SIZE = 0.15
VIA1_SPACE = 0.17
VIA1_ENCLOSURE = 0.085
VIA2_SIZE = 0.20
VIA2_SPACE = 0.20
VIA2_ENCLOSURE = 0.085


# device rows
STRIP = 0.32            # source or drain strip, one contact column
ISLAND_SPACE = 0.30     # diffusion to diffusion
WIRE = 0.26             # met1 over a strip or a gate, wide enough for via1
GATE_CONTACT_GAP = 0.20  # poly contact to diffusion
TAP_GAP = 0.40          # diffusion to the tap strip
TAP_HEIGHT = 0.41
CHANNEL_GAP = 0.60      # lowest gate contact to the first strap
STRAP_SPACE = 0.60
SLICE_MARGIN = 0.15
# a met1 wire over every gate and strip needs this much gate length; shorter gates take a bar
LEAST_ROW_LENGTH = 0.48
SHORT_ISLAND_SPACE = 0.80


# unit placement

def common_centroid(devices, units, rows, columns, twins=None):
    """Place `units` units of each device on a rows x columns grid.

    Positions are taken in pairs that are point-symmetric about the grid's centre, so every
    device with an even count has its centroid exactly there. A device with an odd count
    spends its last unit on one of the pairs nearest the centre. Along a row the devices
    follow ABCD DCBA. Where twins (I and Q devices) are given and the counts allow, the grid
    is also mirrored left to right with each device swapped for its twin.
    """
    if len(devices) * units != rows * columns:
        raise ValueError(f"{len(devices)} x {units} units do not fill {rows} x {columns}")
    order = list(devices) + list(reversed(devices))
    if twins and rows % 2 == 0 and columns % 2 == 0 and units % 2 == 0:
        return mirrored_centroid(order, units, rows, columns, twins)
    grid = [[None] * columns for _ in range(rows)]

    def partner(row, column):
        return rows - 1 - row, columns - 1 - column

    pairs = []
    for row in range(rows):
        for column in range(columns):
            other = partner(row, column)
            if (row, column) < other:
                pairs.append(((row, column), other))
    centre = ((rows - 1) / 2, (columns - 1) / 2)

    def distance(position):
        return abs(position[0] - centre[0]) * columns + abs(position[1] - centre[1])

    odd = [device for device in devices if units % 2]
    central = sorted(pairs, key=lambda pair: distance(pair[0]))[: (len(odd) + 1) // 2]
    singles = [position for pair in central for position in pair]
    if rows * columns % 2:
        singles.append((rows // 2, columns // 2))
    for device, position in zip(odd, singles):
        grid[position[0]][position[1]] = device

    quota = {device: units // 2 for device in devices}
    step = 0
    for first, second in pairs:
        if (first, second) in central:
            continue
        for _ in range(len(order)):
            device = order[step % len(order)]
            step += 1
            if quota[device]:
                break
        else:
            raise ValueError("placement ran out of units")
        quota[device] -= 1
        grid[first[0]][first[1]] = device
        grid[second[0]][second[1]] = device
    return grid


def mirrored_centroid(order, units, rows, columns, twins):
    """Fill the lower left quarter and mirror it: left to right with twins swapped, and
    through the centre as it is, so each device pairs its quarter units with its twin's."""
    quota = {}
    for device in order:
        key = frozenset((device, twins[device]))
        quota[key] = units // 2
    quarter = []
    step = 0
    for _ in range(rows // 2 * columns // 2):
        for _ in range(len(order)):
            device = order[step % len(order)]
            step += 1
            key = frozenset((device, twins[device]))
            if quota[key]:
                break
        else:
            raise ValueError("placement ran out of units")
        quota[key] -= 1
        quarter.append(device)
    grid = [[None] * columns for _ in range(rows)]
    half = columns // 2
    for index, device in enumerate(quarter):
        row, column = divmod(index, half)
        grid[row][column] = device
        grid[row][columns - 1 - column] = twins[device]
        grid[rows - 1 - row][columns - 1 - column] = device
        grid[rows - 1 - row][column] = twins[device]
    return grid


# one slice: strap channel, device row, tap strip

def island_space(length):
    """Diffusion to diffusion; a gate too short for its own wire is contacted in the gap on its island's left."""
    return ISLAND_SPACE if length >= LEAST_ROW_LENGTH else SHORT_ISLAND_SPACE


def row_width(islands, length):
    lead = 0.0 if length >= LEAST_ROW_LENGTH else SHORT_ISLAND_SPACE
    return lead + sum(len(island) // 2 * length + (len(island) + 1) // 2 * STRIP
                      for island in islands) + island_space(length) * (len(islands) - 1)


def draw_row(cell, islands, x0, y0, width, length, lvt, full_metal=()):
    """Draw one row of islands with its diffusion at y0..y0+width.

    Each island is a list of nets, strip, gate, strip, ..., strip. Returns the columns as
    (net, x centre, top of the met1) and the row's right edge. Gates shorter than
    LEAST_ROW_LENGTH join in a poly bar under their island, contacted once on its left.
    """
    short = length < LEAST_ROW_LENGTH
    columns = []
    x = x0 + (SHORT_ISLAND_SPACE if short else 0.0)
    contact_top = y0 - GATE_CONTACT_GAP
    contact_bottom = contact_top - LICON_SIZE
    for island in islands:
        left = x
        gates = []
        for index, net in enumerate(island):
            if index % 2 == 0:
                centre = x + STRIP / 2
                licon_bottom, licon_top = y0 + 0.06, y0 + width - 0.06
                cuts(cell, LICON, LICON_SIZE, LICON_SPACE, centre - LICON_SIZE / 2, licon_bottom,
                     centre + LICON_SIZE / 2, licon_top)
                li_bottom, li_top = y0 - 0.02, y0 + width + 0.02
                box(cell, LI, centre - LICON_SIZE / 2, li_bottom, centre + LICON_SIZE / 2, li_top)
                if net in full_metal:
                    cuts(cell, MCON, MCON_SIZE, MCON_SPACE, centre - MCON_SIZE / 2, li_bottom,
                         centre + MCON_SIZE / 2, li_top)
                    columns.append((net, centre, y0 + width - 0.02 + 0.06, "strip", y0 + width / 2))
                else:
                    # A drain, or a source at vss, takes its current through li alone: its series
                    # resistance barely matters there, and no met1 along the finger keeps the
                    # drain-to-source coupling down.
                    cuts(cell, MCON, MCON_SIZE, MCON_SPACE, centre - MCON_SIZE / 2, li_bottom,
                         centre + MCON_SIZE / 2, li_bottom + 0.55)
                    columns.append((net, centre, li_bottom + 0.61, "strip", y0 + width / 2))
                x += STRIP
            elif short:
                box(cell, POLY, x, contact_bottom - 0.08, x + length, y0 + width + 0.13)
                gates.append(net)
                x += length
            else:
                centre = x + length / 2
                box(cell, POLY, x, contact_bottom - 0.08, x + length, y0 + width + 0.13)
                box(cell, LICON, centre - LICON_SIZE / 2, contact_bottom, centre + LICON_SIZE / 2, contact_top)
                box(cell, LI, centre - 0.125, contact_bottom - 0.08, centre + 0.125, contact_top + 0.08)
                box(cell, MCON, centre - MCON_SIZE / 2, contact_bottom, centre + MCON_SIZE / 2, contact_top)
                columns.append((net, centre, contact_top + 0.06, "gate", y0 + width / 2))
                x += length
        if short:
            if len(set(gates)) != 1:
                raise ValueError(f"the short gates of one island must share a net, not {sorted(set(gates))}")
            centre = left - SHORT_ISLAND_SPACE / 2
            box(cell, POLY, centre - 0.165, contact_bottom - 0.08, x - STRIP, contact_top + 0.08)
            box(cell, LICON, centre - LICON_SIZE / 2, contact_bottom, centre + LICON_SIZE / 2, contact_top)
            box(cell, LI, centre - 0.125, contact_bottom - 0.08, centre + 0.125, contact_top + 0.08)
            box(cell, MCON, centre - MCON_SIZE / 2, contact_bottom, centre + MCON_SIZE / 2, contact_top)
            columns.append((gates[0], centre, contact_top + 0.06, "gate", y0 + width / 2))
        box(cell, DIFF, left, y0, x, y0 + width)
        x += island_space(length)
    right = x - island_space(length)

    box(cell, NPC, x0, contact_top - LICON_SIZE - 0.1, right, contact_top + 0.1)
    box(cell, NSDM, x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
    if lvt:
        box(cell, LVTN, x0 - 0.18, y0 - 0.18, right + 0.18, y0 + width + 0.18)
    return columns, right


def draw_tap(cell, x1, x2, y0):
    """Draw a p-tap strip with a met2 bar over it; return the met2 bar."""
    y1 = y0 + TAP_HEIGHT
    tap_strip(cell, x1, y0, x2, y1)
    cuts(cell, VIA1, VIA1_SIZE, VIA1_SPACE, x1, y0, x2, y1, VIA1_ENCLOSURE)
    return box(cell, MET2, x1, y0, x2, y1)


def draw_slice(cell, islands, x0, width, length, lvt, channel, group_width, with_tap, full_metal=()):
    """Draw a strap channel from y = 0, a row above it and, if asked, a tap strip above the row.

    channel lists (net, strap width) from the row outwards. Returns the straps by net, the
    tap's met2 bar (or None), the via1 count and the conductance of the met1 columns by net
    (row to strap centre), the columns and the top of the tap
    (or of the gap left for the tap of the slice below, when there is none).
    """
    straps = {}
    y = SLICE_MARGIN
    for net, strap_width in reversed(channel):
        straps[net] = box(cell, MET2, x0, y, x0 + group_width, y + strap_width)
        y += strap_width + STRAP_SPACE
    row_y = snap(y - STRAP_SPACE + CHANNEL_GAP + GATE_CONTACT_GAP + LICON_SIZE + 0.08)
    row_x = snap(x0 + (group_width - row_width(islands, length)) / 2)
    columns, _ = draw_row(cell, islands, row_x, row_y, width, length, lvt, full_metal)

    vias = {}
    conductance = {}
    for net, centre, top, _, _ in columns:
        if net not in straps:
            raise ValueError(f"net {net} has no strap in the channel")
        x1, y1, x2, y2 = straps[net]
        box(cell, MET1, centre - WIRE / 2, y1, centre + WIRE / 2, top)
        count = cuts(cell, VIA1, VIA1_SIZE, VIA1_SPACE, centre - VIA1_SIZE / 2, y1 + VIA1_ENCLOSURE,
                     centre + VIA1_SIZE / 2, y2 - VIA1_ENCLOSURE)
        vias[net] = vias.get(net, 0) + count
        squares = (top - (y1 + y2) / 2) / WIRE
        conductance[net] = conductance.get(net, 0.0) + 1 / (squares * SHEET[MET1])

    tap_y = snap(row_y + width + TAP_GAP)
    if not with_tap:
        return straps, None, vias, conductance, columns, tap_y
    tap = draw_tap(cell, x0, x0 + group_width, tap_y)
    return straps, tap, vias, conductance, columns, snap(tap_y + TAP_HEIGHT)


def place(cell, scratch, y0, height, flip):
    """Copy a slice drawn from y = 0 into the cell at y0, upside down if flip."""
    for polygon in scratch.polygons:
        if flip:
            polygon.mirror((0, 0), (1, 0))
            polygon.translate(0, y0 + height)
        else:
            polygon.translate(0, y0)
        cell.add(polygon)

    def move(y):
        return snap(y0 + height - y) if flip else snap(y0 + y)

    def move_box(rectangle):
        x1, y1, x2, y2 = rectangle
        return (x1, min(move(y1), move(y2)), x2, max(move(y1), move(y2)))

    return move, move_box


def riser_order(nets, twins):
    """One riser a net: the first of each twin pair on the left, shared nets in the middle, twins mirrored on the right."""
    own = [net for net in nets if twins.get(net, net) != net and nets.index(net) < nets.index(twins[net])]
    shared = [net for net in nets if twins.get(net, net) == net]
    return own + shared + [twins[net] for net in reversed(own)]


def draw_group(cell, origin, rows, width, length, lvt, channel, twins, report,
               riser_width=2.0, full_metal=()):
    """Stack one slice per row and join each net's straps with met3 risers.

    Every second slice is upside down, and two rows face each other across a shared tap strip,
    so the rows sit symmetric about the group's centre and every row lies beside a tap. An
    upside-down channel swaps each p strap with its n twin, so twin nets get the same columns
    when point-symmetric rows hold the same units of every device.

    Returns (straps, bbox): straps maps a net to its labelled met3 riser. The met2 straps and
    the strap and contact counts by net go into report, when one is given.
    """
    x0, y0 = origin
    group_width = snap(max(row_width(islands, length) for islands in rows) + 2 * 0.4)

    # the two middle rows share a tap strip, the others pair off outwards from them
    first_up = len(rows) % 4 != 0
    y = y0
    channel_straps = {}
    taps = []
    vias = {}
    conductance = {}
    strips = {}
    for index, islands in enumerate(rows):
        up = (index % 2 == 0) == first_up
        last = index == len(rows) - 1
        order = channel if up else [(twins.get(net, net), strap) for net, strap in channel]
        if not up and index == 0:
            taps.append(draw_tap(cell, x0, x0 + group_width, y + SLICE_MARGIN))
            y = snap(y + SLICE_MARGIN + TAP_HEIGHT)
        scratch = gdstk.Cell("slice")
        straps, tap, slice_vias, slice_conductance, columns, height = draw_slice(
            scratch, islands, x0, width, length, lvt, order, group_width, up, full_metal)
        if up and last:
            height = snap(height + SLICE_MARGIN)
        move, move_box = place(cell, scratch, y, height, not up)
        for net, strap in straps.items():
            channel_straps.setdefault(net, []).append(move_box(strap))
        for net, count in slice_vias.items():
            vias[net] = vias.get(net, 0) + count
        for net, value in slice_conductance.items():
            conductance[net] = conductance.get(net, 0.0) + value
        if tap:
            taps.append(move_box(tap))
        for net, x, _, kind, y_centre in columns:
            if kind == "strip":
                strips.setdefault(net, []).append((x, move(y_centre)))
        y = snap(y + height)
    top = y

    nets = [net for net, _ in channel]
    order = riser_order(nets, twins)
    pitch = group_width / len(order)
    riser_width = min(riser_width, snap(pitch - 0.4))
    risers = {}
    riser_vias = {}
    strap_widths = dict(channel)
    for index, net in enumerate(order):
        centre = x0 + (index + 0.5) * pitch
        # a riser no wider than its strap, to keep the capacitance down
        half = min(riser_width, max(strap_widths[net], 0.5)) / 2
        riser = box(cell, MET3, centre - half, y0, centre + half, top)
        risers.setdefault(net, []).append(riser)
        bars = list(channel_straps[net]) + (taps if net == "vss" else [])
        for _, y1, _, y2 in bars:
            riser_vias[net] = riser_vias.get(net, 0) + cuts(
                cell, VIA2, VIA2_SIZE, VIA2_SPACE, riser[0] + 0.065, y1 + VIA2_ENCLOSURE,
                riser[2] - 0.065, y2 - VIA2_ENCLOSURE)

    for net, boxes in risers.items():
        label(cell, MET3, net, *middle(boxes[0]))

    bbox = (snap(x0), snap(y0), snap(x0 + group_width), snap(top))
    if report is None:
        return risers, bbox
    centre = ((bbox[0] + bbox[2]) / 2, (bbox[1] + bbox[3]) / 2)
    report["centroids"] = {
        net: (round(sum(x for x, _ in points) / len(points) - centre[0], 4),
              round(sum(y for _, y in points) / len(points) - centre[1], 4))
        for net, points in strips.items()
    }
    report["channel_straps"] = channel_straps
    report["straps"] = {
        net: {
            "strap_width": dict(channel)[net],
            "strap_length": group_width,
            "straps": len(channel_straps[net]),
            "via1": vias.get(net, 0),
            "via2": riser_vias.get(net, 0),
            "risers": len(risers[net]),
            "column_ohm": round(1 / conductance[net], 4),
        }
        for net in nets
    }
    return risers, bbox


# input pairs and tail sinks, one group for each channel

def pair_group(cell, origin, channel, fingers=20, finger_width=13.0, length=0.35, rows=2,
               report=None):
    """Draw one channel's input devices (nfet_01v8_lvt) as a common-centroid group.

    Each device is fingers / 2 two-finger units S G D G S on their own diffusion, with a
    dummy unit tied to vss at each end of every row. The p and n devices are twins, so the
    group is its own mirror image with p and n exchanged. Returns (straps, bbox) as draw_group.
    """
    if fingers % 2:
        raise ValueError("the pair group needs an even finger count")
    devices = {"p": (f"dn_{channel}", f"inp_{channel}", f"sp_{channel}"),
               "n": (f"dp_{channel}", f"inn_{channel}", f"sn_{channel}")}
    units = fingers // 2
    grid = common_centroid(list(devices), units, rows, 2 * units // rows, {"p": "n", "n": "p"})
    dummy = ["vss"] * 5
    slices = []
    for row in grid:
        islands = [dummy]
        for device in row:
            drain, gate, source = devices[device]
            islands.append([source, gate, drain, gate, source])
        islands.append(dummy)
        slices.append(islands)
    # Drains next to the row keep their wires short. The upside-down slice swaps every p
    # strap with its n twin, so each net's straps and wires add up alike.
    nets = {name: f"{name}_{channel}" for name in ("dn", "dp", "sp", "sn", "inp", "inn")}
    strap_list = [(nets["dn"], 0.5), (nets["dp"], 0.5), (nets["sp"], 1.0), (nets["inp"], 0.5),
                  (nets["inn"], 0.5), (nets["sn"], 1.0), ("vss", 0.5)]
    if report is not None:
        report["grid"] = grid
    return draw_group(cell, origin, slices, finger_width, length, True, strap_list, pn_twins(channel),
                      report, full_metal=(nets["sp"], nets["sn"]))


def tail_group(cell, origin, channel, fingers=40, finger_width=12.5, length=1.0, rows=4, dummies=2,
               report=None):
    """Draw one channel's two tail sinks (nfet_01v8, gate vbn, source vss) as a common-centroid group.

    Every row is one diffusion S G D G S G D ..., each drain between two gates of one device
    and every source at vss, with `dummies` gates tied to vss at both ends. Returns
    (straps, bbox) as draw_group.
    """
    if fingers % 2:
        raise ValueError("the tail group needs an even finger count")
    devices = {"p": f"sp_{channel}", "n": f"sn_{channel}"}
    units = fingers // 2
    grid = common_centroid(list(devices), units, rows, 2 * units // rows, {"p": "n", "n": "p"})
    ends = ["vss", "vss"] * dummies
    slices = []
    for row in grid:
        island = ["vss"] + ends
        for device in row:
            island += ["vbn", devices[device], "vbn", "vss"]
        island += ends
        slices.append([island])
    strap_list = [(f"sp_{channel}", 1.0), ("vbn", 0.5), (f"sn_{channel}", 1.0), ("vss", 1.0)]
    if report is not None:
        report["grid"] = grid
    return draw_group(cell, origin, slices, finger_width, length, False, strap_list, pn_twins(channel),
                      report)


def pn_twins(channel):
    """Each p-side net of a channel with its n-side twin, both ways."""
    twins = {}
    for p_net, n_net in (("sp", "sn"), ("dn", "dp"), ("inp", "inn")):
        twins[f"{p_net}_{channel}"] = f"{n_net}_{channel}"
        twins[f"{n_net}_{channel}"] = f"{p_net}_{channel}"
    return twins


# Strings each half as in netlist/gain_array.spice: (strings of two units a side, of four units a side)
SEGMENTS = {0: (4, 1), 1: (2, 2), 2: (4, 0), 3: (6, 1), 4: (11, 0)}
LOAD_DLEGS = 4


def column_order():
    """I's columns from the left, a palindrome as far as the counts allow; Q's are the mirror image.

    s<k>: a string of segment k in each band; half<k>: a string in the upper band only;
    d<k>: one string of four units each side, its switch in the centre channel; dp, dn: R_L.
    Kinds that come in pairs sit symmetric about the middle, R_L innermost so that its tracks
    stay short, and the lone kinds in the middle, the strings nearest the centre.
    """
    pairs, strings, quarters = [], [], []
    for segment, (count, dstrings) in SEGMENTS.items():
        pairs += [f"s{segment}"] * (count // 4)
        strings += [f"s{segment}"] * (count // 2 % 2) + [f"half{segment}"] * (count % 2)
        quarters += [f"d{segment}"] * dstrings
    outer = []
    kinds = sorted(set(pairs), key=lambda kind: (-pairs.count(kind), kind))
    while pairs:
        for kind in kinds:
            if kind in pairs:
                pairs.remove(kind)
                outer.append(kind)
    loads = ["dn", "dp"] * (LOAD_DLEGS // 4)
    full = sorted((kind for kind in strings if kind[0] == "s"), key=lambda kind: -int(kind[1:]))
    halves = [kind for kind in strings if kind[0] == "h"]
    centre = full[0::2][::-1] + full[1::2]
    centre = centre[:len(centre) // 2 + 1] + halves + centre[len(centre) // 2 + 1:]
    centre = quarters[0::2] + centre + quarters[1::2][::-1]
    return outer + loads + centre + loads[::-1] + outer[::-1]


ORDER = column_order()
# gate of each segment's switches; S0's are always on
GATE_ORDER = ["vdd", "g1", "g2", "g3", "g4"]

PITCH = 2.8
JOINT_GAP = 0.6
TRACK_SPACE = 0.6
STUB = 0.6
OUTPUT_SPACE = 1.5
CHANNEL_MARGIN = 0.5
WIDE = 0.5
NARROW = 0.4
GATE_TRACK = 0.35
GATE_SPACE = 0.3
ZONE = 4.8


def track_space(order, index):
    """Space below a track; the core outputs keep further from their neighbours."""
    pair = order[index:index + 2]
    return OUTPUT_SPACE if any(net[:2] in ("dp", "dn") for net in pair) else TRACK_SPACE


def track_width(net):
    return WIDE if net.split("_")[0] in ("sp", "sn") else NARROW


def column_units(kind, column, channel, flip=False):
    """Units of one column from the top (top net, bottom net), and its switches by gap.

    Gaps are numbered from the top: 0 is the top channel, 2 and 6 the middle channels of the
    upper and lower bands, 4 the centre channel and 8 the bottom channel. The lower band is
    the upper band turned upside down, so each string has its twin in the same column. A
    flipped string has sn at the top, and balanced_flips chooses which strings are, so that the
    other channel's sources couple into this one's as much through sp as through sn.
    """
    def net(name):
        return f"{name}_{channel}"

    def joint(index):
        return f"j{column}_{index}"

    def string(top, bottom, first):
        return [(top, joint(first)), (joint(first), joint(first + 1)),
                (joint(first + 2), joint(first + 3)), (joint(first + 3), bottom)]

    first, second = (net("sn"), net("sp")) if flip else (net("sp"), net("sn"))
    switches = {}
    if kind.startswith("s") or kind.startswith("half"):
        segment = int(kind[-1])
        upper = string(first, second, 0)
        switches[2] = (GATE_ORDER[segment], 2)
        if kind.startswith("half"):
            lower = [("vss", joint(4)), (joint(4), joint(5)), (joint(5), joint(6)), (joint(6), "vss")]
        else:
            lower = string(second, first, 4)
            switches[6] = (GATE_ORDER[segment], 2)
    elif kind.startswith("d") and kind[1].isdigit():
        segment = int(kind[1])
        upper = [(first, joint(0)), (joint(0), joint(1)), (joint(1), joint(2)), (joint(2), joint(3))]
        lower = [(joint(4), joint(5)), (joint(5), joint(6)), (joint(6), joint(7)), (joint(7), second)]
        switches[4] = (GATE_ORDER[segment], 1)
    else:
        upper = [(net("cm"), joint(0)), (joint(0), joint(1)), (joint(1), joint(2)), (joint(2), net(kind))]
        lower = [(net(kind), joint(3)), (joint(3), joint(4)), (joint(4), joint(5)), (joint(5), net("cm"))]
    # the switch's two sides are separate nets, every other gap inside a string is a joint
    for gap in (2, 6):
        if gap not in switches:
            band = upper if gap == 2 else lower
            band[2] = (band[1][1], band[2][1])
    return upper + lower, switches


def head_balance(flipped):
    """Same-net against crossed-net source heads where an I column meets a Q column, as (same, crossed).

    A source head of I beside one of Q couples the channels. Beside its own twin (sp to sp) the
    coupled current adds to I's differential signal, beside the other (sp to sn) it subtracts,
    so the two counts must be equal.
    """
    active = 2 * len(ORDER)
    columns = {}
    for index, kind in enumerate(ORDER):
        for place, channel in ((2 * index, "i"), (active - 1 - 2 * index, "q")):
            units, _ = column_units(kind, place + 1, channel, index in flipped)
            columns[place] = [[net[:2] if net[:2] in ("sp", "sn") else None for net in unit] for unit in units]
    same = crossed = 0
    for place in range(active - 1):
        for left, right in zip(columns[place], columns[place + 1]):
            for first, second in zip(left, right):
                if first and second:
                    same += first == second
                    crossed += first != second
    return same, crossed


def balanced_flips():
    """Strings to turn upside down, found by flipping one at a time from an alternating start."""
    strings = [index for index, kind in enumerate(ORDER) if kind not in ("dp", "dn")]
    flipped = set(strings[1::2])

    def imbalance(candidate):
        same, crossed = head_balance(candidate)
        return abs(same - crossed)

    best = imbalance(flipped)
    improved = True
    while improved and best:
        improved = False
        for index in strings:
            trial = imbalance(flipped ^ {index})
            if trial < best:
                flipped, best, improved = flipped ^ {index}, trial, True
    return flipped


def grid():
    """Every unit as (top net, bottom net) by row from the top and column from the left, and the switches.

    Rows 0 and 9 are dummy rows, columns 0 and the last are dummy columns; the dummy columns are
    one string of joints from the top channel's vss to the bottom channel's.
    """
    active = 2 * len(ORDER)
    width = active + 2
    rows = [[None] * width for _ in range(10)]
    switches = {}
    dummies = {(row, column) for row in (0, 9) for column in range(width)}
    dummies |= {(row, column) for row in range(10) for column in (0, width - 1)}
    flipped = balanced_flips()
    for index, kind in enumerate(ORDER):
        flip = index in flipped
        for place, channel in ((2 * index, "i"), (active - 1 - 2 * index, "q")):
            column = place + 1
            units, column_switches = column_units(kind, column, channel, flip)
            for row, unit in enumerate(units):
                rows[row + 1][column] = unit
                if kind.startswith("half") and row >= 4:
                    dummies.add((row + 1, column))
            for gap, switch_kind in column_switches.items():
                switches[gap, column] = switch_kind
    for column in (0, width - 1):
        for row in range(1, 9):
            top = "vss" if row == 1 else f"d{column}_{row - 1}"
            bottom = "vss" if row == 8 else f"d{column}_{row}"
            rows[row][column] = (top, bottom)
    rows[0] = [("ring", "vss")] * width
    rows[9] = [("vss", "ring")] * width
    return rows, switches, dummies


def is_joint(net):
    return net[0] in "jd" and net[:2] not in ("dp", "dn")


# each source apart from its twin across the degeneration
NET_ORDER = ["vss", "sp", "dp", "cm", "dn", "sn"]


def net_key(net):
    base, _, channel = net.partition("_")
    return NET_ORDER.index(base), channel


def side_order(nets):
    """I's tracks, a vss shield, then Q's in reverse order.

    Each side then reads the same from either end with I and Q exchanged, so the reflection
    about the array's horizontal axis, which maps the upper band onto the lower one, maps each
    I track's neighbours onto its Q twin's. The shield keeps I and Q tracks from coupling.
    """
    if not nets:
        return []
    own = sorted((net for net in nets if net.endswith("_i")), key=net_key)
    twins = [net[:-2] + "_q" for net in reversed(own)]
    if set(own + twins) | {"vss"} != set(nets) | {"vss"}:
        raise ValueError(f"the nets of a channel side have no I and Q twins: {sorted(nets)}")
    return own + ["vss"] + twins


class Array:
    """The unit array with its channel tracks and switches; every track's place is kept for the buses."""

    def __init__(self, cell, x0, y0):
        self.cell = cell
        self.rows, self.switches, self.dummies = grid()
        self.columns = len(self.rows[0])
        self.tracks = {}        # net -> list of (y1, y2)
        self.straps = []        # (net, layer, x1, y1, x2, y2) for the strap report
        self.vias = []          # (net, level, cuts)
        self.gates = {}         # gate net -> list of (y1, y2)

        # rows from the top down, then shift everything so that y0 is the bottom
        y = 0.0
        self.row_y = []
        layout = []
        for row in range(len(self.rows)):
            y -= UNIT_H
            self.row_y.append(y)
            if row == len(self.rows) - 1:
                break
            above = {bottom for top, bottom in self.rows[row] if not is_joint(bottom)}
            below = {top for top, bottom in self.rows[row + 1] if not is_joint(top)}
            gates = sorted({GATE_ORDER.index(gate) for (gap, _), (gate, _) in self.switches.items() if gap == row})
            if not above and not below and not gates:
                y -= JOINT_GAP
                layout.append(([], None))
                continue
            if above - {"vss"} and above - {"vss"} == below - {"vss"}:
                # Where the band above meets its own mirror image, a column's two heads belong to
                # one net and share its track, so the channel holds one track a net. A last vss
                # track takes the lower heads that are dummies.
                upper, lower = side_order(above | below) + ["vss"], []
            else:
                upper, lower = side_order(above), side_order(below)
            placed = []
            zone = None
            y -= CHANNEL_MARGIN if upper else 0.0
            for index, net in enumerate(upper):
                placed.append(("upper", net, y - track_width(net), y))
                y -= track_width(net) + track_space(upper, index)
            if gates:
                y -= 0.0 if not upper else TRACK_SPACE
                zone = (y - ZONE, y, [GATE_ORDER[index] for index in gates])
                y -= ZONE
            if lower:
                y -= TRACK_SPACE
            for index, net in enumerate(lower):
                placed.append(("lower", net, y - track_width(net), y))
                y -= track_width(net) + track_space(lower, index)
            y -= (CHANNEL_MARGIN - TRACK_SPACE) if lower else 0.0
            layout.append((placed, zone))
        shift = y0 - y
        self.row_y = [value + shift for value in self.row_y]
        self.gaps = []
        for placed, zone in layout:
            placed = [(side, net, a + shift, b + shift) for side, net, a, b in placed]
            if zone:
                zone = (zone[0] + shift, zone[1] + shift, zone[2])
            self.gaps.append((placed, zone))
        self.top = shift
        self.bottom = y0
        self.left = x0
        self.right = x0 + (self.columns - 1) * PITCH + UNIT_W
        self.axis = (self.left + self.right) / 2
        self.x0 = x0

    def column_x(self, column):
        return self.x0 + column * PITCH

    def units(self):
        """Each unit's place and whether it belongs to I, Q or the dummies."""
        for row in range(len(self.rows)):
            for column in range(self.columns):
                if (row, column) in self.dummies:
                    kind = "dummy"
                else:
                    kind = "I" if (column - 1) % 2 == 0 else "Q"
                yield self.column_x(column), self.row_y[row], kind

    def draw(self):
        cell = self.cell
        pads = {}
        for row, units in enumerate(self.rows):
            for column in range(self.columns):
                low, high = resistor(cell, self.column_x(column), self.row_y[row])
                pads[row, column] = (high, low)
        self.draw_implants()

        for gap, (placed, zone) in enumerate(self.gaps):
            for column in range(self.columns):
                upper_net = self.rows[gap][column][1]
                lower_net = self.rows[gap + 1][column][0]
                upper_pad = pads[gap, column][1]
                lower_pad = pads[gap + 1, column][0]
                if (gap, column) in self.switches:
                    gate, fingers = self.switches[gap, column]
                    self.draw_switch(column, upper_pad, lower_pad, zone, gate, fingers)
                    continue
                if is_joint(upper_net):
                    if upper_net != lower_net:
                        raise ValueError(f"column {column}, gap {gap}: {upper_net} does not meet {lower_net}")
                    box(cell, MET1, upper_pad[0], lower_pad[1], upper_pad[2], upper_pad[3])
                    continue
                shared = all(t[0] == "upper" for t in placed)
                for side, net, pad in (("upper", upper_net, upper_pad), ("lower", lower_net, lower_pad)):
                    # in a shared channel the upper heads take a net's first track, the lower its last
                    matches = [t for t in placed if t[1] == net and (shared or t[0] == side)]
                    _, _, y1, y2 = matches[0] if side == "upper" else matches[-1]
                    # a narrow stub crosses the other tracks with little overlap
                    x1, x2 = middle(pad)[0] - STUB / 2, middle(pad)[0] + STUB / 2
                    if side == "upper":
                        box(cell, MET1, x1, y1, x2, pad[3])
                    else:
                        box(cell, MET1, x1, pad[1], x2, y2)
                    self.vias.append((net, 1, via_stack(cell, x1, y1, x2, y2, 1, 2)))
            for side, net, y1, y2 in placed:
                self.tracks.setdefault(net, []).append((y1, y2))
            if zone:
                for gate, (y1, y2) in zone_gate_tracks(zone).items():
                    self.gates.setdefault(gate, []).append((y1, y2))
        return pads

    def draw_implants(self):
        """p+ poly implants over each block of rows that no switch zone splits."""
        split = [gap for gap, (_, zone) in enumerate(self.gaps) if zone]
        first = 0
        for last in split + [len(self.rows) - 1]:
            top = self.row_y[first] + UNIT_H
            bottom = self.row_y[last]
            implants(self.cell, self.left, bottom, self.right, top)
            first = last + 1

    def draw_switch(self, column, upper_pad, lower_pad, zone, gate, fingers):
        """Midpoint switch in its column: drain strips up to the upper head, source down to the lower one."""
        cell = self.cell
        x = self.column_x(column)
        zone_bottom, zone_top, _ = zone
        y = zone_bottom + SWITCH_BASE
        strips, gates = switch_strips(x, fingers)
        right = strips[-1] + 0.06 + 0.17
        box(cell, DIFF, x + SWITCH_X, y, right, y + SWITCH_W)
        box(cell, NSDM, x + SWITCH_X - 0.125, y - 0.125, right + 0.125, y + SWITCH_W + 0.125)
        for left in gates:
            box(cell, POLY, left, y - 0.46, left + 0.15, y + SWITCH_W + 0.13)
        box(cell, POLY, x + 0.22, y - 0.46, gates[-1] + 0.15, y - 0.13)
        for index, left in enumerate(strips):
            box(cell, LI, left, y, left + 0.17, y + SWITCH_W)
            cuts(cell, LICON, 0.17, 0.17, left, y + 0.06, left + 0.17, y + SWITCH_W - 0.06)
            cuts(cell, MCON, 0.17, 0.19, left, y + 0.035, left + 0.17, y + SWITCH_W - 0.035)
            if index % 2 == 0:
                box(cell, MET1, left - 0.06, y, left + 0.23, upper_pad[1] + 0.5)
            else:
                box(cell, MET1, left - 0.06, lower_pad[3] - 0.5, left + 0.23, y + SWITCH_W)

        # gate contact at the bar's left end, met1 up to the gate's track
        contact = (x + 0.3, y - 0.375, x + 0.47, y - 0.205)
        box(cell, LICON, *contact)
        box(cell, NPC, contact[0] - 0.1, contact[1] - 0.1, contact[2] + 0.1, contact[3] + 0.1)
        box(cell, LI, contact[0], contact[1] - 0.08, contact[2], contact[3] + 0.08)
        box(cell, MCON, *contact)
        y1, y2 = zone_gate_tracks(zone)[gate]
        box(cell, MET1, x + 0.2, y - 0.46, x + 0.55, y2)
        cuts(cell, VIA1, 0.15, 0.17, x + 0.2, y1, x + 0.55, y2, 0.085)


SWITCH_X = 0.75
SWITCH_W = 2.4
SWITCH_BASE = 1.06


def switch_strips(x, fingers):
    """Left edges of the contact strips and of the gates of a switch whose diffusion starts at x + SWITCH_X."""
    strips, gates = [], []
    left = x + SWITCH_X + 0.06
    for finger in range(fingers):
        strips.append(left)
        gates.append(left + 0.225)
        left += 0.43
    strips.append(left)
    return strips, gates


def zone_gate_tracks(zone):
    """Gate tracks of a switch zone, one for each gate that its switches use, from the top."""
    zone_bottom, _, gates = zone
    tracks = {}
    y = zone_bottom + SWITCH_BASE + 2.85
    for gate in gates:
        tracks[gate] = (y - GATE_TRACK, y)
        y -= GATE_TRACK + GATE_SPACE
    return tracks


BUS_NETS = ["dp", "cm", "dn", "sp", "sn"]
BUS_SPACE = 2.0


def bus_width(base):
    return 0.6 if base in ("sp", "sn") else 0.5


def track_extent(array, net):
    """x range of a net's units."""
    places = [array.column_x(column) for row in array.rows for column, unit in enumerate(row) if net in unit]
    return min(places), max(places) + UNIT_W


def draw_tracks_and_buses(cell, array, bus_gap=1.0):
    """met2 tracks along every channel and met3 buses down each side, I on the left and Q mirrored.

    Gate tracks run the whole width from their own buses beyond I's.
    """
    buses = {}
    offset = bus_gap
    for base in BUS_NETS:
        width = bus_width(base)
        buses[base + "_i"] = (array.left - offset - width, array.left - offset)
        buses[base + "_q"] = (array.right + offset, array.right + offset + width)
        offset += width + BUS_SPACE
    for gate in GATE_ORDER:
        buses[gate] = (array.left - offset - 1.0, array.left - offset)
        offset += 1.0 + BUS_SPACE
    outer = offset
    for net, ranges in array.tracks.items():
        for y1, y2 in ranges:
            if net == "vss":
                x1, x2 = array.left - outer, array.right + outer
            else:
                lowest, highest = track_extent(array, net)
                if net.endswith("_i"):
                    x1, x2 = buses[net][0], highest
                else:
                    x1, x2 = lowest, buses[net][1]
            box(cell, MET2, x1, y1, x2, y2)
            array.straps.append((net, MET2, x1, y1, x2, y2))
            if net != "vss":
                bx1, bx2 = buses[net]
                array.vias.append((net, 2, via_stack(cell, bx1, y1, bx2, y2, 2, 3)))
    for gate, ranges in array.gates.items():
        for y1, y2 in ranges:
            box(cell, MET2, buses[gate][0], y1, array.right, y2)
            # a gate track is narrower than a via2 with its enclosure, so the via lands on a pad
            via_stack(cell, buses[gate][0], y1 - 0.03, buses[gate][1], y2 + 0.03, 2, 3)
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
        if net in GATE_ORDER:
            ys = [y for y1, y2 in array.gates[net] for y in (y1, y2)]
            box(cell, MET3, x1, min(ys), x2, max(ys))
            label(cell, MET3, net, (x1 + x2) / 2, ys[0])
            continue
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


def place_twins(cell, draw, axis, bottom, gap=GROUP_GAP):
    """Draw I's group left of the axis and Q's as its mirror image; return their risers and joint box.

    Q's group is drawn with its own nets at I's place and then mirrored, so the two are exact
    mirror images however the drawing rounds.
    """
    _, (x1, y1, x2, y2) = draw(gdstk.Cell("measure"), (0, 0), "i")
    origin = (snap(axis - gap / 2 - (x2 - x1)), snap(bottom))
    risers, (left, low, right, high) = draw(cell, origin, "i")
    scratch = gdstk.Cell("twin")
    twin_risers, _ = draw(scratch, origin, "q")
    for polygon in scratch.polygons:
        cell.add(polygon.mirror((axis, 0), (axis, 1)))
    for text in scratch.labels:
        x, y = text.origin
        cell.add(gdstk.Label(text.text, (snap(2 * axis - x), y), layer=text.layer, texttype=text.texttype))
    for net, boxes in twin_risers.items():
        mirrored = [(snap(2 * axis - bx2), by1, snap(2 * axis - bx1), by2) for bx1, by1, bx2, by2 in boxes]
        risers[net] = risers.get(net, []) + mirrored
    return risers, (left, low, snap(2 * axis - left), high)


def bar(cell, array, net, bus, riser, y, width=2.0):
    """met4 bar from a side bus across to a group's riser, with via3 at both ends."""
    x1, x2 = sorted((bus[0], riser[0]))
    x3, x4 = sorted((bus[1], riser[2]))
    box(cell, MET4, min(x1, x3), y, max(x2, x4), y + width)
    array.straps.append((net, MET4, min(x1, x3), y, max(x2, x4), y + width))
    for x_low, x_high in ((bus[0], bus[1]), (riser[0], riser[2])):
        array.vias.append((net, 3, via_stack(cell, x_low, y, x_high, y + width, 3, 4)))


PAIR = {"fingers": 20, "finger_width": 13.0, "length": 0.35}
TAIL = {"fingers": 40, "finger_width": 12.5, "length": 1.0}


def build():
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell("gain_array")

    # transistor groups under the array, I's left of its axis and Q's mirrored
    axis = Array(gdstk.Cell("measure"), 0, 0).axis
    tails, tail_box = place_twins(cell, lambda c, o, channel: tail_group(c, o, channel, **TAIL), axis, 0)
    pairs, pair_box = place_twins(cell, lambda c, o, channel: pair_group(c, o, channel, **PAIR), axis,
                                  tail_box[3] + GROUP_GAP)

    # the bias line joins the two tail groups across the axis
    first, second = sorted(tails["vbn"], key=lambda riser: riser[0])
    box(cell, MET4, first[0], tail_box[3] - 2.0, second[2], tail_box[3] - 1.0)
    for riser in (first, second):
        via_stack(cell, riser[0], tail_box[3] - 2.0, riser[2], tail_box[3] - 1.0, 3, 4)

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
                bar(cell, array, net, buses[net], riser, y, 0.6)
                reach.setdefault(net, []).append(y)
    draw_buses(cell, array, buses, reach)

    left = array.left - outer - RING_GAP
    right = 2 * array.axis - left
    low, high = -RING_GAP, array.top + RING_GAP
    draw_ring(cell, left, low, right, high)
    tap_strip(cell, left, strip, right, strip + RING)
    tie_dummy_rows(cell, array, strip + RING, high)
    tie_vss_tracks(cell, array, left, right)

    # a p-tap across each switch zone, just above the switches, for latch-up
    for _, zone in array.gaps:
        if zone:
            y = zone[0] + SWITCH_BASE + SWITCH_W + 0.3
            box(cell, TAP, left - RING, y, right + RING, y + 0.41)
            box(cell, PSDM, left - RING, y - 0.125, right + RING, y + 0.535)
            box(cell, LI, left - RING, y, right + RING, y + 0.41)
            cuts(cell, LICON, 0.17, 0.17, left + 0.3, y, right - 0.3, y + 0.41, 0.12)

    for net in ("dp_i", "dn_i", "cm_i", "dp_q", "dn_q", "cm_q"):
        x1, x2 = buses[net]
        y1, y2 = array.tracks[net][0]
        label(cell, MET3, net, (x1 + x2) / 2, (y1 + y2) / 2)
    label(cell, MET1, "vss", left - RING / 2, (low + high) / 2)
    return library, array


CRITICAL = ["sp", "sn"]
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
