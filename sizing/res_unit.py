#!/usr/bin/env python3
"""Check the res_high_po unit formula against an ngspice operating point at every corner."""

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

UNIT_W = 4.0
UNIT_L = 5.0
TOLERANCE = 0.01

# sky130_fd_pr__res_high_po in models_resistors.spice
HEAD_SHEET = 345.8312
HEAD_WIDENING = 0.1558
BODY_LENGTHENING = 0.247
BODY_TC1 = 0.514e-3
BODY_TC2 = 0.122e-5
BODY_TNOM = 30.0

# models_global.spice, relative sigma times sqrt(um) and sqrt(um^2)
HEAD_MISMATCH = 6.300e-2
BODY_MISMATCH = 2.060e-2

# parameters_res_<corner>.spice and parameters_fet_<process>.spice
BODY_SHEET = {"nom": 325.0, "high": 325.0 + 45.0, "low": 325.0 - 48.0}
HEAD_FACTOR = {"nom": 1.0, "high": 1.125, "low": 0.875}
POLY_CD = {"tt": 0.0, "ss": 5.5e-9, "ff": -5.5e-9}


def effective_width(w, polycd):
    """Return the body width weff (um) of the model for drawn width w (um) and poly CD bias (m)."""
    # the model adds 2*sw_polycd in metres to a width in um, so that term is negligible
    rbody_dw = -0.001 + polycd * 2e6
    return w + rbody_dw - 0.0672 * max(0.69 - w, 0.0) + 2 * polycd


def unit(w, l, temperature=27.0, rescap="nom", process="tt"):
    """Return (head, body) resistance in ohm of one res_high_po of drawn w and l (um)."""
    weff = effective_width(w, POLY_CD[process])
    head = HEAD_SHEET * HEAD_FACTOR[rescap] / (weff + HEAD_WIDENING)
    delta = temperature - BODY_TNOM
    body = BODY_SHEET[rescap] * (l + BODY_LENGTHENING) / weff * (1 + BODY_TC1 * delta + BODY_TC2 * delta ** 2)
    return head, body


def sigma(w, l, head, body):
    """Return the relative one-sigma mismatch of one unit from its head and body draws."""
    head_sigma = head * HEAD_MISMATCH / math.sqrt(w)
    body_sigma = body * BODY_MISMATCH / math.sqrt(w * l)
    return math.hypot(head_sigma, body_sigma) / (head + body)


def units_needed(unit_sigma, target):
    """Return how many independent units bring a relative sigma of unit_sigma down to target."""
    if target <= 0:
        raise ValueError("target sigma must be positive")
    return math.ceil((unit_sigma / target) ** 2 - 1e-9)


def simulate(corner_name, w, l):
    """Return the resistance in ohm of one unit at a corner from an ngspice operating point, 1 V across it."""
    deck = "\n".join([
        f"* res_high_po unit w={w:g} l={l:g}, corner {corner_name}",
        kit.header(corner_name),
        "vunit top 0 dc 1",
        f"xunit top 0 0 sky130_fd_pr__res_high_po w={w:g} l={l:g}",
        ".control",
        "op",
        "let runit = -1/i(vunit)",
        "print runit",
        ".endc",
        ".end",
    ]) + "\n"
    output = kit.run(f"res_unit_{corner_name}.cir", deck)
    match = re.search(r"^runit\s*=\s*(\S+)", output, re.MULTILINE)
    if not match:
        raise RuntimeError(f"res_unit_{corner_name}: resistance not found in the ngspice output")
    value = float(match.group(1))
    if not math.isfinite(value) or value <= 0:
        raise RuntimeError(f"res_unit_{corner_name}: resistance {value} is not a positive number")
    return value


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--w", type=float, default=UNIT_W, help="drawn width (um)")
    parser.add_argument("--l", type=float, default=UNIT_L, help="drawn length (um)")
    parser.add_argument("--sigma", type=float, default=0.18, help="target relative sigma of one resistor (%%)")
    args = parser.parse_args()

    print(f"res_high_po w={args.w:g} l={args.l:g}, one head per unit")
    print(f"{'corner':8s} {'T (C)':>6s} {'res':>5s} {'head':>8s} {'body':>9s} {'formula':>9s} "
          f"{'ngspice':>9s} {'error':>7s} {'sigma':>7s}")
    failures = []
    for corner_name in kit.CORNERS:
        process, temperature, _, rescap = kit.corner(corner_name)
        head, body = unit(args.w, args.l, temperature, rescap, process)
        formula = head + body
        simulated = simulate(corner_name, args.w, args.l)
        error = simulated / formula - 1
        unit_sigma = sigma(args.w, args.l, head, body)
        print(f"{corner_name:8s} {temperature:6.0f} {rescap:>5s} {head:8.1f} {body:9.1f} {formula:9.1f} "
              f"{simulated:9.1f} {100 * error:6.3f}% {100 * unit_sigma:6.3f}%")
        if abs(error) > TOLERANCE:
            failures.append(corner_name)

    head, body = unit(args.w, args.l)
    unit_sigma = sigma(args.w, args.l, head, body)
    count = units_needed(unit_sigma, args.sigma / 100)
    print(f"tt unit sigma {100 * unit_sigma:.3f}% from head {HEAD_MISMATCH:.1%}/sqrt(W) "
          f"and body {BODY_MISMATCH:.2%}/sqrt(W*L)")
    print(f"{count} units for a resistor sigma of {args.sigma:g}%")

    if failures:
        print(f"FAIL: formula and ngspice differ by more than {TOLERANCE:.0%} at {', '.join(failures)}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
