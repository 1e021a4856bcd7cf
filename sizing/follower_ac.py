#!/usr/bin/env python3
"""AC run of one output follower with its sink and half the mixer load, body tied to the source or to vss."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402
from gmid import diffusion  # noqa: E402

FOLLOWER = ("nfet_01v8_lvt", 120.0, 0.35, 12)
SINK = ("nfet_01v8", 400.0, 1.0, 40)
SINK_CURRENT = 0.8e-3
GATE = 1.0
LOAD_C = 300e-15
LOAD_R = 1e3
LOAD_VCM = 0.45
SPOT = 100e6

# the follower's own well in netlist/follower.spice, 14 x 13 um
WELL = (14.0, 13.0)


def well(sides=WELL):
    """Return (area um^2, perimeter um) of a rectangular isolated p-well."""
    side_a, side_b = sides
    return side_a * side_b, 2 * (side_a + side_b)


def mos(name, drain, gate, source, body, device):
    """Return the instance line of one kit MOS with the project's diffusion rule."""
    kind, width, length, fingers = device
    ad, as_, pd, ps = diffusion(width, fingers)
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind} w={width:g} l={length:g} nf={fingers} "
            f"ad={ad:g} as={as_:g} pd={pd:g} ps={ps:g}")


def circuit(corner_name, body_tie, well_area, well_perimeter, sink_gate):
    """Return the bench netlist without analyses."""
    lines = [
        kit.header(corner_name),
        "vsupply vdd 0 dc {vdd}",
        f"vin in 0 dc {GATE:g} ac 1",
        f"vsinkgate sg 0 dc {sink_gate:.6f}",
        f"vcm cm 0 dc {LOAD_VCM:g}",
        f"rload out cm {LOAD_R:g}",
        f"cload out 0 {LOAD_C:g}",
        "iprobe 0 out dc 0 ac 0",
        "vsense out sd dc 0",
        mos("xsink", "sd", "sg", "0", "0", SINK),
    ]
    if body_tie:
        # p-well to deep n-well junction, anode on the well, areas in um^2 and um
        lines.append(mos("xfollower", "vdd", "in", "out", "out", FOLLOWER))
        lines.append(f"dwell out vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area={well_area:g} pj={well_perimeter:g}")
    else:
        lines.append(mos("xfollower", "vdd", "in", "out", "0", FOLLOWER))
    return "\n".join(lines) + "\n"


def sink_gate_voltage(corner_name, body_tie, well_area, well_perimeter):
    """Return the sink gate voltage that draws SINK_CURRENT, from a DC sweep of the full bench."""
    name = f"follower_{corner_name}_{'tie' if body_tie else 'vss'}_bias"
    raw = kit.SCRATCH / f"{name}.raw"
    raw.unlink(missing_ok=True)
    deck = (f"* follower sink bias, corner {corner_name}\n"
            + circuit(corner_name, body_tie, well_area, well_perimeter, 0.6)
            + ".control\nset filetype=ascii\nsave i(vsense)\n"
            + f"dc vsinkgate 0.3 1.2 0.002\nwrite {raw.name} i(vsense)\n.endc\n.end\n")
    kit.run(f"{name}.cir", deck)
    data = kit.read_raw(raw)
    gate = data["v-sweep"]
    current = data["i(vsense)"]
    if not np.all(np.diff(current) > 0):
        raise RuntimeError(f"{name}: sink current is not monotonic in its gate voltage")
    if not current[0] < SINK_CURRENT < current[-1]:
        raise RuntimeError(f"{name}: {SINK_CURRENT * 1e3:g} mA is outside the swept sink current")
    return float(np.interp(math.log(SINK_CURRENT), np.log(current), gate))


def measure(corner_name, body_tie, well_area, well_perimeter):
    """Run the bias, operating point and two AC runs, and return a dict of figures."""
    sink_gate = sink_gate_voltage(corner_name, body_tie, well_area, well_perimeter)
    name = f"follower_{corner_name}_{'tie' if body_tie else 'vss'}"
    gain_raw = kit.SCRATCH / f"{name}_gain.raw"
    zout_raw = kit.SCRATCH / f"{name}_zout.raw"
    op_raw = kit.SCRATCH / f"{name}_op.raw"
    for path in (gain_raw, zout_raw, op_raw):
        path.unlink(missing_ok=True)

    device = "@m.xfollower.msky130_fd_pr__nfet_01v8_lvt"
    op_traces = f"v(out) i(vsense) {device}[gm] {device}[gmbs] {device}[gds]"
    deck = (f"* follower AC, corner {corner_name}, body {'tied to the source' if body_tie else 'at vss'}\n"
            + circuit(corner_name, body_tie, well_area, well_perimeter, sink_gate)
            + ".control\nset filetype=ascii\n"
            + f"save {op_traces}\nop\nwrite {op_raw.name} {op_traces}\n"
            + "save v(out)\n"
            + f"ac dec 100 1e5 1e11\nwrite {gain_raw.name} v(out)\n"
            + "alter vin ac = 0\nalter iprobe ac = 1\n"
            + f"ac dec 10 1e5 1e6\nwrite {zout_raw.name} v(out)\n"
            + ".endc\n.end\n")
    kit.run(f"{name}.cir", deck)

    for path in (gain_raw, zout_raw, op_raw):
        if not path.is_file():
            raise RuntimeError(f"{path} not written by ngspice")
    bias = kit.read_raw(op_raw)
    gain = kit.read_raw(gain_raw)
    zout = kit.read_raw(zout_raw)

    sink = float(bias["i(vsense)"][0])
    if abs(sink / SINK_CURRENT - 1) > 0.01:
        raise RuntimeError(f"{name}: sink carries {sink * 1e3:.4f} mA, not {SINK_CURRENT * 1e3:g} mA")

    frequency = gain["frequency"].real
    response = gain["v(out)"]
    magnitude = np.abs(response)
    low = float(magnitude[0])
    below = np.nonzero(magnitude < low / math.sqrt(2))[0]
    if len(below) == 0:
        raise RuntimeError(f"{name}: no -3 dB point below {frequency[-1]:.3g} Hz")
    k = int(below[0])
    level = np.log(magnitude[[k, k - 1]])
    corner_frequency = float(np.exp(np.interp(math.log(low / math.sqrt(2)), level, np.log(frequency[[k, k - 1]]))))
    phase = np.unwrap(np.angle(response))
    spot_phase = math.degrees(float(np.interp(math.log(SPOT), np.log(frequency), phase)))

    # take the load resistor back out of the node impedance, the 300 fF being negligible at 100 kHz
    node = float(zout["v(out)"][0].real)
    follower_rout = 1 / (1 / node - 1 / LOAD_R)

    return {
        "sink_gate": sink_gate,
        "out": float(bias["v(out)"][0]),
        "gm": float(bias[f"{device}[gm]"][0]),
        "gmbs": float(bias[f"{device}[gmbs]"][0]),
        "gain": low,
        "f3db": corner_frequency,
        "phase": spot_phase,
        "rout": follower_rout,
        "node": node,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(kit.CORNERS), help="corners to run (default all)")
    parser.add_argument("--well-area", type=float, help="p-well area (um^2), overriding the estimate")
    parser.add_argument("--well-perimeter", type=float, help="p-well perimeter (um), overriding the estimate")
    args = parser.parse_args()

    _, width, _, fingers = FOLLOWER
    well_area, well_perimeter = well()
    if args.well_area is not None:
        well_area = args.well_area
    if args.well_perimeter is not None:
        well_perimeter = args.well_perimeter
    for corner_name in args.corners:
        kit.corner(corner_name)

    print(f"follower {FOLLOWER[0]} w={width:g} l={FOLLOWER[2]:g} nf={fingers}, sink {SINK[0]} w={SINK[1]:g} "
          f"l={SINK[2]:g} nf={SINK[3]} at {SINK_CURRENT * 1e3:g} mA, gate {GATE:g} V, "
          f"load {LOAD_R:g} ohm to {LOAD_VCM:g} V and {LOAD_C * 1e15:g} fF")
    print(f"p-well to deep n-well junction: area {well_area:g} um^2, perimeter {well_perimeter:g} um")
    print(f"{'corner':8s} {'body':>6s} {'vsink':>7s} {'vout':>6s} {'gm':>7s} {'gmb/gm':>7s} {'A_f':>7s} "
          f"{'f-3dB':>9s} {'phase':>8s} {'rout':>7s} {'z node':>7s}")
    print(f"{'':8s} {'':>6s} {'(V)':>7s} {'(V)':>6s} {'(mS)':>7s} {'':>7s} {'':>7s} "
          f"{'(GHz)':>9s} {'100 MHz':>8s} {'(ohm)':>7s} {'(ohm)':>7s}")
    for corner_name in args.corners:
        for body_tie in (True, False):
            figures = measure(corner_name, body_tie, well_area, well_perimeter)
            for key, value in figures.items():
                if not math.isfinite(value):
                    raise RuntimeError(f"{corner_name}: {key} is not finite")
            print(f"{corner_name:8s} {'source' if body_tie else 'vss':>6s} {figures['sink_gate']:7.4f} "
                  f"{figures['out']:6.3f} {figures['gm'] * 1e3:7.2f} {figures['gmbs'] / figures['gm']:7.3f} "
                  f"{figures['gain']:7.4f} {figures['f3db'] / 1e9:9.3f} {figures['phase']:7.2f}° "
                  f"{figures['rout']:7.1f} {figures['node']:7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
