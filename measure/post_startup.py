"""Start-up figures after the fast and the slow supply ramp: bias settling and output common mode."""

import argparse
import sys

from measure import MeasureError
from measure.startup import final_common_mode, reference_current, settle_file
from measure.waveform import signoff_dir


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post_startup")
    parser.add_argument("--ramp-fast", type=float, default=1e-6, help="end of the fast supply ramp, s")
    parser.add_argument("--ramp-slow", type=float, default=1e-3, help="end of the slow supply ramp, s")
    parser.add_argument("--min-current", type=float, required=True, help="least reference current of a conducting bias, A")
    parser.add_argument("--after", type=float, required=True, help="least record length after the ramp ends, s")
    parser.add_argument("--column", default="i(vdd)", help="supply current vector")
    args = parser.parse_args(argv)
    if min(args.ramp_fast, args.ramp_slow, args.min_current, args.after) <= 0:
        parser.error("ramps, --min-current and --after must be positive")

    try:
        folder = signoff_dir()
        reference = reference_current(folder / "startup_ref.dat", args.column, args.min_current)
        results = []
        for name, ramp in (("startup_fast.dat", args.ramp_fast), ("startup_slow.dat", args.ramp_slow)):
            results.append((name, ramp, settle_file(folder / name, args.column, reference, ramp, args.after),
                            final_common_mode(folder / name)))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, ramp, result, common in results:
        if result.reached:
            print(f"{name}: ramp of {ramp * 1e6:g} us, reference {result.reference * 1e3:.4g} mA, "
                  f"final {result.final * 1e3:.4g} mA, settled {result.settle_us:.3f} us after the ramp",
                  file=sys.stderr, flush=True)
        else:
            print(f"{name}: ramp of {ramp * 1e6:g} us, the bias did not reach its operating point: the current "
                  f"ends at {result.final * 1e3:.4g} mA against {result.reference * 1e3:.4g} mA, so it is "
                  f"outside the band to the end of the record", file=sys.stderr, flush=True)
        print(f"{name}: output common mode at the end of the record {common['i']:.4f} V (I), "
              f"{common['q']:.4f} V (Q)", file=sys.stderr, flush=True)
        print(f"settle_us = {result.settle_us:.4f}", flush=True)
        for channel in "iq":
            print(f"vocm_v = {common[channel]:.5f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
