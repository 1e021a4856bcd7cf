#!/usr/bin/env python3
"""Sweep the SKY130 devices of IQVGA in ngspice and write gm/ID tables to build/sizing/gmid_<corner>.npz."""

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

WIDTH = 10.0
FINGERS = 1

DEVICES = [
    ("nfet_01v8_lvt", 0.35),
    ("nfet_01v8_lvt", 0.5),
    ("pfet_01v8_lvt", 0.35),
    ("pfet_01v8_lvt", 0.5),
    ("pfet_01v8_lvt", 0.75),
    ("pfet_01v8_lvt", 1.0),
    ("nfet_01v8", 0.15),
    ("nfet_01v8", 0.5),
    ("nfet_01v8", 0.75),
    ("nfet_01v8", 1.0),
]

VGS = np.round(np.arange(0.0, 1.2 + 1e-9, 0.01), 4)
VDS = [0.1, 0.2, 0.3, 0.45, 0.6, 0.8, 1.05, 1.3, 1.6]
VSB = [0.0, 0.2, 0.45]

# operating-point parameters read from BSIM4
RAW = ["id", "gm", "gds", "gmbs", "vdsat", "vth", "cgg", "cgs", "cgd", "cdd", "capbd", "cgso", "cgdo", "cgbo"]

# stored per point, for one device of WIDTH
QUANTITIES = ["id", "gm", "gds", "gmbs", "vdsat", "vth", "cgg", "cgs", "cgd", "cdd", "cjd"]


def diffusion(width, fingers):
    """Return (ad, as, pd, ps) in um^2 and um by the project's rule for total width and fingers."""
    k = math.floor(fingers / 2) + 1
    area = 0.29 * width * k / fingers
    perimeter = 2 * (width / fingers + 0.29) * k
    return area, area, perimeter, perimeter


def instance(index):
    """Return the SPICE instance name of swept device number index."""
    return f"xd{index}"


def inner(index, kind):
    """Return the ngspice path of the BSIM4 device inside the kit subcircuit."""
    return f"m.{instance(index)}.msky130_fd_pr__{kind}"


def deck(corner_name, raw_names):
    """Return the ngspice deck that runs every VDS and VSB sweep for one corner."""
    ad, as_, pd, ps = diffusion(WIDTH, FINGERS)
    lines = [f"* gm/ID sweeps, corner {corner_name}", kit.header(corner_name)]

    # NMOS at +V, PMOS mirrored to -V
    lines += [
        "vgs gn 0 dc 0.6",
        "vds dn 0 dc 0.45",
        "vsb bn 0 dc 0",
        "egp gp 0 gn 0 -1",
        "edp dp 0 dn 0 -1",
        "ebp bp 0 bn 0 -1",
    ]
    for index, (kind, length) in enumerate(DEVICES):
        nodes = "dn gn 0 bn" if kind.startswith("n") else "dp gp 0 bp"
        lines.append(f"{instance(index)} {nodes} sky130_fd_pr__{kind} w={WIDTH:g} l={length:g} nf={FINGERS} "
                     f"ad={ad:g} as={as_:g} pd={pd:g} ps={ps:g}")

    saves = [f"@{inner(index, kind)}[{name}]" for index, (kind, _) in enumerate(DEVICES) for name in RAW]
    lines += [".control", "set filetype=ascii", "save " + " ".join(saves)]
    for vds_index, vds in enumerate(VDS):
        for vsb_index, vsb in enumerate(VSB):
            lines += [
                f"alter vds dc = {vds:g}",
                f"alter vsb dc = {-vsb:g}",
                f"dc vgs {VGS[0]:g} {VGS[-1]:g} 0.01",
                f"write {raw_names[vds_index][vsb_index]}",
            ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def collect(data, index, kind, path):
    """Return the stored quantities of one device from one sweep, as magnitudes and total capacitances."""
    prefix = f"@{inner(index, kind)}"
    raw = {}
    for name in RAW:
        key = f"{prefix}[{name}]".lower()
        if key not in data:
            raise KeyError(f"{path}: trace {key} missing")
        raw[name] = data[key]

    # ngspice reports intrinsic transcapacitances without the overlaps
    stored = {
        "id": np.abs(raw["id"]),
        "gm": np.abs(raw["gm"]),
        "gds": np.abs(raw["gds"]),
        "gmbs": np.abs(raw["gmbs"]),
        "vdsat": np.abs(raw["vdsat"]),
        "vth": np.abs(raw["vth"]),
        "cgg": raw["cgg"] + raw["cgso"] + raw["cgdo"] + raw["cgbo"],
        "cgs": -raw["cgs"] + raw["cgso"],
        "cgd": -raw["cgd"] + raw["cgdo"],
        "cdd": raw["cdd"] + raw["capbd"] + raw["cgdo"],
        "cjd": raw["capbd"],
    }
    for name, values in stored.items():
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: {kind} {name} is not finite")
    return stored


def sweep(corner_name):
    """Run one corner and return the table as a dict of arrays ready for np.savez."""
    raw_names = [[f"gmid_{corner_name}_{i}_{j}.raw" for j in range(len(VSB))] for i in range(len(VDS))]
    for row in raw_names:
        for name in row:
            (kit.SCRATCH / name).unlink(missing_ok=True)
    kit.run(f"gmid_{corner_name}.cir", deck(corner_name, raw_names))

    shape = (len(VDS), len(VSB), len(VGS))
    table = {}
    for index, (kind, length) in enumerate(DEVICES):
        for name in QUANTITIES:
            table[f"{kind}@{length:g}:{name}"] = np.empty(shape)
    for i in range(len(VDS)):
        for j in range(len(VSB)):
            path = kit.SCRATCH / raw_names[i][j]
            if not path.is_file():
                raise FileNotFoundError(f"{path} not written by ngspice")
            data = kit.read_raw(path)
            scale = data.get("v-sweep")
            if scale is None or scale.shape != VGS.shape or np.max(np.abs(scale - VGS)) > 1e-6:
                raise ValueError(f"{path}: VGS sweep does not match the grid")
            for index, (kind, length) in enumerate(DEVICES):
                for name, values in collect(data, index, kind, path).items():
                    table[f"{kind}@{length:g}:{name}"][i, j, :] = values

    for kind, length in DEVICES:
        prefix = f"{kind}@{length:g}:"
        current, gm, gds = (table[prefix + name] for name in ("id", "gm", "gds"))
        table[prefix + "gm_id"] = gm / current
        table[prefix + "id_w"] = current / WIDTH
        table[prefix + "gain"] = gm / gds
        table[prefix + "va"] = current / gds

    process, temperature, vdd, rescap = kit.corner(corner_name)
    header = {
        "corner": corner_name, "process": process, "temperature": temperature, "vdd": vdd,
        "width_um": WIDTH, "fingers": FINGERS,
        "devices": [[kind, length] for kind, length in DEVICES],
        "quantities": QUANTITIES + ["gm_id", "id_w", "gain", "va"],
        "units": "A, S, V, F for one device of width_um, id_w in A/um, gm_id in 1/V; PMOS as magnitudes; "
                 "cgg, cgs, cgd, cdd include overlaps, cdd includes the drain junction cjd",
        "axes": "vds, vsb, vgs",
    }
    table["header"] = np.array(json.dumps(header))
    table["vgs"] = VGS
    table["vds"] = np.array(VDS)
    table["vsb"] = np.array(VSB)
    return table


def summary(corner_name, vds=0.45, vsb=0.0):
    """Print a short design table of every swept device at one corner."""
    import tables

    print(f"\n{corner_name}, VDS = {vds:g} V, VSB = {vsb:g} V")
    print(f"{'device':14s} {'L (um)':>6s} {'gm/ID':>6s} {'ID/W (uA/um)':>13s} {'VGS (V)':>8s} "
          f"{'VDSAT (mV)':>10s} {'VA (V)':>7s} {'gm/gds':>7s} {'fT (GHz)':>9s}")
    for kind, length in DEVICES:
        for target in (10, 12, 15):
            row = tables.lookup(kind, length, corner_name, vds, vsb, gm_id=target)
            print(f"{kind:14s} {length:6.2f} {target:6d} {row['id_w'] * 1e6:13.3f} {row['vgs']:8.3f} "
                  f"{row['vdsat'] * 1e3:10.0f} {row['va']:7.2f} {row['gain']:7.1f} {row['ft'] / 1e9:9.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corners", nargs="*", default=list(kit.CORNERS), help="corners to sweep (default all)")
    parser.add_argument("--summary", action="store_true",
                        help="print ID/W, VGS, VDSAT and VA at gm/ID = 10, 12, 15 and VDS = 0.45 V")
    args = parser.parse_args()

    for corner_name in args.corners:
        kit.corner(corner_name)
    for corner_name in args.corners:
        table = sweep(corner_name)
        target = kit.SCRATCH / f"gmid_{corner_name}.npz"
        np.savez(target, **table)
        print(f"{corner_name}: wrote {target.relative_to(kit.ROOT)}")
    if args.summary:
        for corner_name in args.corners:
            summary(corner_name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
