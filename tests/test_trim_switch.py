import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import trim_switch  # noqa: E402


def test_binary_weights_step_by_one_lsb():
    assert trim_switch.carry_steps([1, 2, 4, 8, 16, 32]) == pytest.approx(1.0)


@pytest.mark.parametrize("weights, least", [
    ([1, 2, 4, 8, 16, 31], 0.0),
    ([1, 2, 4, 8, 16, 30], -63 / 61),
    ([1, 2, 4, 8, 17, 31], -1.0),
])
def test_carry_steps_finds_the_worst_carry(weights, least):
    assert trim_switch.carry_steps(weights) == pytest.approx(least)


def test_gain_cost_of_mid_scale():
    assert trim_switch.gain_cost_db(320e-6) == pytest.approx(0.2736, abs=1e-4)
    assert trim_switch.gain_cost_db(0.0) == 0.0


def test_well_of_one_finger():
    area, perimeter = trim_switch.well(1)
    assert area == pytest.approx((0.35 + 2 * 0.29 + 2) * 4.8)
    assert perimeter == pytest.approx(2 * (2.93 + 4.8))


def test_switch_width_scales_with_fingers():
    widths = [trim_switch.switch_size(fingers)[0] for _, _, fingers in trim_switch.STRINGS]
    assert widths == pytest.approx([2.8 * 2 ** bit for bit in range(6)])


def test_netlist_matches_the_sizing():
    assert trim_switch.check_netlist() == []


@pytest.mark.parametrize("old, new, message", [
    ("w=89.6 l=0.35 nf=32", "w=84 l=0.35 nf=32", "switch w=84"),
    ("xrp2 mp1 mp vss sky130_fd_pr__res_high_po w=2 l=5.36", "xrp2 mp1 mp vss sky130_fd_pr__res_high_po w=2 l=6", "half"),
    ("xrn1 mn n vss sky130_fd_pr__res_high_po w=2 l=5.36\n", "", "no single resistor chain"),
    ("xwell vss mp sky130_fd_pr__model__parasitic__diode_pd2nw area=109.3", "xwell vss mn sky130_fd_pr__model__parasitic__diode_pd2nw area=109.3", "well"),
])
def test_netlist_differences_are_found(tmp_path, old, new, message):
    text = (ROOT / "netlist" / "trim_dac.spice").read_text()
    assert old in text
    changed = tmp_path / "trim_dac.spice"
    changed.write_text(text.replace(old, new, 1))
    problems = trim_switch.check_netlist(changed)
    assert any(message in problem for problem in problems), problems
