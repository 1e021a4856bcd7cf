"""Gain, gain steps, image rejection, output common mode, headroom margins and the common-mode glitch of the function bench."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np

from measure import MeasureError
from measure.image import image_rejection
from measure.spectrum import is_tone, phasor, resample, whole_periods
from measure.waveform import read_wrdata, signoff_dir, span_min

PINS = ("v(t1)", "v(t2)", "v(t3)", "v(t4)")
EXPECTED = ("0000", "1000", "1100", "1110", "1111")
MARGINS = (("load_vsd", "load_vsd_min_v"), ("sink_vds", "sink_vds_min_v"))


@dataclass
class Window:
    code: str
    start: float
    stop: float


def code_windows(time, pins):
    """Split the record at every pin edge and name each piece by its thermometer code."""
    threshold = 0.5 * max(float(np.max(pin)) for pin in pins)
    if threshold <= 0:
        raise MeasureError("no pin ever goes high")

    edges = []
    for pin in pins:
        above = pin > threshold
        for index in np.flatnonzero(above[1:] != above[:-1]):
            fraction = (threshold - pin[index]) / (pin[index + 1] - pin[index])
            edges.append(time[index] + fraction * (time[index + 1] - time[index]))
    bounds = [float(time[0]), *sorted(edges), float(time[-1])]

    windows = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        middle = 0.5 * (start + stop)
        code = "".join("1" if np.interp(middle, time, pin) > threshold else "0" for pin in pins)
        windows.append(Window(code, start, stop))
    return windows


def analyse(record, window, freq, settle, guard, min_periods, power_up=0.0):
    start = max(window.start + settle, power_up)
    end = window.stop - guard
    periods = whole_periods(start, end, freq)
    if periods < min_periods:
        raise MeasureError(f"code {window.code}: {periods} whole periods of {freq:g} Hz remain between "
                           f"{start * 1e6:.4f} and {end * 1e6:.4f} us, {min_periods} are needed")
    stop = start + periods / freq
    time = record.time

    figures = {"periods": periods}
    outputs = {channel: record.differential(f"v(outp_{channel})", f"v(outn_{channel})") for channel in "iq"}
    figures["irr_db"] = image_rejection(time, outputs["i"], outputs["q"], freq, start, periods).irr_db

    # gain referred to the source voltage behind the 50 ohm resistors
    for channel in "iq":
        sources = record.differential(f"v(sip_{channel})", f"v(sin_{channel})")
        drive = abs(phasor(time, sources, freq, start, periods))
        response = abs(phasor(time, outputs[channel], freq, start, periods))
        for level, wave, side in ((drive, sources, "source"), (response, outputs[channel], "output")):
            if not is_tone(level, wave):
                raise MeasureError(f"code {window.code}: no {side} tone at {freq:g} Hz on channel {channel.upper()}")
        figures[f"gain_{channel}"] = 20 * math.log10(response / drive)
        common = 0.5 * (record.column(f"v(outp_{channel})") + record.column(f"v(outn_{channel})"))
        figures[f"vocm_{channel}"] = float(np.mean(resample(time, common, freq, start, periods)[1]))

    for prefix, name in MARGINS:
        columns = record.starting_with(prefix)
        if columns:
            figures[name] = min(span_min(time, record.column(column), start, stop) for column in columns)
    return figures


def common_mode_glitch(record, edge, freq, guard, window):
    """Largest excursion of each channel's output common mode after a pin edge, V.

    The reference is the mean over the whole tone period that ends guard before the edge, which
    drops the common-mode ripple at twice the tone. The search starts at that same point, since
    the pin buffer can act before the pin crosses half level, and runs to window after the edge.
    """
    time = record.time
    start, stop = edge - guard, edge + window
    if start - 1 / freq < time[0]:
        raise MeasureError(f"the pin edge at {edge * 1e6:.4f} us leaves no whole tone period before it")
    if stop > time[-1]:
        raise MeasureError(f"the record ends at {time[-1] * 1e6:.4f} us, before the common-mode window of "
                           f"{window * 1e9:g} ns after the pin edge at {edge * 1e6:.4f} us")
    excursions = {}
    for channel in "iq":
        common = 0.5 * (record.column(f"v(outp_{channel})") + record.column(f"v(outn_{channel})"))
        before = float(np.mean(resample(time, common, freq, start - 1 / freq, 1)[1]))
        inside = (time >= start) & (time <= stop)
        span = np.concatenate(([np.interp(start, time, common)], common[inside], [np.interp(stop, time, common)]))
        excursions[channel] = float(np.max(np.abs(span - before)))
    return excursions


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post_function")
    parser.add_argument("--freq", type=float, default=20e6, help="tone frequency, Hz")
    parser.add_argument("--settle", type=float, required=True, help="time skipped after each code change, s")
    parser.add_argument("--power-up", type=float, default=0.0,
                        help="time skipped at the start of the record, where the first code waits for the supply and bias, s")
    parser.add_argument("--guard", type=float, default=1e-9,
                        help="time left out before each pin edge, because the pin buffer can act before the pin crosses half level, s")
    parser.add_argument("--min-periods", type=int, default=4, help="fewest whole periods to analyse in a window")
    parser.add_argument("--cm-window", type=float, default=100e-9,
                        help="time after each pin edge searched for the output common mode's excursion, s")
    args = parser.parse_args(argv)
    if args.freq <= 0 or args.settle < 0 or args.guard < 0 or args.power_up < 0 or args.min_periods < 1:
        parser.error("--freq and --min-periods must be positive, --settle, --power-up and --guard not negative")
    if args.cm_window <= 0:
        parser.error("--cm-window must be positive")

    try:
        record = read_wrdata(signoff_dir() / "function.dat")
        windows = code_windows(record.time, [record.column(pin) for pin in PINS])
        found = tuple(window.code for window in windows)
        if found != EXPECTED:
            listing = ", ".join(f"{w.code} from {w.start * 1e6:.3f} us" for w in windows)
            raise MeasureError(f"the pins walk through {listing}, not {' '.join(EXPECTED)}")
        last = windows[-1]
        results = [(window, analyse(record, window, args.freq, args.settle, 0 if window is last else args.guard,
                                    args.min_periods, args.power_up))
                   for window in windows]
        glitches = [(below, window, common_mode_glitch(record, window.start, args.freq, args.guard, args.cm_window))
                    for below, window in zip(windows[:-1], windows[1:])]
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Missing margin columns leave their rows out, so say so where a reader will look
    for prefix, _ in MARGINS:
        if not record.starting_with(prefix):
            print(f"note: function.dat has no {prefix}* column", file=sys.stderr)

    # each step against the code below it, from the transient gains
    for (_, below), (_, figures) in zip(results[:-1], results[1:]):
        for channel in "iq":
            figures[f"step_{channel}"] = figures[f"gain_{channel}"] - below[f"gain_{channel}"]

    print("code   gain I dB  gain Q dB  step I dB  step Q dB  irr dBc  vocm I V  vocm Q V  periods", file=sys.stderr)
    for window, figures in results:
        steps = "".join(f"  {figures[f'step_{channel}']:9.3f}" if f"step_{channel}" in figures else f"  {'':9}"
                        for channel in "iq")
        print(f"{window.code}   {figures['gain_i']:9.3f}  {figures['gain_q']:9.3f}{steps}  {figures['irr_db']:7.2f}"
              f"  {figures['vocm_i']:8.4f}  {figures['vocm_q']:8.4f}  {figures['periods']:7d}", file=sys.stderr)
    print(f"\npin edge         cm glitch I mV  cm glitch Q mV  (largest excursion within {args.cm_window * 1e9:g} ns)",
          file=sys.stderr)
    for below, window, excursions in glitches:
        print(f"edge {below.code}-{window.code}  {excursions['i'] * 1e3:14.2f}  {excursions['q'] * 1e3:14.2f}"
              f"  at {window.start * 1e6:.4f} us", file=sys.stderr)
    sys.stderr.flush()

    for window, figures in results:
        lines = [("irr_db", figures["irr_db"]), ("gain_db", figures["gain_i"]), ("gain_db", figures["gain_q"]),
                 ("vocm_v", figures["vocm_i"]), ("vocm_v", figures["vocm_q"])]
        lines += [("step_db", figures[f"step_{channel}"]) for channel in "iq" if f"step_{channel}" in figures]
        lines += [(name, figures[name]) for _, name in MARGINS if name in figures]
        for name, value in lines:
            print(f"{name} = {value:.6g}", flush=True)
    worst = max(value for _, _, excursions in glitches for value in excursions.values())
    print(f"cm_glitch_mv = {worst * 1e3:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
