import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import make_ac_cases  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.post_ac import flatness, main, step_span  # noqa: E402


def figures(text):
    pairs = [line.split("=") for line in text.splitlines()]
    return [(name.strip(), float(value)) for name, value in pairs]


@pytest.fixture
def run(monkeypatch, capsys):
    def run(folder, *args):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        code = main([str(arg) for arg in args])
        captured = capsys.readouterr()
        return code, figures(captured.out), captured.err
    return run


def test_flatness_and_steps_of_both_channels(tmp_path, run):
    make_ac_cases.write_ac_folder(tmp_path)
    code, printed, errors = run(tmp_path)
    assert code == 0, errors
    flat = [value for name, value in printed if name == "flatness_db"]
    steps = [value for name, value in printed if name == "step_band_db"]
    assert [name for name, _ in printed] == ["flatness_db"] * 10 + ["step_band_db"] * 16
    assert flat == pytest.approx(make_ac_cases.expected_flatness(), abs=1e-4)
    assert steps == pytest.approx(make_ac_cases.expected_steps(), abs=1e-4)
    assert "step 3 to 4 channel Q" in errors


def test_the_peak_above_the_band_is_left_out(tmp_path, run):
    make_ac_cases.write_ac_folder(tmp_path)
    code, printed, _ = run(tmp_path, "--high", 1e9)
    assert code == 0
    assert max(value for name, value in printed if name == "flatness_db") > 9.0


@pytest.mark.parametrize("order", [(0.0, 0.5), (0.5, 0.0)])
def test_step_span_in_both_orders(order):
    points = np.linspace(1e6, 300e6, 300)
    lower = np.zeros_like(points)
    upper = 3.0 + np.interp(points, [1e6, 200e6], order)
    assert step_span(points, lower, upper, 1e6, 200e6) == pytest.approx((3.0, 3.5))
    assert step_span(points, upper, lower, 1e6, 200e6) == pytest.approx((-3.5, -3.0))


def test_flatness_counts_interpolated_band_ends():
    points = np.array([0.5e6, 2e6, 150e6, 250e6])
    gain = np.array([0.0, 0.0, 0.0, 1.0])
    assert flatness(points, gain, 1e6, 200e6) == pytest.approx(0.5)


def test_sweep_short_of_the_band_fails():
    points = np.linspace(1e6, 150e6, 50)
    with pytest.raises(MeasureError, match="does not cover"):
        flatness(points, np.zeros_like(points), 1e6, 200e6)


def drop_code_3(folder):
    (folder / "ac_c3.dat").unlink()


def shift_grid_from_code_2(folder):
    make_ac_cases.write_ac_folder(folder, codes=(2, 3, 4), frequencies=make_ac_cases.frequency()[1:])


def garble_a_number(folder):
    path = folder / "ac_c1.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def rename_gain_column(folder):
    path = folder / "ac_c0.dat"
    path.write_text(path.read_text().replace("h_q", "h_x"))


@pytest.mark.parametrize("damage, message", [
    (drop_code_3, "ac_c3.dat: no such file"),
    (shift_grid_from_code_2, "ac_c2.dat: frequency points differ"),
    (garble_a_number, "ac_c1.dat"),
    (rename_gain_column, "no column h_q"),
])
def test_damaged_sweeps_fail(tmp_path, run, damage, message):
    make_ac_cases.write_ac_folder(tmp_path)
    damage(tmp_path)
    code, printed, errors = run(tmp_path)
    assert code != 0 and not printed
    assert message in errors
