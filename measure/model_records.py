"""Long records of the channel model from the model bench's runs: image rejection and gain against frequency."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.model_bench import CODES, irr_db, parameters_from_json, run_model

RECORD_POINTS = 100


def load_run(folder):
    path = Path(folder) / "parameters.json"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file (run the model bench first)") from None
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    return data["vdd"], parameters_from_json(data["channels"])


def simulate(folder, records):
    """Run the model of one bench run at RECORD_POINTS a decade in its own records folder."""
    vdd, parameters = load_run(folder)
    target = Path(records) / Path(folder).name
    target.mkdir(parents=True, exist_ok=True)
    return run_model(parameters, vdd, target, RECORD_POINTS)


def irr_record(folders, records, out):
    rows = []
    worst = {}
    for folder in folders:
        _, band = simulate(folder, records)
        for code in CODES:
            freq, responses = band[code]
            ratio = responses["model_q"] / responses["model_i"]
            values = irr_db(ratio)
            for point, value, each in zip(freq, values, ratio):
                rows.append([Path(folder).name, code, f"{point:.6g}", f"{value:.4f}",
                             f"{20 * math.log10(abs(each)):.5f}", f"{math.degrees(np.angle(each)):.5f}"])
            index = int(np.argmin(values))
            if code not in worst or values[index] < worst[code][0]:
                worst[code] = (float(values[index]), float(freq[index]), Path(folder).name)
    write_csv(out, ["run", "code", "freq_hz", "irr_db", "amp_error_db", "phase_error_deg"], rows)

    print(f"model image rejection, 1 to 200 MHz at {RECORD_POINTS} points a decade, {len(folders)} runs")
    print("code  least dBc  at MHz    run")
    for code in CODES:
        value, freq, run = worst[code]
        print(f"{code:<5} {value:<10.2f} {freq / 1e6:<9.4g} {run}")


def gain_record(folders, records, out):
    rows = []
    for folder in folders:
        gains, _ = simulate(folder, records)
        print(f"model gain of {Path(folder).name}, I and Q in dB")
        marks = (1e6, 10e6, 100e6, 200e6, 500e6, 1e9)
        print("code  " + "  ".join(f"{mark / 1e6:>6.0f} MHz" for mark in marks) + "  -3 dB MHz (I, Q)")
        for code in CODES:
            freq, responses = gains[code]
            gain_db = {channel: 20 * np.log10(np.abs(responses[f"model_{channel}"])) for channel in "iq"}
            phase = {channel: np.degrees(np.unwrap(np.angle(responses[f"model_{channel}"]))) for channel in "iq"}
            for index, point in enumerate(freq):
                rows.append([Path(folder).name, code, f"{point:.6g}", f"{gain_db['i'][index]:.5f}",
                             f"{gain_db['q'][index]:.5f}", f"{phase['i'][index]:.4f}", f"{phase['q'][index]:.4f}"])
            at = [np.interp(math.log10(mark), np.log10(freq), gain_db["i"]) for mark in marks]
            bandwidth = [bandwidth_hz(freq, gain_db[channel]) for channel in "iq"]
            print(f"{code:<5} " + "  ".join(f"{value:>10.3f}" for value in at) + "  "
                  + ", ".join("above 1000" if value is None else f"{value / 1e6:.0f}" for value in bandwidth))
    write_csv(out, ["run", "code", "freq_hz", "gain_i_db", "gain_q_db", "phase_i_deg", "phase_q_deg"], rows)


def bandwidth_hz(freq, gain_db):
    """First frequency at which the gain falls 3 dB below its value at the lowest frequency, or None."""
    below = np.flatnonzero(gain_db <= gain_db[0] - 3)
    if below.size == 0:
        return None
    index = int(below[0])
    fraction = (gain_db[0] - 3 - gain_db[index - 1]) / (gain_db[index] - gain_db[index - 1])
    return 10 ** (math.log10(freq[index - 1]) + fraction * (math.log10(freq[index]) - math.log10(freq[index - 1])))


def write_csv(path, header, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(header)
        writer.writerows(rows)
    print(f"wrote {path} ({len(rows)} rows)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("irr", "gain"))
    parser.add_argument("runs", nargs="+", help="run folders of the model bench")
    parser.add_argument("--out", required=True, help="CSV file to write")
    parser.add_argument("--records", default="build/model/records", help="folder for the model runs")
    args = parser.parse_args(argv)
    folders = sorted({Path(run) for run in args.runs}, key=lambda path: (len(path.name), path.name))
    if args.record == "irr":
        irr_record(folders, args.records, args.out)
    else:
        gain_record(folders, args.records, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
