import importlib
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import make_cases  # noqa: E402
from measure.image import budget_irr_db  # noqa: E402

STARTUP = ROOT / "tests" / "cases" / "startup"
FIRST_CODE_NAMES = ["irr_db", "gain_db", "gain_db", "vocm_v", "vocm_v", "load_vsd_min_v", "sink_vds_min_v"]
STEP_CODE_NAMES = FIRST_CODE_NAMES[:5] + ["step_db", "step_db"] + FIRST_CODE_NAMES[5:]
FUNCTION_NAMES = FIRST_CODE_NAMES + STEP_CODE_NAMES * 4 + ["cm_glitch_mv"]


def parse(stdout):
    figures = []
    for line in stdout.splitlines():
        assert "=" in line, f"stray line on stdout: {line}"
        name, value = (part.strip() for part in line.split("="))
        figures.append((name, float(value)))
    return figures


def run(script, folder, *args):
    """Run a post script as the bench does, in its own process from the project root."""
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["OPENBLAS_NUM_THREADS"] = "1"
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, "-m", f"measure.{script}", *map(str, args)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)
    return done.returncode, parse(done.stdout), done.stderr


@pytest.fixture
def call(monkeypatch, capsys):
    """Run a post script's main in this process, which saves a Python start for each failing case."""
    def call(script, folder, *args):
        monkeypatch.setenv("SIGNOFF_DIR", str(folder))
        code = importlib.import_module(f"measure.{script}").main([str(arg) for arg in args])
        captured = capsys.readouterr()
        return code, parse(captured.out), captured.err
    return call


# HD3

def test_hd3_every_code_and_channel(tmp_path):
    make_cases.write_hd3_folder(tmp_path)
    code, figures, errors = run("post_hd3", tmp_path, "--freq", 20e6, "--periods", 8)
    assert code == 0, errors
    expected = [value for gain_code in range(5) for value in make_cases.hd3_expected(gain_code)]
    assert [name for name, _ in figures] == ["hd3_dbc"] * 10
    assert [value for _, value in figures] == pytest.approx(expected, abs=0.1)
    assert "code 4 (+12 dB) channel Q" in errors


def test_hd3_truncated_record_fails(tmp_path):
    make_cases.write_hd3_folder(tmp_path, short_code=2)
    code, figures, errors = run("post_hd3", tmp_path, "--periods", 8)
    assert code != 0 and not figures
    assert "error: hd3_c2.dat, channel I" in errors and "8 were asked for" in errors


def test_hd3_missing_file_fails(tmp_path, call):
    make_cases.write_hd3_folder(tmp_path)
    (tmp_path / "hd3_c3.dat").unlink()
    code, figures, errors = call("post_hd3", tmp_path, "--periods", 8)
    assert code != 0 and not figures
    assert "hd3_c3.dat: no such file" in errors


def test_without_signoff_dir_fails():
    code, figures, errors = run("post_hd3", None, "--periods", 8)
    assert code != 0 and not figures
    assert "SIGNOFF_DIR is not set" in errors


# Function

@pytest.fixture(scope="module")
def function_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("function")
    plan = make_cases.write_function_folder(folder)
    return folder, plan


def by_code(figures):
    """The printed figures split into one {name: [values]} for each code, each code starting at irr_db."""
    codes = []
    for name, value in figures:
        if name == "irr_db":
            codes.append({})
        codes[-1].setdefault(name, []).append(value)
    return codes


def test_function_figures_per_code(function_folder):
    folder, plan = function_folder
    code, figures, errors = run("post_function", folder, "--freq", 20e6, "--settle", 100e-9)
    assert code == 0, errors
    assert [name for name, _ in figures] == FUNCTION_NAMES
    for entry, values in zip(plan, by_code(figures)):
        (irr,), (gain_i, gain_q), (vocm_i, vocm_q) = values["irr_db"], values["gain_db"], values["vocm_v"]
        (load_vsd,), (sink_vds,) = values["load_vsd_min_v"], values["sink_vds_min_v"]
        expected_irr = budget_irr_db(entry["gain_q"] / entry["gain_i"] - 1, entry["phase_i"])
        if math.isinf(expected_irr):
            assert irr > 60, entry["code"]
        else:
            assert irr == pytest.approx(expected_irr, abs=0.1), entry["code"]
        assert gain_i == pytest.approx(20 * math.log10(entry["gain_i"]), abs=0.01)
        assert gain_q == pytest.approx(20 * math.log10(entry["gain_q"]), abs=0.01)
        assert vocm_i == pytest.approx(entry["vocm_i"], abs=1e-3)
        assert vocm_q == pytest.approx(entry["vocm_q"], abs=1e-3)
        assert load_vsd == pytest.approx(entry["load_vsd_min"], abs=2e-3)
        assert sink_vds == pytest.approx(entry["sink_vds_min"], abs=2e-3)
    table = {line.split()[0]: line.split()[1:] for line in errors.splitlines() if line[:4] in make_cases.CODES}
    assert float(table["1100"][4]) == pytest.approx(34.15, abs=0.1)


def test_function_steps_of_both_channels(function_folder, call):
    folder, _ = function_folder
    code, figures, errors = call("post_function", folder, "--settle", 100e-9)
    assert code == 0, errors
    steps = [values.get("step_db") for values in by_code(figures)]
    assert steps[0] is None

    # I steps by 3 dB throughout, Q is 4 % high at 1100 only
    error = 20 * math.log10(1.04)
    expected = [(3.0, 3.0), (3.0, 3.0 + error), (3.0, 3.0 - error), (3.0, 3.0)]
    for found, (step_i, step_q) in zip(steps[1:], expected):
        assert found == pytest.approx([step_i, step_q], abs=0.01)
    assert steps[2][1] > 3.3 and steps[3][1] < 2.7


@pytest.mark.parametrize("column", ["v(sin_q)", "v(outp_i)", "v(outn_q)", "v(t3)"])
def test_function_missing_column_fails(tmp_path, call, column):
    make_cases.write_function_folder(tmp_path, drop=[column])
    code, figures, errors = call("post_function", tmp_path, "--settle", 100e-9)
    assert code != 0 and not figures
    assert f"no column {column}" in errors


def test_function_q_gain_error_fails_the_row(function_folder, call):
    folder, plan = function_folder
    _, figures, _ = call("post_function", folder, "--settle", 100e-9)
    irr = [value for name, value in figures if name == "irr_db"]
    assert irr[2] == pytest.approx(20 * math.log10(2.04 / 0.04), abs=0.1)
    assert irr[2] < 35 < min(irr[:2] + irr[3:])


def test_function_too_few_periods_fails(function_folder, call):
    folder, _ = function_folder
    code, figures, errors = call("post_function", folder, "--settle", 250e-9)
    assert code != 0 and not figures
    assert "error: code 1000: 2 whole periods of 2e+07 Hz remain" in errors and "4 are needed" in errors


def test_function_codes_out_of_order_fail(tmp_path, call):
    make_cases.write_function_folder(tmp_path, codes=("0000", "1100", "1000", "1110", "1111"))
    code, figures, errors = call("post_function", tmp_path, "--settle", 100e-9)
    assert code != 0 and not figures
    assert "1100 from" in errors and "not 0000 1000 1100 1110 1111" in errors


def test_function_missing_code_fails(tmp_path, call):
    make_cases.write_function_folder(tmp_path, codes=("0000", "1000", "1100", "1111"))
    code, figures, errors = call("post_function", tmp_path, "--settle", 100e-9)
    assert code != 0 and not figures
    assert "1100 from 0.900 us, 1111 from 1.300 us" in errors and "not 0000 1000 1100 1110 1111" in errors


def test_function_without_margin_columns(tmp_path, call):
    names = [f"{kind}_{side}" for kind in ("load_vsd", "sink_vds") for side in ("p_i", "n_i", "p_q", "n_q")]
    make_cases.write_function_folder(tmp_path, drop=names)
    code, figures, errors = call("post_function", tmp_path, "--settle", 100e-9)
    assert code == 0, errors
    assert [name for name, _ in figures] == [name for name in FUNCTION_NAMES if not name.endswith("_min_v")]
    assert "no load_vsd* column" in errors


def test_function_silent_channel_reads_as_failing_figures(tmp_path, call):
    make_cases.write_function_folder(tmp_path, silent="q")
    code, figures, errors = call("post_function", tmp_path, "--settle", 100e-9)
    assert code == 0, errors
    irr = [value for name, value in figures if name == "irr_db"]
    gain_q = [value for name, value in figures if name == "gain_db"][1::2]
    assert irr == pytest.approx([0.0] * 5, abs=0.1)
    assert max(gain_q) < -60


def glitch_table(errors):
    """Per-edge common-mode excursions from the stderr table, {(before, after): (I mV, Q mV)}."""
    table = {}
    for line in errors.splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0] == "edge":
            table[tuple(fields[1].split("-"))] = (float(fields[2]), float(fields[3]))
    return table


@pytest.mark.parametrize("swap", [False, True])
def test_function_cm_glitch_every_edge_and_channel(tmp_path, call, swap):
    plan = make_cases.write_function_folder(tmp_path, swap_glitches=swap)
    code, figures, errors = call("post_function", tmp_path, "--settle", 100e-9)
    assert code == 0, errors
    expected = {channel: [1e3 * value for value in make_cases.glitch_expected(plan, channel)] for channel in "iq"}
    table = glitch_table(errors)
    edges = list(zip(make_cases.CODES[:-1], make_cases.CODES[1:]))
    assert list(table) == edges
    for index, edge in enumerate(edges):
        assert table[edge] == pytest.approx((expected["i"][index], expected["q"][index]), abs=0.02), edge
    assert figures[-1][0] == "cm_glitch_mv"
    assert figures[-1][1] == pytest.approx(57.0, abs=0.01)
    # Q's worst (third edge) without the swap, I's with it; the other channel peaks at the last edge
    worst = "i" if swap else "q"
    assert max(expected[worst]) == pytest.approx(57.0) and expected[worst].index(57.0) == 2
    assert max(expected["q" if swap else "i"]) == pytest.approx(52.0)


def test_function_cm_glitch_dip_counts_by_size(function_folder):
    folder, plan = function_folder
    code, _, errors = run("post_function", folder, "--settle", 100e-9)
    assert code == 0, errors
    # a 50 mV dip in I at 1100, on a 2 mV rise and a 10 mV ripple crest
    assert glitch_table(errors)["1000", "1100"][0] == pytest.approx(38.0, abs=0.02)


def test_function_cm_glitch_window_past_the_record_fails(tmp_path, call):
    make_cases.write_function_folder(tmp_path, stop=1.7e-6 + 90e-9)
    code, figures, errors = call("post_function", tmp_path, "--settle", 0, "--min-periods", 1)
    assert code != 0 and not figures
    assert "before the common-mode window of 100 ns after the pin edge at 1.7003 us" in errors


# Start-up

STARTUP_ARGS = ("--ramp-fast", 1e-6, "--ramp-slow", 1e-3, "--min-current", 1e-4, "--after", 10e-6, "--column", "i(vdd)")


STARTUP_NAMES = ["settle_us", "vocm_v", "vocm_v"] * 2


def test_startup_prints_both_ramps():
    code, figures, errors = run("post_startup", STARTUP / "working", *STARTUP_ARGS)
    assert code == 0, errors
    assert [name for name, _ in figures] == STARTUP_NAMES
    assert figures[0][1] == pytest.approx(3.0, abs=0.05)
    assert figures[3][1] == 0.0


def test_startup_common_mode_of_each_channel_and_ramp():
    code, figures, errors = run("post_startup", STARTUP / "working", *STARTUP_ARGS)
    assert code == 0, errors
    common = [value for name, value in figures if name == "vocm_v"]
    # I above Q after the fast ramp, below it after the slow one
    expected = [*make_cases.STARTUP_COMMON["fast"], *make_cases.STARTUP_COMMON["slow"]]
    assert common == pytest.approx(expected, abs=1e-5)
    assert "startup_slow.dat: output common mode at the end of the record 0.4020 V (I), 0.4970 V (Q)" in errors


def test_startup_dead_bias_fails():
    code, figures, errors = run("post_startup", STARTUP / "dead_bias", *STARTUP_ARGS)
    assert code == 0, errors
    assert [name for name, _ in figures] == STARTUP_NAMES
    assert figures[3][1] > 10
    assert [value for _, value in figures[4:]] == pytest.approx(make_cases.STARTUP_COMMON["dead"], abs=1e-5)
    assert "startup_slow.dat" in errors and "did not reach its operating point" in errors


def test_startup_missing_output_column_fails(call):
    code, figures, errors = call("post_startup", STARTUP / "no_output_column", *STARTUP_ARGS)
    assert code != 0 and not figures
    assert "startup_fast.dat: no column v(outn_q)" in errors


def test_startup_missing_column_fails(call):
    code, figures, errors = call("post_startup", STARTUP / "no_column", *STARTUP_ARGS)
    assert code != 0 and not figures
    assert "no column i(vdd)" in errors


def test_startup_missing_file_fails(tmp_path, call):
    shutil.copy(STARTUP / "working" / "startup_fast.dat", tmp_path)
    shutil.copy(STARTUP / "working" / "startup_ref.dat", tmp_path)
    code, figures, errors = call("post_startup", tmp_path, *STARTUP_ARGS)
    assert code != 0 and not figures
    assert "startup_slow.dat: no such file" in errors


def test_startup_reference_below_floor_fails(call):
    args = list(STARTUP_ARGS)
    args[args.index("--min-current") + 1] = 2e-3
    code, figures, errors = call("post_startup", STARTUP / "working", *args)
    assert code != 0 and not figures
    assert "no conducting bias" in errors
