import collections
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "error_split"
sys.path[:0] = [str(ROOT)]

from measure import MeasureError  # noqa: E402
from measure import error_split  # noqa: E402
from measure.mismatch_blocks import (WRAPPED, classify, flatten, kit_elements, probe_names,  # noqa: E402
                                     quiet_cell_text, read_netlist)

CELLS = {"gain_array", "load_cmfb", "follower", "bias"}


def netlist(*texts):
    subckts = {}
    for text in texts:
        subckts.update(read_netlist(text).subckts)
    return subckts


def ip(array_text):
    return netlist((CASES / "small_top.spice").read_text(), array_text)


def census(leaves, blocks):
    return collections.Counter(blocks[leaf.path] for leaf in leaves)


# run logs

def test_irr_log_known_values():
    codes = error_split.read_irr_log(CASES / "irr_run.log")
    assert len(codes) == 5
    assert codes[0] == pytest.approx((57.613009079, -0.01864056014, 0.087360233277))
    assert codes[4] == pytest.approx((57.687809564, -0.02079767956, 0.059511001293))


def write_log(tmp_path, edit):
    lines = (CASES / "irr_run.log").read_text().splitlines()
    path = tmp_path / "run.log"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def drop_first(name):
    def edit(lines):
        index = next(i for i, line in enumerate(lines) if line.startswith(name))
        return lines[:index] + lines[index + 1:]
    return edit


def replace_first(old, new):
    def edit(lines):
        index = next(i for i, line in enumerate(lines) if old in line)
        return lines[:index] + [lines[index].replace(old, new)] + lines[index + 1:]
    return edit


@pytest.mark.parametrize("edit", [
    lambda lines: [],
    lambda lines: [line for line in lines if not line.startswith("phase_error_deg")],
    drop_first("amp_error_db"),
    lambda lines: lines[:-4],
    lambda lines: lines + ["irr_db = 50", "amp_error_db = 0.1", "phase_error_deg = 0.1"],
    replace_first("-1.864056014e-02", "nan"),
    replace_first("-1.864056014e-02", "-1.86e-02x"),
    replace_first("amp_error_db", "phase_error_deg"),
    lambda lines: lines[:20] + ["Error: no such vector h_q"] + lines[20:],
])
def test_irr_log_garbled_fails(tmp_path, edit):
    with pytest.raises(MeasureError):
        error_split.read_irr_log(write_log(tmp_path, edit))


def test_irr_log_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        error_split.read_irr_log(tmp_path / "run.log")


def test_samples_read_in_order_and_a_missing_sample_fails(tmp_path):
    for sample, scale in ((1, 1.0), (2, 2.0)):
        folder = tmp_path / f"ss_hot_sample_{sample}"
        folder.mkdir()
        text = (CASES / "irr_run.log").read_text()
        folder.joinpath("run.log").write_text(text.replace("amp_error_db = -1.864056014e-02",
                                                           f"amp_error_db = {-0.01864056014 * scale}"))
    sampled = error_split.read_samples(tmp_path, "ss_hot", 2)
    assert sampled.shape == (2, 5, 3)
    assert sampled[1, 0, 1] == pytest.approx(2 * sampled[0, 0, 1])
    with pytest.raises(MeasureError):
        error_split.read_samples(tmp_path, "ss_hot", 3)


def test_draws_file(tmp_path):
    path = tmp_path / "draws.txt"
    path.write_text("@m.xdut.x1.msky130_fd_pr__nfet_01v8[delvto] = 2.2074714001e-02\n\n"
                    "@R.xdut.x2.rbody[resistance] = 2.0850392312e+03\n")
    assert error_split.read_draws(path) == {"@m.xdut.x1.msky130_fd_pr__nfet_01v8[delvto]": "2.2074714001e-02",
                                            "@r.xdut.x2.rbody[resistance]": "2.0850392312e+03"}
    path.write_text("@m.xdut.x1.msky130_fd_pr__nfet_01v8[delvto] = \n")
    with pytest.raises(MeasureError):
        error_split.read_draws(path)
    with pytest.raises(MeasureError):
        error_split.read_draws(tmp_path / "none.txt")


TABLE = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


@pytest.mark.parametrize("statuses, log, identical, good", [
    (["met on the schematic", "missed on the schematic"], "", False, True),
    (["not measured", "met on the schematic"], "", False, False),
    (["not measured"], "row irr, not measured: all 30 samples at ss_hot gave the same, so", False, False),
    (["not measured"], "row irr, not measured: all 30 samples at ss_hot gave the same, so", True, True),
    (["not measured"], "row irr, not measured: 1 of 31 runs gave no value", True, False),
])
def test_signoff_table(tmp_path, statuses, log, identical, good):
    (tmp_path / "table.md").write_text(TABLE + "".join(f"| row | at least 35 | | dBc | | | | {status} |\n"
                                                       for status in statuses))
    (tmp_path / "sim.log").write_text(log + "\n")
    if good:
        assert error_split.check_table(tmp_path, tmp_path / "sim.log", identical) == statuses
    else:
        with pytest.raises(MeasureError):
            error_split.check_table(tmp_path, tmp_path / "sim.log", identical)


def test_signoff_table_missing_fails(tmp_path):
    (tmp_path / "sim.log").write_text("")
    with pytest.raises(MeasureError):
        error_split.check_table(tmp_path, tmp_path / "sim.log")


# statistics

def test_sigma_known_answer():
    assert error_split.sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    assert error_split.sigma([[0.0, 10.0], [2.0, 10.0]]) == pytest.approx([math.sqrt(2), 0.0])


@pytest.mark.parametrize("values", [[1.0], [1.0, float("nan")], [1.0, float("inf"), 2.0]])
def test_sigma_refuses(values):
    with pytest.raises(MeasureError):
        error_split.sigma(values)


def runs_from(nominal, deviations):
    """Runs of a split from per-sample deviations [sample, code, figure] of each configuration."""
    return {name: (nominal, nominal + deviation) for name, deviation in deviations.items()}


def test_split_known_answer():
    generator = np.random.default_rng(7)
    nominal = np.array([[0.02, 0.1]] * 5)
    first = generator.normal(0, 0.03, (30, 5, 2))
    second = generator.normal(0, 0.01, (30, 5, 2))
    runs = runs_from(nominal, {"all_on": first + second, "all_off": np.zeros((30, 5, 2)),
                               "load": first, "pair": second})
    statistics = error_split.split_statistics(runs, ["load", "pair"])
    expected_ratio = (first.var(axis=0, ddof=1) + second.var(axis=0, ddof=1)) / (first + second).var(axis=0, ddof=1)
    assert statistics["ratio"] == pytest.approx(expected_ratio)
    assert statistics["load"] == pytest.approx(first.std(axis=0, ddof=1))
    assert statistics["all_off"] == pytest.approx(0)
    assert statistics["residual"] == pytest.approx(0, abs=1e-15)
    assert statistics["sum"] == pytest.approx(np.sqrt(statistics["load"] ** 2 + statistics["pair"] ** 2))


def test_split_residual_sees_a_missing_part():
    nominal = np.zeros((5, 2))
    first = np.linspace(-1, 1, 30)[:, None, None] * np.ones((30, 5, 2))
    runs = runs_from(nominal, {"all_on": 2 * first, "load": first, "pair": np.zeros((30, 5, 2))})
    statistics = error_split.split_statistics(runs, ["load", "pair"])
    assert statistics["ratio"] == pytest.approx(0.25)
    assert statistics["residual"] == pytest.approx(np.sqrt(np.mean(first ** 2, axis=0)))


def test_split_with_a_flat_all_on_run_fails():
    nominal = np.zeros((5, 2))
    runs = runs_from(nominal, {"all_on": np.zeros((30, 5, 2)), "load": np.zeros((30, 5, 2))})
    with pytest.raises(MeasureError):
        error_split.split_statistics(runs, ["load"])


def test_all_off_must_repeat_nominal():
    nominal = np.array([[0.02, 0.1]] * 5)
    sampled = np.broadcast_to(nominal, (30, 5, 2)).copy()
    error_split.check_all_off({"all_off": (nominal, sampled)})
    sampled[17, 3, 1] += 1e-10
    with pytest.raises(MeasureError):
        error_split.check_all_off({"all_off": (nominal, sampled)})


def test_reference_difference_in_both_orders():
    reference = np.zeros((2, 5, 2))
    all_on = np.zeros((30, 5, 2))
    all_on[1, 2, 0] = 0.003
    all_on[5, 2, 0] = 9.0
    assert error_split.compare_reference(reference, all_on) == pytest.approx(0.003)
    assert error_split.compare_reference(all_on[:2], reference) == pytest.approx(0.003)
    with pytest.raises(MeasureError):
        error_split.compare_reference(all_on, reference)


def test_table_rows():
    nominal = np.zeros((5, 2))
    first = np.linspace(-1, 1, 30)[:, None, None] * np.ones((30, 5, 2))
    runs = runs_from(nominal, {"all_on": first, "all_off": np.zeros((30, 5, 2)), "pair": first})
    statistics = error_split.split_statistics(runs, ["pair"])
    table = error_split.format_table(statistics, ["all_on", "all_off", "pair"], ["pair"])
    assert "| pair | 0.6071 | 0.6071 | 0.6071 | 0.6071 | 0.6071 | 1.000 |" in table
    assert "| variance sum / all-on variance | 1.000 |" in table
    assert table.count("| no block (all off) | 0.0000 |") == 2


# mechanism check

def draws_case():
    nominal = {(("a",), "m"): "1.0", (("b",), "m"): "2.0"}
    on = [{(("a",), "m"): "1.1", (("b",), "m"): "2.2"}, {(("a",), "m"): "0.9", (("b",), "m"): "1.7"}]
    only_a = [{(("a",), "m"): "1.1", (("b",), "m"): "2.0"}, {(("a",), "m"): "0.9", (("b",), "m"): "2.0"}]
    return nominal, {"all_on": on, "a": only_a}, {"all_on": set(), "a": {("b",)}}


def test_draws_check_passes():
    nominal, draws, quiet = draws_case()
    lines = error_split.check_draws(nominal, draws, quiet)
    assert "| a | 2 of 2 | 2 of 2 |" in lines


@pytest.mark.parametrize("configuration, sample, key, value", [
    ("a", 1, ("b",), "2.0001"),
    ("a", 0, ("a",), "1.2"),
    ("all_on", 1, ("b",), "2.0"),
])
def test_draws_check_fails(configuration, sample, key, value):
    nominal, draws, quiet = draws_case()
    draws[configuration][sample][(key, "m")] = value
    with pytest.raises(MeasureError):
        error_split.check_draws(nominal, draws, quiet)


# netlists and blocks

def test_continuations_comments_and_spaced_parameters():
    netlist = read_netlist("* title\n.subckt Cell a b\nX1 a b 0 0\n+ sky130_fd_pr__nfet_01v8 w = 2\n"
                           "* a comment inside\n+ l=0.15\nc1 a b 1f\n.ends\n")
    instance = netlist.subckts["cell"].body[0]
    assert (instance.name, instance.nodes, instance.model) == ("x1", ["a", "b", "0", "0"], "sky130_fd_pr__nfet_01v8")
    assert instance.params == ["w=2", "l=0.15"]
    assert netlist.subckts["cell"].body[1] == "c1 a b 1f"


@pytest.mark.parametrize("text", [
    ".subckt a x\nx1 x y sky130_fd_pr__res_high_po w=1\n",
    ".ends\n",
    ".subckt a x\n.subckt b y\n.ends\n.ends\n",
    ".subckt a x\n.ends\n.subckt a x\n.ends\n",
    "+ w=1\n",
    ".subckt a x\nx1 x w=1 y sky130_fd_pr__res_high_po\n.ends\n",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(MeasureError):
        read_netlist(text)


def test_first_array_schematic_blocks():
    subckts = ip((CASES / "first_array.spice").read_text())
    leaves = flatten(subckts, "iqvga", CELLS)
    blocks = classify(leaves)
    assert census(leaves, blocks) == {"pair": 4, "tails": 4, "load_resistors": 64, "degeneration": 280 + 62,
                                      "load_cmfb": 10, "followers": 4, "bias": 2}
    assert blocks[("xcore", "xarray", "xcore_q", "xmn")] == "pair"
    assert blocks[("xcore", "xarray", "xcore_i", "xmtp")] == "tails"
    assert blocks[("xcore", "xarray", "xcore_q", "xln4", "xr3")] == "load_resistors"
    assert blocks[("xcore", "xarray", "xcore_i", "xs4", "x11", "xb", "xr2")] == "degeneration"
    assert blocks[("xcore", "xarray", "xcore_i", "xs0", "xd1", "xsw")] == "degeneration"


def test_flat_array_blocks():
    subckts = ip((CASES / "flat_array.spice").read_text())
    leaves = flatten(subckts, "iqvga", CELLS)
    blocks = {path[-1]: block for path, block in classify(leaves).items() if path[1] == "xarray"}
    assert blocks == {"x0": "pair", "x1": "pair", "x2": "pair", "x3": "pair", "x4": "tails", "x5": "tails",
                      "x6": "degeneration", "x7": "degeneration", "x8": "degeneration",
                      "x9": "load_resistors", "x10": "load_resistors", "x11": "load_resistors",
                      "x12": "array_dummies", "x13": "array_dummies", "x14": "array_dummies",
                      "x15": "array_dummies", "x16": "array_other"}


def test_flat_array_with_no_pair_fails():
    text = (CASES / "flat_array.spice").read_text().replace(" inp_i sp ", " vss sp ").replace(" inp_i dn_i ", " vss dn_i ")
    text = text.replace(" inn_i sn ", " vss sn ").replace(" inn_i dp_i ", " vss dp_i ")
    with pytest.raises(MeasureError):
        classify(flatten(ip(text), "iqvga", CELLS))


def test_quiet_rewrite_keeps_other_calls():
    text = (CASES / "first_array.spice").read_text()
    leaves = flatten(ip(text), "iqvga", CELLS)
    blocks = classify(leaves)
    quiet = {leaf.path[2:] for leaf in leaves if blocks[leaf.path] == "load_resistors"}
    rewritten = quiet_cell_text(text, "gain_array", {"gain_array": quiet})

    # every device is still there, the quiet ones through a wrapper
    subckts = ip(rewritten)
    after = flatten(subckts, "iqvga", CELLS)
    wrapped = {leaf.path[:-1] for leaf in after if leaf.path[-1] == WRAPPED}
    assert wrapped == {("xcore", "xarray") + path for path in quiet}
    assert len(after) == len(leaves)
    wrappers = [subckt for name, subckt in subckts.items() if name.startswith("quiet_gain_array")]
    assert len(wrappers) == 1
    assert wrappers[0].header == ["mismatch_factor=0"]
    assert wrappers[0].body[0].line() == "xdevice n1 n2 n3 sky130_fd_pr__res_high_po w=2 l=11.1"

    # dleg stays as it was for the degeneration's dstrings
    assert subckts["dleg"].text() == read_netlist(text).subckts["dleg"].text()
    assert subckts["dstring"].text() == read_netlist(text).subckts["dstring"].text()
    assert subckts["gain_array"].ports == read_netlist(text).subckts["gain_array"].ports


def test_quiet_rewrite_of_an_unknown_path_fails():
    text = (CASES / "first_array.spice").read_text()
    with pytest.raises(MeasureError):
        quiet_cell_text(text, "gain_array", {"gain_array": {("xcore_i", "xnone")}})
    with pytest.raises(MeasureError):
        quiet_cell_text(text, "load_cmfb", {"load_cmfb": {("xmlp",)}})


def test_kit_elements_and_probe_names(tmp_path):
    kit = tmp_path / "models.spice"
    kit.write_text(".subckt dev_a d g s b mult=1\n.param w=1\nMdev d g s b model_a w={w}\n"
                   "+ delvto = {0.01*mismatch_factor*AGAUSS(0,1.0,1)}\n.ends dev_a\n"
                   ".subckt dev_r r0 r1 b mult=1\nrhead r0 rb model_h\nrbody rb r1 model_b\nxc0 r0 b cap\n"
                   ".model model_b r\n+ rsh = {1+mismatch_factor*AGAUSS(0,1.0,1)}\n.ends dev_r\n"
                   ".subckt dev_d a c\nd1 a c model_d\n.ends dev_d\n"
                   ".subckt dev_c c0 c1\n* + c = {AGAUSS(0,1,1)}\nc1 c0 c1 1f\n.ends dev_c\n")
    elements = kit_elements([kit])
    assert elements == {"dev_a": [("mdev", "delvto")], "dev_r": [("rhead", "resistance"), ("rbody", "resistance")],
                        "dev_d": [], "dev_c": []}
    leaf = flatten(netlist(".subckt top a\nxc a a cell\n.ends\n.subckt cell p q\nx7 p q 0 dev_r\n.ends\n"),
                   "top", {"cell"})[0]
    assert probe_names(leaf, False, elements, "xdut") == ["@r.xdut.xc.x7.rhead[resistance]",
                                                          "@r.xdut.xc.x7.rbody[resistance]"]
    assert probe_names(leaf, True, elements, "xdut")[1] == "@r.xdut.xc.x7.xdevice.rbody[resistance]"
    leaf.model = "dev_unknown"
    with pytest.raises(MeasureError):
        probe_names(leaf, False, elements, "xdut")


def test_scratch_config_drops_the_layout_and_adds_the_draws():
    text = (ROOT / "signoff/iqvga.toml").read_text()
    scratch = error_split.scratch_config(text)
    assert "layout =" not in scratch
    assert 'deck = "bench/error_split_draws.spice"' in scratch
    files, layouts = error_split.cell_files(error_split.tomllib.loads(text))
    assert files["gain_array"] == "netlist/gain_array.spice"
    assert layouts == {"gain_array": "build/gds/gain_array.gds"}


def test_draws_deck_lines():
    deck = error_split.draws_deck([f"@m.x{index}.m1[delvto]" for index in range(45)])
    prints = [line for line in deck.splitlines() if line.startswith("print @")]
    assert len(prints) == 3
    assert prints[0].endswith("> draws.txt") and not prints[0].endswith(">> draws.txt")
    assert all(line.endswith(">> draws.txt") for line in prints[1:])
    assert "let parameters = 45" in deck


def test_copy_leaves_build_out(tmp_path):
    source = tmp_path / "project"
    (source / "build/gds").mkdir(parents=True)
    (source / "netlist").mkdir()
    (source / "netlist/a.spice").write_text("* a\n")
    (source / "build/gds/a.gds").write_text("")
    error_split.copy_project(source, tmp_path / "copy")
    assert (tmp_path / "copy/netlist/a.spice").is_file()
    assert not (tmp_path / "copy/build").exists()
    shutil.rmtree(tmp_path / "copy")


def test_load_detail_splits_the_load_cell():
    leaves = flatten(ip((CASES / "first_array.spice").read_text()), "iqvga", CELLS)
    blocks = classify(leaves, load_detail=True)
    assert blocks[("xcore", "xload_q", "xmln")] == "load_transistors"
    assert blocks[("xcore", "xload_i", "xmo3")] == "cmfb_amplifier"
    assert blocks[("xcore", "xload_q", "xmbp")] == "load_bias"
    counts = census(leaves, blocks)
    assert (counts["load_transistors"], counts["cmfb_amplifier"], counts["load_bias"]) == (4, 4, 2)
    assert "load_cmfb" not in counts
