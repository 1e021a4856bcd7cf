"""Trim search on the whole IP: one ngspice process per run, every decision taken by trim_sar in Icarus."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import MeasureError
from measure.model_bench import SPICEINIT

ROOT = Path(__file__).resolve().parent.parent
RIG = ("bench/rig.spice", "bench/pins.spice")
RTL = ("rtl/trim_sar.sv", "bench/trim_replay.sv")

SPOT = 100e6
STEPS = 5
BITS = 6
MID_SCALE = 1 << (BITS - 1)

FATAL = ("error", "could not", "singular matrix", "timestep too small", "no such vector",
         "no such command", "doanalyses", "simulation(s) aborted", "cannot compute", "undefined")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# image rejection and the decision

def irr_db(h_i, h_q):
    """Image rejection in dBc from the two channels' gains, each referred to its own source."""
    if h_i == 0 or h_q == 0:
        raise MeasureError("a channel gain is exactly zero")
    ratio = h_q / h_i
    if ratio == 1:
        return math.inf
    return 20 * math.log10(abs((1 + ratio) / (1 - ratio)))


def q_high(h_i, h_q):
    """The loopback's decision: 1 while Q's gain exceeds I's."""
    return 1 if abs(h_q) > abs(h_i) else 0


def errors(h_i, h_q):
    """Return (amplitude error dB, phase error deg) of Q against I."""
    ratio = h_q / h_i
    return 20 * math.log10(abs(ratio)), math.degrees(math.atan2(ratio.imag, ratio.real))


# replay of trim_sar

def compile_replay(folder, root=ROOT):
    """Compile trim_sar with its replay bench into folder/replay.vvp and return the path."""
    sources = [root / name for name in RTL]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise MeasureError("missing logic sources: " + ", ".join(missing))
    output = Path(folder) / "replay.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output)] + [str(path) for path in sources],
                            capture_output=True, text=True)
    if result.returncode != 0 or not output.is_file():
        raise MeasureError(f"iverilog failed (exit {result.returncode}): {result.stdout}{result.stderr}")
    return output


def parse_replay(text, decisions):
    """Return the code from the replay bench's two lines, checking cal_done against the decisions given."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) != 2:
        raise MeasureError(f"replay printed {len(lines)} lines, expected 2: {text!r}")
    code_match = re.fullmatch(r"trim = (\d+)", lines[0])
    done_match = re.fullmatch(r"cal_done = ([01])", lines[1])
    if not code_match or not done_match:
        raise MeasureError(f"replay output not understood: {text!r}")
    code = int(code_match.group(1))
    done = int(done_match.group(1))
    if not 0 <= code < 1 << BITS:
        raise MeasureError(f"replay gave code {code}, outside 0..{(1 << BITS) - 1}")
    if done != (len(decisions) == BITS):
        raise MeasureError(f"replay gave cal_done = {done} after {len(decisions)} decisions")
    return code


def replay(program, step, decisions):
    """Return trim_sar's code for gain step after the decisions so far (a string of 0 and 1, MSB first)."""
    if not set(decisions) <= {"0", "1"} or len(decisions) > BITS:
        raise MeasureError(f"bad decisions {decisions!r}")
    result = subprocess.run(["vvp", "-n", str(program), f"+step={step}", f"+decisions={decisions}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"replay failed (exit {result.returncode}): {result.stdout}{result.stderr}")
    return parse_replay(result.stdout, decisions)


# the deck

def subckt_names(text):
    return {line.split()[1].lower() for line in text.splitlines()
            if line.strip().lower().startswith(".subckt") and len(line.split()) > 1}


def rig_lines(path, cells, root=ROOT):
    """Return a bench file's lines with its cell includes dropped where signoff supplies the cell."""
    lines = []
    for line in (root / path).read_text().splitlines():
        tokens = line.split()
        if tokens and tokens[0].lower() == ".include":
            target = Path(tokens[1].strip("\"'"))
            if target.parent.name == "netlist" and target.stem.lower() in cells:
                continue
            resolved = target if target.is_absolute() else root / target
            if not resolved.is_file():
                raise MeasureError(f"{path}: include {target} not found")
            line = f".include {resolved}"
        elif tokens and tokens[0].lower() == ".end":
            continue
        lines.append(line)
    return lines


def compose_deck(title, header, netlist, extra=(), root=ROOT):
    """Return the trim deck: kit header, the configuration's cells, the rig and static pins."""
    for path in (header, netlist):
        if not Path(path).is_file():
            raise MeasureError(f"{path} not found")
    cells = subckt_names(Path(netlist).read_text())
    lines = [title, f".include {header}", f".include {netlist}"]
    for path in RIG:
        lines += rig_lines(path, cells, root)
    lines.append("vsup vdd 0 {vdd}")
    lines += list(extra)
    lines.append(".end")
    return "\n".join(lines) + "\n"


# one ngspice process

class NgspiceProcess:
    """ngspice in pipe mode on one deck; each call sends commands and reads up to its own marker."""

    def __init__(self, deck, folder, log):
        self.log = open(log, "w")
        self.count = 0
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.run(["set num_threads=1", "set numdgt=12"])

    def run(self, commands):
        """Send commands and return their output lines; raise on an ngspice error or exit."""
        self.count += 1
        marker = f"@@done {self.count}"
        try:
            for command in commands + [f"echo {marker}"]:
                self.process.stdin.write(command + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise MeasureError("ngspice ended before its commands were sent") from None
        output = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(output))
                raise MeasureError(f"ngspice ended before {marker}: " + "".join(output[-10:]))
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        self.log.flush()
        problems = [line.strip() for line in output
                    if any(word in line.lower() for word in FATAL) and "warning" not in line.lower()]
        if problems:
            raise MeasureError("ngspice: " + "; ".join(problems[:5]))
        return output

    def values(self, commands, names):
        """Run commands, print names, and return their values as floats."""
        output = self.run(commands + ["print " + " ".join(names)])
        found = {}
        for line in output:
            match = re.match(rf"\s*(\w+)\s*=\s*({NUMBER})\s*$", line.split("->")[-1])
            if match:
                found[match.group(1).lower()] = float(match.group(2))
        missing = [name for name in names if name not in found]
        if missing:
            raise MeasureError("ngspice printed no value for " + ", ".join(missing))
        values = [found[name] for name in names]
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"non-finite value among {names}")
        return values

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        self.log.close()
        return self.process.wait()


class Bench:
    """The IP in the rig: gain and trim pins, and the two channels' gains at the spot frequency."""

    def __init__(self, ngspice, vdd):
        self.ngspice = ngspice
        self.vdd = vdd
        self.points = 0
        # Q lags I by 90 degrees, as in use, so that coupling between the channels is seen
        ngspice.run(["alter vs_qp acphase = -90", "alter vs_qn acphase = -90"])

    def set_step(self, step):
        self.ngspice.run([f"alter vt{pin} dc = {self.vdd if pin <= step else 0:g}" for pin in range(1, 5)])

    def set_code(self, code):
        self.ngspice.run([f"alter vtrim{bit} dc = {self.vdd if code >> bit & 1 else 0:g}"
                          for bit in range(BITS)])

    def gains(self):
        """Return (h_i, h_q) at the spot frequency, referred to the sources behind the 50 ohm resistors."""
        self.points += 1
        values = self.ngspice.values([
            f"ac lin 1 {SPOT:g} {SPOT:g}",
            "let h_i = (v(outp_i)-v(outn_i))/(v(sip_i)-v(sin_i))",
            "let h_q = (v(outp_q)-v(outn_q))/(v(sip_q)-v(sin_q))",
            "let hire = real(h_i)", "let hiim = imag(h_i)",
            "let hqre = real(h_q)", "let hqim = imag(h_q)",
        ], ["hire", "hiim", "hqre", "hqim"])
        self.ngspice.run(["destroy all"])
        return complex(values[0], values[1]), complex(values[2], values[3])


def search(bench, program, step):
    """Run trim_sar's search at one gain step; return (final code, untrimmed gains, trimmed gains)."""
    bench.set_step(step)
    decisions = ""
    untrimmed = None
    for _ in range(BITS):
        code = replay(program, step, decisions)
        if untrimmed is None and code != MID_SCALE:
            raise MeasureError(f"step {step}: first trial code {code}, expected mid-scale {MID_SCALE}")
        bench.set_code(code)
        h_i, h_q = bench.gains()
        if untrimmed is None:
            untrimmed = (h_i, h_q)
        decisions += str(q_high(h_i, h_q))
    code = replay(program, step, decisions)
    bench.set_code(code)
    return code, untrimmed, bench.gains()


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--steps", default=",".join(str(step) for step in range(STEPS)),
                        help="gain steps to trim, with commas between them")
    parser.add_argument("--extra", type=Path, action="append", default=[],
                        help="SPICE lines added to the deck (tests only)")
    args = parser.parse_args(argv)

    try:
        steps = [int(step) for step in args.steps.split(",")]
        if not steps or any(step not in range(STEPS) for step in steps):
            raise MeasureError(f"steps {args.steps!r} outside 0..{STEPS - 1}")
        folder = Path(environment("SIGNOFF_DIR"))
        vdd = float(environment("SIGNOFF_VDD"))
        extra = []
        for path in args.extra:
            extra += path.read_text().splitlines()
        title = f"* trim search, corner {os.environ.get('SIGNOFF_CORNER', '?')}, seed {os.environ.get('SIGNOFF_SEED', '?')}"
        deck = folder / "trim.sp"
        deck.write_text(compose_deck(title, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), extra))
        program = compile_replay(folder)

        # the settings of signoff's own decks, so that this run reads the netlist as theirs do
        (folder / ".spiceinit").write_text(SPICEINIT)
        ngspice = NgspiceProcess(deck, folder, folder / "ngspice.log")
        try:
            bench = Bench(ngspice, vdd)
            results = {step: search(bench, program, step) for step in steps}
        finally:
            status = ngspice.close()
        if status != 0:
            raise MeasureError(f"ngspice exited with {status}")
    except (MeasureError, OSError, ValueError) as error:
        print(f"trim search failed: {error}", file=sys.stderr)
        return 1

    trimmed, untrimmed = [], []
    for step, (code, before, after) in results.items():
        amplitude, phase = errors(*after)
        trimmed.append(irr_db(*after))
        untrimmed.append(irr_db(*before))
        print(f"code_step{step} = {code}")
        print(f"irr_step{step}_db = {trimmed[-1]:.4f}")
        print(f"amp_error_step{step}_db = {amplitude:.5f}")
        print(f"phase_error_step{step}_deg = {phase:.5f}")
    print(f"irr_db = {min(trimmed):.4f}")
    print(f"irr_untrimmed_db = {min(untrimmed):.4f}")
    print(f"ac_points = {bench.points}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
