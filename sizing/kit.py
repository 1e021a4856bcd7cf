"""SKY130 model headers and ngspice runs for the sizing scripts."""

import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
SCRATCH = ROOT / "build" / "sizing"

# process, temperature (C), supply (V), resistor and capacitor corner
CORNERS = {
    "tt": ("tt", 27.0, 1.80, "nom"),
    "ss_cold": ("ss", -40.0, 1.62, "high"),
    "ss_hot": ("ss", 95.0, 1.62, "high"),
    "ff_cold": ("ff", -40.0, 1.98, "low"),
    "ff_hot": ("ff", 95.0, 1.98, "low"),
}

RESCAP = {
    "nom": "res_typical__cap_typical.spice",
    "high": "res_high__cap_high.spice",
    "low": "res_low__cap_low.spice",
}


# the followers' well junction, brought in as signoff/iqvga.toml does
WELL_DIODE = "sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor.model.spice"


def pdk_root():
    """Return the PDK root, $PDK_ROOT or /opt/pdk."""
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def corner(name):
    """Return (process, temperature, vdd, rescap) of a corner, or raise KeyError."""
    if name not in CORNERS:
        raise KeyError(f"unknown corner {name!r}, expected one of {', '.join(CORNERS)}")
    return CORNERS[name]


def header(name):
    """Return the model .include lines, .temp and .param vdd of a corner as one string."""
    process, temperature, vdd, rescap = corner(name)
    combined = pdk_root() / "sky130A" / "libs.tech" / "combined"
    continuous = combined / "continuous"
    files = [
        continuous / f"parameters_fet_{process}.spice",
        continuous / f"parameters_res_{rescap}.spice",
        continuous / f"parameters_cap_{rescap}.spice",
        continuous / "models_global.spice",
        continuous / "models_fet.spice",
        continuous / "models_diodes.spice",
        continuous / "models_resistors.spice",
        continuous / "models_capacitors.spice",
        combined / "corners" / f"{process}.spice",
        combined / "rescap" / RESCAP[rescap],
        ROOT / "netlist" / "well_diode.spice",
        pdk_root() / "sky130A" / "libs.tech" / "ngspice" / "parasitics" / WELL_DIODE,
    ]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise FileNotFoundError("model files not found: " + ", ".join(missing))

    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {path}" for path in files]
    lines.append(f".temp {temperature:g}")
    lines.append(f".param vdd={vdd:g}")
    return "\n".join(lines) + "\n"


def run(deck_name, text):
    """Write a deck under build/sizing/, run ngspice -b there and return its stdout; raise on failure."""
    SCRATCH.mkdir(parents=True, exist_ok=True)
    (SCRATCH / ".spiceinit").write_text("set num_threads=1\n")
    deck = SCRATCH / deck_name
    deck.write_text(text)
    log = deck.with_suffix(".log")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=SCRATCH,
                            capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    output = result.stdout + result.stderr
    fatal = ("Error", "ERROR", "error:", "could not find", "doAnalyses", "singular matrix",
             "Timestep too small", "no such vector", "simulation(s) aborted")
    problems = [line for line in output.splitlines() if any(word in line for word in fatal)]
    if result.returncode != 0 or problems:
        detail = "\n".join(problems[:10]) or output[-2000:]
        raise RuntimeError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}:\n{detail}")
    return output


def read_raw(path):
    """Parse an ngspice ASCII raw file into a dict of lower-case trace name to real or complex numpy array."""
    text = Path(path).read_text()
    head, separator, body = text.partition("Values:\n")
    if not separator:
        raise ValueError(f"{path}: no Values section")
    names = []
    count = None
    complex_data = False
    in_variables = False
    for line in head.splitlines():
        if line.startswith("No. Points:"):
            count = int(line.split(":")[1])
        elif line.startswith("Flags:"):
            complex_data = "complex" in line
        elif line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            name = line.split()[1].lower()
            # ngspice wraps some device parameters and the sweep in v() or i()
            if name[:2] in ("v(", "i(") and (name[2] == "@" or name == "v(v-sweep)"):
                name = name[2:-1]
            names.append(name)
    if count is None or not names:
        raise ValueError(f"{path}: header not understood")

    tokens = body.split()
    width = len(names) + 1
    if len(tokens) != count * width:
        raise ValueError(f"{path}: expected {count * width} values, found {len(tokens)}")
    rows = [tokens[start + 1:start + width] for start in range(0, len(tokens), width)]
    if complex_data:
        values = np.array([[complex(*map(float, item.split(","))) for item in row] for row in rows])
    else:
        values = np.array(rows, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: non-finite values")
    return {name: values[:, column] for column, name in enumerate(names)}
