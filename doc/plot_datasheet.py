"""Plots of the datasheet from a whole sign-off run and the model's records (writes doc/datasheet_*.png)."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import MeasureError  # noqa: E402
from measure.waveform import read_wrdata  # noqa: E402

CODES = range(5)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
FIGURE = re.compile(r"^\s*([a-z0-9_]+)\s*=\s*(\S+)\s*$")
SIZE = (5.2, 3.4)
DPI = 110


def figures(path):
    """Every 'name = number' line of a run's log, in order."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found.append((match.group(1), float(match.group(2))))
            except ValueError:
                continue
    return found


def one(path, name):
    values = [value for key, value in figures(path) if key == name]
    if len(values) != 1:
        raise MeasureError(f"{path}: {len(values)} values of {name}, expected one")
    return values[0]


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# gain against frequency, transistors with the array extracted, tt

def plot_gain(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for code in CODES:
        record = read_wrdata(spec / "ac" / "tt" / f"ac_c{code}.dat", scale="frequency")
        axes.semilogx(record.column("frequency"), record.column("h_i"), label=f"+{3 * code} dB code")
    axes.axvline(100e6, color="grey", linewidth=0.6, linestyle=":")
    axes.set_xlim(1e6, 5e9)
    axes.set_ylim(-15, 15)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain, I, referred to the source (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, out / "datasheet_gain.png")


# each 3 dB step over the band, every corner, transistors with the array extracted

BAND = (1e6, 200e6)


def plot_steps(spec, out):
    figure, grid = plt.subplots(2, 2, figsize=(7.2, 5.0), sharex=True, sharey=True)
    for step, axes in zip(range(1, len(CODES)), grid.flat):
        for colour, corner in zip(("C0", "C1", "C2", "C3", "C4"), CORNERS):
            lower = read_wrdata(spec / "ac" / corner / f"ac_c{step - 1}.dat", scale="frequency")
            upper = read_wrdata(spec / "ac" / corner / f"ac_c{step}.dat", scale="frequency")
            frequency = upper.column("frequency")
            inside = (frequency >= BAND[0]) & (frequency <= BAND[1] * 1.05)
            for channel, style in (("i", "-"), ("q", ":")):
                value = upper.column(f"h_{channel}") - lower.column(f"h_{channel}")
                axes.semilogx(frequency[inside], value[inside], style, color=colour, linewidth=1.0,
                              label=corner if channel == "i" else None)
        for limit in (2.5, 3.5):
            axes.axhline(limit, color="black", linewidth=0.8, linestyle="--")
        axes.set_title(f"+{3 * step - 3} to +{3 * step} dB", fontsize=8)
        axes.set_ylim(2.3, 3.7)
        axes.grid(True, which="both", linewidth=0.3)
    for axes in grid[1]:
        axes.set_xlabel("frequency (Hz)")
    for axes in grid[:, 0]:
        axes.set_ylabel("step (dB)")
    grid[0, 0].legend(fontsize=6, loc="lower left", ncol=2)
    save(figure, out / "datasheet_steps.png")


# image rejection against frequency, model, tt

def plot_model_irr(record, out):
    rows = {}
    try:
        with open(record, newline="") as handle:
            for row in csv.DictReader(handle):
                rows.setdefault((row["run"], int(row["code"])), []).append((float(row["freq_hz"]), float(row["irr_db"])))
    except FileNotFoundError:
        raise MeasureError(f"{record}: no such file (make model-irr)") from None
    if not rows:
        raise MeasureError(f"{record}: no rows")

    figure, axes = plt.subplots(figsize=SIZE)
    for code in CODES:
        runs = [np.array(points) for (run, c), points in rows.items() if c == code]
        frequency = runs[0][:, 0]
        worst = np.min([points[:, 1] for points in runs], axis=0)
        axes.semilogx(frequency, worst, label=f"+{3 * code} dB, worst of {len(runs)} runs")
    axes.axhline(40, color="grey", linewidth=0.8, linestyle="--")
    axes.axhline(35, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlim(1e6, 200e6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("image rejection, model (dBc)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, out / "datasheet_irr_model.png")


# image rejection over the samples, before and after trim, tt

def plot_trim(spec, out):
    folders = sorted((spec / "trim").glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise MeasureError(f"{spec / 'trim'}: no tt samples")
    before = [one(folder / "command.log", "irr_untrimmed_db") for folder in folders]
    after = [one(folder / "command.log", "irr_db") for folder in folders]

    figure, axes = plt.subplots(figsize=SIZE)
    samples = np.arange(1, len(folders) + 1)
    axes.plot(samples, before, "o", markersize=4, label="before trim (codes at mid-scale)")
    axes.plot(samples, after, "s", markersize=4, label="after trim (own code a step)")
    axes.axhline(35, color="black", linewidth=0.8, linestyle="--")
    axes.axhline(50, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("mismatch sample, tt")
    axes.set_ylabel("worst image rejection over steps (dBc)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    save(figure, out / "datasheet_trim.png")


# HD3 at every code and corner

def plot_hd3(spec, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        values = [value for name, value in figures(spec / "hd3" / corner / "post.log") if name == "hd3_dbc"]
        if len(values) != 2 * len(CODES):
            raise MeasureError(f"hd3 {corner}: {len(values)} values, expected {2 * len(CODES)}")
        worst = [max(values[2 * code], values[2 * code + 1]) for code in CODES]
        axes.plot([3 * code for code in CODES], worst, "o-", markersize=4, label=corner)
    axes.axhline(-40, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("gain step (dB)")
    axes.set_ylabel("HD3, worse channel (dBc)")
    axes.set_xticks([3 * code for code in CODES])
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left", ncol=2)
    save(figure, out / "datasheet_hd3.png")


# image-rejection budget: systematic and random parts of the amplitude and phase errors

def sample_folders(spec, bench, corner):
    folders = sorted((spec / bench).glob(f"{corner}_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise MeasureError(f"{spec / bench}: no samples at {corner}")
    return folders


def errors_by_code(path):
    """Amplitude error (fraction) and phase error (deg) of Q against I for every code of one irr run."""
    found = figures(path)
    amplitude = [10 ** (value / 20) - 1 for name, value in found if name == "amp_error_db"]
    phase = [value for name, value in found if name == "phase_error_deg"]
    if len(amplitude) != len(CODES) or len(phase) != len(CODES):
        raise MeasureError(f"{path}: {len(amplitude)} amplitude and {len(phase)} phase errors, expected {len(CODES)}")
    return np.array(amplitude), np.array(phase)


def print_budget(spec):
    print("corner    systematic eps %  systematic phi deg  sigma eps %  sigma phi deg  "
          "worst sqrt(eps^2+phi^2)  samples")
    for corner in CORNERS:
        nominal_eps, nominal_phi = errors_by_code(spec / "irr" / corner / "run.log")
        runs = [errors_by_code(folder / "run.log") for folder in sample_folders(spec, "irr", corner)]
        eps = np.array([run[0] for run in runs])
        phi = np.array([run[1] for run in runs])
        # random part: spread over the samples of each code, pooled over the codes
        sigma_eps = np.sqrt(np.mean(np.var(eps, axis=0, ddof=1)))
        sigma_phi = np.sqrt(np.mean(np.var(phi, axis=0, ddof=1)))
        worst = np.max(np.hypot(eps, np.radians(phi)))
        print(f"{corner:8s}  {100 * np.max(np.abs(nominal_eps)):15.3f}  {np.max(np.abs(nominal_phi)):18.3f}  "
              f"{100 * sigma_eps:11.3f}  {sigma_phi:13.3f}  {worst:23.4f}  {len(runs):7d}")


# output common mode at power-up, from the function bench's nominal runs

# the function bench's first pin edge is at 1.9 us
POWER_UP_END = 1.85e-6
SETTLED_V = 0.01


def print_power_up(spec):
    print("corner    channel  peak V  at us  trough after peak V  at us  within 10 mV of 1.85 us value from us")
    for corner in CORNERS:
        record = read_wrdata(spec / "function" / corner / "function.dat")
        time = record.time
        window = time <= POWER_UP_END
        for channel in ("i", "q"):
            common = (record.column(f"v(outp_{channel})") + record.column(f"v(outn_{channel})"))[window] / 2
            t = time[window]
            peak = int(np.argmax(common))
            trough = peak + int(np.argmin(common[peak:]))
            outside = np.nonzero(np.abs(common - common[-1]) > SETTLED_V)[0]
            settled = t[outside[-1] + 1] if outside.size else t[0]
            print(f"{corner:8s}  {channel.upper():7s}  {common[peak]:6.3f}  {1e6 * t[peak]:5.2f}  "
                  f"{common[trough]:19.3f}  {1e6 * t[trough]:5.2f}  {1e6 * settled:34.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/iqvga/spec", help="spec folder of a whole sign-off run")
    parser.add_argument("--model-record", default="build/model/irr_tt.csv", help="model image rejection record")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--tables", action="store_true",
                        help="print the image-rejection budget and the power-up excursion, and draw nothing")
    args = parser.parse_args(argv)
    spec, out = ROOT / args.spec, ROOT / args.out
    try:
        if args.tables:
            print_budget(spec)
            print()
            print_power_up(spec)
            return 0
        plot_gain(spec, out)
        plot_steps(spec, out)
        plot_model_irr(ROOT / args.model_record, out)
        plot_trim(spec, out)
        plot_hd3(spec, out)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
