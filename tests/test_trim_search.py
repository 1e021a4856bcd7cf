import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "trim"
sys.path[:0] = [str(ROOT)]

from measure import MeasureError  # noqa: E402
from measure import trim_search  # noqa: E402
from measure.image import budget_irr_db  # noqa: E402


# image rejection and decision

@pytest.mark.parametrize("epsilon, phi_deg", [(0.02, 0.0), (-0.01, 0.5), (0.0, 1.0), (0.003, -0.2)])
def test_irr_matches_the_budget_formula(epsilon, phi_deg):
    phi = math.radians(phi_deg)
    h_i = complex(0.7, -0.4)
    h_q = h_i * (1 + epsilon) * complex(math.cos(phi), math.sin(phi))
    assert trim_search.irr_db(h_i, h_q) == pytest.approx(budget_irr_db(epsilon, phi), abs=1e-6)


def test_irr_two_percent_is_forty_dbc():
    assert trim_search.irr_db(1.0, 1.02) == pytest.approx(40.08, abs=0.01)


def test_irr_equal_gains_is_infinite():
    assert trim_search.irr_db(0.5 + 0.5j, 0.5 + 0.5j) == math.inf


def test_irr_zero_gain_fails():
    with pytest.raises(MeasureError):
        trim_search.irr_db(0, 1.0)


@pytest.mark.parametrize("h_i, h_q, decision", [
    (1.0, 1.01j, 1),
    (1.01j, 1.0, 0),
    (0.9 - 0.1j, 0.8, 0),
    (0.8, 0.9 - 0.1j, 1),
])
def test_q_high_follows_the_larger_magnitude(h_i, h_q, decision):
    assert trim_search.q_high(h_i, h_q) == decision


def test_errors_sign_of_amplitude_and_phase():
    phi = math.radians(0.3)
    amplitude, phase = trim_search.errors(2.0j, 2.0j * 0.99 * complex(math.cos(phi), math.sin(phi)))
    assert amplitude == pytest.approx(20 * math.log10(0.99))
    assert phase == pytest.approx(0.3)
    amplitude, phase = trim_search.errors(2.0j * 0.99 * complex(math.cos(phi), math.sin(phi)), 2.0j)
    assert amplitude == pytest.approx(-20 * math.log10(0.99))
    assert phase == pytest.approx(-0.3)


# replay output

def test_parse_replay_trial_and_final():
    assert trim_search.parse_replay("trim = 32\ncal_done = 0\n", "") == 32
    assert trim_search.parse_replay("trim = 48\ncal_done = 0\n", "1") == 48
    assert trim_search.parse_replay("trim = 37\ncal_done = 1\n", "100101") == 37


@pytest.mark.parametrize("text, decisions", [
    ("", ""),
    ("trim = 32\n", ""),
    ("trim = 32\ncal_done = 0\nextra\n", ""),
    ("trim = x\ncal_done = 0\n", ""),
    ("cal_done = 0\ntrim = 32\n", ""),
    ("trim = 64\ncal_done = 0\n", ""),
    ("trim = 37\ncal_done = 0\n", "100101"),
    ("trim = 37\ncal_done = 1\n", "10010"),
])
def test_parse_replay_refuses_bad_output(text, decisions):
    with pytest.raises(MeasureError):
        trim_search.parse_replay(text, decisions)


def test_replay_refuses_bad_decisions(tmp_path):
    with pytest.raises(MeasureError):
        trim_search.replay(tmp_path / "none.vvp", 0, "102")
    with pytest.raises(MeasureError):
        trim_search.replay(tmp_path / "none.vvp", 0, "1010101")


def test_compile_replay_missing_sources(tmp_path):
    with pytest.raises(MeasureError, match="missing logic sources"):
        trim_search.compile_replay(tmp_path, root=tmp_path)


# deck

@pytest.fixture
def project(tmp_path):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "bench").mkdir()
    (tmp_path / "netlist" / "iqvga.spice").write_text(".subckt iqvga a b\n.ends iqvga\n")
    (tmp_path / "bench" / "rig.spice").write_text(
        "* rig\n.include netlist/iqvga.spice\n.include netlist/bias.spice\nxdut a b iqvga\n.end\n")
    (tmp_path / "bench" / "pins.spice").write_text("* pins\nvt1 pt1 0 {c1*vdd}\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt bias vbn vdd vss\n.ends bias\n.SUBCKT trim_dac inp inn\n.ends\n")
    return tmp_path, header, cells


def test_deck_drops_supplied_cells_and_keeps_the_top_level(project):
    root, header, cells = project
    deck = trim_search.compose_deck("* title", header, cells, ["rx inp_q inn_q 10k"], root=root)
    lines = deck.splitlines()
    assert lines[:3] == ["* title", f".include {header}", f".include {cells}"]
    assert f".include {root / 'netlist' / 'iqvga.spice'}" in lines
    assert not any("bias.spice" in line for line in lines)
    assert lines.count(".end") == 1 and lines[-1] == ".end"
    assert lines.index("vsup vdd 0 {vdd}") < lines.index("rx inp_q inn_q 10k")


def test_deck_missing_include_fails(project):
    root, header, cells = project
    (root / "netlist" / "iqvga.spice").unlink()
    with pytest.raises(MeasureError, match="not found"):
        trim_search.compose_deck("* title", header, cells, root=root)


def test_deck_missing_netlist_fails(project, tmp_path):
    root, header, _ = project
    with pytest.raises(MeasureError):
        trim_search.compose_deck("* title", header, tmp_path / "none.spice", root=root)


# pins and the search loop, without ngspice

class RecordingProcess:
    def __init__(self, gains=()):
        self.commands = []
        self.gains = list(gains)

    def run(self, commands):
        self.commands += commands
        return []

    def values(self, commands, names):
        self.commands += commands
        h_i, h_q = self.gains.pop(0)
        return [h_i.real, h_i.imag, h_q.real, h_q.imag]


def test_pins_of_a_step_and_a_code():
    ngspice = RecordingProcess()
    bench = trim_search.Bench(ngspice, 1.62)
    ngspice.commands.clear()
    bench.set_step(2)
    assert ngspice.commands == ["alter vt1 dc = 1.62", "alter vt2 dc = 1.62", "alter vt3 dc = 0", "alter vt4 dc = 0"]
    ngspice.commands.clear()
    bench.set_code(37)
    assert ngspice.commands == ["alter vtrim0 dc = 1.62", "alter vtrim1 dc = 0", "alter vtrim2 dc = 1.62",
                                "alter vtrim3 dc = 0", "alter vtrim4 dc = 0", "alter vtrim5 dc = 1.62"]


def test_search_passes_each_decision_to_the_logic(monkeypatch):
    calls = []
    codes = iter([32, 48, 40, 44, 46, 45, 45])

    def fake_replay(program, step, decisions):
        calls.append((step, decisions))
        return next(codes)

    monkeypatch.setattr(trim_search, "replay", fake_replay)
    # Q high, low, high, low, low, high; then the final point
    gains = [(1.0, 1.1), (1.0, 0.9), (1.0, 1.05), (1.0, 0.99), (1.0, 0.999), (1.0, 1.001), (1.0, 1.0001)]
    ngspice = RecordingProcess([(complex(i), complex(q)) for i, q in gains])
    bench = trim_search.Bench(ngspice, 1.8)
    code, untrimmed, trimmed = trim_search.search(bench, "replay.vvp", 3)
    assert [decisions for _, decisions in calls] == ["", "1", "10", "101", "1010", "10100", "101001"]
    assert all(step == 3 for step, _ in calls)
    assert code == 45
    assert untrimmed == (1.0, 1.1) and trimmed == (1.0, 1.0001)
    assert bench.points == 7
    assert "alter vt3 dc = 1.8" in ngspice.commands and "alter vt4 dc = 0" in ngspice.commands


def test_search_needs_mid_scale_first(monkeypatch):
    monkeypatch.setattr(trim_search, "replay", lambda program, step, decisions: 31)
    bench = trim_search.Bench(RecordingProcess([(1.0, 1.0)] * 7), 1.8)
    with pytest.raises(MeasureError, match="mid-scale"):
        trim_search.search(bench, "replay.vvp", 0)


def test_main_without_signoff_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert trim_search.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_main_bad_steps(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim_search.main(["--steps", "5"]) == 1


# one ngspice ngspice

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")


@pytest.fixture
def rc_process(tmp_path):
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    ngspice = trim_search.NgspiceProcess(CASES / "rc.spice", tmp_path, tmp_path / "ngspice.log")
    yield ngspice
    ngspice.close()


def test_ngspice_process_reads_an_rc_corner(rc_process):
    magnitude, phase = rc_process.values(
        ["ac lin 1 1e6 1e6", "let h = v(out)", "let hmag = mag(h)", "let hph = 180/pi*cph(h)"], ["hmag", "hph"])
    assert magnitude == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert phase == pytest.approx(-45, abs=1e-4)
    magnitude, = rc_process.values(["alter c1 = 318.3098862p", "ac lin 1 1e6 1e6", "let hmag = mag(v(out))"],
                                   ["hmag"])
    assert magnitude == pytest.approx(1 / math.sqrt(5), rel=1e-6)


def test_ngspice_process_fails_on_an_unknown_command(rc_process):
    with pytest.raises(MeasureError, match="no such command"):
        rc_process.run(["frobnicate"])


def test_ngspice_process_fails_on_a_missing_vector(rc_process):
    with pytest.raises(MeasureError):
        rc_process.values(["ac lin 1 1e6 1e6"], ["nothing"])


def test_ngspice_process_fails_when_ngspice_ends(rc_process):
    with pytest.raises(MeasureError, match="ended"):
        rc_process.run(["quit"])
