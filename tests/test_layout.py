import math
from collections import Counter

import gdstk
import pytest

from layout import gain_array

TWINS = {"p": "n", "n": "p"}
NETLIST = gain_array.NETLIST.read_text()


def centroid(grid, device):
    places = [(row, column) for row, line in enumerate(grid)
              for column, name in enumerate(line) if name == device]
    rows, columns = len(grid), len(grid[0])
    return (sum(row for row, _ in places) / len(places) - (rows - 1) / 2,
            sum(column for _, column in places) / len(places) - (columns - 1) / 2,
            len(places))


@pytest.fixture(scope="module")
def layout():
    return gain_array.Layout()


# unit placement of the transistor groups

def test_pair_grid_centred_and_mirrored():
    grid = gain_array.common_centroid(["p", "n"], 10, 2, 10, TWINS)
    for device in TWINS:
        assert centroid(grid, device) == (0.0, 0.0, 10)
    for line in grid:
        for column, device in enumerate(line):
            assert line[-1 - column] == TWINS[device]
    assert grid[1] == [TWINS[device] for device in grid[0]]


def test_odd_count_keeps_counts_and_stays_near_centre():
    grid = gain_array.common_centroid(["p", "n"], 25, 2, 25, TWINS)
    for device in TWINS:
        row, column, count = centroid(grid, device)
        assert count == 25
        assert abs(row) <= 0.5 + 1e-9
        assert abs(column) <= 1 / 25 + 1e-9
    assert any(centroid(grid, device)[:2] != (0.0, 0.0) for device in TWINS)


def test_grid_that_units_do_not_fill_fails():
    with pytest.raises(ValueError):
        gain_array.common_centroid(["p", "n"], 10, 3, 7)


def test_short_gates_share_one_contact_an_island():
    cell = gdstk.Cell("row")
    islands = [["s", "g", "d", "g", "s"], ["s2", "h", "d2", "h", "s2"]]
    columns, _ = gain_array.draw_row(cell, islands, 0.0, 0.0, 10.0, 0.35, True)
    assert [net for net, _, _, kind, _ in columns if kind == "gate"] == ["g", "h"]
    with pytest.raises(ValueError, match="share a net"):
        gain_array.draw_row(gdstk.Cell("bad"), [["s", "g", "d", "h", "s"]], 0.0, 0.0, 10.0, 0.35, True)


def test_gate_bar_is_contacted_at_its_first_and_last_gate_only():
    island = ["vss", "vss", "vss", "b", "d", "b", "vss", "b", "d", "b", "vss", "vss", "vss"]
    columns, _ = gain_array.draw_row(gdstk.Cell("row"), [island], 0.0, 0.0, 5.0, 0.75, False, bar="b")
    gates = sorted(((x, net) for net, x, _, kind, _ in columns if kind == "gate"))
    gates = [(net, x) for x, net in gates]
    assert [net for net, _ in gates] == ["vss", "b", "b", "vss"]
    bar = [x for net, x in gates if net == "b"]
    assert bar[1] - bar[0] == pytest.approx(3 * 0.75 + 3 * gain_array.STRIP)


@pytest.mark.parametrize("draw", [lambda cell, origin, report: gain_array.pair_group(cell, origin, "i", report=report),
                                  lambda cell, origin, report: gain_array.pair_group(cell, origin, "i", half=1,
                                                                                     report=report),
                                  lambda cell, origin, report: gain_array.tail_group(cell, origin, "i", report=report)])
def test_group_twin_straps_alike_and_on_grid(draw):
    cell = gdstk.Cell("group")
    report = {}
    lines, bbox = draw(cell, (1.005, -2.5), report)
    left, right = bbox[0], bbox[2]
    twins = [(p_net, n_net) for p_net, n_net in (("sp_i", "sn_i"), ("dn_i", "dp_i"), ("inp_i", "inn_i"))
             if p_net in lines]
    assert len(twins) >= 1
    for p_net, n_net in twins:
        assert report["straps"][p_net] == report["straps"][n_net]
        mirrored = sorted((round(left + right - x2, 3), round(left + right - x1, 3)) for x1, _, x2, _ in lines[p_net])
        assert mirrored == sorted((x1, x2) for x1, _, x2, _ in lines[n_net])
    for polygon in cell.polygons:
        for x, y in polygon.points:
            assert abs(x / gain_array.GRID - round(x / gain_array.GRID)) < 1e-6
            assert abs(y / gain_array.GRID - round(y / gain_array.GRID)) < 1e-6


def test_pair_halves_balance_their_spines():
    # each half runs one source's spine further, from the strap nearer its channel; the other
    # half, drawn upside down with p and n exchanged, runs the other source's
    halves = [gain_array.pair_group(gdstk.Cell("half"), (0, 0), "i", half=half)[0] for half in (0, 1)]
    length = {(half, net): lines[net][0][3] - lines[net][0][1] for half, lines in enumerate(halves)
              for net in ("sp_i", "sn_i")}
    assert length[0, "sp_i"] != pytest.approx(length[0, "sn_i"])
    assert length[0, "sp_i"] == pytest.approx(length[1, "sn_i"])
    assert length[0, "sn_i"] == pytest.approx(length[1, "sp_i"])


def test_pair_halves_share_one_centroid():
    grid = gain_array.common_centroid(["p", "n"], 10, 2, 10, TWINS)
    for device in TWINS:
        assert centroid(grid, device)[:2] == (0.0, 0.0)
    assert Counter(grid[0]) == Counter(grid[1]) == {"p": 5, "n": 5}


def test_q_groups_mirror_i_groups(layout):
    labels = {(text.text, round(text.origin[0], 3)) for text in layout.cell.labels}
    for name, x in labels:
        if name in ("inp_i", "inn_i", "vbn"):
            twin = name[:-2] + "_q" if name.endswith("_i") else name
            assert (twin, round(2 * layout.axis - x, 3)) in labels


# the schematic, read

def test_design_read_from_the_schematic():
    design = gain_array.read_design()
    assert design.unit == (4.0, 5.0)
    assert design.gates == ["vdd", "g1", "g2", "g3", "g4"]
    strings = Counter(design.strings)
    assert strings == {(0, 4): 5, (1, 3): 2, (2, 2): 1, (2, 3): 1, (2, 4): 1, (3, 1): 1, (3, 2): 2,
                       (4, 1): 4, (4, 3): 2}
    for k, (w, length, fingers) in design.switches.items():
        assert (w, length, fingers) == (pytest.approx(18 / k), 0.15, 12 // k)
    assert design.loads == {"dp": [4, 4, 4], "dn": [4, 4, 4]}
    assert design.pair == (260.0, 0.35, 20)
    assert design.tail == (375.0, 0.75, 40)
    # one half of every string in parallel, 0.51 kohm units
    assert design.half_ohm() == pytest.approx(design.unit_ohm() / (5 / 4 + 2 / 3 + 13 / 12 + 2 + 14 / 3))
    assert 505 < design.unit_ohm() < 515


def test_garbled_schematic_fails(tmp_path):
    netlist = tmp_path / "gain_array.spice"
    netlist.write_text(NETLIST.replace("xb mb b vss leg2", "xb mb b vss leg3", 1))
    with pytest.raises(ValueError, match="halves"):
        gain_array.read_design(netlist)
    netlist.write_text(NETLIST.replace("w=4 l=5", "w=2 l=5", 1))
    with pytest.raises(ValueError, match="one unit size"):
        gain_array.read_design(netlist)
    netlist.write_text(NETLIST.replace(".subckt gain_core", ".subckt core"))
    with pytest.raises(ValueError):
        gain_array.read_design(netlist)


def switch_counts(grid, channel):
    """Switches of one channel's columns as (gate, k)."""
    columns = {column for (row, column, _), (net, _) in grid.ends.items() if net.endswith("_" + channel)}
    return Counter(switch for (_, column), switch in grid.switches.items() if column in columns)


def test_drawn_strings_follow_the_schematic():
    design = gain_array.read_design()
    grid = gain_array.make_grid(design)
    wanted = Counter((design.gates[segment], k) for segment, k in design.strings)
    for channel in "iq":
        assert switch_counts(grid, channel) == wanted
        units = Counter(net for line in grid.rows for unit in line if unit for net in unit
                        if net.endswith("_" + channel))
        # every string end on a source, every R_L leg from an output to cm
        assert units[f"sp_{channel}"] == units[f"sn_{channel}"] == len(design.strings)
        assert units[f"dp_{channel}"] == units[f"dn_{channel}"] == 3
        assert units[f"cm_{channel}"] == 6


def test_new_counts_need_no_edit(tmp_path):
    # one more string of two in S3, one fewer string of one in S4, one more R_L leg a side
    text = NETLIST.replace("x3 a b g vss string2\n.ends seg3", "x3 a b g vss string2\nx4 a b g vss string2\n.ends seg3")
    text = text.replace("x4 a b g vss string1\nx5", "x5")
    text = text.replace("xln3 dn cm vss leg4\n", "xln3 dn cm vss leg4\nxlp4 dp cm vss leg4\nxln4 dn cm vss leg4\n")
    netlist = tmp_path / "gain_array.spice"
    netlist.write_text(text)
    design = gain_array.read_design(netlist)
    assert Counter(design.strings)[(3, 2)] == 3 and Counter(design.strings)[(4, 1)] == 3
    grid = gain_array.make_grid(design)
    for channel in "iq":
        assert switch_counts(grid, channel) == Counter((design.gates[s], k) for s, k in design.strings)
    drawn = gain_array.Layout(design)
    assert all(network.resistance() > 0 for network in drawn.networks.values())


def test_packing_pairs_strings_into_columns_of_eight():
    design = gain_array.read_design()
    columns = gain_array.pack(design)
    for column in columns:
        assert sum(map(gain_array.item_rows, column)) == gain_array.ROWS
    kinds = Counter(tuple(k for kind, _, k in column if kind == "string") for column in columns)
    assert kinds[(4,)] == 6 and kinds[(3, 1)] == 5 and kinds[(2, 2)] == 1 and kinds[(2,)] == 1
    assert sum(1 for column in columns for kind, _, _ in column if kind == "dummy") == 4
    order = gain_array.column_order(columns)
    assert Counter(order) == Counter(columns)
    # every kind that comes twice or more sits in symmetric pairs
    for signature, count in Counter(order).items():
        places = [index for index, other in enumerate(order) if other == signature]
        mirrored = sorted(len(order) - 1 - index for index in places)
        assert len(set(places) & set(mirrored)) >= 2 * (count // 2)


def test_side_order_puts_a_shield_between_twins():
    assert gain_array.side_order({"sp_i", "sp_q", "cm_i", "cm_q"}) == ["sp_i", "cm_i", "vss", "cm_q", "sp_q"]
    with pytest.raises(ValueError, match="twins"):
        gain_array.side_order({"sp_i", "cm_q"})


def test_every_unit_meets_its_neighbour_or_a_track():
    grid = gain_array.make_grid()
    rows, switches = grid.rows, grid.switches
    for gap in range(len(rows) - 1):
        for column, (upper, lower) in enumerate(zip(rows[gap], rows[gap + 1])):
            if (gap, column) in switches:
                assert gain_array.is_joint(upper[1]) and gain_array.is_joint(lower[0])
                assert upper[1] != lower[0]
            elif gain_array.is_joint(upper[1]):
                assert upper[1] == lower[0]


# straps

def test_straps_meet_their_limits(layout):
    half = layout.design.half_ohm()
    assert gain_array.strap_report(layout.straps, layout.stacks, gain_array.CRITICAL) <= gain_array.LIMIT_OHM
    largest, difference = gain_array.effective_report(layout.networks, gain_array.CRITICAL, half)
    assert 0.1 < largest <= gain_array.LIMIT_SHARE * half
    assert difference <= gain_array.LIMIT_OHM


def test_strap_report_sees_a_longer_strap(capsys):
    straps = [("sp_i", gain_array.MET2, 0, 0, 100, 1), ("sp_q", gain_array.MET2, 0, 0, 108, 1)]
    stacks = [("sp_i", 0.45), ("sp_q", 0.45)]
    assert gain_array.strap_report(straps, stacks, ["sp"]) == pytest.approx(1.0)
    assert "-1.0000" in capsys.readouterr().out


def ladder():
    """A strap of 1 ohm to a load of 0.1 S, and 2 ohm on to another load of 0.1 S."""
    edges = [("pair", "near", 1.0), ("near", "far", 2.0)]
    loads = [("near", 0.1), ("far", 0.1)]
    return edges, loads, [("pair", 1.0)]


def test_effective_resistance_of_a_known_network():
    # 1 + (10 || 12) in front of loads that alone make 5 ohm
    assert gain_array.effective_resistance(*ladder()) == pytest.approx(1 + 120 / 22 - 5)
    # two equal sources through 2 ohm each into one 1 S load act as 1 ohm
    edges = [("a", "load", 2.0), ("b", "load", 2.0)]
    assert gain_array.effective_resistance(edges, [("load", 1.0)], [("a", 1.0), ("b", 1.0)]) == pytest.approx(1.0)
    # a single source sees its voltage: the power-weighted figure is no average of two
    edges = [("a", "load", 1.0), ("b", "load", 3.0)]
    assert gain_array.effective_resistance(edges, [("load", 1.0)], [("a", 1.0), ("b", 1.0)]) == pytest.approx(1.0)


def test_effective_resistance_in_both_orders(capsys):
    edges, loads, sources = ladder()
    forward = gain_array.effective_resistance(edges, loads, sources)
    assert gain_array.effective_resistance(edges[::-1], loads[::-1], sources) == pytest.approx(forward)
    networks = {}
    for name, ohm in (("sp_i", 1.0), ("sp_q", 1.5), ("sn_i", 1.2), ("sn_q", 1.0)):
        network = gain_array.Network()
        network.edge("pair", "load", ohm)
        network.load("load", 0.1)
        network.source("pair")
        networks[name] = network
    assert gain_array.effective_report(networks, ["sp", "sn"], 50.0) == pytest.approx((1.5, 0.5))
    assert "-0.5000" in capsys.readouterr().out
    swapped = {"sp_i": networks["sp_q"], "sp_q": networks["sp_i"], "sn_i": networks["sn_q"], "sn_q": networks["sn_i"]}
    assert gain_array.effective_report(swapped, ["sp", "sn"], 50.0) == pytest.approx((1.5, 0.5))
    assert "0.5000" in capsys.readouterr().out


@pytest.mark.parametrize("edges, loads, sources, message", [
    ([("pair", "load", -1.0)], [("load", 0.1)], [("pair", 1.0)], "resistance"),
    ([("pair", "load", 0.0)], [("load", 0.1)], [("pair", 1.0)], "resistance"),
    ([("pair", "load", math.nan)], [("load", 0.1)], [("pair", 1.0)], "resistance"),
    ([("pair", "load", 1.0), ("stray", "loose", 1.0)], [("load", 0.1)], [("pair", 1.0)], "no path"),
    ([("pair", "load", 1.0)], [("load", 0.1)], [("elsewhere", 1.0)], "on no strap"),
    ([("pair", "load", 1.0)], [], [("pair", 1.0)], "needs loads"),
])
def test_garbled_network_fails(edges, loads, sources, message):
    with pytest.raises(ValueError, match=message):
        gain_array.effective_resistance(edges, loads, sources)


def test_tapped_strap_that_was_never_drawn_fails():
    network = gain_array.Network()
    network.edge(network.tap(("sp_i", "track", 0), 1.0), "load", 1.0)
    network.load("load", 0.1)
    network.source(("sp_i", "track", 0, 1.0))
    with pytest.raises(ValueError, match="never drawn"):
        network.resistance()
