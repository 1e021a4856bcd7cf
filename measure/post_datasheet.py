"""Share of the poly resistors in the output noise of the datasheet bench, every code."""

import argparse
import sys

from measure import MeasureError
from measure.noise import cell_shares, noise_shares, read_noise_print
from measure.waveform import signoff_dir

CODES = range(5)
FREQUENCIES_MHZ = (1, 20)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.post_datasheet")
    parser.parse_args(argv)

    try:
        folder = signoff_dir()
        figures = []
        for code in CODES:
            for frequency in FREQUENCIES_MHZ:
                path = folder / f"noise_c{code}_{frequency}mhz.txt"
                try:
                    values = read_noise_print(path)
                    shares = noise_shares(values)
                except MeasureError as error:
                    raise MeasureError(f"{path.name}: {error}") from None
                # The kit's res_xhigh_po can lose its noise in ngspice, so a silent poly resistor is an error.
                resistor = shares.get("res_high_po", 0.0)
                if resistor <= 0:
                    raise MeasureError(f"{path.name}: the res_high_po resistors make no noise")
                figures.append((f"res_noise_pct_c{code}_{frequency}mhz", resistor))
                print(f"code {code} at {frequency} MHz: "
                      + ", ".join(f"{name} {share:.1f} %" for name, share in sorted(shares.items())),
                      file=sys.stderr, flush=True)
                cells = sorted(cell_shares(values).items(), key=lambda item: -item[1])
                print("  by instance: " + ", ".join(f"{name} {share:.1f} %" for name, share in cells),
                      file=sys.stderr, flush=True)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.3f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
