"""Drawn common-centroid gain array of both IQVGA channels (writes build/gds/gain_array.gds)."""

import itertools
import math
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import gdstk
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "netlist" / "gain_array.spice"
sys.path.insert(0, str(ROOT / "sizing"))
from res_unit import unit as unit_model  # noqa: E402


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
VIA4 = (71, 44)
MET5 = (72, 20)
TAP = (65, 44)
DIFF = (65, 20)
NSDM = (93, 44)
RPM = (86, 20)
PSDM = (94, 20)
NPC = (95, 20)
LVTN = (125, 44)
TEXT = {MET1: 5, MET2: 5, MET3: 5, MET4: 5, MET5: 5}
METALS = [None, MET1, MET2, MET3, MET4, MET5]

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


def cuts(cell, layer, size, space, x1, y1, x2, y2, margin=0.0, margin_y=None):
    """Fill a rectangle with as many square cuts as fit inside the given margins; return the count."""
    margin_y = margin if margin_y is None else margin_y
    pitch = size + space
    if x2 - x1 - 2 * margin < size - 1e-6 or y2 - y1 - 2 * margin_y < size - 1e-6:
        raise ValueError(f"no room for a cut of layer {layer} in {x2 - x1:.3f} x {y2 - y1:.3f}")
    nx = int((x2 - x1 - 2 * margin + space) / pitch + 1e-6)
    ny = int((y2 - y1 - 2 * margin_y + space) / pitch + 1e-6)
    x0 = snap((x1 + x2 - nx * pitch + space) / 2)
    y0 = snap((y1 + y2 - ny * pitch + space) / 2)
    for i in range(nx):
        for j in range(ny):
            box(cell, layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)
    return nx * ny


# cut, size, space, margin inside the metal on both sides; via4 keeps 0.32 from the met5 edge
VIAS = {1: (VIA1, 0.15, 0.17, 0.085), 2: (VIA2, 0.20, 0.20, 0.085), 3: (VIA3, 0.20, 0.20, 0.09),
        4: (VIA4, 0.80, 0.80, 0.32)}
# ohm per square and ohm per cut, from the resist and contact lines of the kit's Magic tech file
SHEET = {MET1: 0.125, MET2: 0.125, MET3: 0.047, MET4: 0.047, MET5: 0.029}
CUT = {1: 4.5, 2: 3.41, 3: 3.41, 4: 0.38}
MCON_OHM = 9.3


def via_stack(cell, x1, y1, x2, y2, bottom, top, open_y=False):
    """Cuts and landing metal between two metal levels over a rectangle (1 = met1 ... 5 = met5).

    open_y says that the top metal runs on above and below the rectangle, so via4 needs only
    met4's enclosure there. Returns the resistance of the cuts in series.
    """
    for level in range(bottom, top + 1):
        box(cell, METALS[level], x1, y1, x2, y2)
    ohm = 0.0
    for level in range(bottom, top):
        layer, size, space, margin = VIAS[level]
        margin_y = 0.2 if level == 4 and open_y else margin
        ohm += CUT[level] / cuts(cell, layer, size, space, x1, y1, x2, y2, margin, margin_y)
    return ohm


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=TEXT[layer]))


# the schematic

RESISTOR = "sky130_fd_pr__res_high_po"
SWITCH = "sky130_fd_pr__nfet_01v8"
PAIR_MODEL = "sky130_fd_pr__nfet_01v8_lvt"


@dataclass
class Design:
    """What the drawing takes from the schematic, for one channel."""
    unit: tuple          # (w, l) of every res_high_po
    gates: list          # gate net of each segment, S0 first
    strings: list        # (segment, k) of every string: k units each side of its switch
    switches: dict       # k -> (w, l, nf) of the midpoint switch of a string of k
    loads: dict          # "dp", "dn" -> units of each R_L leg from that output to cm
    pair: tuple          # (w, l, nf)
    tail: tuple          # (w, l, nf)

    def unit_ohm(self):
        """One unit at tt and 27 C, from the kit's model as sizing/ reads it."""
        head, body = unit_model(*self.unit)
        return head + body

    def half_ohm(self):
        """R_S4/2: one half of every string in parallel."""
        return self.unit_ohm() / sum(1 / k for _, k in self.strings)


def parse_subcircuits(text):
    """Each .subckt as name -> (ports, instances), an instance being (name, nodes, model, parameters)."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip().lower()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
            continue
        lines.append(stripped)
    subcircuits = {}
    name = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            subcircuits[name] = (words[2:], [])
        elif words[0] == ".ends":
            name = None
        elif name is not None and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, value = word.partition("=")
                    parameters[key] = float(value)
            if len(nodes) < 2:
                raise ValueError(f"instance {words[0]} of {name} has no nodes")
            subcircuits[name][1].append((words[0], nodes[:-1], nodes[-1], parameters))
    return subcircuits


def chain(subcircuits, name):
    """Sizes of the res_high_po units of a subcircuit that chains them from its first port to its second."""
    ports, instances = subcircuits[name]
    if not instances or any(model != RESISTOR for _, _, model, _ in instances):
        raise ValueError(f"{name} is not a chain of {RESISTOR}")
    node, remaining = ports[0], list(instances)
    while node != ports[1]:
        steps = [instance for instance in remaining if node in instance[1][:2]]
        if len(steps) != 1:
            raise ValueError(f"{name} is not one chain from {ports[0]} to {ports[1]}")
        remaining.remove(steps[0])
        first, second = steps[0][1][:2]
        node = second if node == first else first
    if remaining:
        raise ValueError(f"{name} holds units outside its chain")
    return [(parameters["w"], parameters["l"]) for _, _, _, parameters in instances]


def string(subcircuits, name):
    """Units a side, unit sizes and switch (total w, l, fingers) of a string: leg, midpoint switch, leg."""
    ports, instances = subcircuits[name]
    switches = [instance for instance in instances if instance[2] == SWITCH]
    legs = [instance for instance in instances if instance[2] in subcircuits]
    if len(instances) != 3 or len(switches) != 1 or len(legs) != 2:
        raise ValueError(f"{name} is not a leg, a switch and a leg")
    _, (drain, gate, source, _), _, size = switches[0]
    if gate != ports[2]:
        raise ValueError(f"the switch of {name} is not driven from its gate port")
    ends = {frozenset(leg[1][:2]): leg[2] for leg in legs}
    halves = []
    for outer in (ports[0], ports[1]):
        match = [model for nodes, model in ends.items() if outer in nodes and nodes & {drain, source}]
        if len(match) != 1:
            raise ValueError(f"{name} has no leg from {outer} to its switch")
        halves.append(chain(subcircuits, match[0]))
    if len(halves[0]) != len(halves[1]):
        raise ValueError(f"the halves of {name} differ")
    # m copies of a one-finger switch are drawn as m fingers
    copies = int(size.get("m", 1))
    return len(halves[0]), halves[0] + halves[1], (size["w"] * copies, size["l"], int(size.get("nf", 1)) * copies)


def read_design(path=NETLIST):
    """The strings, loads and devices of one gain core in the schematic."""
    subcircuits = parse_subcircuits(Path(path).read_text())
    if "gain_array" not in subcircuits or "gain_core" not in subcircuits:
        raise ValueError(f"{path} has no gain_array and gain_core")
    cores = [instance for instance in subcircuits["gain_array"][1] if instance[2] == "gain_core"]
    if sorted(instance[0] for instance in cores) != ["xcore_i", "xcore_q"]:
        raise ValueError("gain_array must hold xcore_i and xcore_q")
    units, gates, strings, switches = [], [], [], {}
    loads = {"dp": [], "dn": []}
    pair, tail = [], []
    for name, nodes, model, size in subcircuits["gain_core"][1]:
        if model == PAIR_MODEL:
            pair.append((nodes[2], (size["w"], size["l"], int(size.get("nf", 1)))))
        elif model == SWITCH and nodes[1] == "vbn":
            tail.append((nodes[0], (size["w"], size["l"], int(size.get("nf", 1)))))
        elif model in subcircuits and nodes[:2] == ["sp", "sn"]:
            segment = len(gates)
            gates.append(nodes[2])
            for _, string_nodes, string_model, _ in subcircuits[model][1]:
                if string_model not in subcircuits or string_nodes[:2] != subcircuits[model][0][:2]:
                    raise ValueError(f"{string_model} in {model} is not a string from a to b")
                k, string_units, switch = string(subcircuits, string_model)
                if switches.setdefault(k, switch) != switch:
                    raise ValueError(f"strings of {k} units carry switches of two sizes")
                strings.append((segment, k))
                units += string_units
        elif model in subcircuits and nodes[0] in loads and nodes[1] == "cm":
            legs = chain(subcircuits, model)
            loads[nodes[0]].append(len(legs))
            units += legs
        else:
            raise ValueError(f"gain_core's {name} ({model}) is not a pair, tail, segment or R_L leg")
    if len(set(units)) != 1:
        raise ValueError(f"the array needs one unit size, not {sorted(set(units))}")
    if sorted(source for source, _ in pair) != ["sn", "sp"] or len({size for _, size in pair}) != 1:
        raise ValueError("the pair must be two equal devices with sources sp and sn")
    if sorted(drain for drain, _ in tail) != ["sn", "sp"] or len({size for _, size in tail}) != 1:
        raise ValueError("the tails must be two equal devices with drains sp and sn")
    if sorted(loads["dp"]) != sorted(loads["dn"]) or not loads["dp"]:
        raise ValueError("R_L needs the same legs from dp and from dn")
    return Design(units[0], gates, strings, switches, loads, pair[0][1], tail[0][1])


DESIGN = read_design()


# columns of eight units

ROWS = 8


def item_rows(item):
    kind, _, k = item
    return {"string": 2 * k, "load": k, "dummy": 1}[kind]


def pack(design):
    """The columns of one channel, each a tuple of items from the top.

    An item is ("string", segment, k), ("load", None, k) for one R_L leg or ("dummy", None, 1).
    The legs of R_L go in pairs, one from dp and one from dn. Blocks go in by best fit, largest
    first, each into the column that it leaves fullest (one that shares its segment when several
    do), and a column left with room gets dummies on top.
    """
    blocks = [[("load", None, k), ("load", None, k)] for k in sorted(design.loads["dp"])]
    blocks += [[("string", segment, k)] for segment, k in design.strings]
    # the segment with most blocks of a size goes first, so that like columns come in pairs
    sizes = Counter((sum(map(item_rows, block)), block[0][1]) for block in blocks)
    blocks.sort(key=lambda block: (-sum(map(item_rows, block)),
                                   -sizes[sum(map(item_rows, block)), block[0][1]], block[0][1] or 0))
    columns = []
    for block in blocks:
        need = sum(map(item_rows, block))
        if need > ROWS:
            raise ValueError(f"{block} does not fit a column of {ROWS} units")
        loads = block[0][0] == "load"
        fits = [column for column in columns if ROWS - sum(map(item_rows, column)) >= need
                and not (loads and any(item[0] == "load" for item in column))]
        if fits:
            segments = {item[1] for item in block}
            best = min(fits, key=lambda column: (ROWS - sum(map(item_rows, column)) - need,
                                                 -len(segments & {item[1] for item in column})))
            best.extend(block)
        else:
            columns.append(list(block))
    packed = []
    for column in columns:
        free = ROWS - sum(map(item_rows, column))
        rank = {"load": 0, "string": 1}
        column.sort(key=lambda item: (rank[item[0]], -item_rows(item), item[1] or 0))
        packed.append(tuple([("dummy", None, 1)] * free + column))
    return packed


def conductance(signature):
    return sum(1 / k for kind, _, k in signature if kind == "string")


def column_order(columns):
    """I's columns from the left, mirrored about the middle as far as the counts allow.

    Columns of the same contents go in pairs symmetric about the middle, R_L outermost and then
    the strings from the lightest in, so that the strings that carry the most current lie
    nearest the source spines. A lone column of each kind goes in the middle, alternately right
    and left of the heaviest.
    """
    counts = Counter(columns)

    def weight(signature):
        return (not any(item[0] == "load" for item in signature), conductance(signature), signature)

    pairs, singles = [], []
    for signature in sorted(counts, key=weight):
        pairs += [signature] * (counts[signature] // 2)
        if counts[signature] % 2:
            singles.append(signature)
    centre = []
    for index, signature in enumerate(sorted(singles, key=weight, reverse=True)):
        if index % 2:
            centre.insert(0, signature)
        else:
            centre.append(signature)
    return pairs + centre + pairs[::-1]


def column_units(signature, flip, channel, column, design=None):
    """Units of one column from row 1 down as (top net, bottom net), its switches and string ends.

    Gap g lies between array rows g and g + 1, so the switch of a string whose upper leg ends
    in row r sits in gap r. Each string starts on the net that the one above it ends on, R_L
    legs turn cm outwards, and a flipped column exchanges p and n. Returns (units, switches by
    gap as (gate, k), string ends by (row, "top" or "bottom") as (net, k), dummy rows).
    """
    design = design or DESIGN
    p, n = ("sn", "sp") if flip else ("sp", "sn")
    outputs = ["dn", "dp"] if flip else ["dp", "dn"]
    joints = itertools.count()

    def joint():
        return f"j{column}_{next(joints)}"

    def own(name):
        return f"{name}_{channel}"

    units, switches, ends, dummies = [], {}, {}, set()
    end = p
    row = 1
    index = 0
    while index < len(signature):
        kind, segment, k = signature[index]
        if kind == "dummy":
            run = 1
            while index + run < len(signature) and signature[index + run][0] == "dummy":
                run += 1
            # a run against a dummy row joins it, the others end on vss tracks
            nets = ["ring" if row == 1 else "vss"] + [joint() for _ in range(run - 1)]
            nets += ["ring" if row + run == ROWS + 1 else "vss"]
            for offset in range(run):
                units.append((nets[offset], nets[offset + 1]))
                dummies.add(row + offset)
            row += run
            index += run
            continue
        if kind == "string":
            top, bottom = own(end), own(n if end == p else p)
            # the upper leg ends on ma and the lower one starts on mb, the switch's two sides
            upper = [top] + [joint() for _ in range(k)]
            lower = [joint() for _ in range(k)] + [bottom]
            for nets in (upper, lower):
                for offset in range(k):
                    units.append((nets[offset], nets[offset + 1]))
            switches[row + k - 1] = (design.gates[segment], k)
            ends[row, "top"] = (top, k)
            ends[row + 2 * k - 1, "bottom"] = (bottom, k)
            end = n if end == p else p
            row += 2 * k
        else:
            output = own(outputs.pop(0)) if outputs else None
            if output is None:
                raise ValueError("a column holds more than two R_L legs")
            upper_half = row - 1 + k / 2 <= ROWS / 2
            nets = [own("cm")] + [joint() for _ in range(k - 1)] + [output]
            if not upper_half:
                nets.reverse()
            for offset in range(k):
                units.append((nets[offset], nets[offset + 1]))
            row += k
        index += 1
    if row != ROWS + 1:
        raise ValueError(f"{signature} fills {row - 1} of {ROWS} rows")
    return units, switches, ends, dummies


def choose_flips(order, design=None):
    """Which of I's columns to turn p for n (Q's twin column follows its I column).

    Twin columns at mirror places take opposite flips, so that each pair is its own p-n mirror
    image. The other flips are chosen, by trying all of them, so that where an I column meets
    a Q column as many source heads face a head of the same name (sp to sp) as of the other
    (sp to sn), and then so that each gap carries as many sp as sn ends. The differential
    current that one channel's sources couple into the other's then cancels.
    """
    design = design or DESIGN
    count = len(order)
    patterns = {}
    for index, signature in enumerate(order):
        for flip in (False, True):
            units, _, ends, _ = column_units(signature, flip, "i", 0, design)
            heads = [[net[:2] if net[:2] in ("sp", "sn") else None for net in unit] for unit in units]
            gaps = Counter((row - 1 if side == "top" else row, net[:2]) for (row, side), (net, _) in ends.items())
            patterns[index, flip] = (heads, gaps)
    twins = {count - 1 - index: index for index in range(count // 2) if order[index] == order[count - 1 - index]}
    free = [index for index in range(count) if index not in twins]

    def expand(bits):
        flips = dict(zip(free, bits))
        for twin, index in twins.items():
            flips[twin] = not flips[index]
        return [flips[index] for index in range(count)]

    def cost(flips):
        same = crossed = 0
        for index in range(count):
            mine = patterns[index, flips[index]][0]
            # Q's columns right and left of I's column at place 2 * index
            for other in (count - 1 - index, count - index):
                if 0 <= other < count:
                    for first, second in zip(mine, patterns[other, flips[other]][0]):
                        for a, b in zip(first, second):
                            if a and b:
                                same += a == b
                                crossed += a != b
        gaps = Counter()
        for index in range(count):
            gaps.update(patterns[index, flips[index]][1])
        spread = sum(abs(gaps[gap, "sp"] - gaps[gap, "sn"]) for gap in range(ROWS + 1))
        return abs(same - crossed), spread

    if len(free) > 16:
        raise ValueError(f"{len(free)} free flips are too many to try")
    best = min(itertools.product((False, True), repeat=len(free)), key=lambda bits: cost(expand(bits)))
    return expand(best)


@dataclass
class Grid:
    rows: list          # rows from the top of (top net, bottom net) by column
    switches: dict      # (gap, column) -> (gate, k)
    ends: dict          # (row, column, "top" or "bottom") -> (net, k) of each string end
    dummies: set        # (row, column)
    order: list         # I's column contents from the left
    flips: list


def make_grid(design=None):
    """Every unit of the array with its nets. Rows 0 and ROWS + 1 and the first and last columns are dummies."""
    design = design or DESIGN
    order = column_order(pack(design))
    flips = choose_flips(order, design)
    count = len(order)
    width = 2 * count + 2
    rows = [[None] * width for _ in range(ROWS + 2)]
    switches, ends, dummies = {}, {}, set()
    for index, signature in enumerate(order):
        # I's columns and Q's alternate, Q's order the mirror image of I's
        for place, channel in ((2 * index, "i"), (2 * count - 1 - 2 * index, "q")):
            column = place + 1
            units, column_switches, column_ends, column_dummies = column_units(
                signature, flips[index], channel, column, design)
            for row, unit in enumerate(units, start=1):
                rows[row][column] = unit
            for gap, switch in column_switches.items():
                switches[gap, column] = switch
            for (row, side), end in column_ends.items():
                ends[row, column, side] = end
            dummies |= {(row, column) for row in column_dummies}
    for column in (0, width - 1):
        nets = ["ring"] + [f"j{column}_{row}" for row in range(1, ROWS)] + ["ring"]
        for row in range(1, ROWS + 1):
            rows[row][column] = (nets[row - 1], nets[row])
            dummies.add((row, column))
    rows[0] = [("ring", "ring")] * width
    rows[ROWS + 1] = [("ring", "ring")] * width
    dummies |= {(row, column) for row in (0, ROWS + 1) for column in range(width)}
    return Grid(rows, switches, ends, dummies, order, flips)


def is_joint(net):
    return net.startswith("j")


def base(net):
    return net.split("_")[0]


# strap network

def effective_resistance(edges, loads, sources):
    """Series resistance that a strap network adds in front of its loads, in ohm.

    edges are (node, node, ohm), loads (node, siemens to ground) and sources (node, weight).
    The network is solved by nodal analysis with each source injecting its share of 1 A and
    each load a conductance to ground, here a string half to its midpoint, which is a virtual
    ground for the differential signal. The input resistance is the power-weighted one, the sum
    of each source's share times its voltage, which for a single source is its voltage. The
    loads alone, with every strap a short, give 1 / (sum of their conductances), and the
    difference is the straps' series resistance. Any edge that is not a positive resistance,
    and any node without a path to a load, is an error.
    """
    if not loads or not sources:
        raise ValueError("a strap network needs loads and sources")
    nodes = {}
    for a, b, ohm in edges:
        if not (isinstance(ohm, (int, float)) and math.isfinite(ohm) and ohm > 0):
            raise ValueError(f"edge {a} - {b} has a resistance of {ohm}")
        for node in (a, b):
            nodes.setdefault(node, len(nodes))
    for node, value in list(loads) + list(sources):
        if node not in nodes:
            raise ValueError(f"node {node} is on no strap")
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"node {node} has a weight or conductance of {value}")

    neighbours = {index: [] for index in nodes.values()}
    for a, b, _ in edges:
        neighbours[nodes[a]].append(nodes[b])
        neighbours[nodes[b]].append(nodes[a])
    reached = {nodes[node] for node, _ in loads}
    frontier = list(reached)
    while frontier:
        for other in neighbours[frontier.pop()]:
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    if len(reached) != len(nodes):
        stray = next(node for node, index in nodes.items() if index not in reached)
        raise ValueError(f"node {stray} has no path to a load")

    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohm in edges:
        i, j = nodes[a], nodes[b]
        matrix[i, i] += 1 / ohm
        matrix[j, j] += 1 / ohm
        matrix[i, j] -= 1 / ohm
        matrix[j, i] -= 1 / ohm
    for node, siemens in loads:
        matrix[nodes[node], nodes[node]] += siemens
    current = np.zeros(len(nodes))
    total = sum(weight for _, weight in sources)
    for node, weight in sources:
        current[nodes[node]] += weight / total
    voltage = solve(matrix, current)
    return float(current @ voltage) - 1 / sum(siemens for _, siemens in loads)


def solve(matrix, vector):
    """Gaussian elimination without pivoting, which a conductance matrix with loads does not need.

    LAPACK's solver, threaded, took seconds for a hundred nodes on a loaded machine.
    """
    matrix = matrix.copy()
    vector = vector.copy()
    size = len(vector)
    for index in range(size - 1):
        factors = matrix[index + 1:, index] / matrix[index, index]
        matrix[index + 1:, index:] -= np.outer(factors, matrix[index, index:])
        vector[index + 1:] -= factors * vector[index]
    result = np.zeros(size)
    for index in range(size - 1, -1, -1):
        result[index] = (vector[index] - matrix[index, index + 1:] @ result[index + 1:]) / matrix[index, index]
    return result


class Network:
    """The drawn straps of one net as resistors, with straight lines split at every tap."""

    def __init__(self):
        self.edges = []
        self.loads = []
        self.sources = []
        self.lines = {}
        self.taps = {}

    def line(self, key, layer, width, pieces=()):
        """A straight strap of one width, but for (from, to, width) stretches along it."""
        self.lines[key] = (SHEET[layer], width, list(pieces))
        return key

    def tap(self, key, position):
        position = round(position, 3)
        self.taps.setdefault(key, set()).add(position)
        return key, position

    def ohm(self, key, a, b):
        sheet, width, pieces = self.lines[key]
        total = sheet * (b - a) / width
        for low, high, other in pieces:
            total += sheet * max(0.0, min(b, high) - max(a, low)) * (1 / other - 1 / width)
        return total

    def edge(self, a, b, ohm):
        self.edges.append((a, b, ohm))

    def load(self, node, siemens):
        self.loads.append((node, siemens))

    def source(self, node, weight=1.0):
        self.sources.append((node, weight))

    def resistance(self):
        edges = list(self.edges)
        for key, taps in self.taps.items():
            if key not in self.lines:
                raise ValueError(f"strap {key} is tapped but was never drawn")
            positions = sorted(taps)
            for a, b in zip(positions, positions[1:]):
                edges.append(((key, a), (key, b), self.ohm(key, a, b)))
        return effective_resistance(edges, self.loads, self.sources)


# res_high_po unit

HEAD = 2.16             # contact end beyond the body (licon.1c + li.5)
BODY_LENGTHENING = 0.16  # Magic extracts l as the drawn body plus this
UNIT_W = DESIGN.unit[0]
UNIT_BODY = round(DESIGN.unit[1] - BODY_LENGTHENING, 3)
UNIT_H = UNIT_BODY + 2 * HEAD
SLOT = 0.19             # poly resistor contacts, 0.19 x 2.0 at 0.52 spacing as Magic writes them
SLOT_SPACE = 0.52


def resistor(cell, x, y):
    """One unit with its lower left poly corner at (x, y); returns the two met1 head pads and their mcon count."""
    top = y + UNIT_H
    box(cell, POLY, x, y, x + UNIT_W, top)
    box(cell, POLYRES, x, y + HEAD - 0.08, x + UNIT_W, top - HEAD + 0.08)
    slots = int((UNIT_W - 0.16 + SLOT_SPACE) / (SLOT + SLOT_SPACE) + 1e-6)
    first = (UNIT_W - slots * SLOT - (slots - 1) * SLOT_SPACE) / 2
    pads = []
    for base_y in (y, top - HEAD):
        box(cell, LI, x, base_y, x + UNIT_W, base_y + HEAD)
        for slot in range(slots):
            left = x + first + slot * (SLOT + SLOT_SPACE)
            box(cell, LICON, left, base_y + 0.08, left + SLOT, base_y + 2.08)
        count = cuts(cell, MCON, 0.17, 0.19, x, base_y, x + UNIT_W, base_y + HEAD, 0.06)
        box(cell, MET1, x, base_y, x + UNIT_W, base_y + HEAD)
        pads.append((x, base_y, x + UNIT_W, base_y + HEAD))
    return pads[0], pads[1], count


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


# array channels

PITCH = UNIT_W + 0.8
JOINT_GAP = 0.6
CHANNEL_MARGIN = 0.5
TRACK_SPACE = 0.6
OUTPUT_SPACE = 2.0
SOURCE_SPACE = 2.0      # between two source tracks, across which they would couple
# met3 track height and met1 stub width by net; the source tracks are tall enough for via4
TRACK = {"sp": 1.2, "sn": 1.2, "dp": 0.8, "dn": 0.8, "cm": 0.5, "vss": 0.5}
# a source track that feeds at least this share of its net's strings is taller
HEAVY_SHARE = 0.25
HEAVY_TRACK = 1.8
STUB = {"sp": 2.8, "sn": 2.8, "dp": 1.2, "dn": 1.2}
NARROW_STUB = 0.6
CROSSING = 1.4          # a source stub where it crosses other tracks
JOINT_BRIDGE = 1.0
CRITICAL = ["sp", "sn"]

# midpoint switches
MAX_FINGERS = 7         # a row of fingers that fits a column
SWITCH_X = 0.75
SWITCH_BASE = 1.06
ROW_GAP = 0.3
ZONE_TAP_GAP = 0.3
ZONE_TAP = 0.41
ZONE_TOP = 0.63
GATE_TRACK = 0.35
GATE_SPACE = 0.3

# each source apart from its twin across the degeneration
NET_ORDER = ["vss", "sp", "dp", "cm", "dn", "sn"]


def net_key(net):
    name, _, channel = net.partition("_")
    return NET_ORDER.index(name), channel


def side_order(nets):
    """I's tracks, a vss shield, then Q's in reverse order.

    A channel then reads the same from either end with I and Q exchanged, and the shield keeps
    I and Q tracks from coupling.
    """
    if not nets:
        return []
    own = sorted((net for net in nets if net.endswith("_i")), key=net_key)
    twins = [net[:-2] + "_q" for net in reversed(own)]
    if set(own + twins) | {"vss"} != set(nets) | {"vss"}:
        raise ValueError(f"the nets of a channel have no I and Q twins: {sorted(nets)}")
    return own + ["vss"] + twins


def track_space(order, index):
    """Space below a track; the sources and core outputs keep further from their neighbours."""
    pair = [base(net) for net in order[index:index + 2]]
    if all(name in CRITICAL for name in pair):
        return SOURCE_SPACE
    return OUTPUT_SPACE if any(name in ("dp", "dn") for name in pair) else TRACK_SPACE


def switch_rows(k, design=None):
    """Rows of fingers and fingers a row of a string's switch; every row has the same gates."""
    _, _, fingers = (design or DESIGN).switches[k]
    rows = math.ceil(fingers / MAX_FINGERS)
    if fingers % rows:
        raise ValueError(f"{fingers} fingers do not split into {rows} equal rows")
    return rows, fingers // rows


@dataclass
class Zone:
    """A switch zone's heights above its bottom."""
    bottom: float
    gates: list
    band: float          # bottom of the diffusion rows
    band_top: float
    tap: float           # bottom of the p-tap across the zone
    top: float

    def gate_track(self, gate):
        index = self.gates.index(gate)
        top = self.bottom + self.tap + ZONE_TAP - 0.26 - index * (GATE_TRACK + GATE_SPACE)
        return top - GATE_TRACK, top


def zone_heights(gates, band_rows, finger):
    """Band, tap and top heights of a zone; the gate tracks run down from just under the tap."""
    band = band_rows * finger + (band_rows - 1) * ROW_GAP
    tracks = len(gates) * GATE_TRACK + (len(gates) - 1) * GATE_SPACE
    tap = max(SWITCH_BASE + band + ZONE_TAP_GAP, SWITCH_BASE + tracks + 0.26 - ZONE_TAP)
    return SWITCH_BASE, SWITCH_BASE + band, tap, tap + ZONE_TAP + ZONE_TOP


def on_track(net):
    return net != "ring"


def classify(rows, switches, gap, column):
    """How a column crosses a gap: ("switch",), ("joint",), ("bridge", net) or ("stubs", upper, lower)."""
    upper = rows[gap][column][1]
    lower = rows[gap + 1][column][0]
    if (gap, column) in switches:
        return ("switch",)
    if upper == lower == "ring":
        return ("joint",)
    if is_joint(upper) or is_joint(lower):
        if upper != lower:
            raise ValueError(f"column {column}, gap {gap}: {upper} does not meet {lower}")
        return ("joint",)
    if upper == lower:
        return ("bridge", upper)
    return ("stubs", upper, lower)


class Array:
    """The unit array with its channel tracks and switches, drawn from its top down."""

    def __init__(self, cell, x0, y0, grid=None, design=None):
        self.cell = cell
        self.design = design or DESIGN
        self.grid = grid or make_grid(self.design)
        self.rows = self.grid.rows
        self.switches = self.grid.switches
        self.columns = len(self.rows[0])
        self.left = x0
        self.right = x0 + (self.columns - 1) * PITCH + UNIT_W
        self.axis = (self.left + self.right) / 2
        self.x0 = x0
        self.finger = {k: w / nf for k, (w, _, nf) in self.design.switches.items()}

        # share of each source net's string conductance that each gap's track feeds
        feeds = Counter()
        for (row, _, side), (net, k) in self.grid.ends.items():
            feeds[net, row - 1 if side == "top" else row] += 1 / k
        totals = Counter()
        for (net, _), value in feeds.items():
            totals[net] += value
        self.heavy = {(net, gap) for (net, gap), value in feeds.items() if value >= HEAVY_SHARE * totals[net]}

        # rows from the top down, then shift everything so that y0 is the bottom
        y = 0.0
        row_y = []
        gaps = []
        for row in range(len(self.rows)):
            y -= UNIT_H
            row_y.append(y)
            if row == len(self.rows) - 1:
                break
            kinds = [classify(self.rows, self.switches, row, column) for column in range(self.columns)]
            nets = set()
            for kind in kinds:
                if kind[0] == "bridge":
                    nets.add(kind[1])
                elif kind[0] == "stubs":
                    nets |= {net for net in kind[1:] if on_track(net)}
            switched = {self.switches[row, column] for column in range(self.columns) if (row, column) in self.switches}
            gates = sorted({gate for gate, _ in switched}, key=self.design.gates.index)
            if not nets and not gates:
                y -= JOINT_GAP
                gaps.append(([], None))
                continue
            tracks = []
            order = side_order(nets)
            if order:
                y -= CHANNEL_MARGIN
            for index, net in enumerate(order):
                height = HEAVY_TRACK if (net, row) in self.heavy else TRACK[base(net)]
                tracks.append((net, y - height, y))
                y -= height + track_space(order, index)
            zone = None
            if gates:
                band_rows = max(switch_rows(k, self.design)[0] for _, k in switched)
                finger = max(self.finger[k] for _, k in switched)
                band, band_top, tap, top = zone_heights(gates, band_rows, finger)
                y -= 0.0 if not order else TRACK_SPACE - track_space(order, len(order) - 1)
                zone = Zone(y - top, gates, band, band_top, tap, top)
                y -= top
            else:
                y -= CHANNEL_MARGIN - track_space(order, len(order) - 1)
            gaps.append((tracks, zone))
        shift = y0 - y
        self.row_y = [value + shift for value in row_y]
        self.gaps = []
        for tracks, zone in gaps:
            tracks = [(net, a + shift, b + shift) for net, a, b in tracks]
            if zone:
                zone.bottom += shift
            self.gaps.append((tracks, zone))
        self.top = shift
        self.bottom = y0

        self.links = {}         # net -> list of (gap, x) where a stub or bridge meets its track
        self.stubs = []         # (net, layer, x1, y1, x2, y2) of the source stubs
        self.networks = {}      # critical net -> Network

    def column_x(self, column):
        return self.x0 + column * PITCH

    def units(self):
        """Each unit's place and whether it belongs to I, Q or the dummies."""
        for row in range(len(self.rows)):
            for column in range(self.columns):
                if (row, column) in self.grid.dummies:
                    kind = "dummy"
                else:
                    kind = "I" if (column - 1) % 2 == 0 else "Q"
                yield self.column_x(column), self.row_y[row], kind

    def track(self, gap, net):
        for name, y1, y2 in self.gaps[gap][0]:
            if name == net:
                return y1, y2
        raise ValueError(f"gap {gap} has no track for {net}")

    def network(self, net):
        return self.networks.setdefault(net, Network())

    def draw(self):
        cell = self.cell
        pads = {}
        for row in range(len(self.rows)):
            for column in range(self.columns):
                low, high, count = resistor(cell, self.column_x(column), self.row_y[row])
                pads[row, column] = (high, low)
                for side, pad in (("top", high), ("bottom", low)):
                    end = self.grid.ends.get((row, column, side))
                    if end and base(end[0]) in CRITICAL:
                        network = self.network(end[0])
                        network.edge(("head", row, column, side), ("end", row, column, side), MCON_OHM / count)
                        network.load(("end", row, column, side), 1 / (end[1] * self.design.unit_ohm()))
        self.draw_implants()

        for gap, (tracks, zone) in enumerate(self.gaps):
            for column in range(self.columns):
                kind = classify(self.rows, self.switches, gap, column)
                upper_pad = pads[gap, column][1]
                lower_pad = pads[gap + 1, column][0]
                x = self.column_x(column)
                if kind[0] == "switch":
                    self.draw_switch(column, upper_pad, lower_pad, zone, *self.switches[gap, column])
                elif kind[0] == "joint":
                    width = UNIT_W if not tracks and not zone else JOINT_BRIDGE
                    middle_x = x + UNIT_W / 2
                    box(cell, MET1, middle_x - width / 2, lower_pad[1], middle_x + width / 2, upper_pad[3])
                elif kind[0] == "bridge":
                    self.link(gap, column, kind[1], ("upper", "lower"), upper_pad, lower_pad)
                else:
                    _, upper, lower = kind
                    # Where the upper head's track lies below the lower head's, the two stubs
                    # would overlap, so they share the column side by side.
                    apart = (on_track(upper) and on_track(lower)
                             and self.track(gap, upper)[0] < self.track(gap, lower)[1])
                    for side, net, pad in (("upper", upper, upper_pad), ("lower", lower, lower_pad)):
                        if on_track(net):
                            self.link(gap, column, net, (side,), pad, pad, side if apart else None)
        return pads

    def link(self, gap, column, net, sides, upper_pad, lower_pad, half=None):
        """met1 from the heads on the given sides to the net's track, with its vias.

        The stub is narrow where it crosses other tracks and as wide as the net asks only over
        its own track, where the vias land. half puts the stub at the left ("upper") or right
        ("lower") edge of the column.
        """
        cell = self.cell
        y1, y2 = self.track(gap, net)
        width = STUB.get(base(net), NARROW_STUB)
        centre = self.column_x(column) + UNIT_W / 2
        if half:
            width = min(width, (UNIT_W - 0.3) / 2)
            centre = self.column_x(column) + (width / 2 if half == "upper" else UNIT_W - width / 2)
        narrow = min(width, CROSSING)
        top = upper_pad[3] if "upper" in sides else y2
        bottom = lower_pad[1] if "lower" in sides else y1
        stub = box(cell, MET1, centre - narrow / 2, bottom, centre + narrow / 2, top)
        landing = box(cell, MET1, centre - width / 2, y1, centre + width / 2, y2)
        ohm = via_stack(cell, centre - width / 2, y1, centre + width / 2, y2, 1, 3)
        self.links.setdefault(net, []).append((gap, centre))
        if base(net) not in CRITICAL:
            return
        self.stubs += [(net, MET1, *stub), (net, MET1, *landing)]
        network = self.network(net)
        track = network.line((net, "track", gap), MET3, y2 - y1)
        joint = network.tap(track, centre)
        for side, pad in (("upper", upper_pad), ("lower", lower_pad)):
            if side not in sides:
                continue
            row = gap if side == "upper" else gap + 1
            head = ("head", row, column, "bottom" if side == "upper" else "top")
            edge_y = pad[1] if side == "upper" else pad[3]
            squares = abs(edge_y - (y1 + y2) / 2) / narrow
            network.edge(head, joint, squares * SHEET[MET1] + ohm)

    def draw_implants(self):
        """p+ poly implants over each block of rows that no switch zone splits."""
        split = [gap for gap, (_, zone) in enumerate(self.gaps) if zone]
        first = 0
        for last in split + [len(self.rows) - 1]:
            top = self.row_y[first] + UNIT_H
            bottom = self.row_y[last]
            implants(self.cell, self.left, bottom, self.right, top)
            first = last + 1

    def draw_switch(self, column, upper_pad, lower_pad, zone, gate, k):
        """Midpoint switch in its column: every second strip up to the upper head, the others down to the lower one."""
        cell = self.cell
        x = self.column_x(column)
        _, length, _ = self.design.switches[k]
        rows, per_row = switch_rows(k, self.design)
        finger = self.finger[k]
        y = zone.bottom + zone.band
        band_top = y + rows * finger + (rows - 1) * ROW_GAP
        strips, gates = switch_strips(x, per_row, length)
        right = strips[-1] + 0.17 + 0.06
        for row in range(rows):
            row_y = y + row * (finger + ROW_GAP)
            box(cell, DIFF, x + SWITCH_X, row_y, right, row_y + finger)
            for left in strips:
                cuts(cell, LICON, 0.17, 0.17, left, row_y + 0.06, left + 0.17, row_y + finger - 0.06)
        box(cell, NSDM, x + SWITCH_X - 0.125, y - 0.125, right + 0.125, band_top + 0.125)
        for left in gates:
            box(cell, POLY, left, y - 0.46, left + length, band_top + 0.13)
        box(cell, POLY, x + 0.22, y - 0.46, gates[-1] + length, y - 0.13)
        for index, left in enumerate(strips):
            box(cell, LI, left, y, left + 0.17, band_top)
            cuts(cell, MCON, 0.17, 0.19, left, y + 0.035, left + 0.17, band_top - 0.035)
            if index % 2 == 0:
                box(cell, MET1, left - 0.06, y, left + 0.23, upper_pad[1] + 0.5)
            else:
                box(cell, MET1, left - 0.06, lower_pad[3] - 0.5, left + 0.23, band_top)

        # gate contact at the bar's left end, met1 up to the gate's track
        contact = (x + 0.3, y - 0.375, x + 0.47, y - 0.205)
        box(cell, LICON, *contact)
        box(cell, NPC, contact[0] - 0.1, contact[1] - 0.1, contact[2] + 0.1, contact[3] + 0.1)
        box(cell, LI, contact[0], contact[1] - 0.08, contact[2], contact[3] + 0.08)
        box(cell, MCON, *contact)
        y1, y2 = zone.gate_track(gate)
        box(cell, MET1, x + 0.2, y - 0.46, x + 0.55, y2)
        cuts(cell, VIA1, 0.15, 0.17, x + 0.2, y1, x + 0.55, y2, 0.085)


def switch_strips(x, fingers, length):
    """Left edges of the contact strips and of the gates of a switch whose diffusion starts at x + SWITCH_X."""
    pitch = 0.17 + 2 * 0.055 + length
    strips, gates = [], []
    left = x + SWITCH_X + 0.06
    for _ in range(fingers):
        strips.append(left)
        gates.append(left + 0.225)
        left += pitch
    strips.append(left)
    return strips, gates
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
LANDING = 0.8           # met2 under the via2 of a strip, two cuts wide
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


def draw_row(cell, islands, x0, y0, width, length, lvt, full_metal=(), bar=None):
    """Draw one row of islands with its diffusion at y0..y0+width.

    Each island is a list of nets, strip, gate, strip, ..., strip. Returns the columns as
    (net, x centre, top of the met1) and the row's right edge. Gates shorter than
    LEAST_ROW_LENGTH join in a poly bar under their island, contacted once on its left. The
    longer gates of net bar join in a poly bar under them, contacted at the first and last.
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
            elif net == bar:
                box(cell, POLY, x, contact_bottom - 0.08, x + length, y0 + width + 0.13)
                gates.append(x)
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
        elif gates:
            box(cell, POLY, gates[0], contact_bottom - 0.08, gates[-1] + length, contact_top + 0.08)
            for gate_x in sorted({gates[0], gates[-1]}):
                centre = gate_x + length / 2
                box(cell, LICON, centre - LICON_SIZE / 2, contact_bottom, centre + LICON_SIZE / 2, contact_top)
                box(cell, LI, centre - 0.125, contact_bottom - 0.08, centre + 0.125, contact_top + 0.08)
                box(cell, MCON, centre - MCON_SIZE / 2, contact_bottom, centre + MCON_SIZE / 2, contact_top)
                columns.append((bar, centre, contact_top + 0.06, "gate", y0 + width / 2))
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


def draw_slice(cell, islands, x0, width, length, lvt, channel, group_width, with_tap, full_metal=(),
               over=(), bar=None, span=None):
    """Draw a strap channel from y = 0, a row above it and, if asked, a tap strip above the row.

    channel lists (net, strap width) from the row outwards. over lists (net, bottom, top) of
    met3 straps across the row itself over span, heights from the row's bottom, which take
    their nets' strips by via1 and via2 where they cross. On met3 they couple far less to the
    other strips that they cross than met2 would. Returns the straps by net, the tap's met2 bar (or None),
    the via1 count by net, each strip's link to its strap as (net, x, strap centre, row
    centre, via1 count), the columns and the top of the tap (or of the gap left for the tap of
    the slice below, when there is none).
    """
    straps = {}
    y = SLICE_MARGIN
    for net, strap_width in reversed(channel):
        straps[net] = box(cell, MET2, x0, y, x0 + group_width, y + strap_width)
        y += strap_width + STRAP_SPACE
    row_y = snap(y - STRAP_SPACE + CHANNEL_GAP + GATE_CONTACT_GAP + LICON_SIZE + 0.08)
    row_x = snap(x0 + (group_width - row_width(islands, length)) / 2)
    columns, _ = draw_row(cell, islands, row_x, row_y, width, length, lvt, full_metal, bar)
    crossing = {}
    for net, bottom, top in over:
        crossing[net] = box(cell, MET3, span[0], row_y + bottom, span[1], row_y + top)
        straps[net] = crossing[net]

    vias = {}
    links = []
    for net, centre, top, kind, row_centre in columns:
        if net not in straps:
            raise ValueError(f"net {net} has no strap in the channel")
        x1, y1, x2, y2 = straps[net]
        if net in crossing:
            box(cell, MET1, centre - WIRE / 2, row_y - 0.08, centre + WIRE / 2, top)
            box(cell, MET2, centre - LANDING / 2, y1, centre + LANDING / 2, y2)
        else:
            box(cell, MET1, centre - WIRE / 2, y1, centre + WIRE / 2, top)
        count = cuts(cell, VIA1, VIA1_SIZE, VIA1_SPACE, centre - VIA1_SIZE / 2, y1 + VIA1_ENCLOSURE,
                     centre + VIA1_SIZE / 2, y2 - VIA1_ENCLOSURE)
        ohm = CUT[1] / count
        if net in crossing:
            ohm += CUT[2] / cuts(cell, VIA2, VIA2_SIZE, VIA2_SPACE, centre - LANDING / 2, y1, centre + LANDING / 2, y2,
                                 VIA2_ENCLOSURE)
        vias[net] = vias.get(net, 0) + count
        if kind == "strip":
            links.append((net, centre, (y1 + y2) / 2, row_centre, ohm))

    tap_y = snap(row_y + width + TAP_GAP)
    if not with_tap:
        return straps, None, vias, links, columns, tap_y
    tap = draw_tap(cell, x0, x0 + group_width, tap_y)
    return straps, tap, vias, links, columns, snap(tap_y + TAP_HEIGHT)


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

# input pairs and tail sinks, one group for each channel

RISER_PITCH = 2.2       # least pitch of the vertical lines beside the spines, which run the array's height
SPINE = 5.6             # met5 line of a pair source through the array, three via4 across
SPINE_OFFSET = 7.0      # from the group's centre line, so that sp and sn stay out of each other's reach
SOURCE_STRAP = 1.4      # pair source strap, tall enough for via4


def draw_group(cell, origin, rows, width, length, lvt, channel, twins, risers, centre, spines,
               spine_layer, networks=None, report=None, full_metal=(), over=(), bar=False, first_up=None,
               spine_width=None, short_risers=False, record=None):
    """Stack one slice per row and join each net's straps with a vertical line.

    Every second slice is upside down, and two rows face each other across a shared tap strip,
    so the rows sit symmetric about the group's centre and every row lies beside a tap. An
    upside-down channel swaps each p strap with its n twin, so twin nets get the same columns
    when point-symmetric rows hold the same units of every device. first_up chooses the
    orientation of the first slice.

    spines maps the source nets to their offsets from the group's centre. On met5 (the pair)
    each of their straps takes its current straight up to the spine through a via stack, and
    the strips, straps and stacks go into networks; on met3 (the tails) they are plain risers.
    risers lists the other nets from the spines outwards, each with its p-n twin mirrored on
    the right, and centre the nets whose riser sits on the centre line. Returns (lines, bbox),
    lines mapping each net to its vertical lines. With short_risers, a riser other than vss's
    spans only its own straps, and the straps across the rows (over) carry met3 as well,
    between the vss risers.
    """
    x0, y0 = origin
    spine_width = spine_width or SPINE
    reach = max(abs(offset) for offset in spines.values()) + spine_width / 2 + 1.0 if spines else 0.0
    group_width = snap(max(max(row_width(islands, length) for islands in rows) + 2 * 0.4,
                           2 * (reach + len(risers) * RISER_PITCH)))
    centre_x = x0 + group_width / 2

    # places of the vertical lines, and the span of the straps across the rows inside the vss risers
    pitch = (group_width / 2 - reach) / max(len(risers), 1)
    places = {net: [centre_x] for net in centre}
    for index, net in enumerate(risers):
        offset = reach + (index + 0.5) * pitch
        places.setdefault(net, []).append(centre_x - offset)
        places.setdefault(twins.get(net, net), []).append(centre_x + offset)
    for net, offset in spines.items():
        if spine_layer == MET3:
            places[net] = [centre_x + offset]
    inner = min((abs(x - centre_x) for x in places.get("vss", [])), default=group_width / 2) - 0.25 - 0.5
    span = (centre_x - inner, centre_x + inner)

    # the two middle rows share a tap strip, the others pair off outwards from them
    if first_up is None:
        first_up = len(rows) % 4 != 0
    y = y0
    channel_straps = {}
    taps = []
    vias = {}
    strips = {}
    slice_links = []
    for index, islands in enumerate(rows):
        up = (index % 2 == 0) == first_up
        last = index == len(rows) - 1
        order = channel if up else [(twins.get(net, net), strap) for net, strap in channel]
        crossing = over if up else [(twins.get(net, net), bottom, top) for net, bottom, top in over]
        if not up and index == 0:
            taps.append(draw_tap(cell, x0, x0 + group_width, y + SLICE_MARGIN))
            y = snap(y + SLICE_MARGIN + TAP_HEIGHT)
        scratch = gdstk.Cell("slice")
        straps, tap, slice_vias, links, columns, height = draw_slice(
            scratch, islands, x0, width, length, lvt, order, group_width, up, full_metal, crossing, bar, span)
        if up and last:
            height = snap(height + SLICE_MARGIN)
        move, move_box = place(cell, scratch, y, height, not up)
        for net, strap in straps.items():
            channel_straps.setdefault(net, []).append(move_box(strap))
        for net, count in slice_vias.items():
            vias[net] = vias.get(net, 0) + count
        if tap:
            taps.append(move_box(tap))
        for net, x, _, kind, y_centre in columns:
            if kind == "strip":
                strips.setdefault(net, []).append((x, move(y_centre)))
        slice_links.append([(net, x, move(strap_y), move(row_y), count) for net, x, strap_y, row_y, count in links])
        y = snap(y + height)
    top = y

    lines = {}
    strap_widths = {net: round(channel_straps[net][0][3] - channel_straps[net][0][1], 4) for net in channel_straps}
    riser_vias = {}
    for net, xs in places.items():
        # a riser no wider than its strap, to keep the capacitance down
        half = min(2.0, max(strap_widths[net], 0.5)) / 2
        bars = list(channel_straps[net]) + (taps if net == "vss" else [])
        low, high = (min(bar[1] for bar in bars), max(bar[3] for bar in bars)) if short_risers else (y0, top)
        for x in xs:
            riser = box(cell, MET3, x - half, low if net != "vss" else y0, x + half, high if net != "vss" else top)
            lines.setdefault(net, []).append(riser)
            for _, y1, _, y2 in bars:
                riser_vias[net] = riser_vias.get(net, 0) + cuts(
                    cell, VIA2, VIA2_SIZE, VIA2_SPACE, riser[0] + 0.065, y1 + VIA2_ENCLOSURE,
                    riser[2] - 0.065, y2 - VIA2_ENCLOSURE)
        label(cell, MET3, net, *middle(lines[net][0]))

    stacks = {}
    if spine_layer == MET5:
        for net, offset in spines.items():
            x = centre_x + offset
            # the spine runs from the strap to the group's edge on the array's side only
            strap = channel_straps[net][0]
            low, high = (strap[1], top) if first_up else (y0, strap[3])
            lines[net] = [box(cell, MET5, x - spine_width / 2, low, x + spine_width / 2, high)]
            for index, (_, y1, _, y2) in enumerate(channel_straps[net]):
                ohm = via_stack(cell, x - spine_width / 2, y1, x + spine_width / 2, y2, 3, 5, open_y=True)
                stacks[net] = stacks.get(net, 0.0) + 1 / ohm
                if record is not None:
                    record[0].append((net, MET3, *channel_straps[net][index]))
                    record[1].append((net, ohm))
                if networks is None:
                    continue
                network = networks[net]
                strap = network.line((net, "strap", round(y1, 3)), MET3, y2 - y1)
                network.edge(network.tap(strap, x), network.tap((net, "spine"), (y1 + y2) / 2), ohm)
            if networks is None:
                continue
            network = networks[net]
            for links in slice_links:
                for link_net, x, strap_y, row_y, vias in links:
                    if link_net != net:
                        continue
                    strip = ("strip", round(row_y, 3), round(x, 3))
                    key = next(key for key in network.lines if key[1] == "strap"
                               and abs(key[2] - strap_y) < strap_widths[net])
                    # Each strip takes its current in evenly along its length and gives it up to
                    # its strap at one stretch: beyond that stretch lie a and b of its length.
                    a = max(0.0, abs(strap_y - row_y) - strap_widths[net] / 2 + width / 2)
                    b = max(0.0, width - a - strap_widths[net]) if abs(strap_y - row_y) < width / 2 else 0.0
                    column = SHEET[MET1] / WIRE * (a ** 3 + b ** 3) / (3 * width ** 2) + vias
                    network.edge(strip, network.tap(key, x), column)
                    network.source(strip)

    bbox = (snap(x0), snap(y0), snap(x0 + group_width), snap(top))
    if report is None:
        return lines, bbox
    middle_point = ((bbox[0] + bbox[2]) / 2, (bbox[1] + bbox[3]) / 2)
    report["centroids"] = {
        net: (round(sum(x for x, _ in points) / len(points) - middle_point[0], 4),
              round(sum(y for _, y in points) / len(points) - middle_point[1], 4))
        for net, points in strips.items()
    }
    report["channel_straps"] = channel_straps
    report["straps"] = {
        net: {
            "strap_width": strap_widths[net],
            "strap_length": group_width,
            "straps": len(channel_straps[net]),
            "via1": vias.get(net, 0),
            "via2": riser_vias.get(net, 0),
            "stacks": round(stacks.get(net, 0.0), 6),
            "lines": len(lines.get(net, [])),
        }
        for net in strap_widths
    }
    return lines, bbox


OVER_STRAP = 3.2        # met2 source strap across the pair's row
OVER_GAP = 3.6          # between the sp and sn straps, about the row's centre line
PAIR_SPINE = 6.4        # spine over the pair, four via4 across
GAP_SPINE = 8.0         # spine between a pair half and the array, where it runs alone
TAIL_LINK = 1.6         # met5 from the tails' drains to the lower pair half


def pair_group(cell, origin, channel, design=None, half=0, networks=None, report=None, record=None):
    """Draw one half of one channel's input devices (nfet_01v8_lvt), one row of a common-centroid pair.

    Each device is two-finger units S G D G S on their own diffusion, with a dummy unit tied to
    vss at each end. The row holds as many p as n units, mirrored about its centre with p and
    n exchanged, and half 1 is the other row of the same two-row grid, drawn upside down, so
    the two halves, one under the array and one over it, share one centroid. The sources are
    taken by met2 straps across the row to the source spines. Returns (lines, bbox) as
    draw_group.
    """
    w, length, fingers = (design or DESIGN).pair
    if fingers % 4:
        raise ValueError("the split pair needs a finger count that is a multiple of four")
    finger_width = w / fingers
    devices = {"p": (f"dn_{channel}", f"inp_{channel}", f"sp_{channel}"),
               "n": (f"dp_{channel}", f"inn_{channel}", f"sn_{channel}")}
    units = fingers // 2
    grid = common_centroid(list(devices), units, 2, units, {"p": "n", "n": "p"})
    dummy = ["vss"] * 5
    islands = [dummy]
    for device in grid[half]:
        drain, gate, source = devices[device]
        islands.append([source, gate, drain, gate, source])
    islands.append(dummy)
    nets = {name: f"{name}_{channel}" for name in ("dn", "dp", "sp", "sn", "inp", "inn")}
    strap_list = [(nets["dn"], 0.5), (nets["dp"], 0.5), (nets["inp"], 0.5), (nets["inn"], 0.5), ("vss", 0.5)]
    middle_row = finger_width / 2
    over = [(nets["sp"], middle_row - OVER_GAP / 2 - OVER_STRAP, middle_row - OVER_GAP / 2),
            (nets["sn"], middle_row + OVER_GAP / 2, middle_row + OVER_GAP / 2 + OVER_STRAP)]
    if report is not None:
        report["grid"] = grid
    return draw_group(cell, origin, [islands], finger_width, length, True, strap_list, pn_twins(channel),
                      [nets["dn"], "vss", nets["inp"]], [],
                      {nets["sp"]: -SPINE_OFFSET, nets["sn"]: SPINE_OFFSET}, MET5, networks, report,
                      full_metal=(nets["sp"], nets["sn"]), over=over, first_up=half == 0,
                      spine_width=PAIR_SPINE, short_risers=True, record=record)


def tail_group(cell, origin, channel, design=None, rows=4, dummies=2, report=None):
    """Draw one channel's two tail sinks (nfet_01v8, gate vbn, source vss) as a common-centroid group.

    Every row is one diffusion S G D G S G D ..., each drain between two gates of one device
    and every source at vss, with `dummies` gates tied to vss at both ends. The other gates of
    a row hang on one poly bar contacted at its two ends, which keeps gate wires away from the
    drains. The drains' risers sit under the pair's source spines. Returns
    (lines, bbox) as draw_group.
    """
    w, length, fingers = (design or DESIGN).tail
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
    # The drains carry DC alone, so their straps are narrow to keep capacitance off the sources.
    strap_list = [(f"sp_{channel}", 0.5), ("vbn", 0.5), (f"sn_{channel}", 0.5), ("vss", 1.0)]
    if report is not None:
        report["grid"] = grid
    return draw_group(cell, origin, slices, w / fingers, length, False, strap_list, pn_twins(channel),
                      ["vss"], ["vbn"], {f"sp_{channel}": -SPINE_OFFSET, f"sn_{channel}": SPINE_OFFSET},
                      MET3, None, report, bar="vbn")


def pn_twins(channel):
    """Each p-side net of a channel with its n-side twin, both ways."""
    twins = {}
    for p_net, n_net in (("sp", "sn"), ("dn", "dp"), ("inp", "inn")):
        twins[f"{p_net}_{channel}"] = f"{n_net}_{channel}"
        twins[f"{n_net}_{channel}"] = f"{p_net}_{channel}"
    return twins


def group_size(draw):
    _, (x1, y1, x2, y2) = draw(gdstk.Cell("measure"), (0, 0), "i", None)
    return x2 - x1, y2 - y1


def place_twins(cell, draw, axis, origin, networks):
    """Draw I's group at origin and Q's as its mirror image about the axis; return their lines and joint box.

    Q's group is drawn with its own nets at I's place and then mirrored, so the two are exact
    mirror images however the drawing rounds.
    """
    lines, (left, low, right, high) = draw(cell, origin, "i", networks)
    scratch = gdstk.Cell("twin")
    twin_lines, _ = draw(scratch, origin, "q", networks)
    for polygon in scratch.polygons:
        cell.add(polygon.mirror((axis, 0), (axis, 1)))
    for text in scratch.labels:
        x, y = text.origin
        cell.add(gdstk.Label(text.text, (snap(2 * axis - x), y), layer=text.layer, texttype=text.texttype))
    for net, boxes in twin_lines.items():
        mirrored = [(snap(2 * axis - bx2), by1, snap(2 * axis - bx1), by2) for bx1, by1, bx2, by2 in boxes]
        lines[net] = lines.get(net, []) + mirrored
    return lines, (left, low, snap(2 * axis - left), high)


# assembly

GROUP_GAP = 4.0
ARRAY_GAP = 1.0         # a pair half to the tap strip beside the array
RING = 1.2
RING_GAP = 1.5
BUS = 1.0
BUS_SPACE = 2.0
BUS_GAP = 3.0
OUTPUT_RISER = 0.6
CM_RISER = 0.5
JUNCTION = 1.4
JUNCTION_PAD = 2.8


def draw_ring(cell, x1, y1, x2, y2):
    """Substrate tap ring whose inner edge is the given rectangle."""
    for rect in ((x1 - RING, y1 - RING, x2 + RING, y1), (x1 - RING, y2, x2 + RING, y2 + RING),
                 (x1 - RING, y1, x1, y2), (x2, y1, x2 + RING, y2)):
        tap_strip(cell, *rect)


def spine_junction(cell, x, y1, y2):
    """A track meets its spine: via3 over the track, and via4 over a met4 pad taller than the track.

    The pad reaches over the tracks beside it, on met4 where none of them runs. Returns the
    resistance of the cuts in series.
    """
    box(cell, MET3, x - SPINE / 2, y1, x + SPINE / 2, y2)
    middle_y = (y1 + y2) / 2
    pad = (x - SPINE / 2, min(y1, middle_y - JUNCTION_PAD / 2), x + SPINE / 2, max(y2, middle_y + JUNCTION_PAD / 2))
    box(cell, MET4, *pad)
    layer, size, space, margin = VIAS[3]
    ohm = CUT[3] / cuts(cell, layer, size, space, x - SPINE / 2, y1, x + SPINE / 2, y2, margin)
    layer, size, space, margin = VIAS[4]
    return ohm + CUT[4] / cuts(cell, layer, size, space, *pad, margin, 0.2)


def free_place(candidates, taken, half, space=1.0):
    """The first candidate x whose line of half-width half keeps space from every taken (x1, x2)."""
    for x in candidates:
        if all(x + half + space <= x1 or x - half - space >= x2 for x1, x2 in taken):
            return x
    raise ValueError("no free place for a vertical line")


class Layout:
    """The whole cell: groups, array, spines, risers, buses and ring, with the strap networks."""

    def __init__(self, design=None):
        self.design = design or DESIGN
        self.library = gdstk.Library(unit=1e-6, precision=1e-9)
        self.cell = self.library.new_cell("gain_array")
        self.networks = {f"{name}_{channel}": Network() for name in CRITICAL for channel in "iq"}
        self.straps = []        # (net, layer, x1, y1, x2, y2) of the critical nets
        self.stacks = []        # (net, ohm) of their via stacks
        self.build()

    def mirror(self, x):
        return snap(2 * self.axis - x)

    def build(self):
        cell, design = self.cell, self.design
        grid = make_grid(design)
        self.axis = Array(gdstk.Cell("probe"), 0, 0, grid, design).axis
        if abs(self.axis / GRID - round(self.axis / GRID)) > 1e-6:
            raise ValueError("the array's axis is off the drawing grid")

        # transistor groups on one centre line a channel, Q's mirrored: the tails and one half of
        # the pair under the array, the other half of the pair over it
        def pair_draw(half):
            return lambda target, origin, channel, networks: pair_group(
                target, origin, channel, design, half, networks=networks,
                record=(self.straps, self.stacks) if networks is not None else None)

        def tails_draw(target, origin, channel, networks):
            return tail_group(target, origin, channel, design)

        pair_width, pair_height = group_size(pair_draw(0))
        tail_width, _ = group_size(tails_draw)
        centre = snap(self.axis - GROUP_GAP / 2 - pair_width / 2)
        if centre + tail_width / 2 > self.axis - GROUP_GAP / 2:
            raise ValueError("the tail groups of I and Q overlap")
        tails, tail_box = place_twins(cell, tails_draw, self.axis, (snap(centre - tail_width / 2), 0), None)
        bottom_y = snap(tail_box[3] + GROUP_GAP)
        bottom, bottom_box = place_twins(cell, pair_draw(0), self.axis, (snap(centre - pair_width / 2), bottom_y),
                                         self.networks)

        # the bias line joins the two tail groups across the axis
        first, second = sorted(tails["vbn"], key=lambda line: line[0])
        box(cell, MET4, first[0], tail_box[3] - 2.0, second[2], tail_box[3] - 1.0)
        for line in (first, second):
            via_stack(cell, line[0], tail_box[3] - 2.0, line[2], tail_box[3] - 1.0, 3, 4)

        strip = snap(bottom_box[3] + ARRAY_GAP)
        array = Array(cell, 0, snap(strip + RING + RING_GAP), grid, design)
        array.networks = self.networks
        array.draw()
        self.array = array
        top_strip = snap(array.top + RING_GAP)
        top_y = snap(top_strip + RING + ARRAY_GAP)
        top, top_box = place_twins(cell, pair_draw(1), self.axis, (snap(centre - pair_width / 2), top_y),
                                   self.networks)

        def tracks_of(net):
            return [(gap, y1, y2) for gap, (tracks, _) in enumerate(array.gaps) for name, y1, y2 in tracks
                    if name == net]

        # source spines from the tails' risers through both halves of the pair
        spines = {}
        for name, offset in (("sp", -SPINE_OFFSET), ("sn", SPINE_OFFSET)):
            spines[f"{name}_i"] = snap(centre + offset)
            spines[f"{name}_q"] = self.mirror(centre + offset)
        joins = {net: [] for net in array.links}
        for net, x in spines.items():
            riser = min(tails[net], key=lambda line: abs((line[0] + line[2]) / 2 - x))
            low = snap(tail_box[3] + 0.5)
            box(cell, MET3, riser[0], riser[3], riser[2], low + JUNCTION)
            via_stack(cell, x - TAIL_LINK / 2, low, x + TAIL_LINK / 2, low + JUNCTION, 3, 5, open_y=True)
            ys = tracks_of(net)
            lowest, highest = min(y1 for _, y1, _ in ys), max(y2 for _, _, y2 in ys)
            strap = min(bottom[net], key=lambda line: line[1])
            # The tails draw no signal current, so their link is narrow. The spine is wide where it
            # runs alone between the pair and the array, and narrower over the units.
            pieces = [(x - TAIL_LINK / 2, low - 0.5, x + TAIL_LINK / 2, strap[1] + 0.5),
                      (x - GAP_SPINE / 2, bottom_box[3], x + GAP_SPINE / 2, lowest),
                      (x - SPINE / 2, lowest, x + SPINE / 2, highest),
                      (x - GAP_SPINE / 2, highest, x + GAP_SPINE / 2, top_box[1])]
            for piece in pieces:
                drawn = box(cell, MET5, *piece)
                self.straps.append((net, MET5, *drawn))
            network = self.networks[net]
            network.line((net, "spine"), MET5, SPINE,
                         [(-math.inf, bottom_box[3], PAIR_SPINE), (bottom_box[3], lowest, GAP_SPINE),
                          (highest, top_box[1], GAP_SPINE), (top_box[1], math.inf, PAIR_SPINE)])
            for gap, y1, y2 in ys:
                ohm = spine_junction(cell, x, y1, y2)
                self.stacks.append((net, ohm))
                network.edge(network.tap((net, "track", gap), x), network.tap((net, "spine"), (y1 + y2) / 2), ohm)
                joins[net].append((gap, x, SPINE / 2))

        # pair gates and core outputs: met4 from the lower half's risers to the upper half's,
        # with a via to every track of the net on the way
        taken = [(x - SPINE / 2, x + SPINE / 2) for x in spines.values()]
        for net in ("inp_i", "inn_i", "dn_i", "dp_i", "inp_q", "inn_q", "dn_q", "dp_q"):
            low_riser = min(bottom[net], key=lambda line: line[0])
            high_riser = min(top[net], key=lambda line: line[0])
            x = (low_riser[0] + low_riser[2]) / 2
            via_stack(cell, low_riser[0], low_riser[3] - 0.5, low_riser[2], low_riser[3], 3, 4)
            via_stack(cell, high_riser[0], high_riser[1], high_riser[2], high_riser[1] + 0.5, 3, 4)
            box(cell, MET4, x - OUTPUT_RISER / 2, low_riser[3] - 0.5, x + OUTPUT_RISER / 2, high_riser[1] + 0.5)
            for gap, y1, y2 in tracks_of(net):
                via_stack(cell, x - OUTPUT_RISER / 2, y1, x + OUTPUT_RISER / 2, y2, 3, 4)
                joins[net].append((gap, x, OUTPUT_RISER / 2))
            taken.append((x - OUTPUT_RISER / 2, x + OUTPUT_RISER / 2))

        # centre taps: a met4 line through every cm track of the channel, Q's the mirror of I's
        for channel in "iq":
            net = f"cm_{channel}"
            if channel == "i":
                ends = [x for _, x in array.links[net]]
                steps = range(int(min(ends) / GRID), int(max(ends) / GRID) + 1)
                x = free_place(sorted((step * GRID for step in steps), key=lambda x: abs(x - centre)), taken,
                               CM_RISER / 2, 0.4)
                cm_x = x
            else:
                x = self.mirror(cm_x)
            ys = tracks_of(net)
            line = box(cell, MET4, x - CM_RISER / 2, min(y1 for _, y1, _ in ys), x + CM_RISER / 2,
                       max(y2 for _, _, y2 in ys))
            for gap, y1, y2 in ys:
                via_stack(cell, x - CM_RISER / 2, y1, x + CM_RISER / 2, y2, 3, 4)
                joins[net].append((gap, x, CM_RISER / 2))
            label(cell, MET4, net, *middle(line))

        self.draw_tracks(array, joins)
        left = self.draw_gates(array)
        left = min(left, tail_box[0], bottom_box[0]) - RING_GAP
        right = self.mirror(left)
        low, high = -RING_GAP, top_box[3] + RING_GAP
        self.box = (left - RING, low - RING, right + RING, high + RING)
        self.groups = {"tail sinks": tail_box, "input pair, lower half": bottom_box, "input pair, upper half": top_box}
        draw_ring(cell, left, low, right, high)
        tap_strip(cell, left, strip, right, strip + RING)
        tap_strip(cell, left, top_strip, right, top_strip + RING)
        self.tie_dummy_rows(array, strip + RING, top_strip)
        self.tie_vss_tracks(array, left, right)

        # a p-tap across each switch zone, just above the switches, for latch-up
        for _, zone in array.gaps:
            if zone:
                y = zone.bottom + zone.tap
                box(cell, TAP, left - RING, y, right + RING, y + ZONE_TAP)
                box(cell, PSDM, left - RING, y - 0.125, right + RING, y + ZONE_TAP + 0.125)
                box(cell, LI, left - RING, y, right + RING, y + ZONE_TAP)
                cuts(cell, LICON, 0.17, 0.17, left + 0.3, y, right - 0.3, y + ZONE_TAP, 0.12)
        label(cell, MET1, "vss", left - RING / 2, (low + high) / 2)

    def draw_tracks(self, array, joins):
        """Each track from its first to its last connection; vss tracks across to the ring."""
        cell = self.cell
        for gap, (tracks, _) in enumerate(array.gaps):
            for net, y1, y2 in tracks:
                if net == "vss":
                    box(cell, MET3, array.left - 1.2, y1, array.right + 1.2, y2)
                    continue
                points = [(x, STUB.get(base(net), NARROW_STUB) / 2) for link_gap, x in array.links.get(net, [])
                          if link_gap == gap]
                points += [(x, half) for join_gap, x, half in joins.get(net, []) if join_gap == gap]
                x1 = min(x - half for x, half in points)
                x2 = max(x + half for x, half in points)
                track = box(cell, MET3, x1, y1, x2, y2)
                if base(net) in CRITICAL:
                    self.straps.append((net, MET3, *track))

    def draw_gates(self, array):
        """Gate tracks across the zones from their met3 buses left of the array; returns the buses' left edge."""
        cell = self.cell
        tracks = {}
        for _, zone in array.gaps:
            if zone:
                for gate in zone.gates:
                    tracks.setdefault(gate, []).append(zone.gate_track(gate))
        left = array.left
        for index, gate in enumerate(self.design.gates):
            if gate not in tracks:
                continue
            x2 = array.left - BUS_GAP - index * (BUS + BUS_SPACE)
            x1 = x2 - BUS
            for y1, y2 in tracks[gate]:
                box(cell, MET2, x1, y1, array.right, y2)
                # a gate track is narrower than a via2 with its enclosure, so the via lands on a pad
                via_stack(cell, x1, y1 - 0.03, x2, y2 + 0.03, 2, 3)
            ys = [y for pair in tracks[gate] for y in pair]
            box(cell, MET3, x1, min(ys) - 0.03, x2, max(ys) + 0.03)
            label(cell, MET3, gate, (x1 + x2) / 2, ys[0])
            left = min(left, x1)
        return left

    def tie_dummy_rows(self, array, ring_low, ring_high):
        """Both heads of every dummy row unit to the ring, over the unit; narrower than wide metal."""
        for column in range(array.columns):
            x = array.column_x(column) + UNIT_W / 2
            box(self.cell, MET1, x - 1.0, array.row_y[0], x + 1.0, ring_high)
            box(self.cell, MET1, x - 1.0, ring_low, x + 1.0, array.row_y[-1] + UNIT_H)

    def tie_vss_tracks(self, array, left, right):
        """vss tracks down to met2 beside the array, under the gate buses, and to the ring."""
        for tracks, _ in array.gaps:
            for net, y1, y2 in tracks:
                if net != "vss":
                    continue
                for x1, x2, ring in ((array.left - 1.2, array.left - 0.4, left - RING),
                                     (array.right + 0.4, array.right + 1.2, right + RING)):
                    via_stack(self.cell, x1, y1, x2, y2, 2, 3)
                    box(self.cell, MET2, min(x1, ring), y1, max(x2, ring), y2)
                for x1, x2 in ((left - RING, left), (right, right + RING)):
                    via_stack(self.cell, x1, y1, x2, y2, 1, 2)


def build(design=None):
    layout = Layout(design)
    return layout.library, layout


# reports

def strap_report(straps, stacks, nets):
    """Drawn resistance of each source net's shared straps, I against Q: squares along the long side, plus cuts.

    The shared straps are those that the strings' currents pass on their way together: the
    pair's straps with their via stacks, the spine, the tracks and their junctions. The sum
    treats them as in series, a bound that serves to compare the twins. The stubs, one for
    each string end, lie in parallel, and effective_report counts them.
    """
    totals = {}
    for net, layer, x1, y1, x2, y2 in straps:
        length, width = max(x2 - x1, y2 - y1), min(x2 - x1, y2 - y1)
        totals[net] = totals.get(net, 0.0) + SHEET[layer] * length / width
    for net, ohm in stacks:
        totals[net] = totals.get(net, 0.0) + ohm
    worst = 0.0
    print("strap     I ohm    Q ohm   I-Q ohm")
    for name in nets:
        r_i, r_q = totals.get(name + "_i", 0.0), totals.get(name + "_q", 0.0)
        worst = max(worst, abs(r_i - r_q))
        print(f"{name:6s} {r_i:8.3f} {r_q:8.3f} {r_i - r_q:9.4f}")
    print(f"largest I-Q difference {worst:.4f} ohm")
    return worst


def effective_report(networks, nets, half_ohm):
    """Effective series resistance of each source net at +12 dB, I against Q.

    Returns the largest resistance and the largest I-Q difference.
    """
    values = {net: network.resistance() for net, network in networks.items()}
    largest = difference = 0.0
    print(f"effective series resistance at +12 dB (R_S4/2 = {half_ohm:.2f} ohm)")
    print("net       I ohm    Q ohm   I-Q ohm   largest % of R_S4/2")
    for name in nets:
        r_i, r_q = values[name + "_i"], values[name + "_q"]
        largest = max(largest, r_i, r_q)
        difference = max(difference, abs(r_i - r_q))
        print(f"{name:6s} {r_i:8.4f} {r_q:8.4f} {r_i - r_q:9.4f}   {100 * max(r_i, r_q) / half_ohm:6.3f}")
    return largest, difference


LIMIT_OHM = 0.2
LIMIT_SHARE = 0.01


def main():
    layout = Layout()
    out = ROOT / "build" / "gds" / "gain_array.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.library.write_gds(out)
    (x1, y1), (x2, y2) = layout.library.top_level()[0].bounding_box()
    units = sum(1 for _ in layout.array.units())
    dummies = len(layout.array.grid.dummies)
    print(f"wrote {out}: {x2 - x1:.1f} x {y2 - y1:.1f} um, {(x2 - x1) * (y2 - y1) / 1e6:.4f} mm2, "
          f"{units} units ({dummies} dummies)")
    worst = strap_report(layout.straps, layout.stacks, CRITICAL)
    half_ohm = layout.design.half_ohm()
    largest, difference = effective_report(layout.networks, CRITICAL, half_ohm)
    status = 0
    if worst > LIMIT_OHM or difference > LIMIT_OHM:
        print(f"error: an I-Q strap difference of {max(worst, difference):.3f} ohm exceeds {LIMIT_OHM} ohm",
              file=sys.stderr)
        status = 1
    if largest > LIMIT_SHARE * half_ohm:
        print(f"error: an effective strap resistance of {largest:.3f} ohm exceeds {100 * LIMIT_SHARE:.0f} % "
              f"of R_S4/2", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
