"""A known shunt across Q's inputs must move the trim search's code by its size in LSBs, downwards."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "trim"
sys.path[:0] = [str(ROOT / "sizing")]

import kit  # noqa: E402

CELLS = ("gain_array", "load_cmfb", "follower", "bias", "pin_buffer", "trim_dac")
SHUNT = CASES / "extra_shunt_q.spice"
# 10 kohm of res_high_po at tt against an LSB of 13.97 uS (sizing/trim_switch.py). The search
# keeps a bit only while Q is above I, so each run may end up to one code low.
EXPECTED_SHIFT = 7.2
SHIFT_TOLERANCE = 2.0


def search(folder, extra=()):
    """Run the trim search at tt with no mismatch on the schematics, gain step 0; return its figures."""
    folder.mkdir()
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    header = folder / "header.spice"
    header.write_text(kit.header("tt"))
    netlist = folder / "cells.spice"
    netlist.write_text("".join((ROOT / "netlist" / f"{cell}.spice").read_text() for cell in CELLS))
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", SIGNOFF_CORNER="tt",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist))
    environment.pop("SPICE_USERINIT_DIR", None)
    command = [sys.executable, "-m", "measure.trim_search", "--steps", "0"]
    for path in extra:
        command += ["--extra", str(path)]
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    base = tmp_path_factory.mktemp("trim")
    return search(base / "plain"), search(base / "shunt", [SHUNT])


def test_shunt_on_q_lowers_the_code_by_its_size(runs):
    plain, shunt = runs
    shift = plain["code_step0"] - shunt["code_step0"]
    assert shift == pytest.approx(EXPECTED_SHIFT, abs=SHIFT_TOLERANCE)


def test_both_searches_end_trimmed(runs):
    for figures in runs:
        assert abs(figures["amp_error_step0_db"]) < 0.02
        assert figures["irr_db"] > 50
