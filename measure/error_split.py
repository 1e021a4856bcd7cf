"""Random I/Q amplitude and phase error of the irr bench, split by block.

Each configuration is a scratch copy of the project under build/error_split/ in which the kit's
mismatch stays on in one block only. The irr bench runs there with the same fixed seeds, so each
block's error is the one it causes alone, and the sum of the blocks' variances stands against
the run with every block on. The drawn cells are simulated through their extracted netlists,
named as schematics in the scratch configuration, since the per-device switch has to sit in a
netlist that signoff does not extract again.
"""

import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from measure import MeasureError
from measure.mismatch_blocks import (LABELS, block_order, classify, flatten, kit_elements, probe_names,
                                     quiet_cell_text, read_netlist)

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/iqvga.toml"
TOP = "iqvga"
TOP_FILE = "netlist/iqvga.spice"
RIG = "bench/rig.spice"
BENCH = "irr"
DRAWS_BENCH = "error_split_draws"
DRAWS_DECK = "bench/error_split_draws.spice"
DRAWS_FILE = "draws.txt"
DRAWS_SAMPLES = 2
KIT_MODELS = ("models_fet.spice", "models_resistors.spice", "models_capacitors.spice", "models_diodes.spice")
CODES = 5
FIGURES = ("irr_db", "amp_error_db", "phase_error_deg")
ALL_ON = "all_on"
ALL_OFF = "all_off"
COPY_IGNORE = shutil.ignore_patterns("build", ".git", "__pycache__", ".pytest_cache")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*({'|'.join(FIGURES)})\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"(?i)^\s*error\b|\baborted\b|singular matrix|timestep too small|no such vector|"
                        r"no such device|could not find")


# run output

def read_irr_log(path):
    """Per code, (irr_db, amp_error_db, phase_error_deg) from one run's log, in code order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing run log {path}")
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if ERROR_LINE.search(line):
            raise MeasureError(f"{path}:{number}: {line.strip()}")
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        expected = FIGURES[len(values) % len(FIGURES)]
        if name != expected:
            raise MeasureError(f"{path}:{number}: {name} where {expected} was due")
        if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
            raise MeasureError(f"{path}:{number}: {name} = {text} is not a number")
        values.append(float(text))
    if len(values) != CODES * len(FIGURES):
        raise MeasureError(f"{path}: {len(values)} figures, expected {CODES * len(FIGURES)} "
                           f"({', '.join(FIGURES)} for {CODES} codes)")
    return [tuple(values[index:index + len(FIGURES)]) for index in range(0, len(values), len(FIGURES))]


def read_samples(bench_folder, corner, samples):
    """Figures of samples 1 to samples of one bench folder, as an array [sample, code, figure]."""
    return np.array([read_irr_log(Path(bench_folder) / f"{corner}_sample_{sample}" / "run.log")
                     for sample in range(1, samples + 1)])


def read_draws(path):
    """Mismatch parameters printed by the draws deck, as name -> printed value."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing draws file {path}")
    draws = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"\s*(@\S+)\s*=\s*({NUMBER})\s*", line)
        if not match:
            raise MeasureError(f"{path}:{number}: not a parameter line: {line.strip()!r}")
        draws[match.group(1).lower()] = match.group(2)
    return draws


def check_table(folder, log, identical=False):
    """Raise unless every row in signoff's table of a sim was measured (met or missed).

    With identical, a row of samples may go unmeasured where signoff's log says that the samples
    gave the same, which is what a run with no mismatch must do.
    """
    table = Path(folder) / "table.md"
    if not table.is_file():
        raise MeasureError(f"missing {table}")
    same = re.search(r"(?m)^row \S+, not measured: all \d+ samples at \S+ gave the same", Path(log).read_text())
    statuses = []
    for line in table.read_text().splitlines()[2:]:
        status = line.strip().strip("|").split("|")[-1].strip()
        statuses.append(status)
        if not status.startswith(("met", "missed")) and not (identical and status == "not measured" and same):
            raise MeasureError(f"{table}: a row is {status!r}: {line[:80]}")
    return statuses


# statistics

def sigma(values, axis=0):
    """Standard deviation over the samples, with n - 1 degrees of freedom."""
    values = np.asarray(values, dtype=float)
    if values.shape[axis] < 2:
        raise MeasureError("a spread needs at least two samples")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a figure is not finite")
    return np.std(values, axis=axis, ddof=1)


def split_statistics(runs, blocks):
    """Sigma by configuration, the variance sum against the all-on run, and the additivity residual.

    runs maps a configuration to (nominal [code, figure], sampled [sample, code, figure]) with the
    figures (amplitude dB, phase deg). The residual is, sample by sample, the all-on deviation
    from nominal less the sum of the blocks' deviations: zero where the blocks add linearly.
    """
    result = {name: sigma(sampled) for name, (_, sampled) in runs.items()}
    if ALL_ON in runs and blocks and all(block in runs for block in blocks):
        nominal, all_on = runs[ALL_ON]
        if np.any(all_on.std(axis=0) == 0):
            raise MeasureError("the all-on run has no spread")
        variance_sum = sum(result[block] ** 2 for block in blocks)
        result["sum"] = np.sqrt(variance_sum)
        result["ratio"] = variance_sum / result[ALL_ON] ** 2
        deviation = sum(runs[block][1] - runs[block][0] for block in blocks)
        residual = (all_on - nominal) - deviation
        result["residual"] = np.sqrt(np.mean(residual ** 2, axis=0))
    return result


def check_all_off(runs):
    """Raise unless every sample of the all-off run equals its nominal run exactly."""
    if ALL_OFF not in runs:
        return
    nominal, sampled = runs[ALL_OFF]
    if not np.array_equal(sampled, np.broadcast_to(nominal, sampled.shape)):
        worst = np.max(np.abs(sampled - nominal))
        raise MeasureError(f"with every block quiet the samples still differ from nominal, by up to {worst:.3g}")


def format_table(statistics, configurations, blocks):
    """Markdown tables of sigma per code: amplitude error (dB), then phase error (deg)."""
    lines = []
    for index, (title, unit) in enumerate((("Amplitude error", "dB"), ("Phase error", "deg"))):
        lines.append(f"{title}, sigma over the samples ({unit})")
        lines.append("")
        lines.append("| Mismatch on in | " + " | ".join(f"code {code}" for code in range(CODES)) + " | share |")
        lines.append("|---|" + "---:|" * (CODES + 1))
        for name in configurations:
            values = statistics[name][:, index]
            share = ""
            if name in blocks:
                share = f"{np.mean(values ** 2 / statistics[ALL_ON][:, index] ** 2):.3f}"
            lines.append(f"| {label(name)} | " + " | ".join(f"{value:.4f}" for value in values) + f" | {share} |")
        if "ratio" in statistics:
            lines.append("| root of the blocks' variance sum | "
                         + " | ".join(f"{value:.4f}" for value in statistics["sum"][:, index]) + " | |")
            lines.append("| variance sum / all-on variance | "
                         + " | ".join(f"{value:.3f}" for value in statistics["ratio"][:, index]) + " | |")
            lines.append("| rms of all-on less the sum of the blocks, per sample | "
                         + " | ".join(f"{value:.4f}" for value in statistics["residual"][:, index]) + " | |")
        lines.append("")
    return "\n".join(lines)


def label(name):
    return {ALL_ON: "every block (all on)", ALL_OFF: "no block (all off)"}.get(name, LABELS.get(name, name))


# scratch projects

def signoff_sim(folder, bench, corner, samples, jobs, schematic, store, reread=False, identical=False):
    """signoff sim of one bench in a scratch project, its runs moved to folder/runs/store.

    signoff empties a bench's folder at its next sim, hence the move. A missed row is no failure
    of the split, since the split reads figures, not verdicts; a row that was not measured is.
    """
    kept = folder / "runs" / store
    if not reread:
        command = ["signoff", "sim", str(folder / CONFIG), bench, "--corner", corner, "--samples", str(samples),
                   "-j", str(jobs)] + (["--schematic"] if schematic else [])
        log = folder / "runs" / f"{store}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        with open(log, "w") as out:
            status = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT).returncode
        made = sorted((folder / "build/signoff").glob(f"*.sim.{bench}"))
        if status not in (0, 1) or len(made) != 1:
            raise MeasureError(f"{' '.join(command)} exited with {status}; see {log}")
        statuses = check_table(made[0] / "spec", log, identical)
        if status == 1 and all(row.startswith("met") for row in statuses):
            raise MeasureError(f"{' '.join(command)} exited with 1 and every row met; see {log}")
        if kept.exists():
            shutil.rmtree(kept)
        shutil.move(made[0], kept)
    if not (kept / "spec" / bench).is_dir():
        raise MeasureError(f"no runs of {bench} in {kept}")
    return kept / "spec" / bench


def copy_project(source, destination):
    if destination.exists():
        shutil.rmtree(destination)
    shutil.copytree(source, destination, ignore=COPY_IGNORE, symlinks=True)


def cell_files(config):
    """Schematic file of each listed cell, and the layout key of those drawn."""
    library = config.get("library", {})
    pattern = library.get("schematic")
    overrides = {cell["name"]: cell for cell in config.get("cell", [])}
    files, layouts = {}, {}
    for cell in library.get("cells", []):
        schematic = overrides.get(cell, {}).get("schematic") or pattern
        if not schematic:
            raise MeasureError(f"no schematic for cell {cell}")
        files[cell] = schematic.replace("{cell}", cell)
        layout = overrides.get(cell, {}).get("layout", library.get("layout", ""))
        if layout:
            layouts[cell] = layout.replace("{cell}", cell)
    return files, layouts


def scratch_config(text):
    """The configuration without layout keys, with the draws bench added."""
    sections = re.split(r"(?m)^(?=\[)", text)
    kept = []
    for section in sections:
        if section.startswith(("[[cell]]", "[library]")):
            section = re.sub(r"(?m)^\s*(layout|parasitics|extracted)\s*=.*\n?", "", section)
        kept.append(section)
    text = "".join(kept).rstrip("\n") + "\n"
    text += f'\n[[bench]]\nname = "{DRAWS_BENCH}"\ndeck = "{DRAWS_DECK}"\n'
    config = tomllib.loads(text)
    if any("layout" in cell for cell in config.get("cell", [])) or config.get("library", {}).get("layout"):
        raise MeasureError("a layout key is left in the scratch configuration")
    return text


def draws_deck(names):
    lines = ["error_split draws: the mismatch parameter of every kit device",
             f".include {RIG}", ".include bench/pins.spice", "", "vsup vdd 0 {vdd}", "",
             ".control", "set num_threads=1", "op"]
    for start in range(0, len(names), 20):
        lines.append("print " + " ".join(names[start:start + 20]) + (" > " if start == 0 else " >> ") + DRAWS_FILE)
    lines += [f"let parameters = {len(names)}", "print parameters", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rig_instance(root):
    for line in read_netlist((root / RIG).read_text()).loose:
        tokens = line.split()
        if tokens[0].startswith("x") and [token for token in tokens if "=" not in token][-1] == TOP:
            return tokens[0]
    raise MeasureError(f"{RIG} has no instance of {TOP}")


class Split:
    """Scratch projects, runs and the check of the mechanism for one corner."""

    def __init__(self, root, work, corner, jobs, schematic, reread=False, load_detail=False):
        self.root, self.work, self.corner = root, work, corner
        self.jobs, self.schematic, self.reread, self.load_detail = jobs, schematic, reread, load_detail
        self.base = work / "base"

    def prepare(self):
        """Copy the project, extract its drawn cells, and group the devices by block."""
        if not self.reread:
            copy_project(self.root, self.base)
        config_text = (self.base / CONFIG).read_text()
        files, layouts = cell_files(tomllib.loads(config_text))
        self.texts = {}
        for cell, path in files.items():
            if cell in layouts and not self.schematic:
                extracted = self.base / "build/extracted" / f"{cell}.spice"
                if not self.reread:
                    self.extract(cell, layouts[cell])
                if not extracted.is_file():
                    raise MeasureError(f"no extraction {extracted}; see {self.base}/extract_{cell}.log")
                self.texts[path] = (cell, extracted.read_text())
            else:
                self.texts[path] = (cell, (self.base / path).read_text())
        self.scratch_config = scratch_config(config_text)

        subckts = dict(read_netlist((self.base / TOP_FILE).read_text()).subckts)
        for cell, text in self.texts.values():
            subckts.update(read_netlist(text).subckts)
        self.leaves = flatten(subckts, TOP, {cell for cell, _ in self.texts.values()})
        self.blocks = classify(self.leaves, load_detail=self.load_detail)
        self.order = block_order(self.blocks)
        self.instance = rig_instance(self.base)
        kit = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/continuous"
        self.elements = kit_elements([kit / name for name in KIT_MODELS])

    def extract(self, cell, layout):
        if not (self.root / layout).is_file():
            raise MeasureError(f"missing layout {layout} of {cell}: run make layout")
        (self.base / layout).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(self.root / layout, self.base / layout)
        log = self.base / f"extract_{cell}.log"
        with open(log, "w") as out:
            status = subprocess.run(["signoff", "extract", CONFIG, cell], cwd=self.base, stdout=out,
                                    stderr=subprocess.STDOUT).returncode
        if status != 0:
            raise MeasureError(f"signoff extract of {cell} exited with {status}; see {log}")

    def census(self):
        lines = ["| Block | Kit devices | Models |", "|---|---:|---|"]
        for block in self.order:
            members = [leaf for leaf in self.leaves if self.blocks[leaf.path] == block]
            models = sorted({leaf.model.replace("sky130_fd_pr__", "") for leaf in members})
            lines.append(f"| {label(block)} | {len(members)} | {', '.join(models)} |")
        return "\n".join(lines)

    def quiet(self, configuration):
        """Paths of the devices held without mismatch in a configuration."""
        if configuration == ALL_ON:
            return set()
        return {leaf.path for leaf in self.leaves if configuration == ALL_OFF or self.blocks[leaf.path] != configuration}

    def write(self, configuration):
        """A scratch project for one configuration."""
        if self.reread:
            return
        folder = self.work / configuration
        copy_project(self.base, folder)
        (folder / CONFIG).write_text(self.scratch_config)
        quiet = self.quiet(configuration)
        for path, (cell, text) in self.texts.items():
            relative = {}
            for leaf in self.leaves:
                if leaf.cell == cell:
                    paths = relative.setdefault(leaf.cell_path, set())
                    if leaf.path in quiet:
                        paths.add(leaf.path[len(leaf.cell_path):])
            # a cell is rewritten in place, so all its calls must hold the same devices quiet
            if len({frozenset(paths) for paths in relative.values()}) > 1:
                raise MeasureError(f"the calls of {cell} differ in their quiet devices")
            paths = next(iter(relative.values()), set())
            (folder / path).write_text(quiet_cell_text(text, cell, {cell: paths}) if paths else text)
        names = [name for leaf in self.leaves for name in probe_names(leaf, leaf.path in quiet, self.elements, self.instance)]
        (folder / DRAWS_DECK).write_text(draws_deck(names))

    def sim(self, folder, bench, samples, store, identical=False):
        return signoff_sim(folder, bench, self.corner, samples, self.jobs, self.schematic, store, self.reread, identical)

    def draws(self, configuration, samples):
        """Parameters of every device in each run, keyed by (path, element): the nominal run alone
        with no samples, else each sample in turn."""
        bench = self.sim(self.work / configuration, DRAWS_BENCH, samples, f"draws_{samples}")
        quiet = self.quiet(configuration)
        runs = [bench / f"{self.corner}_sample_{sample}" for sample in range(1, samples + 1)] or [bench / self.corner]
        result = []
        for run_folder in runs:
            printed = read_draws(run_folder / DRAWS_FILE)
            values = {}
            for leaf in self.leaves:
                for name in probe_names(leaf, leaf.path in quiet, self.elements, self.instance):
                    if name not in printed:
                        raise MeasureError(f"{run_folder / DRAWS_FILE} lacks {name}")
                    values[(leaf.path, name.split("[")[0].rsplit(".", 1)[1])] = printed[name]
            result.append(values)
        return result

    def irr(self, configuration, samples):
        """Nominal and sampled figures of the irr bench in one configuration's scratch project."""
        folder = self.work / configuration
        bench = self.sim(folder, BENCH, samples, f"{BENCH}_{samples}", identical=configuration == ALL_OFF)
        sampled = read_samples(bench, self.corner, samples)
        # signoff runs the nominal case only where a row asks for it
        if not (bench / self.corner).is_dir():
            bench = self.sim(folder, BENCH, 0, f"{BENCH}_0")
        return np.array(read_irr_log(bench / self.corner / "run.log")), sampled

    def reference(self, samples):
        """Samples of the irr bench in the unchanged configuration, its drawn cells extracted by signoff."""
        bench = self.sim(self.base, BENCH, samples, f"{BENCH}_reference_{samples}")
        return read_samples(bench, self.corner, samples)


def check_draws(nominal, draws, quiet_by_configuration):
    """Lines on the mechanism; raise where a quiet device keeps its draw or another device's draw moves.

    nominal holds the parameters without mismatch and draws maps a configuration to its samples,
    each a dict of (path, element) -> printed value.
    """
    on = draws[ALL_ON]
    unchanged = [key for sample in on for key in sample if sample[key] == nominal[key]]
    if unchanged:
        raise MeasureError(f"{len(unchanged)} parameters of the all-on samples equal their nominal, e.g. {unchanged[0]}")
    lines = ["| Mismatch on in | Quiet parameters at nominal | Others as with every block on |",
             "|---|---:|---:|"]
    failed = False
    for configuration, samples in draws.items():
        quiet = quiet_by_configuration[configuration]
        if len(samples) != len(on):
            raise MeasureError(f"{configuration} has {len(samples)} draw samples, the all-on run {len(on)}")
        quiet_keys = [key for key in nominal if key[0] in quiet]
        other_keys = [key for key in nominal if key[0] not in quiet]
        quiet_good = sum(sample[key] == nominal[key] for sample in samples for key in quiet_keys)
        other_good = sum(sample[key] == reference[key] for sample, reference in zip(samples, on) for key in other_keys)
        quiet_count, other_count = len(samples) * len(quiet_keys), len(samples) * len(other_keys)
        lines.append(f"| {label(configuration)} | {quiet_good} of {quiet_count} | {other_good} of {other_count} |")
        failed = failed or (quiet_good, other_good) != (quiet_count, other_count)
    if failed:
        raise MeasureError("mechanism check failed:\n" + "\n".join(lines))
    return "\n".join(lines)


def compare_reference(reference, all_on):
    """Largest difference of the reference's samples from the same samples of the all-on run."""
    if reference.shape[0] > all_on.shape[0]:
        raise MeasureError(f"{reference.shape[0]} reference samples against {all_on.shape[0]} all-on samples")
    return float(np.max(np.abs(reference - all_on[:reference.shape[0]])))


def write_values(path, runs, corner):
    lines = ["configuration,sample,code," + ",".join(FIGURES)]
    for name, (nominal, sampled) in runs.items():
        for sample, table in [("nominal", nominal)] + [(str(index + 1), values) for index, values in enumerate(sampled)]:
            for code, row in enumerate(table):
                lines.append(f"{name},{sample},{code}," + ",".join(f"{value:.10g}" for value in row))
    path.write_text(f"# measure/error_split.py at {corner}\n" + "\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--schematic", action="store_true", help="simulate the drawn cells' schematics")
    parser.add_argument("--only", default="",
                        help="configurations, with commas: all_on, all_off or blocks (the all-on run always runs)")
    parser.add_argument("--reference-samples", type=int, default=2,
                        help="samples of the unchanged configuration that the all-on run must repeat")
    parser.add_argument("--reread", action="store_true", help="read the runs of the last split again, simulating nothing")
    parser.add_argument("--load-detail", action="store_true",
                        help="split the load cell into its load transistors, CMFB amplifier and load bias")
    args = parser.parse_args(argv)

    start = time.time()
    work = ROOT / "build/error_split" / (args.corner + ("_schematic" if args.schematic else "")
                                         + ("_load_detail" if args.load_detail else ""))
    try:
        if args.samples < 2:
            raise MeasureError("a spread needs at least two samples")
        work.mkdir(parents=True, exist_ok=True)
        split = Split(ROOT, work, args.corner, args.jobs, args.schematic, args.reread, args.load_detail)
        split.prepare()
        configurations = [ALL_ON, ALL_OFF] + split.order
        if args.only:
            chosen = args.only.split(",")
            unknown = set(chosen) - set(configurations)
            if unknown:
                raise MeasureError(f"unknown configurations {sorted(unknown)}; known: {', '.join(configurations)}")
            configurations = [name for name in configurations if name in chosen or name == ALL_ON]
        blocks = [name for name in configurations if name in split.order]
        census = split.census()
        print(f"== kit devices by block, {'schematics' if args.schematic else 'drawn cells extracted'}")
        print(census, flush=True)

        # mechanism
        for configuration in configurations:
            split.write(configuration)
        nominal = split.draws(ALL_ON, 0)[0]
        draws = {configuration: split.draws(configuration, DRAWS_SAMPLES) for configuration in configurations}
        mechanism = check_draws(nominal, draws, {name: split.quiet(name) for name in configurations})
        print(f"\n== every mismatch parameter in {DRAWS_SAMPLES} samples, against the nominal run and the all-on samples")
        print(mechanism, flush=True)

        # irr bench
        figures, runs = {}, {}
        for configuration in configurations:
            figures[configuration] = split.irr(configuration, args.samples)
            runs[configuration] = tuple(array[..., 1:] for array in figures[configuration])
            print(f"read {label(configuration)}: {args.samples} samples at {args.corner}", flush=True)
        check_all_off(runs)
        checks = []
        if ALL_OFF in runs:
            checks.append("Every sample with no block on equals the nominal run exactly.")
        if args.reference_samples:
            reference = split.reference(args.reference_samples)[..., 1:]
            difference = compare_reference(reference, runs[ALL_ON][1])
            netlists = "schematics" if args.schematic else "layout keys and signoff's own extraction"
            checks.append(f"The unchanged configuration ({netlists}) repeats the all-on run's first "
                          f"{args.reference_samples} samples within {difference:.3g}.")
            if difference > 1e-9:
                raise MeasureError(checks[-1])
        print("\n" + "\n".join(checks))

        statistics = split_statistics(runs, blocks if len(blocks) == len(split.order) else [])
        table = format_table(statistics, configurations, blocks)
        print("\n" + table)
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu = f"{(usage.ru_utime + usage.ru_stime) / 60:.1f} CPU minutes" if not args.reread else "reread"
        (work / "table.md").write_text(
            f"# Random I/Q error by block, irr bench at {args.corner}, {args.samples} samples ({cpu})\n\n"
            f"{census}\n\n{mechanism}\n\n" + "\n".join(checks) + f"\n\n{table}\n")
        write_values(work / "values.csv", figures, args.corner)
    except (MeasureError, OSError, ValueError) as error:
        print(f"error split failed: {error}", file=sys.stderr)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"\ncpu {(usage.ru_utime + usage.ru_stime) / 60:.1f} min, wall {(time.time() - start) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
