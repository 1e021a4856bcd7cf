"""Transistor groups of the drawn gain array: input pairs, tail sinks, midpoint switches."""

import gdstk

GRID = 0.005

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16)}

# contact cuts
LICON = 0.17
LICON_SPACE = 0.17
MCON = 0.17
MCON_SPACE = 0.19
VIA1 = 0.15
VIA1_SPACE = 0.17
VIA1_ENCLOSURE = 0.085
VIA2 = 0.20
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
MET1_OHM_SQUARE = 0.125


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def rect(cell, layer, x1, y1, x2, y2):
    cell.add(gdstk.rectangle((snap(x1), snap(y1)), (snap(x2), snap(y2)),
                             layer=LAYERS[layer][0], datatype=LAYERS[layer][1]))
    return (snap(x1), snap(y1), snap(x2), snap(y2))


def cuts(cell, layer, size, space, x1, y1, x2, y2):
    """Fill a box with centred cuts; return the count."""
    pitch = size + space
    columns = int((x2 - x1 - size) / pitch + 1e-6) + 1
    rows = int((y2 - y1 - size) / pitch + 1e-6) + 1
    if x2 - x1 < size - 1e-6 or y2 - y1 < size - 1e-6:
        raise ValueError(f"no room for a {layer} cut in {x2 - x1:.3f} x {y2 - y1:.3f}")
    left = snap((x1 + x2 - (columns - 1) * pitch - size) / 2)
    bottom = snap((y1 + y2 - (rows - 1) * pitch - size) / 2)
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return columns * rows


def label(cell, layer, net, box):
    """Label a net on metal with a pin shape over the whole strap."""
    x1, y1, x2, y2 = box
    cell.add(gdstk.rectangle((x1, y1), (x2, y2), layer=PINS[layer][0], datatype=PINS[layer][1]))
    cell.add(gdstk.Label(net, (snap((x1 + x2) / 2), snap((y1 + y2) / 2)),
                         layer=LABELS[layer][0], texttype=LABELS[layer][1]))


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
    contact_bottom = contact_top - LICON
    for island in islands:
        left = x
        gates = []
        for index, net in enumerate(island):
            if index % 2 == 0:
                centre = x + STRIP / 2
                licon_bottom, licon_top = y0 + 0.06, y0 + width - 0.06
                cuts(cell, "licon", LICON, LICON_SPACE, centre - LICON / 2, licon_bottom,
                     centre + LICON / 2, licon_top)
                li_bottom, li_top = y0 - 0.02, y0 + width + 0.02
                rect(cell, "li", centre - LICON / 2, li_bottom, centre + LICON / 2, li_top)
                if net in full_metal:
                    cuts(cell, "mcon", MCON, MCON_SPACE, centre - MCON / 2, li_bottom,
                         centre + MCON / 2, li_top)
                    columns.append((net, centre, y0 + width - 0.02 + 0.06, "strip", y0 + width / 2))
                else:
                    # A drain, or a source at vss, takes its current through li alone: its series
                    # resistance barely matters there, and no met1 along the finger keeps the
                    # drain-to-source coupling down.
                    cuts(cell, "mcon", MCON, MCON_SPACE, centre - MCON / 2, li_bottom,
                         centre + MCON / 2, li_bottom + 0.55)
                    columns.append((net, centre, li_bottom + 0.61, "strip", y0 + width / 2))
                x += STRIP
            elif short:
                rect(cell, "poly", x, contact_bottom - 0.08, x + length, y0 + width + 0.13)
                gates.append(net)
                x += length
            else:
                centre = x + length / 2
                rect(cell, "poly", x, contact_bottom - 0.08, x + length, y0 + width + 0.13)
                rect(cell, "licon", centre - LICON / 2, contact_bottom, centre + LICON / 2, contact_top)
                rect(cell, "li", centre - 0.125, contact_bottom - 0.08, centre + 0.125, contact_top + 0.08)
                rect(cell, "mcon", centre - MCON / 2, contact_bottom, centre + MCON / 2, contact_top)
                columns.append((net, centre, contact_top + 0.06, "gate", y0 + width / 2))
                x += length
        if short:
            if len(set(gates)) != 1:
                raise ValueError(f"the short gates of one island must share a net, not {sorted(set(gates))}")
            centre = left - SHORT_ISLAND_SPACE / 2
            rect(cell, "poly", centre - 0.165, contact_bottom - 0.08, x - STRIP, contact_top + 0.08)
            rect(cell, "licon", centre - LICON / 2, contact_bottom, centre + LICON / 2, contact_top)
            rect(cell, "li", centre - 0.125, contact_bottom - 0.08, centre + 0.125, contact_top + 0.08)
            rect(cell, "mcon", centre - MCON / 2, contact_bottom, centre + MCON / 2, contact_top)
            columns.append((gates[0], centre, contact_top + 0.06, "gate", y0 + width / 2))
        rect(cell, "diff", left, y0, x, y0 + width)
        x += island_space(length)
    right = x - island_space(length)

    rect(cell, "npc", x0, contact_top - LICON - 0.1, right, contact_top + 0.1)
    rect(cell, "nsdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
    if lvt:
        rect(cell, "lvtn", x0 - 0.18, y0 - 0.18, right + 0.18, y0 + width + 0.18)
    return columns, right


def draw_tap(cell, x1, x2, y0):
    """Draw a p-tap strip with its met1 and a met2 bar over it; return the met2 bar."""
    y1 = y0 + TAP_HEIGHT
    rect(cell, "tap", x1, y0, x2, y1)
    rect(cell, "psdm", x1 - 0.125, y0 - 0.125, x2 + 0.125, y1 + 0.125)
    cuts(cell, "licon", LICON, LICON_SPACE, x1 + 0.12, y0 + 0.12, x2 - 0.12, y1 - 0.12)
    rect(cell, "li", x1 + 0.04, y0 + 0.04, x2 - 0.04, y1 - 0.04)
    cuts(cell, "mcon", MCON, MCON_SPACE, x1 + 0.1, y0 + 0.06, x2 - 0.1, y1 - 0.06)
    rect(cell, "met1", x1, y0, x2, y1)
    cuts(cell, "via1", VIA1, VIA1_SPACE, x1 + VIA1_ENCLOSURE, y0 + VIA1_ENCLOSURE,
         x2 - VIA1_ENCLOSURE, y1 - VIA1_ENCLOSURE)
    return rect(cell, "met2", x1, y0, x2, y1)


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
        straps[net] = rect(cell, "met2", x0, y, x0 + group_width, y + strap_width)
        y += strap_width + STRAP_SPACE
    row_y = snap(y - STRAP_SPACE + CHANNEL_GAP + GATE_CONTACT_GAP + LICON + 0.08)
    row_x = snap(x0 + (group_width - row_width(islands, length)) / 2)
    columns, _ = draw_row(cell, islands, row_x, row_y, width, length, lvt, full_metal)

    vias = {}
    conductance = {}
    for net, centre, top, _, _ in columns:
        if net not in straps:
            raise ValueError(f"net {net} has no strap in the channel")
        x1, y1, x2, y2 = straps[net]
        rect(cell, "met1", centre - WIRE / 2, y1, centre + WIRE / 2, top)
        count = cuts(cell, "via1", VIA1, VIA1_SPACE, centre - VIA1 / 2, y1 + VIA1_ENCLOSURE,
                     centre + VIA1 / 2, y2 - VIA1_ENCLOSURE)
        vias[net] = vias.get(net, 0) + count
        squares = (top - (y1 + y2) / 2) / WIRE
        conductance[net] = conductance.get(net, 0.0) + 1 / (squares * MET1_OHM_SQUARE)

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

    def move_box(box):
        x1, y1, x2, y2 = box
        return (x1, min(move(y1), move(y2)), x2, max(move(y1), move(y2)))

    return move, move_box


def riser_order(nets, twins):
    """One riser a net: I's on the left, the shared nets in the middle, Q's mirrored on the right."""
    own = [net for net in nets if net.endswith("_i")]
    shared = [net for net in nets if twins.get(net, net) == net]
    return own + shared + [twins[net] for net in reversed(own)]


def draw_group(cell, origin, rows, width, length, lvt, channel, twins, report, labels,
               riser_width=2.0, full_metal=()):
    """Stack one slice per row and join each net's straps with met3 risers.

    Every second slice is upside down, and two rows face each other across a shared tap strip,
    so the rows sit symmetric about the group's centre and every row lies beside a tap. An
    upside-down channel swaps each I strap with its Q twin, so twin nets get the same columns
    when point-symmetric rows hold the same units of every device.

    Returns (straps, bbox): straps maps a net to its met3 risers, which carry its label when
    labels is set. The met2 straps and the strap and contact counts by net go into report,
    when one is given.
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
        for net, box in straps.items():
            channel_straps.setdefault(net, []).append(move_box(box))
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
        box = rect(cell, "met3", centre - half, y0, centre + half, top)
        risers.setdefault(net, []).append(box)
        bars = list(channel_straps[net]) + (taps if net == "vss" else [])
        for _, y1, _, y2 in bars:
            riser_vias[net] = riser_vias.get(net, 0) + cuts(
                cell, "via2", VIA2, VIA2_SPACE, box[0] + 0.065, y1 + VIA2_ENCLOSURE,
                box[2] - 0.065, y2 - VIA2_ENCLOSURE)

    # twin labels sit on mirrored risers
    if labels:
        for net, boxes in risers.items():
            twin = twins.get(net, net)
            label(cell, "met3", net, boxes[0] if nets.index(net) <= nets.index(twin) else boxes[-1])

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


# input pairs

PAIR_DEVICES = {
    "ip_i": ("dn_i", "inp_i", "sp_i"),
    "in_i": ("dp_i", "inn_i", "sn_i"),
    "ip_q": ("dn_q", "inp_q", "sp_q"),
    "in_q": ("dp_q", "inn_q", "sn_q"),
}
IQ_TWINS = {"sp_i": "sp_q", "sn_i": "sn_q", "dn_i": "dn_q", "dp_i": "dp_q",
            "inp_i": "inp_q", "inn_i": "inn_q", "vss": "vss"}
IQ_TWINS.update({q: i for i, q in list(IQ_TWINS.items())})
DEVICE_TWINS = {"ip_i": "ip_q", "in_i": "in_q", "tp_i": "tp_q", "tn_i": "tn_q"}
DEVICE_TWINS.update({q: i for i, q in list(DEVICE_TWINS.items())})


def pair_group(cell, origin, fingers=20, finger_width=10.0, length=0.5, rows=2, labels=True,
               report=None):
    """Draw the four input devices (nfet_01v8_lvt) as one common-centroid group.

    Each device is fingers / 2 two-finger units S G D G S on their own diffusion, with a
    dummy unit tied to vss at each end of every row. Returns (straps, bbox) as draw_group.
    """
    if fingers % 2:
        raise ValueError("the pair group needs an even finger count")
    devices = list(PAIR_DEVICES)
    units = fingers // 2
    columns = len(devices) * units // rows
    grid = common_centroid(devices, units, rows, columns, DEVICE_TWINS)
    dummy = ["vss"] * 5
    slices = []
    for row in grid:
        islands = [dummy]
        for device in row:
            drain, gate, source = PAIR_DEVICES[device]
            islands.append([source, gate, drain, gate, source])
        islands.append(dummy)
        slices.append(islands)
    # Drains next to the row keep their wires short, with a vss strap between I's and Q's.
    # The upside-down slice swaps every I strap with its Q twin, and the n side takes Q first,
    # so each net's straps and wires add up alike although a row holds 7 units of one device
    # and 6 of its twin.
    channel = [
        ("dn_i", 0.5), ("dp_i", 0.5), ("vss", 0.5), ("dp_q", 0.5), ("dn_q", 0.5),
        ("sp_i", 1.0), ("sn_q", 1.0), ("inp_i", 0.5), ("inn_q", 0.5),
        ("inn_i", 0.5), ("inp_q", 0.5), ("sn_i", 1.0), ("sp_q", 1.0),
    ]
    if report is not None:
        report["grid"] = grid
    return draw_group(cell, origin, slices, finger_width, length, True, channel, IQ_TWINS, report,
                      labels, full_metal=("sp_i", "sn_i", "sp_q", "sn_q"))


# tail sinks

TAIL_DEVICES = {
    "tp_i": "sp_i",
    "tn_i": "sn_i",
    "tp_q": "sp_q",
    "tn_q": "sn_q",
}


def tail_group(cell, origin, fingers=50, finger_width=10.0, length=1.0, rows=4, dummies=2,
               labels=True, report=None):
    """Draw the four tail sinks (nfet_01v8, gate vbn, source vss) as one common-centroid group.

    Every row is one diffusion S G D G S G D ..., each drain between two gates of one device
    and every source at vss, with `dummies` gates tied to vss at both ends. Returns
    (straps, bbox) as draw_group.
    """
    if fingers % 2:
        raise ValueError("the tail group needs an even finger count")
    devices = list(TAIL_DEVICES)
    units = fingers // 2
    columns = len(devices) * units // rows
    grid = common_centroid(devices, units, rows, columns, DEVICE_TWINS)
    ends = ["vss", "vss"] * dummies
    slices = []
    for row in grid:
        island = ["vss"] + ends
        for device in row:
            island += ["vbn", TAIL_DEVICES[device], "vbn", "vss"]
        island += ends
        slices.append([island])
    channel = [
        ("vbn", 0.5),
        ("sp_i", 1.0), ("sp_q", 1.0), ("sn_q", 1.0), ("sn_i", 1.0),
        ("vss", 1.0),
    ]
    if report is not None:
        report["grid"] = grid
    return draw_group(cell, origin, slices, finger_width, length, False, channel, IQ_TWINS, report,
                      labels)
