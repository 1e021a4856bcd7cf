"""Synthetic sweeps of the ac bench for the band figures' tests."""

import numpy as np

from make_cases import write_wrdata

LOW = 1e6
HIGH = 200e6

# rise of each code over the band, I and Q, each different so that a swap shows
RISE_I = (0.40, -0.10, -0.25, 0.05, -0.30)
RISE_Q = (-0.20, 0.30, -0.05, -0.35, 0.15)


def frequency():
    """The bench's sweep: 50 points a decade from 1 MHz to 5 GHz."""
    return 10 ** (6 + np.arange(0, int(round(50 * np.log10(5e9 / 1e6))) + 1) / 50)


def gain(code, rise, points):
    """3 dB a code, a straight rise over the band in frequency, and a 10 dB peak above it."""
    # straight through the band edge, so that interpolating at 200 MHz is exact
    inside = np.clip((points - LOW) / (HIGH - LOW), 0.0, 1.25)
    peak = 10.0 * np.exp(-((np.log10(points) - np.log10(600e6)) / 0.1) ** 2)
    return 3.0 * code + rise * inside + peak


def write_ac_folder(folder, codes=range(5), frequencies=None):
    points = frequency() if frequencies is None else frequencies
    for code in codes:
        columns = [points, gain(code, RISE_I[code], points), gain(code, RISE_Q[code], points),
                   np.zeros_like(points), np.zeros_like(points)]
        write_wrdata(folder / f"ac_c{code}.dat", ["frequency", "h_i", "h_q", "phase_i", "phase_q"], columns,
                     f"ac sweep of code {code} with a known rise over the band")
    return folder


def expected_flatness():
    return [abs(rise) for pair in zip(RISE_I, RISE_Q) for rise in pair]


def expected_steps():
    """Least and greatest of each step, I then Q, in the order the script prints them."""
    values = []
    for code in range(1, 5):
        for rises in (RISE_I, RISE_Q):
            change = rises[code] - rises[code - 1]
            values += [3.0 + min(0.0, change), 3.0 + max(0.0, change)]
    return values
