"""The IP's kit devices grouped by block, and netlists with the mismatch of chosen devices held at zero.

Every SKY130 device scales its mismatch by the parameter mismatch_factor, which ngspice looks up
in the scope of the instance that calls the device, so a device called through a one-line
wrapper subcircuit that declares mismatch_factor=0 draws no mismatch. Its AGAUSS terms are still
evaluated, so the draws of every other device keep their place in the sequence.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from measure import MeasureError

# IP pins that the classification leans on
INPUTS = ("inp_i", "inn_i", "inp_q", "inn_q")
SUPPLIES = ("vdd", "vss", "0")

# blocks of whole cells; the gain array is split by connection
CELL_BLOCKS = {
    "load_cmfb": "load_cmfb",
    "follower": "followers",
    "trim_dac": "trim_dac",
    "bias": "bias",
    "pin_buffer": "pin_buffers",
}
ARRAY_CELL = "gain_array"

# the order and words of the report
LABELS = {
    "pair": "pair",
    "tails": "tails",
    "load_cmfb": "load and CMFB",
    "load_transistors": "load transistors",
    "cmfb_amplifier": "CMFB amplifier",
    "load_bias": "load bias",
    "load_resistors": "R_L",
    "degeneration": "degeneration",
    "followers": "followers and sinks",
    "trim_dac": "trim DAC",
    "bias": "bias",
    "pin_buffers": "pin buffers",
    "array_dummies": "array dummies",
    "array_other": "array, other devices",
    "top_level": "top level",
}

# wrapper instance and the kit parameter that holds each element's mismatch
WRAPPED = "xdevice"
ELEMENT_PARAMETER = {"m": "delvto", "r": "resistance", "c": "capacitance"}


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: list

    def line(self, model=None):
        return " ".join([self.name] + self.nodes + [model or self.model] + self.params)


@dataclass
class Subckt:
    name: str
    ports: list
    header: list
    body: list = field(default_factory=list)

    def text(self, body=None):
        lines = [" ".join([".subckt", self.name] + self.ports + self.header)]
        lines += [item.line() if isinstance(item, Instance) else item for item in (body or self.body)]
        lines.append(f".ends {self.name}")
        return "\n".join(lines)


@dataclass
class Leaf:
    path: tuple
    cell: str
    cell_path: tuple
    model: str
    nodes: list


@dataclass
class Netlist:
    subckts: dict
    order: list
    loose: list


# reading

def logical_lines(text):
    """Lines of a SPICE file with comments dropped and continuations joined, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s*=\s*", "=", line.lower())
        if line.startswith("+"):
            if not lines:
                raise MeasureError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_instance(line):
    tokens = line.split()
    positional = [index for index, token in enumerate(tokens) if "=" not in token]
    if len(positional) < 3 or positional != list(range(len(positional))):
        raise MeasureError(f"instance line not understood: {line!r}")
    model = positional[-1]
    return Instance(tokens[0], tokens[1:model], tokens[model], tokens[model + 1:])


def read_netlist(text):
    """Subcircuits of a netlist, in file order, and its lines outside any subcircuit."""
    subckts, order, loose = {}, [], []
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"nested .subckt {tokens[1]} inside {current.name}")
            if len(tokens) < 2:
                raise MeasureError(f".subckt without a name: {line!r}")
            ports = [token for token in tokens[2:] if "=" not in token]
            header = [token for token in tokens[2:] if "=" in token]
            current = Subckt(tokens[1], ports, header)
        elif tokens[0] == ".ends":
            if current is None:
                raise MeasureError(".ends without .subckt")
            if current.name in subckts:
                raise MeasureError(f"subcircuit {current.name} defined twice")
            subckts[current.name] = current
            order.append(current.name)
            current = None
        elif current is None:
            loose.append(line)
        elif tokens[0].startswith("x"):
            current.body.append(parse_instance(line))
        else:
            current.body.append(line)
    if current is not None:
        raise MeasureError(f"subcircuit {current.name} has no .ends")
    return Netlist(subckts, order, loose)


# hierarchy

def flatten(subckts, top, cells):
    """Every call of a subcircuit that the netlists do not define (a kit device), with its nets."""
    if top not in subckts:
        raise MeasureError(f"top subcircuit {top} not found")
    leaves = []

    def walk(name, path, nets, cell, cell_path):
        definition = subckts[name]
        for item in definition.body:
            if not isinstance(item, Instance):
                continue
            nodes = [net_name(node, path, nets) for node in item.nodes]
            here = path + (item.name,)
            if item.model in subckts:
                child = subckts[item.model]
                if len(child.ports) != len(nodes):
                    raise MeasureError(f"{'.'.join(here)} gives {len(nodes)} nodes to {item.model}, "
                                       f"which has {len(child.ports)} ports")
                inner_cell, inner_path = (item.model, here) if cell is None and item.model in cells else (cell, cell_path)
                walk(item.model, here, dict(zip(child.ports, nodes)), inner_cell, inner_path)
            else:
                leaves.append(Leaf(here, cell, cell_path, item.model, nodes))

    walk(top, (), {port: port for port in subckts[top].ports}, None, ())
    return leaves


def net_name(node, path, nets):
    if node in nets:
        return nets[node]
    if node in ("0", "gnd"):
        return "0"
    return ".".join(path + (node,))


def conducting(leaf):
    """Nodes through which a device carries signal current: a MOS's channel, a two-terminal body."""
    if "fet" in leaf.model:
        return [leaf.nodes[0], leaf.nodes[2]]
    if "res" in leaf.model or "cap" in leaf.model:
        return leaf.nodes[:2]
    return list(leaf.nodes)


def current_groups(leaves, excluded):
    """Union-find over the nets that the devices' current paths join, never through the excluded
    nets; returns the function that maps a joined net to its group."""
    parent = {}

    def find(net):
        parent.setdefault(net, net)
        while parent[net] != net:
            parent[net] = parent[parent[net]]
            net = parent[net]
        return net

    for leaf in leaves:
        nets = [node for node in conducting(leaf) if node not in excluded]
        for net in nets:
            find(net)
        for first, second in zip(nets, nets[1:]):
            parent[find(first)] = find(second)
    find.nets = parent
    return find


def classify_array(array, outside_nets, inputs=INPUTS, supplies=SUPPLIES):
    """Blocks of the gain array's devices, from their connections alone.

    The pair is every MOS with its gate on an input pin. Its channel nets that leave the array are
    the core outputs, the others its sources. The tails join a source to a supply. The other
    devices group through their current paths, never through a supply: what reaches the sources is
    the degeneration, the resistors that reach the outputs are R_L, and devices whose every node is
    a supply or a net that reaches no signal are dummies.
    """
    blocks = {}
    pair = [leaf for leaf in array if "fet" in leaf.model and leaf.nodes[1] in inputs]
    if not pair:
        raise MeasureError("no pair device found: no MOS in the array has its gate on an input pin")
    channel = {node for leaf in pair for node in (leaf.nodes[0], leaf.nodes[2])} - set(supplies)
    outputs = channel & outside_nets
    sources = channel - outputs
    if not outputs or not sources:
        raise MeasureError(f"pair nets not split into outputs {sorted(outputs)} and sources {sorted(sources)}")
    for leaf in pair:
        blocks[leaf.path] = "pair"

    rest = []
    for leaf in array:
        if leaf.path in blocks:
            continue
        ends = {leaf.nodes[0], leaf.nodes[2]} if "fet" in leaf.model else set()
        if len(ends) == 2 and ends & sources and ends & set(supplies):
            blocks[leaf.path] = "tails"
        else:
            rest.append(leaf)

    find = current_groups(rest, set(supplies))
    source_groups = {find(net) for net in sources}
    output_groups = {find(net) for net in outputs}
    if source_groups & output_groups:
        raise MeasureError("the pair's sources and outputs are joined by the array's own devices")
    joined = find.nets
    live = source_groups | output_groups | {find(net) for net in outside_nets | set(inputs) if net in joined}
    for leaf in rest:
        nets = [node for node in conducting(leaf) if node not in supplies]
        group = find(nets[0]) if nets else None
        dead = all(node in supplies or (node in joined and find(node) not in live and node not in outside_nets)
                   for node in leaf.nodes)
        if group in source_groups:
            blocks[leaf.path] = "degeneration"
        elif group in output_groups and "res" in leaf.model:
            blocks[leaf.path] = "load_resistors"
        elif dead:
            blocks[leaf.path] = "array_dummies"
        else:
            blocks[leaf.path] = "array_other"
    return blocks


def classify(leaves, array_cell=ARRAY_CELL, cell_blocks=CELL_BLOCKS, load_detail=False):
    """Block of every kit device of the IP, keyed by its path.

    With load_detail, the load cell is split three ways: the MOS whose channel reaches a core
    output (the load transistors), the devices joined by their current paths to one whose gate
    senses a net of R_L (the CMFB amplifier), and the rest (the load's bias).
    """
    array = [leaf for leaf in leaves if leaf.cell == array_cell]
    if not array:
        raise MeasureError(f"no device found in {array_cell}")
    outside = {node for leaf in leaves if leaf.cell != array_cell for node in leaf.nodes}
    blocks = classify_array(array, outside)
    for leaf in leaves:
        if leaf.cell == array_cell:
            continue
        if leaf.cell is None:
            blocks[leaf.path] = "top_level"
        else:
            blocks[leaf.path] = cell_blocks.get(leaf.cell, leaf.cell)
    if load_detail:
        blocks.update(split_load(leaves, blocks))
    return blocks


def split_load(leaves, blocks, supplies=SUPPLIES):
    """Load transistors, CMFB amplifier and load bias among the load cell's devices."""
    array_nets = {node for leaf in leaves if leaf.cell == ARRAY_CELL for node in leaf.nodes}
    outputs = {node for leaf in leaves if blocks[leaf.path] == "pair" for node in (leaf.nodes[0], leaf.nodes[2])}
    outputs &= {node for leaf in leaves if leaf.cell != ARRAY_CELL for node in leaf.nodes}
    sensed = {node for leaf in leaves if blocks[leaf.path] == "load_resistors" for node in conducting(leaf)}
    load = [leaf for leaf in leaves if blocks[leaf.path] == "load_cmfb"]
    result = {}
    rest = []
    for leaf in load:
        if "fet" in leaf.model and {leaf.nodes[0], leaf.nodes[2]} & outputs:
            result[leaf.path] = "load_transistors"
        else:
            rest.append(leaf)
    find = current_groups(rest, set(supplies) | array_nets)
    sensing = {find(net) for leaf in rest if "fet" in leaf.model and leaf.nodes[1] in sensed - outputs
               for net in conducting(leaf) if net in find.nets}
    for leaf in rest:
        groups = {find(net) for net in conducting(leaf) if net in find.nets}
        result[leaf.path] = "cmfb_amplifier" if groups & sensing else "load_bias"
    return result


def block_order(blocks):
    """Blocks present, in the report's order, any new cell last."""
    present = set(blocks.values())
    known = [name for name in LABELS if name in present]
    return known + sorted(present - set(known))


# netlists with quiet devices

class QuietWriter:
    """Rewrites the subcircuits of one netlist file so that chosen kit devices draw no mismatch.

    A cell keeps its name and ports. A subcircuit used both with and without quiet devices below
    it gets a renamed copy, so its other calls are untouched, and each quiet device is called
    through a wrapper that declares mismatch_factor=0 and holds the device with its parameters.
    """

    def __init__(self, netlist, prefix):
        self.netlist = netlist
        self.prefix = prefix
        self.variants = {}
        self.copies = []
        self.wrappers = {}

    def variant(self, name, quiet, keep_name=False):
        if not quiet:
            return name
        key = (name, frozenset(quiet))
        if key in self.variants:
            return self.variants[key]
        definition = self.netlist.subckts[name]
        new_name = name if keep_name else f"{name}__{self.prefix}_quiet{len(self.variants) + 1}"
        self.variants[key] = new_name
        names = {item.name for item in definition.body if isinstance(item, Instance)}
        unknown = {path for path in quiet if path[0] not in names}
        if unknown:
            raise MeasureError(f"{name} has no instance for the quiet paths {sorted(unknown)}")
        body = []
        for item in definition.body:
            if not isinstance(item, Instance):
                body.append(item)
            elif item.model in self.netlist.subckts:
                below = {path[1:] for path in quiet if path[0] == item.name and len(path) > 1}
                body.append(Instance(item.name, item.nodes, self.variant(item.model, below), item.params))
            elif (item.name,) in quiet:
                body.append(Instance(item.name, item.nodes, self.wrapper(item), []))
            else:
                body.append(item)
        copy = Subckt(new_name, definition.ports, definition.header, body)
        if keep_name:
            return copy
        self.copies.append(copy)
        return new_name

    def wrapper(self, instance):
        # The device's parameters are written into the wrapper as they stand. Passed on as {w},
        # they made a MOS draw once more, which shifted every later device's mismatch.
        keys = [param.split("=", 1)[0] for param in instance.params]
        if "m" in keys:
            raise MeasureError(f"{instance.name}: a multiplier m on a kit device is not handled")
        signature = (instance.model, len(instance.nodes), tuple(instance.params))
        if signature not in self.wrappers:
            name = f"quiet_{self.prefix}_{len(self.wrappers) + 1}"
            ports = [f"n{index + 1}" for index in range(len(instance.nodes))]
            device = Instance(WRAPPED, ports, instance.model, list(instance.params))
            self.wrappers[signature] = Subckt(name, ports, ["mismatch_factor=0"], [device])
        return self.wrappers[signature].name

    def text(self, quiet_by_cell):
        """The file with each listed cell rewritten in place, its copies and wrappers after it."""
        roots = {cell: self.variant(cell, quiet, keep_name=True) for cell, quiet in quiet_by_cell.items() if quiet}
        parts = list(self.netlist.loose)
        for name in self.netlist.order:
            parts.append(roots[name].text() if name in roots else self.netlist.subckts[name].text())
        parts += [copy.text() for copy in self.copies]
        parts += [wrapper.text() for wrapper in self.wrappers.values()]
        return "\n".join(parts) + "\n"


def quiet_cell_text(text, prefix, quiet_by_cell):
    """A cell file's text with the devices at the given paths (relative to each cell) quiet."""
    netlist = read_netlist(text)
    missing = [cell for cell in quiet_by_cell if cell not in netlist.subckts]
    if missing:
        raise MeasureError(f"cells {missing} not defined in their file")
    writer = QuietWriter(netlist, prefix)
    result = writer.text(quiet_by_cell)
    check = read_netlist(result)
    if set(netlist.order) - set(check.order):
        raise MeasureError("rewritten netlist lost a subcircuit")
    return result


# the kit's mismatch, element by element

def kit_elements(paths):
    """For each kit subcircuit in the files, its elements whose values carry a mismatch draw.

    A subcircuit whose text has no AGAUSS draws nothing and maps to an empty list.
    """
    elements = {}
    for path in paths:
        current, names, draws = None, [], False
        for line in logical_lines(Path(path).read_text()):
            tokens = line.split()
            if tokens[0] == ".subckt":
                current, names, draws = tokens[1], [], False
            elif tokens[0] == ".ends" and current:
                elements[current] = [(name, ELEMENT_PARAMETER[name[0]]) for name in names] if draws else []
                current = None
            elif current:
                draws = draws or "agauss" in line
                if tokens[0][0] in ELEMENT_PARAMETER:
                    names.append(tokens[0])
    return elements


def probe_names(leaf, quiet, elements, rig_instance):
    """ngspice names of a device's mismatch parameters, as @name[parameter]."""
    if leaf.model not in elements:
        raise MeasureError(f"{'.'.join(leaf.path)}: model {leaf.model} found neither in the kit nor the netlists")
    path = (rig_instance,) + leaf.path + ((WRAPPED,) if quiet else ())
    return [f"@{element[0]}.{'.'.join(path)}.{element}[{parameter}]" for element, parameter in elements[leaf.model]]
