import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

from make_cases import model_sections, write_model_blocks  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.image import budget_irr_db  # noqa: E402
from measure.model_bench import (OSDI, at_frequency, check_log, fit_blocks, gain_error_db,  # noqa: E402
                                 irr_db, model_card, read_block_runs, resolve_deck,
                                 run_model, worst_irr_db)
from measure.model_fit import Section, fit_section  # noqa: E402
from measure.model_records import bandwidth_hz, load_run  # noqa: E402

FREQ = 1e6 * 10 ** (np.arange(25) / 8)
CASES = ROOT / "tests" / "cases"


# Sections

def test_section_at_its_pole_and_pair():
    pole = Section(2.0, [], [400e6], [])
    assert abs(pole.response(400e6)) == pytest.approx(2 / math.sqrt(2))
    assert math.degrees(np.angle(pole.response(400e6))) == pytest.approx(-45)

    pair = Section(1.0, [], [], [(1e9, 0.7)])
    assert abs(pair.response(1e9)) == pytest.approx(0.7)
    assert math.degrees(np.angle(pair.response(1e9))) == pytest.approx(-90)

    right_half_plane = Section(1.0, [-1e9], [], [])
    assert math.degrees(np.angle(right_half_plane.response(1e9))) == pytest.approx(-45)


# Fits

def test_single_pole_is_found_where_it_is():
    known = Section(3.0, [], [400e6], [])
    fit = fit_section(FREQ, known.response(FREQ), zeros=0, poles=1, pairs=0)
    assert fit.section.gain == pytest.approx(3.0, rel=1e-6)
    assert fit.section.poles[0] == pytest.approx(400e6, rel=1e-4)
    assert fit.error_db < 1e-5 and fit.error_deg < 1e-4


def test_unneeded_pole_is_held_at_one_terahertz():
    # In the schematic at ss_cold the pole pair alone shapes the +6 and +9 dB cores, and the free
    # single pole ran to 1e31 Hz, where the model's node no longer solved.
    parameters, _ = fit_blocks(read_block_runs(CASES / "model_schematic_ss_cold"))
    for channel in parameters.values():
        for section in channel["core"].values():
            assert all(pole <= 1e12 for pole in section.poles)
            assert all(natural <= 1e12 for natural, _ in section.pairs)


def test_core_shape_is_recovered():
    known = Section(1.5, [280e6, -8e9], [555e6], [(3.3e9, 0.31)])
    fit = fit_section(FREQ, known.response(FREQ), zeros=2, poles=1, pairs=1)
    assert fit.error_db < 1e-4 and fit.error_deg < 1e-3
    assert fit.section.gain == pytest.approx(1.5, rel=1e-5)
    assert sorted(fit.section.zeros, key=abs)[0] == pytest.approx(280e6, rel=1e-2)
    assert fit.section.poles[0] == pytest.approx(555e6, rel=1e-2)


def test_fit_from_an_anchor_follows_a_gain_change_alone():
    known = Section(1.5, [280e6, -8e9], [555e6], [(3.3e9, 0.31)])
    first = fit_section(FREQ, known.response(FREQ), zeros=2, poles=1, pairs=1).section
    second = fit_section(FREQ, 1.01 * known.response(FREQ), zeros=2, poles=1, pairs=1, start=first).section
    assert second.gain / first.gain == pytest.approx(1.01, rel=1e-6)
    assert second.poles[0] == pytest.approx(first.poles[0], rel=1e-6)


@pytest.mark.parametrize("garble, message", [
    (lambda freq, h: (freq[:3], h[:3]), "points for"),
    (lambda freq, h: (freq, np.where(np.arange(freq.size) == 7, np.nan, h)), "not finite"),
    (lambda freq, h: (freq[::-1], h), "increasing"),
    (lambda freq, h: (freq, h[:-1]), "differ in shape"),
])
def test_fit_refuses_bad_input(garble, message):
    freq, response = garble(FREQ, Section(1.0, [], [1e9], []).response(FREQ))
    with pytest.raises(MeasureError, match=message):
        fit_section(freq, response, zeros=0, poles=1, pairs=0)


# Worst-of figures

def test_gain_error_is_the_worst_magnitude_in_both_orders():
    transistor = {(0, "i"): 1.0, (0, "q"): 1.0, (1, "i"): 2.0, (1, "q"): 2.0}
    high = 10 ** (0.1 / 20)
    low = 10 ** (-0.3 / 20)
    first = {(0, "i"): high, (0, "q"): 1.0, (1, "i"): 2.0, (1, "q"): 2 * low}
    second = {(0, "i"): low, (0, "q"): 1.0, (1, "i"): 2.0, (1, "q"): 2 * high}
    assert gain_error_db(first, transistor) == pytest.approx(0.3)
    assert gain_error_db(second, transistor) == pytest.approx(0.3)


def test_gain_error_needs_the_same_codes():
    with pytest.raises(MeasureError, match="different codes"):
        gain_error_db({(0, "i"): 1.0}, {(0, "i"): 1.0, (0, "q"): 1.0})


def test_irr_matches_the_budget_formula():
    epsilon, phi = 0.02, math.radians(1.0)
    ratio = (1 + epsilon) * np.exp(1j * phi)
    assert irr_db([ratio])[0] == pytest.approx(budget_irr_db(epsilon, phi), abs=1e-9)
    assert irr_db([1.0])[0] == math.inf


def test_worst_irr_in_both_orders():
    freq = np.array([1e6, 1e8, 2e8])
    good = np.array([1.001, 1.001, 1.001])
    bad = np.array([1.001, 1.01, 1.001])
    for ratios in ({0: (freq, good), 1: (freq, bad)}, {0: (freq, bad), 1: (freq, good)}):
        value, code, where = worst_irr_db(ratios)
        assert value == pytest.approx(20 * math.log10(2.01 / 0.01))
        assert where == 1e8
        assert ratios[code][1] is bad


# The bench's own runs

def test_fitted_blocks_agree_with_the_ip(tmp_path):
    write_model_blocks(tmp_path)
    runs = read_block_runs(tmp_path)
    parameters, worst = fit_blocks(runs)
    assert worst[0] < 1e-3

    cores, followers = model_sections()
    model, ip = {}, {}
    for code in range(5):
        freq, responses = runs[code]
        for channel in "iq":
            section = parameters[channel]["core"][code]
            model[code, channel] = at_frequency(freq, section.response(freq) *
                                                parameters[channel]["follower"].response(freq), 100e6)
            ip[code, channel] = at_frequency(freq, responses[f"ip_{channel}"], 100e6)
        assert parameters["q"]["core"][code].gain / parameters["i"]["core"][code].gain == pytest.approx(1.004, rel=1e-4)
    assert gain_error_db(model, ip) < 1e-3

    write_model_blocks(tmp_path, ip_scale={(2, "q"): 10 ** (0.1 / 20)})
    runs = read_block_runs(tmp_path)
    ip = {(code, channel): at_frequency(runs[code][0], runs[code][1][f"ip_{channel}"], 100e6) for code, channel in ip}
    assert gain_error_db(model, ip) == pytest.approx(0.1, abs=1e-3)


def test_missing_block_file_fails(tmp_path):
    write_model_blocks(tmp_path)
    (tmp_path / "blocks_3").unlink()
    with pytest.raises(MeasureError, match="blocks_3: no such file"):
        read_block_runs(tmp_path)


def test_block_file_without_a_column_fails(tmp_path):
    write_model_blocks(tmp_path)
    path = tmp_path / "blocks_2"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-2]) for line in lines) + "\n")
    with pytest.raises(MeasureError, match="no column ip_q_re"):
        read_block_runs(tmp_path)


def test_truncated_block_file_fails(tmp_path):
    write_model_blocks(tmp_path)
    path = tmp_path / "blocks_4"
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(MeasureError, match="blocks_4"):
        read_block_runs(tmp_path)


def test_no_point_at_100_mhz_fails():
    freq = np.array([1e6, 1.2e8])
    with pytest.raises(MeasureError, match="no point at 1e\\+08"):
        at_frequency(freq, np.ones(2), 100e6)


@pytest.mark.parametrize("text, status, message", [
    ("Circuit: x\nError: no such vector core_dp_i\n", 0, "no such vector"),
    ("Circuit: x\n", 1, "status 1"),
    ("doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n", 0, "Timestep too small"),
    ("Warning: singular matrix:  check node xcore.sp\n", 0, "singular"),
])
def test_ngspice_failure_fails(text, status, message):
    with pytest.raises(MeasureError, match=message):
        check_log(text, status, "blocks.log")


def test_clean_log_passes():
    check_log("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n", 0, "blocks.log")


def test_deck_takes_listed_cells_from_the_netlist(tmp_path):
    (tmp_path / "netlist").mkdir()
    (tmp_path / "bench").mkdir()
    (tmp_path / "netlist" / "top.spice").write_text("* top\n.include netlist/leaf.spice\nxleaf a b leaf\n")
    (tmp_path / "netlist" / "leaf.spice").write_text(".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    (tmp_path / "netlist" / "other.spice").write_text(".subckt other a b\nr1 a b 2k\n.ends other\n")
    (tmp_path / "bench" / "deck.spice").write_text(
        "title\n.include netlist/top.spice\n.include netlist/other.spice\n.include run_file.spice\n"
        ".control\npre_osdi build/model/channel.osdi\n.endc\n")
    deck = resolve_deck(tmp_path / "bench" / "deck.spice", {"leaf"}, root=tmp_path)
    assert deck.splitlines()[0] == "title"
    assert "xleaf a b leaf" in deck and "r1 a b 1k" not in deck
    assert "r1 a b 2k" in deck
    assert ".include run_file.spice" in deck
    assert f"pre_osdi {tmp_path / 'build/model/channel.osdi'}" in deck


def test_model_card_carries_every_parameter():
    cores, followers = model_sections()
    card = model_card("channel_i", {"core": {code: cores[code, "i"] for code in range(5)}, "follower": followers["i"]})
    for code in range(5):
        for name in ("gain", "zero", "second_zero", "pole", "pair", "q"):
            assert f" {name}{code}=" in card
    assert "follower_gain=0.903 " in card


# The Verilog-A model itself, against the sections it stands for

def test_verilog_a_model_follows_its_sections(tmp_path):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: make model builds it")
    cores, followers = model_sections()
    parameters = {channel: {"core": {code: cores[code, channel] for code in range(5)},
                            "follower": followers[channel]} for channel in "iq"}
    gains, band = run_model(parameters, 1.8, tmp_path)
    for code in range(5):
        freq, responses = gains[code]
        for channel in "iq":
            expected = cores[code, channel].response(freq) * followers[channel].response(freq)
            assert np.allclose(responses[f"model_{channel}"], expected, rtol=1e-6)
        band_freq, _ = band[code]
        assert band_freq[0] == pytest.approx(1e6) and band_freq[-1] == pytest.approx(200e6)


# Long records

def test_record_bandwidth_of_a_single_pole():
    freq = 1e6 * 10 ** (np.arange(301) / 100)
    gain_db = 20 * np.log10(np.abs(Section(4.0, [], [500e6], []).response(freq)))
    assert bandwidth_hz(freq, gain_db) == pytest.approx(500e6 * math.sqrt(10**0.3 - 1), rel=1e-4)
    assert bandwidth_hz(freq, np.zeros_like(freq)) is None


def test_record_needs_the_bench_parameters(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        load_run(tmp_path)
    (tmp_path / "parameters.json").write_text('{"vdd": 1.8, "channels": ')
    with pytest.raises(MeasureError, match="not JSON"):
        load_run(tmp_path)
