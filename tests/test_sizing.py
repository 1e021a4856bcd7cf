import cmath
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

STRINGS = """* test cells
.subckt leg1 a b vss
xr1 a b vss sky130_fd_pr__res_high_po w=4 l=5
.ends leg1
.subckt leg2 a b vss
xr1 a m vss sky130_fd_pr__res_high_po w=4 l=5
xr2 m b vss sky130_fd_pr__res_high_po
+ w=4 l=5
.ends leg2
.subckt string1 a b g vss
xa a ma vss leg1
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=12
xb mb b vss leg1
.ends string1
.subckt string2 a b g vss
xa a ma vss leg2
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=6
xb mb b vss leg2
.ends string2
.subckt crossed a b g vss
xa a ma vss leg1
xsw ma g mb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 m=12
xb mb b vss leg2
.ends crossed
"""


def strings_of(units):
    switch = size.Mos("nfet_01v8", 2.0, 0.15, 1, 12 // units)
    return [size.String(units, switch, f"xs.x{index}") for index in range(1)]


def plan_design(segments=((4, 4, 4, 4, 4), (3, 3), (2, 3, 4), (1, 2, 2), (1, 1, 1, 1, 3, 3))):
    mos = size.Mos("nfet_01v8", 1.0, 0.15, 1)
    built = [[size.String(units, size.Mos("nfet_01v8", 2.0, 0.15, 1, 12 // units), f"xs{index}.x{number}")
              for number, units in enumerate(segment, 1)] for index, segment in enumerate(segments)]
    return size.Design(built, [4, 4, 4], mos, mos, mos, mos, mos, mos)


def plan_terms(design, **overrides):
    """Terms of one corner with round numbers near the design's tt values."""
    paths = [string.path for segment in design.segments for string in segment]
    values = dict(
        corner="tt", unit=500.0, current=1e-3, source=0.38, gm=16e-3, n=1.14, pair_ro=5e3,
        tail_ro=6.5e3, tail_vdsat=0.12, load_ro=5e3, load_vsd=0.7, follower_gain=0.9,
        switch_ron={path: 0.05 * 2 * 500 * string.units for path, string in
                    zip(paths, [s for segment in design.segments for s in segment])},
        tail_cap=230e-15, source_junction=130e-15, wiring_source=150e-15,
        switch_cap={path: 10e-15 for path in paths}, poly_unit=3e-15, output_cap=350e-15, pole_caps=[200e-15, 100e-15],
    )
    values.update(overrides)
    return size.Terms(**values)


def ideal(design):
    paths = [string.path for segment in design.segments for string in segment]
    return plan_terms(design, tail_ro=1e15, load_ro=1e15, pair_ro=1e15, follower_gain=1.0,
                      switch_ron=dict.fromkeys(paths, 0.0), tail_cap=0.0, source_junction=0.0,
                      wiring_source=0.0, switch_cap=dict.fromkeys(paths, 0.0), poly_unit=0.0,
                      output_cap=0.0, pole_caps=[0.0, 0.0])


def test_parallel():
    assert size.parallel(2e3, 2e3) == pytest.approx(1e3)
    assert size.parallel(1e3, 2e3, 2e3) == pytest.approx(500)
    capacitor = 1 / (2j * math.pi * 1e8 * 1e-12)
    combined = size.parallel(1e3, capacitor)
    assert combined == pytest.approx(1 / (1e-3 + 2j * math.pi * 1e8 * 1e-12))
    assert abs(combined) < 1e3


def test_steps_db():
    assert size.steps_db([1.0, math.sqrt(2), 2.0]) == pytest.approx([3.0103, 3.0103], abs=1e-4)
    assert size.steps_db([-1.0, 2.0j]) == pytest.approx([6.0206], abs=1e-4)
    assert size.steps_db([2.0, 1.0]) == pytest.approx([-6.0206], abs=1e-4)


def test_plan_gain_reduces_to_first_order():
    design = plan_design()
    terms = ideal(design)
    half = 500 / design.conductance(0)
    assert size.half_degeneration(terms, design.active(0)) == pytest.approx(half)
    expected = 500 * design.load_half / (1 / 16e-3 + 1.14 * half)
    assert abs(size.plan_gain(terms, design, 0, 10e6)) == pytest.approx(expected, rel=1e-9)
    assert size.loop_gain(terms, design, 0) == pytest.approx(1.14 * 16e-3 * half)


def test_plan_terms_move_the_gain_the_right_way():
    design = plan_design()
    reference = abs(size.plan_gain(ideal(design), design, 2, 10e6))
    # a tail across the degeneration lowers Z_s and so raises the gain
    for name, value, direction in (("tail_ro", 3e3, 1), ("load_ro", 3e3, -1), ("follower_gain", 0.8, -1),
                                   ("gm", 20e-3, 1), ("n", 1.3, -1)):
        changed = ideal(design)
        setattr(changed, name, value)
        moved = abs(size.plan_gain(changed, design, 2, 10e6))
        assert (moved - reference) * direction > 0, name


def test_source_capacitance_counts_only_the_strings_that_are_off():
    design = plan_design()
    terms = plan_terms(design)
    top = size.source_parts(terms, design, 4)
    assert top["off switches"] == 0 and top["off poly"] == 0
    bottom = size.source_parts(terms, design, 0)
    off = [string for segment in design.segments[1:] for string in segment]
    assert bottom["off switches"] == pytest.approx(10e-15 * len(off))
    assert bottom["off poly"] == pytest.approx(3e-15 * sum(string.units for string in off))
    assert bottom["tail"] == 230e-15 and bottom["wiring"] == 150e-15


def test_source_capacitance_lifts_the_low_code_and_the_pole_takes_it_back():
    design = plan_design()
    terms = plan_terms(design, output_cap=1e-18, pole_caps=[0.0, 0.0])
    rise = size.rise_db(size.plan_gain(terms, design, 0, 10e6), size.plan_gain(terms, design, 0, 200e6))
    assert rise > 0.1
    pole = plan_terms(design, output_cap=1e-18, pole_caps=[300e-15, 0.0])
    lowered = size.rise_db(size.plan_gain(pole, design, 0, 10e6), size.plan_gain(pole, design, 0, 200e6))
    assert lowered < rise - 0.1
    top = size.rise_db(size.plan_gain(pole, design, 4, 10e6), size.plan_gain(pole, design, 4, 200e6))
    assert abs(top) < 0.05


def test_switched_capacitance_by_code():
    design = plan_design()
    terms = plan_terms(design)
    assert [size.switched_capacitance(terms, code) for code in range(5)] == pytest.approx(
        [300e-15, 100e-15, 0.0, 0.0, 0.0])


def test_equal_ron_ratio_leaves_the_steps_alone():
    design = plan_design()
    without = ideal(design)
    with_switches = ideal(design)
    with_switches.switch_ron = {string.path: 0.05 * 2 * 500 * string.units
                                for segment in design.segments for string in segment}
    plain = size.steps_db([size.plan_gain(without, design, code, 10e6) for code in range(5)])
    switched = size.steps_db([size.plan_gain(with_switches, design, code, 10e6) for code in range(5)])
    # every string's resistance grows by the same 5 %, which only moves T
    scaled = ideal(design)
    scaled.unit = 500 * 1.05
    assert switched == pytest.approx(size.steps_db([size.plan_gain(scaled, design, code, 10e6) for code in range(5)]))
    assert switched != pytest.approx(plain)


def test_solve_conductance_inverts_the_gain():
    design = plan_design()
    terms = plan_terms(design)
    target = abs(size.plan_gain(terms, design, 3, 10e6))
    assert size.solve_conductance(terms, design, 3, target) == pytest.approx(design.conductance(3), rel=1e-6)
    with pytest.raises(ValueError, match="out of reach"):
        size.solve_conductance(terms, design, 3, 1e3)


@pytest.mark.parametrize("unity", [1e7, 3e7])
def test_crossover_of_a_known_loop(unity):
    # an integrator with a delay: |L| = unity/f exactly, and the delay takes f/1e8 radians
    frequency = [10 ** (3 + index / 20) for index in range(121)]
    loop = [unity / (1j * f) * cmath.exp(-1j * f / 1e8) for f in frequency]
    where, margin = size.crossover(frequency, loop)
    assert where == pytest.approx(unity, rel=1e-6)
    assert margin == pytest.approx(90 - math.degrees(unity / 1e8), abs=0.5)


def test_crossover_missing_fails():
    with pytest.raises(ValueError, match="never falls"):
        size.crossover([1.0, 2.0, 3.0], [0.5, 0.4, 0.3])


def test_read_strings(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(STRINGS)
    cells = size.read_cells(netlist)
    assert cells["leg2"]["xr2"].params == {"w": "4", "l": "5"}
    assert size.series_units(cells, "leg2") == 2
    string = size.read_string(cells, "string2", "xs1.x1")
    assert string.units == 2 and string.conductance == pytest.approx(0.5)
    assert (string.switch.kind, string.switch.width, string.switch.copies) == ("nfet_01v8", 2.0, 6)
    with pytest.raises(ValueError, match="legs differ"):
        size.read_string(cells, "crossed", "xs1.x2")
    with pytest.raises(ValueError, match="unit resistors"):
        size.series_units(cells, "string1")


def test_netlist_switches_scale_with_the_strings():
    design = size.read_design()
    ratios = {string.switch.width * string.switch.copies * string.units
              for segment in design.segments for string in segment}
    assert len(ratios) == 1
    assert design.load_half == pytest.approx(4 / 3)
    assert design.conductance(4) > 4 * design.conductance(0)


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


