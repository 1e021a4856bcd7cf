"""Flatness of every code and the 3 dB steps over the band, from the ac bench's sweeps."""

import argparse
import sys

import numpy as np

from measure import MeasureError
from measure.waveform import read_wrdata, signoff_dir

CODES = range(5)
CHANNELS = ("i", "q")


def band(frequency, gain, low, high):
    """Gain over low..high on the sweep's own points, with both ends interpolated."""
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(f"the sweep runs from {frequency[0]:g} to {frequency[-1]:g} Hz, "
                           f"which does not cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    return points, np.interp(points, frequency, gain)


def flatness(frequency, gain, low, high):
    """Greatest less least gain (dB) over the band."""
    _, values = band(frequency, gain, low, high)
    return float(values.max() - values.min())


def step_span(frequency, lower, upper, low, high):
    """Least and greatest of upper less lower (dB) over the band, point by point."""
    _, below = band(frequency, lower, low, high)
    _, above = band(frequency, upper, low, high)
    steps = above - below
    return float(steps.min()), float(steps.max())


def read_sweeps(folder):
    """{code: (frequency, {channel: gain in dB})} from ac_c<code>.dat, all on one frequency grid."""
    sweeps = {}
    grid = None
    for code in CODES:
        record = read_wrdata(folder / f"ac_c{code}.dat", scale="frequency")
        frequency = record.column("frequency")
        if grid is None:
            grid = frequency
        elif len(frequency) != len(grid) or not np.allclose(frequency, grid, rtol=1e-9):
            raise MeasureError(f"{record.path.name}: frequency points differ from ac_c0.dat")
        sweeps[code] = (frequency, {channel: record.column(f"h_{channel}") for channel in CHANNELS})
    return sweeps


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post_ac")
    parser.add_argument("--low", type=float, default=1e6, help="lower end of the band, Hz")
    parser.add_argument("--high", type=float, default=200e6, help="upper end of the band, Hz")
    args = parser.parse_args(argv)
    if not 0 < args.low < args.high:
        parser.error("the band needs 0 < --low < --high")

    try:
        sweeps = read_sweeps(signoff_dir())
        flat = []
        steps = []
        for code in CODES:
            frequency, gains = sweeps[code]
            for channel in CHANNELS:
                flat.append((code, channel, flatness(frequency, gains[channel], args.low, args.high)))
                if code:
                    lower = sweeps[code - 1][1][channel]
                    steps.append((code, channel, *step_span(frequency, lower, gains[channel], args.low, args.high)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    band_text = f"{args.low / 1e6:g} to {args.high / 1e6:g} MHz"
    for code, channel, value in flat:
        print(f"code {code} channel {channel.upper()}: gain varies by {value:.3f} dB from {band_text}",
              file=sys.stderr, flush=True)
        print(f"flatness_db = {value:.4f}", flush=True)
    for code, channel, least, greatest in steps:
        print(f"step {code - 1} to {code} channel {channel.upper()}: {least:.3f} to {greatest:.3f} dB "
              f"from {band_text}", file=sys.stderr, flush=True)
        print(f"step_band_db = {least:.4f}", flush=True)
        print(f"step_band_db = {greatest:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
