import csv
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "sizing"
sys.path.insert(0, str(ROOT / "sizing"))

import follower_ac  # noqa: E402
import gmid  # noqa: E402
import kit  # noqa: E402
import res_unit  # noqa: E402
import size  # noqa: E402
import tables  # noqa: E402


# diffusion rule

@pytest.mark.parametrize("width, fingers, area, perimeter", [
    (10, 1, 2.9, 20.58),
    (120, 12, 20.3, 144.06),
    (400, 40, 60.9, 432.18),
    (4, 2, 1.16, 9.16),
])
def test_diffusion_rule(width, fingers, area, perimeter):
    ad, as_, pd, ps = gmid.diffusion(width, fingers)
    assert ad == pytest.approx(area) and as_ == pytest.approx(area)
    assert pd == pytest.approx(perimeter) and ps == pytest.approx(perimeter)


def test_well_estimate():
    area, perimeter = follower_ac.well((14, 13))
    assert area == pytest.approx(182)
    assert perimeter == pytest.approx(54)


# model header

@pytest.fixture
def fake_pdk(tmp_path, monkeypatch):
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    for folder in ("continuous", "corners", "rescap"):
        (combined / folder).mkdir(parents=True)
    for process in ("tt", "ss", "ff"):
        (combined / "continuous" / f"parameters_fet_{process}.spice").touch()
        (combined / "corners" / f"{process}.spice").touch()
    for rescap in ("nom", "high", "low"):
        (combined / "continuous" / f"parameters_res_{rescap}.spice").touch()
        (combined / "continuous" / f"parameters_cap_{rescap}.spice").touch()
    for name in ("global", "fet", "diodes", "resistors", "capacitors"):
        (combined / "continuous" / f"models_{name}.spice").touch()
    for name in kit.RESCAP.values():
        (combined / "rescap" / name).touch()
    parasitics = tmp_path / "sky130A" / "libs.tech" / "ngspice" / "parasitics"
    parasitics.mkdir(parents=True)
    (parasitics / kit.WELL_DIODE).touch()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return combined


def test_header_ss_hot(fake_pdk):
    text = kit.header("ss_hot")
    lines = text.splitlines()
    assert lines[0] == (".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 "
                        "process_mc_factor=1 mismatch_factor=1")
    assert f".include {fake_pdk}/continuous/parameters_fet_ss.spice" in lines
    assert f".include {fake_pdk}/continuous/parameters_res_high.spice" in lines
    assert f".include {fake_pdk}/continuous/parameters_cap_high.spice" in lines
    assert f".include {fake_pdk}/corners/ss.spice" in lines
    assert f".include {fake_pdk}/rescap/res_high__cap_high.spice" in lines
    assert ".temp 95" in lines
    assert ".param vdd=1.62" in lines


def test_header_tt_and_ff(fake_pdk):
    assert f"{fake_pdk}/rescap/res_typical__cap_typical.spice" in kit.header("tt")
    assert ".param vdd=1.8" in kit.header("tt")
    text = kit.header("ff_cold")
    assert "parameters_res_low.spice" in text and "res_low__cap_low.spice" in text
    assert ".temp -40" in text and ".param vdd=1.98" in text


def test_header_well_junction(fake_pdk):
    lines = kit.header("tt").splitlines()
    well = lines.index(f".include {kit.ROOT}/netlist/well_diode.spice")
    model = lines.index(f".include {fake_pdk.parent}/ngspice/parasitics/{kit.WELL_DIODE}")
    assert lines.index(f".include {fake_pdk}/corners/tt.spice") < well < model


def test_header_missing_well_junction(fake_pdk):
    (fake_pdk.parent / "ngspice" / "parasitics" / kit.WELL_DIODE).unlink()
    with pytest.raises(FileNotFoundError, match="noresistor"):
        kit.header("tt")


def test_header_unknown_corner(fake_pdk):
    with pytest.raises(KeyError):
        kit.header("sf_hot")


def test_header_missing_models(fake_pdk):
    (fake_pdk / "continuous" / "models_fet.spice").unlink()
    with pytest.raises(FileNotFoundError, match="models_fet.spice"):
        kit.header("tt")


# raw files

def test_read_raw_dc():
    data = kit.read_raw(CASES / "dc_sweep.rawtext")
    assert np.allclose(data["v-sweep"], [0.2, 0.21, 0.22])
    assert data["@m.xd0.msky130_fd_pr__nfet_01v8_lvt[id]"][0] == pytest.approx(1.794431e-09)
    assert data["@m.xd0.msky130_fd_pr__nfet_01v8_lvt[gm]"][2] == pytest.approx(8.53e-08)


def test_read_raw_ac():
    data = kit.read_raw(CASES / "ac_sweep.rawtext")
    assert data["frequency"].real[1] == pytest.approx(1.258925e5)
    assert data["v(out)"][0] == pytest.approx(86.36309298576576 - 4.205828062528637e-03j)


def test_read_raw_truncated():
    with pytest.raises(ValueError, match="expected"):
        kit.read_raw(CASES / "truncated.rawtext")


# resistor unit

def test_unit_formula_matches_ngspice():
    with open(CASES / "res_unit.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 5
    for row in rows:
        head, body = res_unit.unit(2.0, 11.1, float(row["temperature"]), row["rescap"], row["process"])
        assert head + body == pytest.approx(float(row["ngspice_ohm"]), rel=1e-5), row["corner"]


def test_unit_one_head():
    head, body = res_unit.unit(2.0, 11.1)
    assert head == pytest.approx(345.8312 / (1.999 + 0.1558))
    assert body == pytest.approx(325 * 11.347 / 1.999 * (1 - 3 * 0.514e-3 + 9 * 0.122e-5))


def test_unit_sigma_and_count():
    head, body = res_unit.unit(2.0, 11.1)
    unit_sigma = res_unit.sigma(2.0, 11.1, head, body)
    expected = math.hypot(head * 0.063 / math.sqrt(2), body * 0.0206 / math.sqrt(22.2)) / (head + body)
    assert unit_sigma == pytest.approx(expected)
    assert res_unit.units_needed(unit_sigma, 0.0018) == 9
    assert res_unit.units_needed(0.0054, 0.0018) == 9
    assert res_unit.units_needed(0.001, 0.0018) == 1
    with pytest.raises(ValueError):
        res_unit.units_needed(0.005, 0)


# gm/ID tables

def synthetic(path):
    """Write a table whose current is a smooth EKV-like function of VGS, linear in VDS and VSB."""
    vgs = np.round(np.arange(0.2, 1.2 + 1e-9, 0.01), 4)
    vds = np.array([0.2, 0.45, 0.8])
    vsb = np.array([0.0, 0.45])
    shape = (len(vds), len(vsb), len(vgs))
    grid_vds, grid_vsb, grid_vgs = np.meshgrid(vds, vsb, vgs, indexing="ij")
    slope, thermal = 1.3, 0.02585
    vth = 0.45 + 0.1 * grid_vsb
    x = (grid_vgs - vth) / (2 * slope * thermal)
    current = 2e-5 * np.log1p(np.exp(x)) ** 2 * (1 + 0.1 * grid_vds)
    gm = 2e-5 * 2 * np.log1p(np.exp(x)) / (1 + np.exp(-x)) / (2 * slope * thermal) * (1 + 0.1 * grid_vds)
    table = {
        "id": current, "gm": gm, "gds": 0.1 * current / (1 + 0.1 * grid_vds), "gmbs": 0.2 * gm,
        "vdsat": np.full(shape, 0.1) + 0.1 * grid_vds, "vth": vth,
        "cgg": np.full(shape, 20e-15), "cgs": np.full(shape, 14e-15), "cgd": np.full(shape, 3e-15),
        "cdd": np.full(shape, 7e-15), "cjd": np.full(shape, 4e-15),
    }
    arrays = {f"nfet_01v8_lvt@0.35:{name}": values for name, values in table.items()}
    header = {"corner": "tt", "width_um": 10.0, "fingers": 1, "devices": [["nfet_01v8_lvt", 0.35]],
              "quantities": list(table)}
    np.savez(path, header=np.array(json.dumps(header)), vgs=vgs, vds=vds, vsb=vsb, **arrays)


@pytest.fixture
def table_dir(tmp_path, monkeypatch):
    synthetic(tmp_path / "gmid_tt.npz")
    monkeypatch.setattr(tables, "TABLES", tmp_path)
    monkeypatch.setattr(tables, "_cache", {})
    return tmp_path


def test_lookup_hits_target(table_dir):
    for target in (8.0, 12.0, 15.0, 20.0):
        result = tables.lookup("nfet_01v8_lvt", 0.35, "tt", 0.45, 0.0, gm_id=target)
        assert result["gm_id"] == pytest.approx(target, rel=1e-9)


def test_lookup_prefix_and_grid_point(table_dir):
    result = tables.lookup("sky130_fd_pr__nfet_01v8_lvt", 0.35, "tt", 0.8, 0.45, gm_id=12)
    assert result["vdsat"] == pytest.approx(0.18)
    assert result["vth"] == pytest.approx(0.495)
    assert result["gmbs_gm"] == pytest.approx(0.2)
    assert result["cgg_w"] == pytest.approx(2e-15)
    assert result["ft"] == pytest.approx(result["gm_id"] * result["id_w"] * 10 / (2 * math.pi * 20e-15))


def test_lookup_interpolates_vds(table_dir):
    low = tables.lookup("nfet_01v8_lvt", 0.35, "tt", 0.2, 0.0, gm_id=12)
    high = tables.lookup("nfet_01v8_lvt", 0.35, "tt", 0.45, 0.0, gm_id=12)
    middle = tables.lookup("nfet_01v8_lvt", 0.35, "tt", 0.3, 0.0, gm_id=12)
    assert middle["vdsat"] == pytest.approx(0.13)
    assert middle["id_w"] == pytest.approx(0.6 * low["id_w"] + 0.4 * high["id_w"])
    assert middle["va"] == pytest.approx(10 + 0.3, rel=1e-6)


def test_at_vgs_interpolates_vsb(table_dir):
    result = tables.at_vgs("nfet_01v8_lvt", 0.35, "tt", 0.45, 0.225, vgs=0.705)
    assert result["vgs"] == pytest.approx(0.705)
    assert result["vth"] == pytest.approx(0.4725)


def test_at_vgs_log_interpolation(table_dir):
    grid = tables.at_vgs("nfet_01v8_lvt", 0.35, "tt", 0.45, 0.0, vgs=0.25)["id_w"]
    step = tables.at_vgs("nfet_01v8_lvt", 0.35, "tt", 0.45, 0.0, vgs=0.26)["id_w"]
    between = tables.at_vgs("nfet_01v8_lvt", 0.35, "tt", 0.45, 0.0, vgs=0.255)["id_w"]
    assert between == pytest.approx(math.sqrt(grid * step))


@pytest.mark.parametrize("arguments, message", [
    ({"vds": 1.3, "vsb": 0.0, "gm_id": 12}, "VDS"),
    ({"vds": 0.45, "vsb": -0.1, "gm_id": 12}, "VSB"),
    ({"vds": 0.45, "vsb": 0.0, "gm_id": 40}, "gm/ID"),
    ({"vds": 0.45, "vsb": 0.0, "gm_id": 0.5}, "gm/ID"),
])
def test_lookup_outside_range(table_dir, arguments, message):
    with pytest.raises(ValueError, match=message):
        tables.lookup("nfet_01v8_lvt", 0.35, "tt", **arguments)


def test_at_vgs_outside_range(table_dir):
    with pytest.raises(ValueError, match="VGS"):
        tables.at_vgs("nfet_01v8_lvt", 0.35, "tt", 0.45, 0.0, vgs=1.3)


def test_unswept_device(table_dir):
    with pytest.raises(KeyError, match="not swept"):
        tables.lookup("nfet_01v8_lvt", 0.5, "tt", 0.45, 0.0, gm_id=12)
    with pytest.raises(KeyError, match="not swept"):
        tables.lookup("pfet_01v8_lvt", 0.35, "tt", 0.45, 0.0, gm_id=12)


def test_missing_table(table_dir):
    with pytest.raises(FileNotFoundError, match="gmid.py"):
        tables.lookup("nfet_01v8_lvt", 0.35, "ss_hot", 0.45, 0.0, gm_id=12)


def test_missing_gm_id(table_dir):
    with pytest.raises(ValueError):
        tables.lookup("nfet_01v8_lvt", 0.35, "tt", 0.45, 0.0)


def test_non_finite_table(table_dir):
    path = table_dir / "gmid_tt.npz"
    with np.load(path) as data:
        content = {key: np.array(data[key]) for key in data.files}
    content["nfet_01v8_lvt@0.35:gm"][0, 0, 5] = np.nan
    np.savez(table_dir / "gmid_ss_hot.npz", **content)
    with pytest.raises(ValueError, match="non-finite"):
        tables.load("ss_hot")


# gain plan

def plan_terms(**overrides):
    """Terms of one corner with round numbers near the design's tt values."""
    values = dict(
        corner="tt", vdd=1.8, unit=2000.0, tail_current=1e-3, follower_current=0.8e-3, vcmref=1.09,
        source=0.36, pair_vds=0.73, gm=13e-3, n=1.15, pair_ro=5.4e3, tail_vdsat=0.12, tail_ro=7e3,
        tail_cap=335e-15, wiring_cap=0.0, z_tail=1 / (1 / 7e3 + 2j * math.pi * 1e8 * 335e-15), load_vsd=0.71,
        load_ro=2.5e3, follower_gain=0.9, switch_ohm_um=900.0,
    )
    values.update(overrides)
    return size.Terms(**values)


def test_parallel():
    assert size.parallel(2e3, 2e3) == pytest.approx(1e3)
    assert size.parallel(1e3, 2e3, 2e3) == pytest.approx(500)
    capacitor = 1 / (2j * math.pi * 1e8 * 1e-12)
    combined = size.parallel(1e3, capacitor)
    assert combined == pytest.approx(1 / (1e-3 + 2j * math.pi * 1e8 * 1e-12))
    assert abs(combined) < 1e3


@pytest.mark.parametrize("value, rounded", [
    (2.278, 2.25), (2.374, 2.25), (2.375, 2.5), (0.125, 0.25), (0.124, 0.0), (5.875, 6.0), (6.0, 6.0),
])
def test_round_to_grid(value, rounded):
    assert size.round_to_grid(value) == pytest.approx(rounded)


def test_grid_segments_round_the_running_total():
    halves = size.grid_segments([2.278, 3.523, 5.463, 8.657, 14.409])
    assert halves == pytest.approx([2.25, 1.25, 2.0, 3.25, 5.75])

    # rounding each segment on its own would give 1.0 three times and lose a quarter
    halves = size.grid_segments([1.12, 2.24, 3.36])
    assert halves == pytest.approx([1.0, 1.25, 1.0])
    assert sum(halves) == pytest.approx(3.25)


def test_grid_segments_empty_segment():
    with pytest.raises(ValueError, match="nothing"):
        size.grid_segments([1.0, 1.05, 2.0])


@pytest.mark.parametrize("conductance, lone, legs, dlegs", [
    (2.25, False, 4, 1), (1.25, False, 2, 1), (2.0, False, 4, 0), (3.25, False, 6, 1), (6.0, False, 12, 0),
    (0.25, False, 0, 1), (1.5, False, 2, 2), (1.75, False, 2, 3), (1.5, True, 3, 0), (5.75, True, 11, 1),
])
def test_legs_and_dlegs(conductance, lone, legs, dlegs):
    assert size.legs_and_dlegs(conductance, lone) == (legs, dlegs)
    assert legs / 2 + dlegs / 4 == pytest.approx(conductance)
    if not lone:
        assert legs % 2 == 0


@pytest.mark.parametrize("conductance", [0.0, 0.3, -0.25])
def test_legs_and_dlegs_off_grid(conductance):
    with pytest.raises(ValueError):
        size.legs_and_dlegs(conductance)


def test_conductance_sigma():
    assert size.conductance_sigma([4], 0.01) == pytest.approx(0.005)
    assert size.conductance_sigma([4, 4, 4, 4], 0.01) == pytest.approx(0.0025)
    assert size.conductance_sigma([2, 2, 2, 2, 4], 0.01) == pytest.approx(0.01 * math.sqrt(0.515625) / 2.25)


def test_conductance_sigma_against_samples():
    branches = [2, 2, 2, 2, 4]
    unit_sigma = 0.01
    generator = np.random.default_rng(7)
    conductance = np.zeros(200_000)
    for units in branches:
        draws = 1 + unit_sigma * generator.standard_normal((conductance.size, units))
        conductance += 1 / draws.sum(axis=1)
    measured = conductance.std() / conductance.mean()
    assert measured == pytest.approx(size.conductance_sigma(branches, unit_sigma), rel=0.02)


def test_irr_known_points():
    assert size.irr_db(0.02, 0.0) == pytest.approx(10 * math.log10(4.0804 / 0.0004))
    assert size.irr_db(0.0, 0.036) == pytest.approx(20 * math.log10(1 / math.tan(0.018)))
    assert size.irr_db(0.0, -0.036) == pytest.approx(size.irr_db(0.0, 0.036))
    assert 34.8 < size.irr_db(0.036, 0.0) < 35.1
    assert size.irr_db(0.02, 0.01) < size.irr_db(0.02, 0.0)


def test_steps_db():
    assert size.steps_db([1.0, math.sqrt(2), 2.0]) == pytest.approx([3.0103, 3.0103], abs=1e-4)
    assert size.steps_db([-1.0, 2.0j]) == pytest.approx([6.0206], abs=1e-4)


def test_gain_reduces_to_first_order():
    terms = plan_terms(z_tail=1e15, load_ro=1e15, pair_ro=1e15, follower_gain=1.0, switch_ohm_um=0.0)
    z_half = size.half_degeneration(terms, [2.25], [14.4])
    assert z_half == pytest.approx(2000 / 2.25)
    expected = 2 * 2000 / (2 / 13e-3 + 2 * 1.15 * 2000 / 2.25)
    assert abs(size.gain(terms, z_half, 1.0)) == pytest.approx(expected, rel=1e-9)


def test_gain_terms_move_it_the_right_way():
    ideal = plan_terms(z_tail=1e15, load_ro=1e15, pair_ro=1e15)
    z_half = size.half_degeneration(ideal, [2.25], [14.4])
    reference = abs(size.gain(ideal, z_half, 1.0))
    assert abs(size.gain(plan_terms(z_tail=1e15, pair_ro=1e15), z_half, 1.0)) < reference
    assert abs(size.gain(plan_terms(load_ro=1e15, pair_ro=1e15), z_half, 1.0)) > reference
    real = plan_terms()
    assert abs(size.gain(real, z_half, 1.0)) < abs(size.gain(real, z_half, 1.0, pair=False))


def test_switch_scaled_with_conductance_keeps_ron_ratio():
    terms = plan_terms()
    halves = [2.25, 1.25, 2.0]
    together = size.half_degeneration(terms, halves, size.scaled_widths(halves))
    single = size.half_degeneration(terms, [sum(halves)], size.scaled_widths([sum(halves)]))
    assert together == pytest.approx(single)
    assert size.scaled_widths([2.25, 1.25, 5.5]) == pytest.approx([21.6, 12.0, 52.8])


def test_solve_total_inverts_gain():
    terms = plan_terms()
    series = terms.unit + terms.switch_ohm_um / (4 * size.FINGER) / 2
    target = abs(size.gain(terms, series / 3.7, 1.0))
    assert size.solve_total(terms, target, 1.0) == pytest.approx(3.7, rel=1e-9)
    with pytest.raises(ValueError, match="out of reach"):
        size.solve_total(terms, 1e3, 1.0)


def test_search_gives_grid_and_best():
    results = size.search(plan_terms(), 1.0, 0.2, 0.05)
    assert len(results) == 9
    for result in results:
        assert all(half * 4 == pytest.approx(round(half * 4)) for half in result.halves)
        assert result.worst == pytest.approx(max(abs(step - 3) for step in result.steps))
    best = size.best_of(results)
    assert best.worst == pytest.approx(min(result.worst for result in results))


@pytest.mark.parametrize("text, value", [
    ("1.5e-13", 1.5e-13), ("200f", 200e-15), ("0.01p", 10e-15), ("12fF", 12e-15), ("3meg", 3e6), ("2", 2.0),
])
def test_spice_number(text, value):
    assert size.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["f", "1.5x", "abc", ""])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        size.spice_number(text)


def test_net_capacitance_counts_coupling_on_both_nets():
    totals = size.net_capacitance(CASES / "extracted_sources.spice",
                                  ("xcore_i_sp", "xcore_i_sn", "dp_i", "dn_i"))
    assert totals["xcore_i_sp"] == pytest.approx(190e-15)
    assert totals["xcore_i_sn"] == pytest.approx(240e-15)
    assert totals["dp_i"] == pytest.approx(130e-15)
    assert totals["dn_i"] == pytest.approx(140e-15)


def test_net_capacitance_missing_file_and_net(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff extract"):
        size.net_capacitance(tmp_path / "gain_array.spice", ("xcore_i_sp",))
    with pytest.raises(ValueError, match="no capacitor on xcore_q_sp"):
        size.net_capacitance(CASES / "extracted_sources.spice", ("xcore_i_sp", "xcore_q_sp"))


def test_net_capacitance_garbled(tmp_path):
    netlist = tmp_path / "gain_array.spice"
    netlist.write_text("Cw0 xcore_i_sp vss 1.5e-13\nCw1 xcore_i_sp vss\n")
    with pytest.raises(ValueError, match="fields"):
        size.net_capacitance(netlist, ("xcore_i_sp",))
    netlist.write_text("Cw0 xcore_i_sp vss 1.5q\n")
    with pytest.raises(ValueError, match="not a SPICE number"):
        size.net_capacitance(netlist, ("xcore_i_sp",))


def test_wiring_lowers_the_code0_gain_target():
    bare = plan_terms()
    wired = plan_terms(wiring_cap=500e-15, z_tail=1 / (1 / 7e3 + 2j * math.pi * 1e8 * 835e-15))
    assert size.solve_total(wired, 1.0, 1.0) < size.solve_total(bare, 1.0, 1.0)


def test_read_cells_and_branches(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""* test cells
.subckt leg a b vss
xr1 a m vss sky130_fd_pr__res_high_po w=2 l=11.1
xr2 m b vss sky130_fd_pr__res_high_po
+ w=2 l=11.1
.ends leg
.subckt seg a b g vss
xa1 a ma vss leg
xa2 a ma vss leg
xb1 mb b vss leg
xb2 b mb vss leg
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.15 nf=4
.ends seg
""")
    cells = size.read_cells(netlist)
    assert set(cells) == {"leg", "seg"}
    assert cells["leg"]["xr2"].params == {"w": "2", "l": "11.1"}
    assert size.series_units(cells, "leg") == 2
    assert size.branches_between(cells, "seg", ("a", "ma")) == [2, 2]
    assert size.branches_between(cells, "seg", ("mb", "b")) == [2, 2]
    switch = size.mos(cells["seg"]["xsw"])
    assert (switch.kind, switch.width, switch.length, switch.fingers) == ("nfet_01v8", 6.4, 0.15, 4)
    assert switch.line("x1", "d", "g", "s", "b").startswith("x1 d g s b sky130_fd_pr__nfet_01v8 w=6.4")
    with pytest.raises(ValueError, match="unit resistors"):
        size.series_units(cells, "seg")


def test_netlist_segments_on_grid():
    design = size.read_design()
    for index, segment in enumerate(design.segments):
        legs, dlegs = size.legs_and_dlegs(segment.conductance, index == size.LONE_SEGMENT)
        assert sorted(segment.branches) == sorted([size.LEG_UNITS] * legs + [size.DLEG_UNITS] * dlegs)
        assert segment.switch.width == pytest.approx(size.FINGER * 4 * segment.conductance)


def test_segment_of_strings_sums_switches(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("""* test cells
.subckt leg a b vss
xr1 a m vss sky130_fd_pr__res_high_po w=2 l=11.1
xr2 m b vss sky130_fd_pr__res_high_po w=2 l=11.1
.ends leg
.subckt dleg a b vss
xr1 a m1 vss sky130_fd_pr__res_high_po w=2 l=11.1
xr2 m1 m2 vss sky130_fd_pr__res_high_po w=2 l=11.1
xr3 m2 m3 vss sky130_fd_pr__res_high_po w=2 l=11.1
xr4 m3 b vss sky130_fd_pr__res_high_po w=2 l=11.1
.ends dleg
.subckt string a b g vss
xa a ma vss leg
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=1.392 as=0.696
xb mb b vss leg
.ends string
.subckt dstring a b g vss
xa a ma vss dleg
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=1 ad=0.696 as=0.696
xb mb b vss dleg
.ends dstring
.subckt seg a b g vss
x1 a b g vss string
x2 a b g vss string
xd1 a b g vss dstring
.ends seg
.subckt uneven a b g vss
xa a ma vss leg
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2
xb mb b vss dleg
.ends uneven
.subckt lopsided a b g vss
x1 a b g vss string
x2 a b g vss uneven
.ends lopsided
""")
    cells = size.read_cells(netlist)
    segment = size.read_segment(cells, "seg")
    assert segment.branches == [2, 2, 4]
    assert segment.conductance == pytest.approx(1.25)
    assert (segment.switch.width, segment.switch.fingers) == (12.0, 5)
    assert float(segment.switch.params["ad"]) == pytest.approx(3.48)
    with pytest.raises(ValueError, match="halves differ"):
        size.read_segment(cells, "lopsided")
