"""Start-up figures: settling of the supply current after the supply ramp, and the output common mode."""

from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.waveform import read_wrdata

BAND = 0.05


@dataclass
class Settling:
    reference: float
    final: float
    settle_us: float
    reached: bool = True


def reference_current(path, column, min_current):
    """Magnitude of the supply current at the operating point, which must show a conducting bias."""
    table = read_wrdata(path, scale=None)
    current = abs(float(table.column(column)[-1]))
    if current < min_current:
        raise MeasureError(f"{path}: reference current {current:.4g} A is below {min_current:.4g} A, "
                           "so the operating point has no conducting bias to settle to")
    return current


def settling(time, current, reference, ramp, after):
    """Time after the ramp ends at which |current| last leaves the band around the reference.

    The band is taken around the operating point, not the record's own final
    value, because a bias that never starts also settles to a final value.
    """
    magnitude = np.abs(current)
    if time[-1] < ramp + after:
        raise MeasureError(f"the record ends at {time[-1]:.4g} s, before the ramp end plus {after:.4g} s "
                           f"({ramp + after:.4g} s)")

    low, high = (1 - BAND) * reference, (1 + BAND) * reference
    final = float(magnitude[-1])

    # A bias that never reaches its operating point is outside the band at the end of the
    # record, so the figure is the whole record after the ramp, and it fails the row.
    if not low <= final <= high:
        return Settling(reference, final, (time[-1] - ramp) * 1e6, reached=False)

    outside = np.flatnonzero((magnitude < low) | (magnitude > high))
    if outside.size == 0:
        return Settling(reference, final, 0.0)

    # Entry into the band between the last sample outside and the next one
    last = outside[-1]
    edge = low if magnitude[last] < low else high
    fraction = (edge - magnitude[last]) / (magnitude[last + 1] - magnitude[last])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    return Settling(reference, final, max(0.0, entry - ramp) * 1e6)


def settle_file(path, column, reference, ramp, after):
    record = read_wrdata(path)
    current = record.column(column)
    try:
        return settling(record.time, current, reference, ramp, after)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def final_common_mode(path):
    """Each channel's output common mode (outp + outn)/2 at the end of the record, V."""
    record = read_wrdata(path)
    return {channel: 0.5 * float(record.column(f"v(outp_{channel})")[-1] + record.column(f"v(outn_{channel})")[-1])
            for channel in "iq"}
