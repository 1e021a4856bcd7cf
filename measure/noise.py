"""Shares of the output noise by device kind, from an ngspice noise plot printed with 'print all'."""

import math
import re
from pathlib import Path

from measure import MeasureError

TOTAL = "onoise_spectrum"
LINE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")

# Each contribution is a density in V/sqrt(Hz). A device's own entry is followed by its parts
# (onoise.m.X.id, onoise_r.X_thermal), which are skipped so that nothing is counted twice.
PART_SEPARATORS = "._"


def read_noise_print(path):
    """The named values of one 'print all' of a noise plot."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a 'name = value' line: {line.strip()}")
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasureError(f"{path}:{number}: {match.group(2)} is not a number") from None
    if TOTAL not in values:
        raise MeasureError(f"{path}: no {TOTAL}")
    return values


def device_entries(values):
    """Contributions of whole devices: onoise entries that are not a part of another entry."""
    names = {name for name in values if name.startswith("onoise") and name != TOTAL}
    devices = {}
    for name in names:
        cuts = [index for index, char in enumerate(name) if char in PART_SEPARATORS]
        if any(name[:index] in names for index in cuts):
            continue
        devices[name] = values[name]
    return devices


def kind(name):
    if re.search(r"\.r(body|head)$", name):
        return "res_high_po"
    if name.startswith("onoise.m."):
        return "mos"
    if name.startswith("onoise_d."):
        return "diode"
    if name.startswith("onoise_"):
        return "bench"
    raise MeasureError(f"noise entry {name} of no known kind")


def noise_shares(values, tolerance=0.01):
    """Share of the output noise power of each device kind, in percent.

    The shares must add up to the total within tolerance, or the print is not what we think it is.
    """
    total = values[TOTAL]
    if not total > 0:
        raise MeasureError(f"{TOTAL} is {total}, not a positive density")
    power = {}
    for name, density in device_entries(values).items():
        power[kind(name)] = power.get(kind(name), 0.0) + density * density
    if not power:
        raise MeasureError("no device contributions in the noise print (run noise with pts_per_summary 1)")
    summed = sum(power.values())
    if not math.isclose(summed, total * total, rel_tol=tolerance):
        raise MeasureError(f"device contributions add to {math.sqrt(summed):.4g} V/sqrt(Hz), "
                           f"the total is {total:.4g}")
    return {name: 100 * value / (total * total) for name, value in power.items()}


def cell_of(name):
    """Instance of the top level that holds a device (xload_i, xarray, ...), or bench outside the IP."""
    for prefix in ("onoise.m.", "onoise_r.", "onoise_d."):
        if name.startswith(prefix):
            path = name[len(prefix):].split(".")
            if len(path) > 2 and path[:2] == ["xdut", "xcore"]:
                return path[2]
    return "bench"


def cell_shares(values):
    """Share of the output noise power of each instance of the top level, in percent."""
    total = values[TOTAL]
    power = {}
    for name, density in device_entries(values).items():
        power[cell_of(name)] = power.get(cell_of(name), 0.0) + density * density
    return {name: 100 * value / (total * total) for name, value in power.items()}
