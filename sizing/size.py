#!/usr/bin/env python3
"""Solve the gain plan of IQVGA at every corner and check it against one channel in ngspice."""

import argparse
import cmath
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
import res_unit  # noqa: E402
import tables  # noqa: E402

NETLIST = kit.ROOT / "netlist"
EXTRACTED = kit.ROOT / "build" / "extracted" / "gain_array.spice"
EXTRACT_COMMAND = "signoff extract signoff/gain_array.toml gain_array"
# I's pair sources and core outputs in the extracted array; Q's mirror them
SOURCE_NETS = ("xcore_i_sp", "xcore_i_sn")
OUTPUT_NETS = ("dp_i", "dn_i")
SUFFIXES = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
KIT_PREFIX = "sky130_fd_pr__"
UNIT_MODEL = KIT_PREFIX + "res_high_po"

SOLVE = 10e6
BAND_TOP = 200e6
STEP_DB = 3.0
CODES = 5
INPUT_CM = 1.05
MIXER_HALF = 1e3
CREST = 0.14
GATES = ("vdd", "g1", "g2", "g3", "g4")

# targets of the plan
RISE_MAX = 0.2
LOAD_RATIO_MIN = 4.0
TAIL_RATIO_MIN = 10.0
SOURCE_CAP_MAX = 0.6e-12
CORE_POLE_MIN = 600e6
CROSSOVER_RATIO_MAX = 1 / 3
TAIL_VDSAT_MAX = {"ss_cold": 0.12, "ff_hot": 0.15}

# lengths weighed in the device tables
TAIL_LENGTHS = (0.5, 0.75, 1.0)
LOAD_LENGTHS = (0.5, 0.75, 1.0)


# small pure helpers

def parallel(*impedances):
    """Parallel combination of impedances (real or complex)."""
    return 1 / sum(1 / value for value in impedances)


def steps_db(gains):
    """Steps in dB between consecutive gain magnitudes."""
    levels = [20 * math.log10(abs(value)) for value in gains]
    return [high - low for low, high in zip(levels, levels[1:])]


def spice_number(text):
    """Value of a SPICE number such as 5.5e-15, 5.5f or 12fF."""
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
    """{net: total capacitance in F} from the capacitors of an extracted netlist.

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


# netlist reading

@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


def read_cells(path):
    """{subckt name: {instance name: Instance}} for the x instances of a SPICE file."""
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
    copies: int = 1


def mos(instance):
    if not instance.model.startswith(KIT_PREFIX):
        raise ValueError(f"{instance.name} is not a kit device ({instance.model})")
    params = instance.params
    return Mos(instance.model[len(KIT_PREFIX):], float(params["w"]), float(params["l"]), int(params.get("nf", 1)),
               int(params.get("m", 1)))


def series_units(cells, cell):
    """How many array units a chain subckt puts in series."""
    units = [item for item in cells[cell].values() if item.model == UNIT_MODEL]
    others = [item.name for item in cells[cell].values() if item.model != UNIT_MODEL]
    if not units or others:
        raise ValueError(f"subckt {cell} is not a chain of unit resistors")
    for item in units:
        if not (math.isclose(float(item.params["w"]), res_unit.UNIT_W)
                and math.isclose(float(item.params["l"]), res_unit.UNIT_L)):
            raise ValueError(f"{cell}.{item.name} is not the w={res_unit.UNIT_W:g} l={res_unit.UNIT_L:g} unit")
    return len(units)


@dataclass
class String:
    """Leg of k units, midpoint switch, leg of k units."""
    units: int
    switch: Mos
    path: str

    @property
    def conductance(self):
        """Half conductance in unit conductances."""
        return 1 / self.units


@dataclass
class Design:
    segments: list
    load_legs: list
    pair: Mos
    tail: Mos
    fixed_load: Mos
    controlled_load: Mos
    follower: Mos
    sink: Mos

    def active(self, code):
        return [string for segment in self.segments[:code + 1] for string in segment]

    def inactive(self, code):
        return [string for segment in self.segments[code + 1:] for string in segment]

    def conductance(self, code):
        return sum(string.conductance for string in self.active(code))

    @property
    def load_half(self):
        """R_L/2 in units."""
        return 1 / sum(1 / units for units in self.load_legs)


def read_string(cells, cell, path):
    legs = [series_units(cells, find(cells, cell, name).model) for name in ("xa", "xb")]
    if legs[0] != legs[1]:
        raise ValueError(f"{cell}: its two legs differ ({legs[0]} and {legs[1]} units)")
    switch = find(cells, cell, "xsw")
    if switch.nodes[0] != "ma" or switch.nodes[2] != "mb":
        raise ValueError(f"{cell}: the switch does not join the two midpoints")
    return String(legs[0], mos(switch), path)


def read_design():
    array = read_cells(NETLIST / "gain_array.spice")
    segments = []
    for index in range(CODES):
        instance = find(array, "gain_core", f"xs{index}")
        if instance.nodes[2] != GATES[index]:
            raise ValueError(f"xs{index} is switched by {instance.nodes[2]}, not {GATES[index]}")
        strings = [read_string(array, item.model, f"xs{index}.{item.name}")
                   for item in array[instance.model].values()]
        if not strings:
            raise ValueError(f"segment {instance.model} holds no strings")
        segments.append(strings)

    legs = {}
    for side in ("dp", "dn"):
        legs[side] = sorted(series_units(array, item.model) for item in array["gain_core"].values()
                            if set(item.nodes[:2]) == {side, "cm"})
    if legs["dp"] != legs["dn"] or not legs["dp"]:
        raise ValueError(f"R_L halves differ or are empty ({legs['dp']} against {legs['dn']})")

    load = read_cells(NETLIST / "load_cmfb.spice")
    follower = read_cells(NETLIST / "follower.spice")
    return Design(
        segments=segments,
        load_legs=legs["dp"],
        pair=mos(find(array, "gain_core", "xmp")),
        tail=mos(find(array, "gain_core", "xmtp")),
        fixed_load=mos(find(load, "load_cmfb", "xmlp")),
        controlled_load=mos(find(load, "load_cmfb", "xmcp")),
        follower=mos(find(follower, "follower", "xmfp")),
        sink=mos(find(follower, "follower", "xmsp")),
    )


# one channel in ngspice

QUANTITIES = ("id", "gm", "gds", "gmbs", "vdsat", "capbd", "capbs", "cgd", "cgs", "cgdo", "cgso")


def device(path, kind, quantity):
    return f"@m.{path}.msky130_fd_pr__{kind}[{quantity}]"


def channel_deck(design, corner, wiring, raw_names):
    """One channel built from the netlist cells with the extracted wiring on its own nodes.

    The centre tap is kept apart from the CMFB input by probe sources, so that one deck gives
    the operating point, the gain of each code and the common-mode loop by Tian's method.
    """
    _, _, vdd, _ = kit.corner(corner)
    lines = [f"* one channel of IQVGA, corner {corner}", kit.header(corner)]
    lines += [f".include {NETLIST / name}.spice" for name in ("bias", "gain_array", "load_cmfb", "follower")]
    lines += [
        "vsupply vdd 0 dc {vdd}",
        "xbias vbn vbf vbo vcmref vdd 0 bias",
        "xcore inp inn dp dn tap g1 g2 g3 g4 vbn vdd 0 gain_core",
        "xload dp dn ota vcmref vbo g1 g2 vdd 0 load_cmfb",
        "xfol dp dn outp outn vbf vdd 0 follower",
        f"vsp sp 0 dc {INPUT_CM:g} ac {{vin}}",
        f"vsn sn 0 dc {INPUT_CM:g} ac {{-vin}}",
        "rsp sp inp 50",
        "rsn sn inn 50",
        "clp outp 0 300f",
        "cln outn 0 300f",
        f"rmixer outp outn {2 * MIXER_HALF:g}",
        "vprobe ota tap dc 0 ac {vac}",
        "iprobe 0 tap dc 0 ac {iac}",
        ".param vin=0.5 vac=0 iac=0",
        # a lone unit, whose current at 1 V gives the poly's own capacitance
        "vpoly poly 0 dc 0 ac 1",
        f"xpoly poly poly 0 {UNIT_MODEL} w={res_unit.UNIT_W:g} l={res_unit.UNIT_L:g}",
    ]
    # and a lone copy of each switched pole's capacitor
    for index, (width, length) in enumerate(pole_sizes()):
        lines += [f"vmim{index} mim{index} 0 dc 0 ac 1",
                  f"xmim{index} mim{index} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}"]
    lines += [f"vg{pin} g{pin} 0 dc 0" for pin in range(1, 5)]
    nodes = dict(zip(SOURCE_NETS + OUTPUT_NETS, ("xcore.sp", "xcore.sn", "dp", "dn")))
    lines += [f"cx_{name} {node} 0 {wiring[name]:.6g}" for name, node in nodes.items()]

    parts = {
        "pair": ("xcore.xmp", design.pair.kind),
        "pair_drain": ("xcore.xmn", design.pair.kind),
        "tail": ("xcore.xmtp", design.tail.kind),
        "fixed": ("xload.xmln", design.fixed_load.kind),
        "controlled": ("xload.xmcn", design.controlled_load.kind),
        "follower": ("xfol.xmfp", design.follower.kind),
        "sink": ("xfol.xmsp", design.sink.kind),
    }
    strings = {string.path: (f"xcore.{string.path}.xsw", string.switch.kind)
               for segment in design.segments for string in segment}
    saves = [device(path, kind, quantity) for path, kind in list(parts.values()) + list(strings.values())
             for quantity in QUANTITIES]
    lines += [".control", "set filetype=ascii", "save all " + " ".join(saves)]

    # operating point with every pin low, so the switches of S1 to S4 are off
    lines += ["op", f"write {raw_names['op_low']} all"]
    # gain of each code at the solving frequency and the top of the band
    for code in range(CODES):
        if code:
            lines.append(f"alter vg{code} dc = {vdd:g}")
        lines += [f"ac lin 20 {SOLVE:g} {BAND_TOP:g}", f"write {raw_names[f'ac{code}']} v(outp) v(outn) "
                  f"v(inp) v(inn) v(sp) v(sn) i(vpoly) "
                  + " ".join(f"i(vmim{index})" for index in range(len(POLES)))]
    # every pin high, switches on
    lines += ["op", f"write {raw_names['op_high']} all"]

    # common-mode loop at the 0 dB code, where the switched pole loads the core output
    for pin in range(1, 5):
        lines.append(f"alter vg{pin} dc = 0")
    lines += [
        "alterparam vin=0", "alterparam vac=1", "alterparam iac=0", "reset",
        "ac dec 20 1e3 10e9", f"write {raw_names['loop_v']} v(tap) v(ota)",
        "alterparam vac=0", "alterparam iac=1", "reset",
        "ac dec 20 1e3 10e9", f"write {raw_names['loop_i']} i(vprobe)",
        ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", parts, strings


@dataclass
class Channel:
    """What ngspice gives for one corner."""
    op_low: dict
    op_high: dict
    gains: list
    poly_cap: float
    pole_caps: list
    loop_frequency: list
    loop: list


def simulate_channel(design, corner, wiring):
    keys = ("op_low", "op_high", "loop_v", "loop_i") + tuple(f"ac{code}" for code in range(CODES))
    raw_names = {key: f"size_{corner}_{key}.raw" for key in keys}
    for name in raw_names.values():
        (kit.SCRATCH / name).unlink(missing_ok=True)
    text, parts, strings = channel_deck(design, corner, wiring, raw_names)
    kit.run(f"size_channel_{corner}.cir", text)
    data = {}
    for key, name in raw_names.items():
        path = kit.SCRATCH / name
        if not path.is_file():
            raise RuntimeError(f"{path} not written by ngspice")
        data[key] = kit.read_raw(path)

    def params(op):
        table = {}
        for label, (path, kind) in list(parts.items()) + list(strings.items()):
            values = {}
            for quantity in QUANTITIES:
                trace = device(path, kind, quantity).lower()
                if trace not in op:
                    raise RuntimeError(f"{corner}: trace {trace} missing from the operating point")
                values[quantity] = float(op[trace][0])
            table[label] = values
        for node in ("xcore.sp", "dp"):
            if f"v({node})" not in op:
                raise RuntimeError(f"{corner}: node {node} missing from the operating point")
            table[node] = float(op[f"v({node})"][0])
        return table

    gains = []
    for code in range(CODES):
        ac = data[f"ac{code}"]
        points = [float(value.real) for value in ac["frequency"]]
        if not (math.isclose(points[0], SOLVE) and math.isclose(points[-1], BAND_TOP)):
            raise RuntimeError(f"{corner}: ac runs from {points[0]:g} to {points[-1]:g} Hz, "
                               f"not {SOLVE:g} to {BAND_TOP:g} Hz")
        gain = (ac["v(outp)"] - ac["v(outn)"]) / (ac["v(sp)"] - ac["v(sn)"])
        gains.append({SOLVE: gain[0], BAND_TOP: gain[-1]})

    # the lone poly unit and MIM copies draw i = j omega C at 1 V
    first = data["ac0"]
    omega = 2 * math.pi * SOLVE
    poly = abs(first["i(vpoly)"][0].imag) / omega
    mim = [abs(first[f"i(vmim{index})"][0].imag) / omega for index in range(len(POLES))]

    # return ratio from the voltage and the current injection
    voltage = -data["loop_v"]["v(tap)"] / data["loop_v"]["v(ota)"]
    current = data["loop_i"]["i(vprobe)"]
    current = -(1 + current) / current
    loop = (voltage * current - 1) / (voltage + current + 2)
    return Channel(params(data["op_low"]), params(data["op_high"]), gains, poly, mim,
                   [float(value.real) for value in data["loop_v"]["frequency"]], list(loop))


def crossover(frequency, loop):
    """First frequency where |loop| falls through 1, and the phase margin there (deg)."""
    magnitudes = [abs(value) for value in loop]
    for index in range(1, len(loop)):
        if magnitudes[index - 1] >= 1 > magnitudes[index]:
            t = math.log(magnitudes[index - 1]) / (math.log(magnitudes[index - 1]) - math.log(magnitudes[index]))
            where = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** t
            phase = math.degrees(cmath.phase(loop[index - 1]) * (1 - t) + cmath.phase(loop[index]) * t)
            return where, 180 + phase
    raise ValueError("the loop gain never falls through 1")


# the plan

@dataclass
class Terms:
    corner: str
    unit: float
    current: float
    source: float
    gm: float
    n: float
    pair_ro: float
    tail_ro: float
    tail_vdsat: float
    load_ro: float
    load_vsd: float
    follower_gain: float
    switch_ron: dict
    # capacitances at each pair source
    tail_cap: float
    source_junction: float
    wiring_source: float
    switch_cap: dict
    poly_unit: float
    # capacitances at each core output
    output_cap: float
    # switched capacitors, each in while its pin is low (g1, then g2)
    pole_caps: list
    parts_out: dict = field(default_factory=dict)
    r_s0: float = 0.0


def overlap(values, gate="d"):
    """Gate to drain (or source) capacitance with the overlap, from BSIM4's operating point."""
    return abs(values[f"cg{gate}"]) + values[f"cg{gate}o"]


def channel_terms(design, corner, channel, wiring):
    process, temperature, vdd, rescap = kit.corner(corner)
    head, body = res_unit.unit(res_unit.UNIT_W, res_unit.UNIT_L, temperature, rescap, process)
    low, high = channel.op_low, channel.op_high
    pair, tail = low["pair"], low["tail"]
    fixed, controlled = low["fixed"], low["controlled"]
    follower, sink = low["follower"], low["sink"]

    load_ro = 1 / (fixed["gds"] + controlled["gds"])
    gm_follower = follower["gm"]
    follower_gain = gm_follower / (gm_follower + follower["gds"] + sink["gds"] + 1 / MIXER_HALF)

    # ngspice gives each switch with its copies (m) counted in
    strings = [string for segment in design.segments for string in segment]
    switch_ron = {s.path: 1 / high[s.path]["gds"] for s in strings}
    switch_cap = {s.path: low[s.path]["capbd"] + overlap(low[s.path]) for s in strings}

    parts_out = {
        "load": sum(values["capbd"] + overlap(values) for values in (fixed, controlled)),
        "pair drain": low["pair_drain"]["capbd"] + overlap(low["pair_drain"]),
        "follower gate": overlap(follower) + overlap(follower, "s") * (1 - follower_gain),
        "R_L poly": 0.5 * sum(design.load_legs) * channel.poly_cap,
        "wiring": sum(wiring[net] for net in OUTPUT_NETS) / len(OUTPUT_NETS),
    }
    return Terms(
        corner=corner, unit=head + body, current=abs(tail["id"]), source=low["xcore.sp"],
        gm=pair["gm"], n=1 + pair["gmbs"] / pair["gm"], pair_ro=1 / pair["gds"],
        tail_ro=1 / tail["gds"], tail_vdsat=abs(tail["vdsat"]), load_ro=load_ro,
        load_vsd=vdd - low["dp"],
        follower_gain=follower_gain, switch_ron=switch_ron,
        tail_cap=tail["capbd"] + overlap(tail), source_junction=pair["capbs"],
        wiring_source=sum(wiring[net] for net in SOURCE_NETS) / len(SOURCE_NETS),
        switch_cap=switch_cap, poly_unit=channel.poly_cap,
        output_cap=sum(parts_out.values()), pole_caps=channel.pole_caps, parts_out=parts_out,
    )


# code-switched capacitors at each core output, and the gain pin that takes each out
POLES = (("xcap", "g1"), ("xcbp", "g2"))


def pole_sizes():
    """Drawn width and length of each code-switched capacitor in load_cmfb."""
    cells = read_cells(NETLIST / "load_cmfb.spice")
    sizes = []
    for name, pin in POLES:
        item = find(cells, "load_cmfb", name)
        switch = next((other for other in cells["load_cmfb"].values()
                       if other.nodes[0] == item.nodes[1] and other.nodes[1] == pin), None)
        if switch is None:
            raise ValueError(f"load_cmfb: no switch from {pin} on the plate of {name}")
        sizes.append((float(item.params["w"]), float(item.params["l"])))
    return sizes


def source_parts(terms, design, code):
    """Capacitance on each pair source at a code, part by part (F)."""
    off = design.inactive(code)
    return {
        "tail": terms.tail_cap,
        "pair source": terms.source_junction,
        "off switches": sum(terms.switch_cap[string.path] for string in off),
        "off poly": sum(string.units for string in off) * terms.poly_unit,
        "wiring": terms.wiring_source,
    }


def half_degeneration(terms, strings):
    """Half-circuit resistance of the active strings, each half in series with half its switch."""
    return parallel(*[string.units * terms.unit + terms.switch_ron[string.path] / 2 for string in strings])


def shunt(frequency, capacitance, *impedances):
    """Impedances in parallel with a capacitance, which may be zero."""
    return 1 / (sum(1 / value for value in impedances) + 2j * math.pi * frequency * capacitance)


def source_impedance(terms, design, code, frequency):
    capacitance = sum(source_parts(terms, design, code).values())
    return shunt(frequency, capacitance, half_degeneration(terms, design.active(code)), terms.tail_ro)


def output_impedance(terms, design, code, frequency, z_source):
    pair_output = terms.pair_ro + z_source * (1 + terms.n * terms.gm * terms.pair_ro)
    capacitance = terms.output_cap + switched_capacitance(terms, code)
    return shunt(frequency, capacitance, design.load_half * terms.unit, terms.load_ro, pair_output)


def switched_capacitance(terms, code):
    """Capacitance of the switched poles that are in at a code: pin k is high from code k on."""
    return sum(value for pin, value in enumerate(terms.pole_caps, 1) if code < pin)


def plan_gain(terms, design, code, frequency):
    """A = A_f Z_out / (1/gm + n Z_s), referred to the pins."""
    z_source = source_impedance(terms, design, code, frequency)
    z_output = output_impedance(terms, design, code, frequency, z_source)
    return terms.follower_gain * z_output / (1 / terms.gm + terms.n * z_source)


def loop_gain(terms, design, code):
    """T = n gm Re(Z_s) at the solving frequency."""
    return terms.n * terms.gm * source_impedance(terms, design, code, SOLVE).real


def output_resistance(terms, design):
    return parallel(design.load_half * terms.unit, terms.load_ro)


def rise_db(gain_low, gain_high):
    return 20 * math.log10(abs(gain_high) / abs(gain_low))


# segments solved at the solving frequency

def solve_conductance(terms, design, code, target):
    """Half conductance (units) of code's active set whose gain at SOLVE is target.

    The switches are scaled with the conductance at the netlist's own Ron/R, and the strings
    still off keep their capacitance.
    """
    strings = design.active(code)
    ron_ratio = (sum(terms.switch_ron[s.path] / (2 * s.units * terms.unit) for s in strings) / len(strings))
    series = terms.unit * (1 + ron_ratio)

    def gain_at(conductance):
        capacitance = sum(source_parts(terms, design, code).values())
        z_source = shunt(SOLVE, capacitance, series / conductance, terms.tail_ro)
        z_output = output_impedance(terms, design, code, SOLVE, z_source)
        return abs(terms.follower_gain * z_output / (1 / terms.gm + terms.n * z_source))

    low, high = 0.01, 1e3
    if not gain_at(low) < target < gain_at(high):
        raise ValueError(f"{terms.corner}: gain {20 * math.log10(target):.2f} dB is out of reach")
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if gain_at(middle) < target else (low, middle)
    return math.sqrt(low * high)


# device choice from the gm/ID tables

def table_point(kind, length, corner, vds, vsb, current, width):
    """Table quantities of a device of width (um) at a drain current, by bisection on VGS."""
    axis = tables.load(corner).vgs
    low, high = float(axis[0]), float(axis[-1])
    density = current / width
    if tables.at_vgs(kind, length, corner, vds, vsb, vgs=high)["id_w"] < density:
        raise ValueError(f"{kind} L={length:g} cannot carry {density * 1e6:.2f} uA/um at VDS = {vds:.3f} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if tables.at_vgs(kind, length, corner, vds, vsb, vgs=middle)["id_w"] < density:
            low = middle
        else:
            high = middle
    return tables.at_vgs(kind, length, corner, vds, vsb, vgs=0.5 * (low + high))


def print_device_choice(design, all_terms):
    tail = design.tail
    loads = (design.fixed_load, design.controlled_load)
    load_width = sum(part.width for part in loads)
    print("Tail length, at the netlist's W/L and each corner's own current and pair-source voltage")
    print(f"{'L (um)':>7s} {'W (um)':>7s} " + " ".join(f"{corner:>19s}" for corner in all_terms))
    print(f"{'':7s} {'':7s} " + " ".join(f"{'VDSAT  r_o/R_S0/2':>19s}" for _ in all_terms))
    for length in TAIL_LENGTHS:
        width = tail.width * length / tail.length
        cells = []
        for corner, terms in all_terms.items():
            point = table_point(tail.kind, length, corner, terms.source, 0.0, terms.current, width)
            ratio = 1 / (point["gds_id"] * terms.current) / terms.r_s0
            cells.append(f"{point['vdsat'] * 1e3:6.0f} mV {ratio:9.1f}")
        print(f"{length:7.2f} {width:7.0f} " + " ".join(f"{cell:>19s}" for cell in cells))
    print("Load length, both devices as one of the netlist's W/L, VSD at the crest of 0.5 Vppd out")
    print(f"{'L (um)':>7s} {'W (um)':>7s} " + " ".join(f"{corner:>19s}" for corner in all_terms))
    print(f"{'':7s} {'':7s} " + " ".join(f"{'VDSAT/VSD r_op/RL/2':>19s}" for _ in all_terms))
    for length in LOAD_LENGTHS:
        width = load_width * length / loads[0].length
        cells = []
        for corner, terms in all_terms.items():
            vsd = terms.load_vsd - CREST
            point = table_point(loads[0].kind, length, corner, vsd, 0.0, terms.current, width)
            ratio = 1 / (point["gds_id"] * terms.current) / (design.load_half * terms.unit)
            cells.append(f"{point['vdsat'] / vsd:8.2f} {ratio:9.1f}")
        print(f"{length:7.2f} {width:7.0f} " + " ".join(f"{cell:>19s}" for cell in cells))


# report

def print_plan(design, all_terms, channels):
    print("\nGain plan at every corner (the plan's expression, ngspice beside it)")
    header = (f"{'corner':8s} {'I (mA)':>7s} {'gm (mS)':>8s} {'n':>5s} {'R_out':>6s} {'r_op/RL2':>9s} "
              f"{'r_o,t/RS0/2':>12s} {'VDSAT_t':>8s} {'A_f':>6s} {'Ron/R':>6s}")
    print(header)
    for corner, terms in all_terms.items():
        ratios = [terms.switch_ron[s.path] / (2 * s.units * terms.unit) for s in design.active(CODES - 1)]
        print(f"{corner:8s} {terms.current * 1e3:7.3f} {terms.gm * 1e3:8.2f} {terms.n:5.3f} "
              f"{output_resistance(terms, design):6.0f} {terms.load_ro / (design.load_half * terms.unit):9.2f} "
              f"{terms.tail_ro / terms.r_s0:12.1f} {terms.tail_vdsat * 1e3:6.0f}mV {terms.follower_gain:6.3f} "
              f"{100 * min(ratios):4.1f}-{100 * max(ratios):3.1f}%")

    print("\nLoop gain T = n gm Re(Z_s) at 10 MHz, each code")
    print(f"{'corner':8s} " + " ".join(f"{'T' + str(code):>6s}" for code in range(CODES)))
    for corner, terms in all_terms.items():
        print(f"{corner:8s} " + " ".join(f"{loop_gain(terms, design, code):6.2f}" for code in range(CODES)))

    print("\nCapacitance on each pair source (fF), part by part")
    names = list(source_parts(next(iter(all_terms.values())), design, 0))
    print(f"{'corner':8s} {'code':>4s} " + " ".join(f"{name:>12s}" for name in names) + f" {'total':>7s}")
    for corner, terms in all_terms.items():
        for code in range(CODES):
            parts = source_parts(terms, design, code)
            total = sum(parts.values())
            note = "" if code or total <= SOURCE_CAP_MAX else f"  above {SOURCE_CAP_MAX * 1e15:.0f} fF"
            print(f"{corner:8s} {code:4d} " + " ".join(f"{value * 1e15:12.1f}" for value in parts.values())
                  + f" {total * 1e15:7.1f}{note}")

    print("\nCore output: capacitance part by part (fF), the switched capacitors, and the pole at each code")
    names = list(next(iter(all_terms.values())).parts_out)
    print(f"{'corner':8s} " + " ".join(f"{name:>13s}" for name in names) + f" {'switched':>11s} "
          + " ".join(f"{'code ' + str(code):>8s}" for code in range(CODES)))
    for corner, terms in all_terms.items():
        resistance = output_resistance(terms, design)
        poles = [1 / (2 * math.pi * resistance * (terms.output_cap + switched_capacitance(terms, code)))
                 for code in range(CODES)]
        note = "" if poles[-1] >= CORE_POLE_MIN else f"  below {CORE_POLE_MIN / 1e6:.0f} MHz at +12 dB"
        print(f"{corner:8s} " + " ".join(f"{value * 1e15:13.1f}" for value in terms.parts_out.values())
              + f" {'+'.join(f'{value * 1e15:.0f}' for value in terms.pole_caps):>11s} "
              + " ".join(f"{pole / 1e6:4.0f} MHz" for pole in poles) + note)

    print("\nRise of each code from 10 to 200 MHz (dB): plan, then ngspice")
    print(f"{'corner':8s} " + " ".join(f"{'code ' + str(code):>13s}" for code in range(CODES)))
    misses = []
    for corner, terms in all_terms.items():
        cells = []
        for code in range(CODES):
            plan = rise_db(plan_gain(terms, design, code, SOLVE), plan_gain(terms, design, code, BAND_TOP))
            gains = channels[corner].gains[code]
            simulated = rise_db(gains[SOLVE], gains[BAND_TOP])
            if simulated > RISE_MAX:
                misses.append(f"{corner} code {code}")
            cells.append(f"{plan:+6.2f} {simulated:+6.2f}")
        print(f"{corner:8s} " + " ".join(f"{cell:>13s}" for cell in cells))
    if misses:
        print(f"a rise above {RISE_MAX:g} dB in ngspice at {', '.join(misses)}")
    else:
        print(f"no code rises by more than {RISE_MAX:g} dB in ngspice")

    print("\nSteps at 10 and 200 MHz (dB): plan, then ngspice")
    print(f"{'corner':8s} {'MHz':>4s} " + " ".join(f"{str(code - 1) + '-' + str(code):>13s}" for code in range(1, CODES)))
    for corner, terms in all_terms.items():
        for frequency in (SOLVE, BAND_TOP):
            plan = steps_db([plan_gain(terms, design, code, frequency) for code in range(CODES)])
            simulated = steps_db([channels[corner].gains[code][frequency] for code in range(CODES)])
            print(f"{corner:8s} {frequency / 1e6:4.0f} "
                  + " ".join(f"{p:6.3f} {s:6.3f}" for p, s in zip(plan, simulated)))

    print("\nCommon-mode loop at the 0 dB code: crossover in ngspice against the core output's common-mode pole")
    print(f"{'corner':8s} {'crossover':>10s} {'margin':>7s} {'CM pole':>9s} {'ratio':>6s}")
    for corner, terms in all_terms.items():
        frequency, margin = crossover(channels[corner].loop_frequency, channels[corner].loop)
        resistance = parallel(terms.load_ro, terms.pair_ro + terms.tail_ro * (1 + terms.n * terms.gm * terms.pair_ro))
        pole = 1 / (2 * math.pi * resistance * (terms.output_cap + switched_capacitance(terms, 0)))
        ratio = frequency / pole
        print(f"{corner:8s} {frequency / 1e6:6.1f} MHz {margin:5.1f}d {pole / 1e6:5.0f} MHz {ratio:6.2f}"
              + ("" if ratio <= CROSSOVER_RATIO_MAX else f"  above {CROSSOVER_RATIO_MAX:.2f}"))


def print_solution(design, terms, channel):
    print(f"\nSegments solved at {SOLVE / 1e6:g} MHz at {terms.corner}, from the 0 dB code's own gain")
    base = abs(plan_gain(terms, design, 0, SOLVE))
    print(f"{'code':>4s} {'target dB':>10s} {'solved':>8s} {'netlist':>8s} {'strings (units a side)':>24s}")
    print(f"{0:4d} {20 * math.log10(base):10.3f} {'':>8s} {design.conductance(0):8.3f} "
          f"{' '.join(str(s.units) for s in design.segments[0]):>24s}")
    for code in range(1, CODES):
        target = base * 10 ** (STEP_DB * code / 20)
        solved = solve_conductance(terms, design, code, target)
        print(f"{code:4d} {20 * math.log10(target):10.3f} {solved:8.3f} {design.conductance(code):8.3f} "
              f"{' '.join(str(s.units) for s in design.segments[code]):>24s}")
    simulated = [20 * math.log10(abs(channel.gains[code][SOLVE])) for code in range(CODES)]
    print("conductances in unit conductances each half; ngspice gains at 10 MHz "
          + ", ".join(f"{value:.2f}" for value in simulated) + " dB")


def print_straps(design, all_terms):
    """Effective series resistance that the drawn straps add to each pair source at +12 dB."""
    sys.path.insert(0, str(kit.ROOT))
    from layout import gain_array  # noqa: E402

    networks = gain_array.Layout().networks
    print("\nStraps of the drawn array: effective series resistance of each source at +12 dB, "
          "from layout/gain_array.py's network")
    print(f"{'net':6s} {'I (ohm)':>8s} {'Q (ohm)':>8s} {'I-Q':>8s} " + " ".join(
        f"{'% of R_S4/2, ' + corner:>18s}" for corner in all_terms))
    for net in gain_array.CRITICAL:
        values = [networks[f"{net}_{channel}"].resistance() for channel in "iq"]
        shares = [100 * max(values) / half_degeneration(terms, design.active(CODES - 1))
                  for terms in all_terms.values()]
        print(f"{net:6s} {values[0]:8.4f} {values[1]:8.4f} {values[0] - values[1]:8.4f} "
              + " ".join(f"{share:18.3f}" for share in shares))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", type=Path, default=EXTRACTED,
                        help=f"extracted gain array for the wiring (default {EXTRACTED.relative_to(kit.ROOT)})")
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS), help="corners (default all five)")
    args = parser.parse_args()

    try:
        design = read_design()
        wiring = net_capacitance(args.extracted, SOURCE_NETS + OUTPUT_NETS)
        channels, all_terms = {}, {}
        for corner in args.corners:
            channels[corner] = simulate_channel(design, corner, wiring)
            terms = channel_terms(design, corner, channels[corner], wiring)
            terms.r_s0 = half_degeneration(terms, design.active(0))
            all_terms[corner] = terms
    except (FileNotFoundError, KeyError, ValueError, RuntimeError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1

    pair, tail = design.pair, design.tail
    print(f"pair {pair.kind} {pair.width:g}/{pair.length:g}, tails {tail.kind} {tail.width:g}/{tail.length:g}, "
          f"loads {design.fixed_load.kind} {design.fixed_load.width:g}+{design.controlled_load.width:g}/"
          f"{design.fixed_load.length:g}, R_L/2 {design.load_half:.3f} units, unit "
          f"w={res_unit.UNIT_W:g} l={res_unit.UNIT_L:g}")
    print("strings (units a side) " + "; ".join(
        f"S{index} {' '.join(str(s.units) for s in segment)}" for index, segment in enumerate(design.segments)))
    print(f"extracted wiring from {args.extracted}: "
          + ", ".join(f"{net} {wiring[net] * 1e15:.0f} fF" for net in SOURCE_NETS + OUTPUT_NETS))
    print()
    try:
        print_device_choice(design, all_terms)
    except (KeyError, ValueError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    print_plan(design, all_terms, channels)
    try:
        print_straps(design, all_terms)
    except (KeyError, ValueError) as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    if "tt" in all_terms:
        print_solution(design, all_terms["tt"], channels["tt"])

    failures = []
    for corner, terms in all_terms.items():
        if terms.load_ro < LOAD_RATIO_MIN * design.load_half * terms.unit:
            failures.append(f"r_op below {LOAD_RATIO_MIN:g} R_L/2 at {corner}")
        if terms.tail_ro < TAIL_RATIO_MIN * terms.r_s0:
            failures.append(f"tail r_o below {TAIL_RATIO_MIN:g} R_S0/2 at {corner}")
        limit = TAIL_VDSAT_MAX.get(corner)
        if limit is not None and terms.tail_vdsat > limit:
            failures.append(f"tail VDSAT above {limit * 1e3:.0f} mV at {corner}")
    print()
    for failure in failures:
        print(f"plan misses: {failure}")
    if not failures:
        print("r_op, tail r_o and tail VDSAT meet the plan at every corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
