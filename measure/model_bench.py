"""Channel model bench: block runs, fitted parameters, and the Verilog-A model against the whole IP."""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.model_fit import Section, fit_section
from measure.waveform import read_wrdata, signoff_dir

ROOT = Path(__file__).resolve().parent.parent
BLOCKS_DECK = ROOT / "bench/model_blocks.spice"
CHANNEL_DECK = ROOT / "bench/model_channel.spice"
OSDI = ROOT / "build/model/channel.osdi"

CODES = (0, 1, 2, 3, 4)
CHANNELS = ("i", "q")
COMPARE_FREQ = 100e6
IRR_BAND = (1e6, 200e6)
BENCH_POINTS = 20

# AC sweep of the block deck: 1 MHz to 1 GHz at eight points a decade
BLOCK_SWEEP = (1e6, 1e9, 25)

# Shapes of the two sections: zeros, single poles, pole pairs
CORE_SHAPE = (2, 1, 1)
FOLLOWER_SHAPE = (1, 0, 1)

# The fit leans on the band of the image-rejection row and the 100 MHz comparison
WEIGHT_BAND = 250e6
OUTSIDE_WEIGHT = 0.2

# A fit worse than this is no model of its block
FIT_LIMIT_DB = 0.2
FIT_LIMIT_DEG = 2.0

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

ERROR_LINE = re.compile(r"(?i)\b(error|aborted|fatal|singular)\b|no convergence|timestep too small|"
                        r"can't find|could not find|not found|no such vector")


# Decks

def netlist_cells(netlist):
    """Names of the subcircuits that the configuration's netlist defines."""
    return {match.group(1).lower()
            for match in re.finditer(r"(?im)^\s*\.subckt\s+(\S+)", Path(netlist).read_text())}


def resolve_deck(path, cells, root=ROOT):
    """The deck with the project's includes inlined and paths made absolute.

    A listed cell's own schematic is left out, because the configuration's netlist brings that
    cell (extracted where it is drawn), as signoff does for its plain decks.
    """
    lines = []
    for line in Path(path).read_text().splitlines():
        include = re.match(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', line, re.IGNORECASE)
        if include and not os.path.isabs(include.group(1)) and (root / include.group(1)).is_file():
            target = root / include.group(1)
            if target.parent == root / "netlist" and target.stem.lower() in cells:
                lines.append(f"* {line.strip()}: from the configuration's netlist")
                continue
            lines.append(f"* {line.strip()}")
            lines += resolve_deck(target, cells, root).splitlines()
            continue
        osdi = re.match(r"^(\s*pre_osdi\s+)(\S+)\s*$", line)
        if osdi and not os.path.isabs(osdi.group(2)):
            line = f"{osdi.group(1)}{root / osdi.group(2)}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_ngspice(deck_text, name, folder):
    """Run one deck in folder; any ngspice error voids the run."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.spice"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    check_log(log.read_text(), status, log)


def check_log(text, status, where):
    if status != 0:
        raise MeasureError(f"{where}: ngspice exited with status {status}")
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise MeasureError(f"{where}: {line.strip()}")


# Reading the runs

def read_responses(path, names):
    """Complex responses against frequency from a wrdata file of NAME_re and NAME_im columns."""
    record = read_wrdata(path, scale="frequency")
    freq = record.column("frequency")
    return freq, {name: record.column(f"{name}_re") + 1j * record.column(f"{name}_im") for name in names}


def read_block_runs(folder):
    """For each code: frequency and the core, follower and whole-IP responses of both channels."""
    names = [f"{block}_{channel}" for block in ("core", "fol", "ip") for channel in CHANNELS]
    runs = {}
    for code in CODES:
        freq, responses = read_responses(Path(folder) / f"blocks_{code}", names)
        start, stop, points = BLOCK_SWEEP
        if freq.size != points or abs(freq[0] / start - 1) > 1e-6 or abs(freq[-1] / stop - 1) > 1e-6:
            raise MeasureError(f"blocks_{code}: {freq.size} frequencies from {freq[0]:g} to {freq[-1]:g} Hz, "
                               f"not {points} from {start:g} to {stop:g} Hz")
        runs[code] = (freq, responses)
    return runs


def read_model_runs(folder, kind):
    """For each code: frequency and the model responses of both channels, from the gain or band sweep."""
    return {code: read_responses(Path(folder) / f"{kind}_{code}", [f"model_{channel}" for channel in CHANNELS])
            for code in CODES}


def at_frequency(freq, values, target):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] / target - 1) > 1e-6:
        raise MeasureError(f"no point at {target:g} Hz (nearest {freq[index]:g} Hz)")
    return values[index]


# Parameters

def fit_blocks(runs):
    """Per channel: the core section of each code and the follower section.

    Each fit starts from the fit of the mean of I and Q, so that both channels' fits land in the
    same minimum and their small residuals cancel in the ratio of Q to I.
    """
    worst = [0.0, 0.0]

    def fit_pair(freq, responses, shape, what):
        weight = np.where(freq <= WEIGHT_BAND, 1.0, OUTSIDE_WEIGHT)
        mean = fit_section(freq, 0.5 * (responses["i"] + responses["q"]), *shape, weight=weight).section
        sections = {}
        for channel in CHANNELS:
            fit = fit_section(freq, responses[channel], *shape, start=mean, weight=weight)
            _check_fit(fit, f"{what} {channel.upper()}", worst)
            sections[channel] = fit.section
        return sections

    cores = {}
    for code in CODES:
        freq, responses = runs[code]
        cores[code] = fit_pair(freq, {channel: responses[f"core_{channel}"] for channel in CHANNELS},
                               CORE_SHAPE, f"core at code {code},")

    # The follower does not see the code, so the first run serves.
    freq, responses = runs[CODES[0]]
    followers = fit_pair(freq, {channel: responses[f"fol_{channel}"] for channel in CHANNELS},
                         FOLLOWER_SHAPE, "follower")
    parameters = {channel: {"core": {code: cores[code][channel] for code in CODES}, "follower": followers[channel]}
                  for channel in CHANNELS}
    return parameters, worst


def _check_fit(fit, what, worst):
    if fit.error_db > FIT_LIMIT_DB or fit.error_deg > FIT_LIMIT_DEG:
        raise MeasureError(f"fit of {what} is off by up to {fit.error_db:.3g} dB and {fit.error_deg:.3g} deg, "
                           f"beyond {FIT_LIMIT_DB} dB and {FIT_LIMIT_DEG} deg")
    worst[0] = max(worst[0], fit.error_db)
    worst[1] = max(worst[1], fit.error_deg)


def _number(value):
    if math.isinf(value):
        return "1e30" if value > 0 else "-1e30"
    return f"{value:.12g}"


def model_card(name, channel_parameters):
    """The .model line of one channel."""
    fields = []
    for code in CODES:
        section = channel_parameters["core"][code]
        first, second = sorted(section.zeros, key=abs)
        (natural, q), = section.pairs
        fields += [f"gain{code}={_number(section.gain)}", f"zero{code}={_number(first)}",
                   f"second_zero{code}={_number(second)}", f"pole{code}={_number(section.poles[0])}",
                   f"pair{code}={_number(natural)}", f"q{code}={_number(q)}"]
    follower = channel_parameters["follower"]
    (natural, q), = follower.pairs
    fields += [f"follower_gain={_number(follower.gain)}", f"follower_zero={_number(follower.zeros[0])}",
               f"follower_pair={_number(natural)}", f"follower_q={_number(q)}"]
    lines = [f".model {name} iqvga_channel"]
    lines += [f"+ {' '.join(fields[start:start + 6])}" for start in range(0, len(fields), 6)]
    return "\n".join(lines)


def model_run_text(parameters, vdd, points_per_decade):
    return "\n".join([
        "* channel models of this run, from its block simulations",
        f".param vdd={_number(vdd)}",
        f".csparam points_per_decade={points_per_decade}",
        model_card("channel_i", parameters["i"]),
        model_card("channel_q", parameters["q"]),
        "",
    ])


def parameters_to_json(parameters):
    def section(item):
        return {"gain": item.gain, "zeros": item.zeros, "poles": item.poles, "pairs": item.pairs}
    return {channel: {"core": {str(code): section(value["core"][code]) for code in CODES},
                      "follower": section(value["follower"])}
            for channel, value in parameters.items()}


def parameters_from_json(data):
    def section(item):
        return Section(item["gain"], list(item["zeros"]), list(item["poles"]), [tuple(pair) for pair in item["pairs"]])
    return {channel: {"core": {code: section(value["core"][str(code)]) for code in CODES},
                      "follower": section(value["follower"])}
            for channel, value in data.items()}


def run_model(parameters, vdd, folder, points_per_decade=BENCH_POINTS):
    if not OSDI.is_file():
        raise MeasureError(f"{OSDI} is missing: build it with make model")
    folder = Path(folder)
    (folder / "model_run.spice").write_text(model_run_text(parameters, vdd, points_per_decade))
    run_ngspice(resolve_deck(CHANNEL_DECK, set()), "channel", folder)
    return read_model_runs(folder, "gain"), read_model_runs(folder, "band")


# Figures

def gain_error_db(model, transistor):
    """Worst magnitude of model gain less transistor gain in dB, over every key of both."""
    if set(model) != set(transistor) or not model:
        raise MeasureError(f"model and transistor gains cover different codes or channels "
                           f"({sorted(model)} against {sorted(transistor)})")
    return max(abs(20 * math.log10(abs(model[key]) / abs(transistor[key]))) for key in model)


def irr_db(ratio):
    """Image rejection for Q over I of the ratio, with Q driven a quarter period behind I."""
    ratio = np.asarray(ratio, dtype=complex)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(1 + ratio) / np.abs(1 - ratio))


def worst_irr_db(ratios):
    """Least image rejection over every code and frequency, with where it falls."""
    if not ratios:
        raise MeasureError("no image-rejection ratios")
    worst = (math.inf, None, None)
    for code, (freq, ratio) in ratios.items():
        values = irr_db(ratio)
        if values.size == 0:
            raise MeasureError(f"code {code}: no frequencies in the band")
        index = int(np.argmin(values))
        if values[index] < worst[0]:
            worst = (float(values[index]), code, float(freq[index]))
    return worst


def main():
    folder = signoff_dir()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise MeasureError(f"{name} is not set: the bench runs under signoff")
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block runs and the whole IP, one ngspice process
    cells = netlist_cells(netlist)
    deck = resolve_deck(BLOCKS_DECK, cells).split("\n", 1)
    deck = f"{deck[0]}\n.include {header}\n.include {netlist}\n{deck[1]}"
    run_ngspice(deck, "blocks", folder)
    runs = read_block_runs(folder)

    parameters, fit_error = fit_blocks(runs)
    (folder / "parameters.json").write_text(json.dumps({"vdd": vdd, "channels": parameters_to_json(parameters)}, indent=1))

    models, band_models = run_model(parameters, vdd, folder)

    # gain at 100 MHz, model against the whole IP
    model_gain, ip_gain = {}, {}
    for code in CODES:
        freq, responses = runs[code]
        model_freq, model_responses = models[code]
        for channel in CHANNELS:
            ip_gain[code, channel] = at_frequency(freq, responses[f"ip_{channel}"], COMPARE_FREQ)
            model_gain[code, channel] = at_frequency(model_freq, model_responses[f"model_{channel}"], COMPARE_FREQ)

    # image rejection of the model over the band, and of both at 100 MHz
    band = {}
    for code in CODES:
        band_freq, responses = band_models[code]
        if abs(band_freq[0] / IRR_BAND[0] - 1) > 1e-6 or abs(band_freq[-1] / IRR_BAND[1] - 1) > 1e-6:
            raise MeasureError(f"band_{code} runs from {band_freq[0]:g} to {band_freq[-1]:g} Hz, "
                               f"not {IRR_BAND[0]:g} to {IRR_BAND[1]:g} Hz")
        band[code] = (band_freq, responses["model_q"] / responses["model_i"])
    irr, irr_code, irr_freq = worst_irr_db(band)
    model_at_100 = worst_irr_db({code: ([COMPARE_FREQ], [model_gain[code, "q"] / model_gain[code, "i"]])
                                 for code in CODES})[0]
    ip_at_100 = worst_irr_db({code: ([COMPARE_FREQ], [ip_gain[code, "q"] / ip_gain[code, "i"]])
                              for code in CODES})[0]

    print("code channel  gain     zero1 MHz  zero2 MHz  pole MHz   pair MHz   q       model dB   IP dB      error dB")
    for code in CODES:
        for channel in CHANNELS:
            section = parameters[channel]["core"][code]
            first, second = sorted(section.zeros, key=abs)
            (natural, q), = section.pairs
            model_db = 20 * math.log10(abs(model_gain[code, channel]))
            ip_db = 20 * math.log10(abs(ip_gain[code, channel]))
            print(f"{code:<4} {channel.upper():<7} {section.gain:<8.5f} {first / 1e6:<10.4g} {second / 1e6:<10.4g} "
                  f"{section.poles[0] / 1e6:<10.4g} {natural / 1e6:<10.4g} {q:<7.4f} {model_db:<10.5f} {ip_db:<10.5f} "
                  f"{model_db - ip_db:+.5f}")
    for channel in CHANNELS:
        follower = parameters[channel]["follower"]
        (natural, q), = follower.pairs
        print(f"follower {channel.upper()}: gain {follower.gain:.5f}, zero {follower.zeros[0] / 1e6:.4g} MHz, "
              f"pair {natural / 1e6:.4g} MHz, q {q:.4f}")
    print(f"least model image rejection at code {irr_code}, {irr_freq / 1e6:.4g} MHz")

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"gain_error_db = {gain_error_db(model_gain, ip_gain):.6g}")
    print(f"irr_db = {irr:.6g}")
    print(f"model_irr_100mhz_db = {model_at_100:.6g}")
    print(f"transistor_irr_100mhz_db = {ip_at_100:.6g}")
    print(f"fit_error_db = {fit_error[0]:.6g}")
    print(f"fit_error_deg = {fit_error[1]:.6g}")
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
