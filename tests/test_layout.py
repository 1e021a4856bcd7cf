import re
from collections import Counter
from pathlib import Path

import gdstk
import pytest

from layout import gain_array
from layout import gain_array as groups

ROOT = Path(__file__).resolve().parent.parent
TWINS = {"p": "n", "n": "p"}


def centroid(grid, device):
    places = [(row, column) for row, line in enumerate(grid)
              for column, name in enumerate(line) if name == device]
    rows, columns = len(grid), len(grid[0])
    return (sum(row for row, _ in places) / len(places) - (rows - 1) / 2,
            sum(column for _, column in places) / len(places) - (columns - 1) / 2,
            len(places))


def test_pair_grid_centred_and_mirrored():
    grid = groups.common_centroid(["p", "n"], 10, 2, 10, TWINS)
    for device in TWINS:
        assert centroid(grid, device) == (0.0, 0.0, 10)
    for line in grid:
        for column, device in enumerate(line):
            assert line[-1 - column] == TWINS[device]
    assert grid[1] == [TWINS[device] for device in grid[0]]


def test_odd_count_keeps_counts_and_stays_near_centre():
    grid = groups.common_centroid(["p", "n"], 25, 2, 25, TWINS)
    for device in TWINS:
        row, column, count = centroid(grid, device)
        assert count == 25
        assert abs(row) <= 0.5 + 1e-9
        assert abs(column) <= 1 / 25 + 1e-9
    assert any(centroid(grid, device)[:2] != (0.0, 0.0) for device in TWINS)


def test_grid_that_units_do_not_fill_fails():
    with pytest.raises(ValueError):
        groups.common_centroid(["p", "n"], 10, 3, 7)


def test_short_gates_share_one_contact_an_island():
    cell = gdstk.Cell("row")
    islands = [["s", "g", "d", "g", "s"], ["s2", "h", "d2", "h", "s2"]]
    columns, _ = groups.draw_row(cell, islands, 0.0, 0.0, 10.0, 0.35, True)
    assert [net for net, _, _, kind, _ in columns if kind == "gate"] == ["g", "h"]
    with pytest.raises(ValueError, match="share a net"):
        groups.draw_row(gdstk.Cell("bad"), [["s", "g", "d", "h", "s"]], 0.0, 0.0, 10.0, 0.35, True)


@pytest.mark.parametrize("draw", [groups.pair_group, groups.tail_group])
def test_group_twin_straps_alike_and_on_grid(draw):
    cell = gdstk.Cell("group")
    report = {}
    straps, bbox = draw(cell, (1.005, -2.5), "i", report=report)
    left, right = bbox[0], bbox[2]
    twins = [(p_net, n_net) for p_net, n_net in (("sp_i", "sn_i"), ("dn_i", "dp_i"), ("inp_i", "inn_i"))
             if p_net in straps]
    assert twins
    for p_net, n_net in twins:
        assert report["straps"][p_net] == report["straps"][n_net]
        mirrored = sorted((round(left + right - x2, 3), y1, round(left + right - x1, 3), y2)
                          for x1, y1, x2, y2 in straps[p_net])
        assert mirrored == sorted(straps[n_net])
    for polygon in cell.polygons:
        for x, y in polygon.points:
            assert abs(x / groups.GRID - round(x / groups.GRID)) < 1e-6
            assert abs(y / groups.GRID - round(y / groups.GRID)) < 1e-6


def test_q_groups_mirror_i_groups():
    library, _ = groups.build()
    cell = library.top_level()[0]
    labels = {(text.text, round(text.origin[0], 3)) for text in cell.labels}
    axis = groups.Array(gdstk.Cell("probe"), 0, 0).axis
    for name, x in labels:
        if name in ("inp_i", "inn_i", "vbn"):
            twin = name[:-2] + "_q" if name.endswith("_i") else name
            assert (twin, round(2 * axis - x, 3)) in labels


def netlist_strings():
    """Strings of two and of four units a side in each segment of netlist/gain_array.spice."""
    text = (ROOT / "netlist" / "gain_array.spice").read_text()
    counts = {}
    for segment, body in re.findall(r"^\.subckt seg(\d) .*?\n(.*?)^\.ends", text, re.M | re.S):
        models = Counter(line.split()[-1] for line in body.splitlines() if line.startswith("x"))
        counts[int(segment)] = (models["string"], models["dstring"])
    return counts


def test_layout_counts_follow_the_netlist():
    assert netlist_strings() == gain_array.SEGMENTS


def test_columns_hold_every_string_once():
    order = gain_array.column_order()
    assert order == order[::-1] or Counter(order) == Counter(order[::-1])
    for segment, (strings, dstrings) in gain_array.SEGMENTS.items():
        units = 2 * order.count(f"s{segment}") + order.count(f"half{segment}")
        assert units == strings
        assert order.count(f"d{segment}") == dstrings
    assert order.count("dp") == order.count("dn") == gain_array.LOAD_DLEGS // 2


def test_side_order_puts_a_shield_between_twins():
    assert gain_array.side_order({"sp_i", "sp_q", "cm_i", "cm_q"}) == ["sp_i", "cm_i", "vss", "cm_q", "sp_q"]
    with pytest.raises(ValueError, match="twins"):
        gain_array.side_order({"sp_i", "cm_q"})


def test_every_unit_meets_its_neighbour_or_a_track():
    rows, switches, _ = gain_array.grid()
    for gap in range(len(rows) - 1):
        for column, (upper, lower) in enumerate(zip(rows[gap], rows[gap + 1])):
            if (gap, column) in switches:
                assert gain_array.is_joint(upper[1]) and gain_array.is_joint(lower[0])
                assert upper[1] != lower[0]
            elif gain_array.is_joint(upper[1]):
                assert upper[1] == lower[0]


def test_twin_straps_have_equal_resistance():
    _, array = gain_array.build()
    assert gain_array.strap_report(array, gain_array.CRITICAL) == pytest.approx(0.0, abs=1e-9)


def test_strap_report_sees_a_longer_strap(capsys):
    array = gain_array.Array(gdstk.Cell("probe"), 0, 0)
    array.straps = [("sp_i", gain_array.MET2, 0, 0, 100, 1), ("sp_q", gain_array.MET2, 0, 0, 108, 1)]
    array.vias = [("sp_i", 1, 10), ("sp_q", 1, 10)]
    assert gain_array.strap_report(array, ["sp"]) == pytest.approx(1.0)
    assert "-1.0000" in capsys.readouterr().out
