#!/usr/bin/env python3
"""Solve the degeneration segments of IQVGA from the gain plan and check the netlists at every corner."""

import argparse
import dataclasses
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import res_unit  # noqa: E402
import tables  # noqa: E402

NETLIST = kit.ROOT / "netlist"
EXTRACTED = kit.ROOT / "build" / "extracted" / "gain_array.spice"
EXTRACT_COMMAND = "signoff extract signoff/gain_array.toml gain_array"
# I's pair sources in the extracted array; Q's mirror them
SOURCE_NETS = ("xcore_i_sp", "xcore_i_sn")
OUTPUT_NETS = ("dp_i", "dn_i")
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
KIT_PREFIX = "sky130_fd_pr__"
UNIT_MODEL = KIT_PREFIX + "res_high_po"

SPOT = 100e6
STEP_DB = 3.0
CODES = 5
INPUT_CM = 1.05
MIXER_HALF = 1e3
GRID = 0.25
LEG_UNITS = 2
DLEG_UNITS = 4
# one switch finger of this width per quarter-unit of half conductance
FINGER = 2.4
# the one segment whose strings the array may draw singly
LONE_SEGMENT = 4

# design targets
STEP_ERROR_MAX = 0.1
TAIL_RATIO_MIN = 10.0
LOAD_RATIO_MIN = 20.0
TAIL_VDSAT_MAX = {"ss_cold": 0.12, "ss_hot": 0.13, "ff_hot": 0.15}
SOURCE_MIN = {"ss_cold": 0.33, "ss_hot": 0.38, "ff_hot": 0.40}

# image-rejection rows kept at their budget figures
TAIL_SIGMA = 0.0015
OTHER_SIGMA = 0.0010
PHASE_SIGMA_DEG = 0.04
SYSTEMATIC_GAIN = 0.006
SYSTEMATIC_PHASE_DEG = 0.2
IRR_ROW_DB = 35.0
IRR_DESIGN_DB = 40.0


# small pure helpers

def parallel(*impedances):
    """Return the parallel combination of impedances (real or complex)."""
    return 1 / sum(1 / value for value in impedances)


def round_to_grid(value, grid=GRID):
    """Round half up to the nearest multiple of grid."""
    return grid * math.floor(value / grid + 0.5)


def grid_segments(totals, grid=GRID):
    """Return the half conductances of S0..S4 from cumulative targets rounded to the grid.

    The cumulative conductance of each code is rounded, not each segment, so the rounding
    errors do not pile up toward the top code. Raise if a segment comes out empty.
    """
    rounded = [round_to_grid(total, grid) for total in totals]
    halves = [rounded[0]] + [high - low for low, high in zip(rounded, rounded[1:])]
    if any(half < grid / 2 for half in halves):
        raise ValueError(f"a segment rounds to nothing: {halves}")
    return halves


def legs_and_dlegs(conductance, lone=False):
    """Return (legs, dlegs) of one half of a segment.

    The array draws the strings two to a column, one in each band, so legs of 2 units come in
    pairs and the quarters left over go to dlegs of 4 units. Only the segment of LONE_SEGMENT may
    end in a lone string (lone=True), so there the legs take all they can.
    """
    quarters = round(conductance * 4)
    if not math.isclose(quarters, conductance * 4, abs_tol=1e-9) or quarters < 1:
        raise ValueError(f"{conductance} unit conductances is not a positive multiple of 0.25")
    if lone:
        return quarters // 2, quarters % 2
    return 2 * (quarters // 4), quarters % 4


def conductance_sigma(branches, unit_sigma):
    """Relative sigma of the conductance of parallel branches, each a number of units in series."""
    total = sum(1 / units for units in branches)
    variance = sum((1 / units) ** 2 * unit_sigma ** 2 / units for units in branches)
    return math.sqrt(variance) / total


def irr_db(epsilon, phi):
    """Image rejection in dB for gain error epsilon and phase error phi (rad)."""
    ratio = 1 + epsilon
    numerator = 1 + ratio ** 2 + 2 * ratio * math.cos(phi)
    denominator = 1 + ratio ** 2 - 2 * ratio * math.cos(phi)
    return 10 * math.log10(numerator / denominator)


def steps_db(gains):
    """Return the steps in dB between consecutive gain magnitudes."""
    levels = [20 * math.log10(abs(value)) for value in gains]
    return [high - low for low, high in zip(levels, levels[1:])]


def verdict(ok):
    return "meets" if ok else "misses"


# netlist reading

def spice_number(text):
    """Return the value of a SPICE number such as 5.5e-15, 5.5f or 12fF."""
    lowered = text.lower()
    for length in range(len(lowered), 0, -1):
        try:
            value = float(lowered[:length])
        except ValueError:
            continue
        rest = lowered[length:]
        if not rest:
            return value
        if rest.startswith("meg"):
            return value * 1e6
        if rest[0] in SUFFIXES and (len(rest) == 1 or rest[1:].isalpha()):
            return value * SUFFIXES[rest[0]]
        break
    raise ValueError(f"{text!r} is not a SPICE number")


def net_capacitance(path, nets):
    """Return {net: total capacitance in F} from the capacitors of an extracted netlist.

    A coupling capacitor counts whole on each of its nets. A net without a capacitor fails, so
    a renamed net is not read as zero.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing; `{EXTRACT_COMMAND}` writes it")
    totals = dict.fromkeys(nets, 0.0)
    counts = dict.fromkeys(nets, 0)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split()
        if not tokens or tokens[0][0] not in "cC":
            continue
        if len(tokens) < 4:
            raise ValueError(f"{path}:{number}: capacitor line has {len(tokens)} fields")
        value = spice_number(tokens[3])
        for node in set(tokens[1:3]):
            if node in totals:
                totals[node] += value
                counts[node] += 1
    empty = [net for net, count in counts.items() if not count]
    if empty:
        raise ValueError(f"{path}: no capacitor on {', '.join(empty)}")
    return totals


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


def read_cells(path):
    """Return {subckt name: {instance name: Instance}} for the x instances of a SPICE file."""
    joined = []
    for line in Path(path).read_text().splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    cells = {}
    current = None
    for line in joined:
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(tokens[1], {})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            positional = [token for token in tokens[1:] if "=" not in token]
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            current[tokens[0]] = Instance(tokens[0], positional[:-1], positional[-1], params)
    return cells


def find(cells, cell, name):
    try:
        return cells[cell][name]
    except KeyError:
        raise KeyError(f"{name} not found in subckt {cell}") from None


@dataclass
class Mos:
    kind: str
    width: float
    length: float
    fingers: int
    params: dict

    def line(self, name, drain, gate, source, body):
        values = " ".join(f"{key}={value}" for key, value in self.params.items())
        return f"{name} {drain} {gate} {source} {body} {KIT_PREFIX}{self.kind} {values}"


def mos(instance):
    if not instance.model.startswith(KIT_PREFIX):
        raise ValueError(f"{instance.name} is not a kit device ({instance.model})")
    params = instance.params
    return Mos(instance.model[len(KIT_PREFIX):], float(params["w"]), float(params["l"]),
               int(params.get("nf", 1)), dict(params))


def series_units(cells, cell):
    """Return how many unit resistors a branch subckt puts in series."""
    units = [item for item in cells[cell].values() if item.model == UNIT_MODEL]
    others = [item.name for item in cells[cell].values() if item.model != UNIT_MODEL]
    if not units or others:
        raise ValueError(f"subckt {cell} is not a chain of unit resistors")
    for item in units:
        if not (math.isclose(float(item.params["w"]), res_unit.UNIT_W)
                and math.isclose(float(item.params["l"]), res_unit.UNIT_L)):
            raise ValueError(f"{cell}.{item.name} is not the w={res_unit.UNIT_W:g} l={res_unit.UNIT_L:g} unit")
    return len(units)


def branches_between(cells, cell, ends):
    """Return the series unit counts of every branch subckt joining the two nodes of ends."""
    found = []
    for item in cells[cell].values():
        if item.model in cells and set(item.nodes[:2]) == set(ends):
            found.append(series_units(cells, item.model))
    return found


@dataclass
class Segment:
    name: str
    branches: list
    switch: Mos

    @property
    def conductance(self):
        return sum(1 / units for units in self.branches)


@dataclass
class Design:
    segments: list
    load_branches: list
    pair: Mos
    tail: Mos
    load: list
    follower: Mos
    sink: Mos

    @property
    def load_half(self):
        """R_L/2 in units."""
        return 1 / sum(1 / units for units in self.load_branches)


def read_segment(cells, cell):
    """A segment of parallel strings, each with its own midpoint switch, as one equivalent half and switch.

    The strings' midpoints sit at one potential, so their switches act as one device of the
    summed width.
    """
    half_a, half_b, switches = [], [], []
    for item in cells[cell].values():
        half_a += branches_between(cells, item.model, ("a", "ma"))
        half_b += branches_between(cells, item.model, ("mb", "b"))
        switches.append(mos(find(cells, item.model, "xsw")))
    half_a, half_b = sorted(half_a), sorted(half_b)
    if half_a != half_b or not half_a:
        raise ValueError(f"{cell}: halves differ or are empty ({half_a} against {half_b})")
    kinds = {(switch.kind, switch.length) for switch in switches}
    if len(kinds) != 1:
        raise ValueError(f"{cell}: its strings' switches differ in kind or length")
    params = dict(switches[0].params)
    for key in ("w", "nf", "ad", "as", "pd", "ps"):
        if key in params:
            params[key] = f"{sum(float(switch.params[key]) for switch in switches):g}"
    return Segment(cell, half_a, mos(Instance("xsw", [], KIT_PREFIX + switches[0].kind, params)))


def read_design():
    array = read_cells(NETLIST / "gain_array.spice")
    segments = []
    for index in range(CODES):
        instance = find(array, "gain_core", f"xs{index}")
        segments.append(read_segment(array, instance.model))
    load_p = sorted(branches_between(array, "gain_core", ("dp", "cm")))
    load_n = sorted(branches_between(array, "gain_core", ("dn", "cm")))
    if load_p != load_n or not load_p:
        raise ValueError(f"R_L halves differ or are empty ({load_p} against {load_n})")

    load = read_cells(NETLIST / "load_cmfb.spice")
    follower = read_cells(NETLIST / "follower.spice")
    return Design(
        segments=segments,
        load_branches=load_p,
        pair=mos(find(array, "gain_core", "xmp")),
        tail=mos(find(array, "gain_core", "xmtp")),
        load=[mos(find(load, "load_cmfb", "xmlp")), mos(find(load, "load_cmfb", "xmcp"))],
        follower=mos(find(follower, "follower", "xmfp")),
        sink=mos(find(follower, "follower", "xmsp")),
    )


# bias point from ngspice

def device(path, kind, quantity):
    return f"@m.{path}.msky130_fd_pr__{kind}[{quantity}]"


def bias_point(design, corner):
    """Run the bias cell, one follower pair and a tail and S0 switch on a swept pair-source node.

    Return a dict of the sweep (source, tail current, tail junction capacitance, switch
    conductance) and the fixed values (vcmref, follower current and output).
    """
    raw = kit.SCRATCH / f"size_bias_{corner}.raw"
    raw.unlink(missing_ok=True)
    tail = design.tail
    switch = design.segments[0].switch
    sink = design.sink
    traces = {
        "tail": device("xtail", tail.kind, "id"),
        "junction": device("xtail", tail.kind, "capbd"),
        "switch": device("xswitch", switch.kind, "gds"),
        "sink": device("xfol.xmsp", sink.kind, "id"),
        "vcmref": "v(vcmref)",
        "out": "v(outp)",
    }
    deck = "\n".join([
        f"* bias point for the gain plan, corner {corner}",
        kit.header(corner),
        f".include {NETLIST / 'bias.spice'}",
        f".include {NETLIST / 'follower.spice'}",
        "vsupply vdd 0 dc {vdd}",
        "xbias vbn vbf vbo vcmref vdd 0 bias",
        "xfol vcmref vcmref outp outn vbf vdd 0 follower",
        f"rmixer outp outn {2 * MIXER_HALF:g}",
        "vsource src 0 dc 0.36",
        tail.line("xtail", "src", "vbn", "0", "0"),
        "vshort mid src dc 0",
        switch.line("xswitch", "mid", "vdd", "src", "0"),
        ".control",
        "set filetype=ascii",
        "save " + " ".join(traces.values()),
        "dc vsource 0.1 0.6 0.01",
        f"write {raw.name} " + " ".join(traces.values()),
        ".endc",
        ".end",
    ]) + "\n"
    kit.run(f"size_bias_{corner}.cir", deck)
    if not raw.is_file():
        raise RuntimeError(f"{raw} not written by ngspice")
    data = kit.read_raw(raw)
    missing = [trace for trace in list(traces.values()) + ["v-sweep"] if trace.lower() not in data]
    if missing:
        raise RuntimeError(f"{raw}: traces {', '.join(missing)} missing")
    values = {key: np.abs(data[trace.lower()]) for key, trace in traces.items()}
    return {
        "sweep": data["v-sweep"],
        "tail": values["tail"],
        "junction": values["junction"],
        "switch": values["switch"],
        "vcmref": float(values["vcmref"][0]),
        "sink": float(values["sink"][0]),
        "out": float(values["out"][0]),
    }


def at_sweep(bias, key, source):
    sweep = bias["sweep"]
    if not sweep[0] <= source <= sweep[-1]:
        raise ValueError(f"pair source {source:.3f} V is outside the swept {sweep[0]:g} to {sweep[-1]:g} V")
    return float(np.interp(source, sweep, bias[key]))


# device terms from the tables

def at_current(part, corner, vds, vsb, current):
    """Return the table quantities of a device at a drain current, bisecting on VGS."""
    density = current / part.width
    axis = tables.load(corner).vgs
    low, high = float(axis[0]), float(axis[-1])
    top = tables.at_vgs(part.kind, part.length, corner, vds, vsb, vgs=high)["id_w"]
    if density > top:
        raise ValueError(f"{part.kind} L={part.length:g} cannot carry {density * 1e6:.2f} uA/um "
                         f"at VDS = {vds:.3f} V in the table")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if tables.at_vgs(part.kind, part.length, corner, vds, vsb, vgs=middle)["id_w"] < density:
            low = middle
        else:
            high = middle
    return tables.at_vgs(part.kind, part.length, corner, vds, vsb, vgs=0.5 * (low + high))


@dataclass
class Terms:
    corner: str
    vdd: float
    unit: float
    tail_current: float
    follower_current: float
    vcmref: float
    source: float
    pair_vds: float
    gm: float
    n: float
    pair_ro: float
    tail_vdsat: float
    tail_ro: float
    tail_cap: float
    # extracted wiring on each pair source, in parallel with the tail
    wiring_cap: float
    z_tail: complex
    load_vsd: float
    load_ro: float
    follower_gain: float
    # on-resistance times width of the midpoint switches (ohm um)
    switch_ohm_um: float


def device_terms(design, corner, bias, wiring_cap):
    """Return the terms of the gain expression at one corner, with wiring_cap (F) on each pair source."""
    process, temperature, vdd, rescap = kit.corner(corner)
    head, body = res_unit.unit(res_unit.UNIT_W, res_unit.UNIT_L, temperature, rescap, process)
    vcmref = bias["vcmref"]

    # pair source, where the tail current and the pair VGS agree
    source = 0.36
    for _ in range(50):
        current = at_sweep(bias, "tail", source)
        pair = at_current(design.pair, corner, vcmref - source, source, current)
        updated = INPUT_CM - pair["vgs"]
        if abs(updated - source) < 1e-7:
            break
        source = updated
    else:
        raise RuntimeError(f"{corner}: pair source voltage did not settle")
    current = at_sweep(bias, "tail", source)
    pair = at_current(design.pair, corner, vcmref - source, source, current)

    # The table's drain junction belongs to its own single 10 um finger, so the tail's
    # junction comes from ngspice with the netlist's diffusion and the rest from the table.
    tail = at_current(design.tail, corner, source, 0.0, current)
    tail_ro = 1 / (tail["gds_id"] * current)
    tail_cap = (tail["cdd_w"] - tail["cjd_w"]) * design.tail.width + at_sweep(bias, "junction", source)
    z_tail = 1 / (1 / tail_ro + 2j * math.pi * SPOT * (tail_cap + wiring_cap))

    # both load devices taken as one at their common density
    load_vsd = vdd - vcmref
    load_width = sum(part.width for part in design.load)
    if len({part.length for part in design.load}) != 1 or len({part.kind for part in design.load}) != 1:
        raise ValueError("load devices differ in kind or length")
    combined = Mos(design.load[0].kind, load_width, design.load[0].length, 1, {})
    load = at_current(combined, corner, load_vsd, 0.0, current)
    load_ro = 1 / (load["gds_id"] * current)

    follower_current = bias["sink"]
    out = bias["out"]
    follower = at_current(design.follower, corner, vdd - out, 0.0, follower_current)
    sink = at_current(design.sink, corner, out, 0.0, follower_current)
    gm_follower = follower["gm_id"] * follower_current
    follower_gain = gm_follower / (gm_follower + (follower["gds_id"] + sink["gds_id"]) * follower_current
                                   + 1 / MIXER_HALF)

    switch = design.segments[0].switch
    return Terms(
        corner=corner, vdd=vdd, unit=head + body, tail_current=current,
        follower_current=follower_current, vcmref=vcmref, source=source, pair_vds=vcmref - source,
        gm=pair["gm_id"] * current, n=1 + pair["gmbs_gm"], pair_ro=1 / (pair["gds_id"] * current),
        tail_vdsat=tail["vdsat"], tail_ro=tail_ro, tail_cap=tail_cap, wiring_cap=wiring_cap, z_tail=z_tail,
        load_vsd=load_vsd, load_ro=load_ro, follower_gain=follower_gain,
        switch_ohm_um=switch.width / at_sweep(bias, "switch", source),
    )


# gain expression

def half_degeneration(terms, halves, widths, resistor_scale=1.0):
    """Half-circuit impedance of the active segments, each half in series with half its switch."""
    return parallel(*[resistor_scale * terms.unit / half + terms.switch_ohm_um / width / 2
                      for half, width in zip(halves, widths)])


def pair_output(terms, z_source):
    """Output resistance r_od of one pair device over its degeneration."""
    return terms.pair_ro + z_source * (1 + terms.n * terms.gm * terms.pair_ro)


def gain(terms, z_half, load_half, load_scale=1.0, pair=True):
    """A = A_f (R_L || 2 r_out) / (2/gm + 2 n Z_s), Z_s = Z_half || Z_t, r_out = r_op || r_od.

    With pair=False r_out is r_op alone. The pair's r_od falls from about 70 kohm at code 0
    to 16 kohm at code 4 at tt, so leaving it out makes every step about 0.1 dB too large.
    """
    z_source = parallel(z_half, terms.z_tail)
    output = terms.load_ro
    if pair:
        output = parallel(output, pair_output(terms, z_source))
    load = parallel(2 * load_scale * load_half * terms.unit, 2 * output)
    return terms.follower_gain * load / (2 / terms.gm + 2 * terms.n * z_source)


def code_gains(terms, halves, widths, load_half, pair=True):
    return [gain(terms, half_degeneration(terms, halves[:code + 1], widths[:code + 1]), load_half, pair=pair)
            for code in range(CODES)]


def scaled_widths(halves):
    return [FINGER * 4 * half for half in halves]


def solve_total(terms, target, load_half):
    """Return the cumulative half conductance whose gain magnitude is target, switches scaled with it."""
    series = terms.unit + terms.switch_ohm_um / (4 * FINGER) / 2

    def magnitude(total):
        return abs(gain(terms, series / total, load_half))

    low, high = 0.01, 1e4
    if not magnitude(low) < target < magnitude(high):
        raise ValueError(f"gain {20 * math.log10(target):.2f} dB is out of reach at {terms.corner}")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if magnitude(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


@dataclass
class Solution:
    offset: float
    totals: list
    halves: list
    steps: list

    @property
    def worst(self):
        return max(abs(step - STEP_DB) for step in self.steps)

    @property
    def rms(self):
        return math.sqrt(sum((step - STEP_DB) ** 2 for step in self.steps) / len(self.steps))


def solve(terms, load_half, offset):
    targets = [10 ** ((offset + STEP_DB * code) / 20) for code in range(CODES)]
    totals = [solve_total(terms, target, load_half) for target in targets]
    halves = grid_segments(totals)
    steps = steps_db(code_gains(terms, halves, scaled_widths(halves), load_half))
    return Solution(offset, totals, halves, steps)


def search(terms, load_half, span, resolution):
    """Solve and round for code-0 targets over +/-span dB, skipping targets where a segment rounds away."""
    count = int(round(span / resolution))
    results = []
    for index in range(-count, count + 1):
        try:
            results.append(solve(terms, load_half, resolution * index))
        except ValueError:
            continue
    if not results:
        raise ValueError("no code-0 target in the search gives a usable grid")
    return results


def best_of(results):
    """The least worst step error, then the least RMS error, then the target nearest 0 dB."""
    return min(results, key=lambda item: (round(item.worst, 6), round(item.rms, 6), abs(item.offset)))


# one channel in ngspice

def channel_gains(corner, wiring):
    """Gain in dB at 100 MHz of one channel built from the netlist cells, for codes 0 to 4.

    wiring maps the extracted nets of SOURCE_NETS and OUTPUT_NETS to their capacitance, which
    is put to ground on the schematic's own nodes.
    """
    _, _, vdd, _ = kit.corner(corner)
    wires = []
    for line in (NETLIST / "iqvga.spice").read_text().splitlines():
        tokens = line.split()
        if len(tokens) == 4 and tokens[0].lower().startswith("cw_"):
            nodes = tokens[1:3]
            if any(node.endswith("_q") for node in nodes):
                continue
            nodes = ["0" if node == "vss" else node.removesuffix("_i") for node in nodes]
            wires.append(f"{tokens[0].removesuffix('_i')} {nodes[0]} {nodes[1]} {tokens[3]}")
    if not wires:
        raise ValueError("no wire loads found in netlist/iqvga.spice")

    lines = [f"* one channel at 100 MHz, corner {corner}", kit.header(corner)]
    lines += [f".include {NETLIST / name}.spice" for name in ("bias", "gain_array", "load_cmfb", "follower")]
    lines += [
        "vsupply vdd 0 dc {vdd}",
        "xbias vbn vbf vbo vcmref vdd 0 bias",
        "xcore inp inn dp dn cm g1 g2 g3 g4 vbn vdd 0 gain_core",
        "xload dp dn cm vcmref vbo vdd 0 load_cmfb",
        "xfol dp dn outp outn vbf vdd 0 follower",
        f"vsp sp 0 dc {INPUT_CM:g} ac 0.5",
        f"vsn sn 0 dc {INPUT_CM:g} ac -0.5",
        "rsp sp inp 50",
        "rsn sn inn 50",
        "clp outp 0 300f",
        "cln outn 0 300f",
        f"rmixer outp outn {2 * MIXER_HALF:g}",
    ]
    lines += [f"vg{pin} g{pin} 0 dc 0" for pin in range(1, 5)]
    lines += wires
    # extracted wiring, on the core's own source nodes
    nodes = dict(zip(SOURCE_NETS + OUTPUT_NETS, ("xcore.sp", "xcore.sn", "dp", "dn")))
    lines += [f"cx_{name} {node} 0 {wiring[name]:.6g}" for name, node in nodes.items()]
    lines += [".control"]
    for code in range(CODES):
        if code:
            lines.append(f"alter vg{code} dc = {vdd:g}")
        lines += [
            f"ac lin 1 {SPOT:g} {SPOT:g}",
            "let gain_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))",
            "print gain_db",
        ]
    lines += [".endc", ".end"]
    output = kit.run(f"size_channel_{corner}.cir", "\n".join(lines) + "\n")
    values = [float(line.split("=")[1]) for line in output.splitlines() if line.startswith("gain_db =")]
    if len(values) != CODES:
        raise RuntimeError(f"size_channel_{corner}: {len(values)} gains printed, expected {CODES}")
    return values


# report

def print_terms(all_terms, design):
    s0 = design.segments[0]
    typical = all_terms["tt"]
    print("Bias point (ngspice: bias cell, follower pair, and a tail and the S0 switch on the pair source)")
    print(f"{'corner':8s} {'R_unit':>7s} {'I_tail':>7s} {'scale':>6s} {'I_fol':>6s} {'vcmref':>7s} "
          f"{'V_S':>6s} {'VDS_p':>6s} {'VSD_l':>6s}")
    print(f"{'':8s} {'(ohm)':>7s} {'(mA)':>7s} {'':>6s} {'(mA)':>6s} {'(V)':>7s} {'(V)':>6s} {'(V)':>6s} "
          f"{'(V)':>6s}")
    for corner, terms in all_terms.items():
        print(f"{corner:8s} {terms.unit:7.1f} {terms.tail_current * 1e3:7.3f} "
              f"{terms.tail_current / typical.tail_current:6.3f} {terms.follower_current * 1e3:6.3f} "
              f"{terms.vcmref:7.3f} {terms.source:6.3f} {terms.pair_vds:6.3f} {terms.load_vsd:6.3f}")

    print("\nDevice terms (gm/ID tables) and the S0 switch (ngspice); |Z_t| includes the source wiring")
    print(f"{'corner':8s} {'gm':>6s} {'n':>6s} {'VDSAT_t':>7s} {'r_o,t':>6s} {'C_d,t':>6s} {'|Z_t|':>6s} "
          f"{'r_op':>6s} {'A_f':>7s} {'Ron S0':>7s} {'Ron/R':>6s}")
    print(f"{'':8s} {'(mS)':>6s} {'':>6s} {'(mV)':>7s} {'(k)':>6s} {'(fF)':>6s} {'(k)':>6s} {'(k)':>6s} "
          f"{'':>7s} {'(ohm)':>7s} {'(%)':>6s}")
    for corner, terms in all_terms.items():
        ron = terms.switch_ohm_um / s0.switch.width
        print(f"{corner:8s} {terms.gm * 1e3:6.2f} {terms.n:6.3f} {terms.tail_vdsat * 1e3:7.1f} "
              f"{terms.tail_ro / 1e3:6.2f} {terms.tail_cap * 1e15:6.0f} {abs(terms.z_tail) / 1e3:6.2f} "
              f"{terms.load_ro / 1e3:6.2f} {terms.follower_gain:7.4f} {ron:7.1f} "
              f"{100 * ron / (2 * terms.unit / s0.conductance):6.2f}")
    print("\nDesign ratios at every corner")
    print(f"{'corner':8s} {'|Z_t|/(R_S0/2)':>15s} {'(>= 10)':>8s} {'r_op/(R_L/2)':>13s} {'(>= 20)':>8s} "
          f"{'tail VDSAT':>11s} {'pair source':>12s}")
    for corner, terms in all_terms.items():
        tail_ratio = abs(terms.z_tail) / (terms.unit / s0.conductance)
        load_ratio = terms.load_ro / (design.load_half * terms.unit)
        vdsat_note = "no limit"
        if corner in TAIL_VDSAT_MAX:
            limit = TAIL_VDSAT_MAX[corner]
            vdsat_note = f"{verdict(terms.tail_vdsat <= limit)} {limit:.2f}"
        source_note = "no limit"
        if corner in SOURCE_MIN:
            limit = SOURCE_MIN[corner]
            source_note = f"{verdict(terms.source >= limit)} {limit:.2f}"
        print(f"{corner:8s} {tail_ratio:15.2f} {verdict(tail_ratio >= TAIL_RATIO_MIN):>8s} "
              f"{load_ratio:13.2f} {verdict(load_ratio >= LOAD_RATIO_MIN):>8s} "
              f"{vdsat_note:>11s} {source_note:>12s}")
    tail_misses = [c for c, t in all_terms.items() if abs(t.z_tail) / (t.unit / s0.conductance) < TAIL_RATIO_MIN]
    load_misses = [c for c, t in all_terms.items() if t.load_ro / (design.load_half * t.unit) < LOAD_RATIO_MIN]
    if tail_misses:
        print(f"|Z_t| >= 10 R_S0/2 misses at {', '.join(tail_misses)}")
    if load_misses:
        print(f"r_op >= 20 R_L/2 misses at {', '.join(load_misses)}: the load's own output resistance "
              f"is of the order of R_L/2, so it sets much of the gain and of its spread")


def print_segments(solution, design):
    netlist = [segment.conductance for segment in design.segments]
    targets = [solution.totals[0]] + [high - low for low, high in zip(solution.totals, solution.totals[1:])]
    print(f"{'segment':8s} {'target':>7s} {'rounded':>8s} {'legs':>5s} {'dlegs':>6s} {'units/half':>11s} "
          f"{'units':>6s} {'switch w':>9s} {'nf':>4s} {'netlist':>8s} {'net w':>6s}")
    for index, (target, half, segment) in enumerate(zip(targets, solution.halves, design.segments)):
        legs, dlegs = legs_and_dlegs(half, index == LONE_SEGMENT)
        per_half = legs * LEG_UNITS + dlegs * DLEG_UNITS
        width = FINGER * 4 * half
        print(f"S{index:<7d} {target:7.3f} {half:8.2f} {legs:5d} {dlegs:6d} {per_half:11d} {2 * per_half:6d} "
              f"{width:9.1f} {round(4 * half):4d} {netlist[index]:8.2f} {segment.switch.width:6.1f}")
    total_units = 0
    for index, half in enumerate(solution.halves):
        legs, dlegs = legs_and_dlegs(half, index == LONE_SEGMENT)
        total_units += 2 * (LEG_UNITS * legs + DLEG_UNITS * dlegs)
    print(f"{'total':8s} {'':7s} {sum(solution.halves):8.2f} {'':5s} {'':6s} {'':11s} {total_units:6d} "
          f"{FINGER * 4 * sum(solution.halves):9.1f}")


def print_gains(title, gains):
    levels = [20 * math.log10(abs(value)) for value in gains]
    steps = steps_db(gains)
    print(title)
    print(f"{'code':>6s} {'gain (dB)':>10s} {'step (dB)':>10s} {'error':>7s}")
    for code, level in enumerate(levels):
        if code == 0:
            print(f"{code:6d} {level:10.3f}")
        else:
            error = steps[code - 1] - STEP_DB
            note = "" if abs(error) <= STEP_ERROR_MAX else f"  misses {STEP_ERROR_MAX:g} dB"
            print(f"{code:6d} {level:10.3f} {steps[code - 1]:10.3f} {error:+7.3f}{note}")


def mismatch_budget(terms, design, unit_sigma):
    """Print the per-code sigma of one channel's gain and the image rejection it leaves."""
    halves = [segment.conductance for segment in design.segments]
    widths = [segment.switch.width for segment in design.segments]
    load_half = design.load_half
    load_sigma = conductance_sigma(design.load_branches, unit_sigma) / math.sqrt(2)
    delta = 1e-4
    phase_3sigma = 3 * math.sqrt(2) * PHASE_SIGMA_DEG + SYSTEMATIC_PHASE_DEG

    print(f"unit sigma {100 * unit_sigma:.3f} %, R_L two halves of {sum(design.load_branches)} units "
          f"with sigma {100 * load_sigma:.3f} % in all")
    print(f"tail {100 * TAIL_SIGMA:.2f} % and other terms {100 * OTHER_SIGMA:.2f} % per channel, "
          f"phase {PHASE_SIGMA_DEG:.2f} deg per channel, systematic {100 * SYSTEMATIC_GAIN:.1f} % "
          f"and {SYSTEMATIC_PHASE_DEG:.1f} deg, at their budget figures")
    print("weights are |d ln A / d ln x| of the gain expression")
    print(f"{'code':>4s} {'R_S units':>9s} {'sigma R_S':>9s} {'w R_S':>6s} {'w R_L':>6s} {'w r_op':>6s} "
          f"{'w Z_t':>6s} {'sigma A':>8s} {'3s eps':>7s} {'eps':>6s} {'phi':>6s} {'IRR':>6s}")
    print(f"{'':4s} {'':9s} {'(%)':>9s} {'':6s} {'':6s} {'':6s} {'':6s} {'(%)':>8s} {'(%)':>7s} {'(%)':>6s} "
          f"{'(deg)':>6s} {'(dB)':>6s}")
    worst = math.inf
    heaviest_load = 0.0
    for code in range(CODES):
        active = design.segments[:code + 1]
        units = sum(2 * sum(segment.branches) for segment in active)
        segment_sigmas = [conductance_sigma(segment.branches, unit_sigma) / math.sqrt(2) for segment in active]
        conductances = [segment.conductance for segment in active]
        degeneration_sigma = (math.sqrt(sum((g * s) ** 2 for g, s in zip(conductances, segment_sigmas)))
                              / sum(conductances))

        def level(varied=terms, resistor_scale=1.0, load_scale=1.0):
            z_half = half_degeneration(varied, halves[:code + 1], widths[:code + 1], resistor_scale)
            return math.log(abs(gain(varied, z_half, load_half, load_scale)))

        base = level()
        weight_source = abs(level(resistor_scale=1 + delta) - base) / delta
        weight_load = abs(level(load_scale=1 + delta) - base) / delta
        weight_output = abs(level(dataclasses.replace(terms, load_ro=terms.load_ro * (1 + delta))) - base) / delta
        weight_tail = abs(level(dataclasses.replace(terms, z_tail=terms.z_tail * (1 + delta))) - base) / delta
        heaviest_load = max(heaviest_load, weight_output)
        channel = math.sqrt((weight_source * degeneration_sigma) ** 2 + (weight_load * load_sigma) ** 2
                            + TAIL_SIGMA ** 2 + OTHER_SIGMA ** 2)
        epsilon_3sigma = 3 * math.sqrt(2) * channel
        epsilon = epsilon_3sigma + SYSTEMATIC_GAIN
        rejection = irr_db(epsilon, math.radians(phase_3sigma))
        worst = min(worst, rejection)
        print(f"{code:4d} {units:9d} {100 * degeneration_sigma:9.3f} {weight_source:6.3f} {weight_load:6.3f} "
              f"{weight_output:6.3f} {weight_tail:6.3f} {100 * channel:8.3f} {100 * epsilon_3sigma:7.3f} "
              f"{100 * epsilon:6.3f} {phase_3sigma:6.3f} {rejection:6.1f}")
    print(f"worst {worst:.1f} dBc: {verdict(worst >= IRR_DESIGN_DB)} the {IRR_DESIGN_DB:g} dBc design point, "
          f"{verdict(worst >= IRR_ROW_DB)} the {IRR_ROW_DB:g} dBc row")
    match = OTHER_SIGMA / heaviest_load
    print(f"r_op weighs up to {heaviest_load:.2f} (about 0.05 at r_op = 20 R_L/2), so the "
          f"{100 * OTHER_SIGMA:.2f} % row needs the load's gds to match within {100 * match:.2f} %")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--span", type=float, default=0.5, help="code-0 target search, +/- dB (default 0.5)")
    parser.add_argument("--resolution", type=float, default=0.01, help="search step in dB (default 0.01)")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED,
                        help=f"extracted gain array for the source wiring (default {EXTRACTED.relative_to(kit.ROOT)})")
    args = parser.parse_args()

    try:
        design = read_design()
        wiring = net_capacitance(args.extracted, SOURCE_NETS + OUTPUT_NETS)
        wiring_cap = sum(wiring[net] for net in SOURCE_NETS) / len(SOURCE_NETS)
        all_terms = {}
        for corner in kit.CORNERS:
            bias = bias_point(design, corner)
            all_terms[corner] = device_terms(design, corner, bias, wiring_cap)
        typical = all_terms["tt"]
        load_half = design.load_half
        results = search(typical, load_half, args.span, args.resolution)
        simulated = channel_gains("tt", wiring)
    except (FileNotFoundError, KeyError, ValueError, RuntimeError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1

    netlist_halves = [segment.conductance for segment in design.segments]
    netlist_widths = [segment.switch.width for segment in design.segments]
    pair, tail, follower = design.pair, design.tail, design.follower
    print(f"pair {pair.kind} w={pair.width:g} l={pair.length:g}, tails {tail.kind} w={tail.width:g} "
          f"l={tail.length:g}, loads {design.load[0].kind} w={'+'.join(f'{p.width:g}' for p in design.load)} "
          f"l={design.load[0].length:g}, followers {follower.kind} w={follower.width:g} l={follower.length:g} "
          f"(body tied)")
    print(f"R_L/2 = {load_half:g} unit, S0..S4 half conductances "
          f"{', '.join(f'{g:g}' for g in netlist_halves)} units, switch widths "
          f"{', '.join(f'{w:g}' for w in netlist_widths)} um")
    print(f"extracted wiring from {args.extracted}: "
          f"{', '.join(f'{net} {wiring[net] * 1e15:.0f} fF' for net in SOURCE_NETS + OUTPUT_NETS)}; "
          f"{wiring_cap * 1e15:.0f} fF on each pair source in the plan")
    print()
    print_terms(all_terms, design)

    # search at tt
    best = best_of(results)
    best_offsets = [item.offset for item in results if item.halves == best.halves]
    matching = [item.offset for item in results
                if all(math.isclose(a, b) for a, b in zip(item.halves, netlist_halves))]
    print(f"\nSegment solution at tt, code-0 target searched over +/-{args.span:g} dB "
          f"in {args.resolution:g} dB steps")
    print(f"best grid from code-0 targets {min(best_offsets):+.2f} to {max(best_offsets):+.2f} dB, "
          f"worst step error {best.worst:.3f} dB, RMS {best.rms:.3f} dB; shown at {best.offset:+.2f} dB")
    print_segments(best, design)
    if matching:
        netlist_solution = next(item for item in results if item.offset == matching[0])
        print(f"the netlist grid is the rounded solution for code-0 targets {min(matching):+.2f} to "
              f"{max(matching):+.2f} dB, worst step error {netlist_solution.worst:.3f} dB, "
              f"RMS {netlist_solution.rms:.3f} dB")
    else:
        print("no code-0 target in the search rounds to the netlist grid")
    differences = [f"S{index} {ours:g} against {theirs:g}"
                   for index, (ours, theirs) in enumerate(zip(best.halves, netlist_halves))
                   if not math.isclose(ours, theirs)]
    if differences:
        print(f"the netlist differs from the best grid in {', '.join(differences)}")
    else:
        print("the netlist uses the best grid")
    proportional = all(math.isclose(w, FINGER * 4 * g) for w, g in zip(netlist_widths, netlist_halves))
    print(f"netlist switch widths {'are' if proportional else 'are not'} {FINGER:g} um per quarter-unit")

    print()
    print_gains(f"Best grid at tt ({', '.join(f'{g:g}' for g in best.halves)})",
                code_gains(typical, best.halves, scaled_widths(best.halves), load_half))
    print()
    model_tt = code_gains(typical, netlist_halves, netlist_widths, load_half)
    print_gains(f"Netlist grid at tt ({', '.join(f'{g:g}' for g in netlist_halves)})", model_tt)

    # corners
    print("\nNetlist grid at every corner, gain and steps (dB)")
    print(f"{'corner':8s} " + " ".join(f"{'code ' + str(code):>7s}" for code in range(CODES)) + "   "
          + " ".join(f"{str(code - 1) + '-' + str(code):>6s}" for code in range(1, CODES))
          + f" {'worst':>6s}")
    missed = []
    for corner, terms in all_terms.items():
        gains = code_gains(terms, netlist_halves, netlist_widths, load_half)
        levels = [20 * math.log10(abs(value)) for value in gains]
        steps = steps_db(gains)
        worst = max(abs(step - STEP_DB) for step in steps)
        if worst > STEP_ERROR_MAX:
            missed.append(corner)
        print(f"{corner:8s} " + " ".join(f"{level:7.3f}" for level in levels) + "   "
              + " ".join(f"{step:6.3f}" for step in steps) + f" {worst:6.3f}")
    if missed:
        print(f"step error <= {STEP_ERROR_MAX:g} dB misses at {', '.join(missed)}")
    else:
        print(f"step error <= {STEP_ERROR_MAX:g} dB met at every corner")

    # mismatch
    print("\nI/Q mismatch budget at tt, netlist grid")
    head, body = res_unit.unit(res_unit.UNIT_W, res_unit.UNIT_L)
    mismatch_budget(typical, design, res_unit.sigma(res_unit.UNIT_W, res_unit.UNIT_L, head, body))

    # ngspice
    print("\nModel against ngspice at tt, 100 MHz: one channel built from the netlist cells and the bias cell")
    plan_only = code_gains(typical, netlist_halves, netlist_widths, load_half, pair=False)
    levels = [20 * math.log10(abs(value)) for value in model_tt]
    plan_levels = [20 * math.log10(abs(value)) for value in plan_only]
    print(f"{'code':>4s} {'r_od':>6s} {'no r_od':>8s} {'model':>7s} {'ngspice':>8s} {'model-ngspice':>14s} "
          f"{'step':>6s} {'ngspice':>8s}")
    print(f"{'':4s} {'(k)':>6s} {'(dB)':>8s} {'(dB)':>7s} {'(dB)':>8s} {'(dB)':>14s} {'(dB)':>6s} {'(dB)':>8s}")
    for code in range(CODES):
        z_half = half_degeneration(typical, netlist_halves[:code + 1], netlist_widths[:code + 1])
        output = abs(pair_output(typical, parallel(z_half, typical.z_tail)))
        steps = ""
        if code:
            steps = f"{levels[code] - levels[code - 1]:6.3f} {simulated[code] - simulated[code - 1]:8.3f}"
        print(f"{code:4d} {output / 1e3:6.1f} {plan_levels[code]:8.3f} {levels[code]:7.3f} {simulated[code]:8.3f} "
              f"{levels[code] - simulated[code]:+14.3f} {steps}")
    print("The ngspice channel carries the extracted wiring of the pair sources and core outputs as "
          "capacitors to ground. The model leaves out the core-output and follower poles and the "
          "capacitance of the pair's own source junction and of the resistors at the pair sources, so it "
          "can sit a few tenths of a dB off in absolute gain and near 0.1 dB off on the first step.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
