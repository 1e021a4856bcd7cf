#!/usr/bin/env python3
"""Size the trim DAC's strings and midpoint switches: Ron, Ron/R and bit weights at every corner."""

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from gmid import diffusion  # noqa: E402
from size import find, read_cells  # noqa: E402

NETLIST = kit.ROOT / "netlist" / "trim_dac.spice"
KIT_PREFIX = "sky130_fd_pr__"
RESISTOR = KIT_PREFIX + "res_high_po"
SWITCH = KIT_PREFIX + "pfet_01v8_lvt"
WELL_DIODE = KIT_PREFIX + "model__parasitic__diode_pd2nw"

MIDPOINT = 1.05
PROBE = 1e-3
SOURCE_DIFF = 100.0
BITS = 6

# resistor units (w, l in um); wide for the upper bits, narrow for the two lowest
UNITS = {"wide": (2.0, 5.36), "narrow": (0.35, 16.25)}

# per bit, LSB first: unit, units in each half, switch fingers
STRINGS = [
    ("narrow", 2, 1),
    ("narrow", 1, 2),
    ("wide", 8, 4),
    ("wide", 4, 8),
    ("wide", 2, 16),
    ("wide", 1, 32),
]
FINGER_W = 2.8
SWITCH_L = 0.35

# n-well drawn 1 um past the switch's diffusion on every side (enclosure and tie)
WELL_MARGIN = 1.0
STRIP = 0.29

# design targets
RON_RATIO_MAX = 0.06
CARRY_STEP_MIN = 0.5


def switch_size(fingers):
    """Return (w, nf, ad, as, pd, ps) of a bit's switch from its finger count."""
    width = FINGER_W * fingers
    ad, as_, pd, ps = diffusion(width, fingers)
    return width, fingers, ad, as_, pd, ps


def well(fingers):
    """Return (area um^2, perimeter um) of a switch's own n-well."""
    length = SWITCH_L * fingers + STRIP * (fingers + 1) + 2 * WELL_MARGIN
    width = FINGER_W + 2 * WELL_MARGIN
    return length * width, 2 * (length + width)


def carry_steps(conductances):
    """Return the least step of total conductance between adjacent codes, in LSBs of the mean step."""
    totals = [sum(g for bit, g in enumerate(conductances) if code >> bit & 1)
              for code in range(2 ** len(conductances))]
    lsb = totals[-1] / (len(totals) - 1)
    steps = [(high - low) / lsb for low, high in zip(totals, totals[1:])]
    return min(steps)


def gain_cost_db(conductance):
    """Return the loss in dB of a shunt across the input against the 100 ohm differential source."""
    return 20 * math.log10(1 + SOURCE_DIFF * conductance)


def mos_line(name, drain, gate, source, body, fingers):
    width, nf, ad, as_, pd, ps = switch_size(fingers)
    return (f"{name} {drain} {gate} {source} {body} {SWITCH} w={width:g} l={SWITCH_L:g} nf={nf} "
            f"ad={ad:.4g} as={as_:.4g} pd={pd:.4g} ps={ps:.4g}")


def chain(prefix, start, end, unit, count):
    """Return the lines of count units in series from start to end."""
    w, l = UNITS[unit]
    nodes = [start] + [f"{prefix}{index}" for index in range(1, count)] + [end]
    return [f"x{prefix}r{index} {nodes[index]} {nodes[index + 1]} 0 {RESISTOR} w={w:g} l={l:g}"
            for index in range(count)]


def deck(corner_name):
    """Return the deck of one corner: each switch alone, each string without and with its switch."""
    lines = [f"* trim strings and switches, corner {corner_name}", kit.header(corner_name),
             f"vcm cm 0 dc {MIDPOINT:g}",
             f"vlow low 0 dc {MIDPOINT - PROBE:g}",
             f"vhigh high 0 dc {MIDPOINT + PROBE / 2:g}",
             f"vhalf half 0 dc {MIDPOINT - PROBE / 2:g}",
             "vgate gate 0 dc 0"]
    for bit, (unit, count, fingers) in enumerate(STRINGS):
        # switch alone at the midpoint's bias, well tied to the midpoint
        lines.append(f"vsw{bit} cm sw{bit} dc 0")
        lines.append(mos_line(f"xsw{bit}", "low", "gate", f"sw{bit}", f"sw{bit}", fingers))

        # string with its midpoint joined
        lines.append(f"vres{bit} high rp{bit} dc 0")
        lines += chain(f"rp{bit}_", f"rp{bit}", f"rm{bit}", unit, count)
        lines += chain(f"rn{bit}_", f"rm{bit}", "half", unit, count)

        # string with its switch on
        lines.append(f"vstr{bit} high sp{bit} dc 0")
        lines += chain(f"sp{bit}_", f"sp{bit}", f"smp{bit}", unit, count)
        lines.append(mos_line(f"xon{bit}", f"smn{bit}", "gate", f"smp{bit}", f"smp{bit}", fingers))
        lines += chain(f"sn{bit}_", f"smn{bit}", "half", unit, count)

    lines += [".control", "op"]
    for bit in range(BITS):
        lines.append(f"print i(vsw{bit}) i(vres{bit}) i(vstr{bit})")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(output, name):
    """Return the value printed as name = value by ngspice; raise if it is missing or not finite."""
    for line in output.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip().lower() == name:
            value = float(fields[1])
            if not math.isfinite(value):
                break
            return value
    raise RuntimeError(f"{name} not found or not finite in the ngspice output")


def simulate(corner_name):
    """Return per bit (Ron, R, G with the switch on) at one corner."""
    output = kit.run(f"trim_switch_{corner_name}.cir", deck(corner_name))
    rows = []
    for bit in range(BITS):
        switch_current = parse(output, f"i(vsw{bit})")
        string_current = parse(output, f"i(vres{bit})")
        on_current = parse(output, f"i(vstr{bit})")
        if min(switch_current, string_current, on_current) <= 0:
            raise RuntimeError(f"bit {bit} at {corner_name}: a probe current is not positive")
        rows.append((PROBE / switch_current, PROBE / string_current, on_current / PROBE))
    return rows


# netlist against the sizing

def walk(cell, start, end):
    """Return the (w, l) of the unit resistors on the one chain from start to end in a subckt."""
    found = []
    node = start
    units = [item for item in cell.values() if item.model == RESISTOR]
    while node != end:
        nexts = [item for item in units if node in item.nodes[:2] and item not in found]
        if len(nexts) != 1:
            raise ValueError(f"no single resistor chain from {start} to {end} at node {node}")
        item = nexts[0]
        found.append(item)
        node = item.nodes[1] if item.nodes[0] == node else item.nodes[0]
    return [(float(item.params["w"]), float(item.params["l"])) for item in found]


def check_netlist(path=NETLIST):
    """Return a list of differences between the netlist's strings and this sizing (empty if none)."""
    cells = read_cells(path)
    problems = []
    for bit, (unit, count, fingers) in enumerate(STRINGS):
        name = f"trim_string{bit}"
        if name not in cells:
            problems.append(f"subckt {name} missing")
            continue
        cell = cells[name]
        switch = find(cells, name, "xsw")
        midpoint_p, gate, midpoint_n, body = switch.nodes
        if switch.model != SWITCH or body != midpoint_p or gate != "g":
            problems.append(f"{name}: switch is not a {SWITCH} with its body on the midpoint")
        width, nf, ad, as_, pd, ps = switch_size(fingers)
        expected = {"w": width, "l": SWITCH_L, "nf": nf, "ad": ad, "as": as_, "pd": pd, "ps": ps}
        for key, value in expected.items():
            if key not in switch.params or not math.isclose(float(switch.params[key]), value, rel_tol=1e-3):
                problems.append(f"{name}: switch {key}={switch.params.get(key)}, sizing gives {value:.4g}")
        try:
            halves = [walk(cell, "p", midpoint_p), walk(cell, midpoint_n, "n")]
        except ValueError as error:
            problems.append(f"{name}: {error}")
            continue
        for half in halves:
            if half != [UNITS[unit]] * count:
                problems.append(f"{name}: half {half}, sizing gives {count} x {UNITS[unit]}")
        diode = find(cells, name, "xwell")
        area, perimeter = well(fingers)
        if (diode.model != WELL_DIODE or diode.nodes != ["vss", midpoint_p]
                or not math.isclose(float(diode.params["area"]), area, rel_tol=1e-2)
                or not math.isclose(float(diode.params["perim"]), perimeter, rel_tol=1e-2)):
            problems.append(f"{name}: well junction differs from {WELL_DIODE} area={area:.4g} perim={perimeter:.4g}")
    return problems


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-netlist", action="store_true", help="skip the comparison with netlist/trim_dac.spice")
    args = parser.parse_args()

    print(f"trim switch pfet_01v8_lvt l={SWITCH_L:g}, {FINGER_W:g} um fingers, "
          f"midpoint {MIDPOINT:g} V, gate 0 V, well on the midpoint")
    failures = []
    for corner_name in kit.CORNERS:
        process, temperature, vdd, rescap = kit.corner(corner_name)
        rows = simulate(corner_name)
        print(f"\n{corner_name}: {process}, {temperature:g} C, vdd {vdd:g} V, res {rescap}")
        print(f"{'bit':>3s} {'unit':>6s} {'half':>4s} {'W um':>5s} {'Ron':>9s} {'R':>9s} "
              f"{'Ron/R':>7s} {'G uS':>8s} {'G/2^k uS':>9s}")
        for bit, ((unit, count, fingers), (ron, resistance, conductance)) in enumerate(zip(STRINGS, rows)):
            print(f"{bit:3d} {unit:>6s} {count:4d} {FINGER_W * fingers:5g} {ron:9.1f} {resistance:9.1f} "
                  f"{100 * ron / resistance:6.2f}% {1e6 * conductance:8.2f} {1e6 * conductance / 2 ** bit:9.3f}")
        ratios = [ron / resistance for ron, resistance, _ in rows]
        conductances = [conductance for _, _, conductance in rows]
        least = carry_steps(conductances)
        lsb = sum(conductances) / (2 ** BITS - 1)
        print(f"LSB {1e6 * lsb:.2f} uS, least step {least:.3f} LSB, Ron/R {100 * min(ratios):.2f} "
              f"to {100 * max(ratios):.2f}%, mid-scale {gain_cost_db(conductances[-1]):.3f} dB, "
              f"full scale {gain_cost_db(sum(conductances)):.3f} dB")
        if max(ratios) > RON_RATIO_MAX:
            failures.append(f"{corner_name}: Ron/R {100 * max(ratios):.2f}% over {100 * RON_RATIO_MAX:g}%")
        if least < CARRY_STEP_MIN:
            failures.append(f"{corner_name}: least step {least:.3f} LSB under {CARRY_STEP_MIN:g}")

    print("\nwells, n-well to substrate")
    for bit, (_, _, fingers) in enumerate(STRINGS):
        area, perimeter = well(fingers)
        width, nf, ad, as_, pd, ps = switch_size(fingers)
        print(f"bit {bit}: w={width:g} nf={nf} ad={ad:.4g} pd={pd:.4g}, well area={area:.4g} perim={perimeter:.4g}")

    if not args.no_netlist:
        problems = check_netlist()
        if problems:
            failures += problems
        else:
            print(f"{NETLIST.relative_to(kit.ROOT)} matches this sizing")

    for failure in failures:
        print(f"FAIL: {failure}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
