import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure import flow_reports

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# routing DRC

def test_clean_route_takes_the_last_count():
    assert flow_reports.route_drc(case("empty.rpt"), case("route_clean.log")) == 0


def test_dirty_route_counts_report_entries():
    assert flow_reports.route_drc(case("drc_two.rpt"), case("route_dirty.log")) == 2


@pytest.mark.parametrize("report, log", [
    ("drc_two.rpt", "route_clean.log"),
    ("empty.rpt", "route_dirty.log"),
    ("empty.rpt", "route_no_counts.log"),
])
def test_route_drc_refuses_disagreeing_or_missing_counts(report, log):
    with pytest.raises(MeasureError):
        flow_reports.route_drc(case(report), case(log))


# antenna

def test_antenna_clean():
    assert flow_reports.antenna(case("empty.rpt"), case("route_clean.log")) == 0


def test_antenna_takes_the_last_check():
    assert flow_reports.antenna(case("antenna_one.rpt"), case("route_dirty.log")) == 1


@pytest.mark.parametrize("report, log", [
    ("antenna_one.rpt", "route_clean.log"),
    ("empty.rpt", "route_dirty.log"),
    ("antenna_cut.rpt", "route_dirty.log"),
    ("empty.rpt", "route_no_counts.log"),
])
def test_antenna_refuses_disagreeing_or_missing_counts(report, log):
    with pytest.raises(MeasureError):
        flow_reports.antenna(case(report), case(log))


# size

def test_design_size_leaves_out_fill_and_taps():
    assert flow_reports.design_size(case("final_report.log")) == (345, 3433.0)


@pytest.mark.parametrize("name", ["final_report_no_total.log", "route_clean.log"])
def test_design_size_refuses_a_garbled_report(name):
    with pytest.raises(MeasureError):
        flow_reports.design_size(case(name))


# slack

def test_sta_slacks_keeps_sign_and_order():
    assert flow_reports.sta_slacks(case("sta_slow.txt")) == (9.8853, -0.0412)


@pytest.mark.parametrize("name", ["sta_no_path.txt", "sta_no_hold.txt", "sta_garbled.txt", "empty.rpt"])
def test_sta_slacks_refuses_untimed_or_garbled_output(name):
    with pytest.raises(MeasureError):
        flow_reports.sta_slacks(case(name))


def test_sta_slacks_refuses_a_repeated_figure():
    with pytest.raises(MeasureError):
        flow_reports.sta_slacks(case("sta_slow.txt") + "hold_slack_ns 0.5\n")


@pytest.mark.parametrize("corners", [
    {"slow": (9.9, 0.4), "fast": (14.2, -0.2)},
    {"fast": (14.2, -0.2), "slow": (9.9, 0.4)},
])
def test_worst_picks_each_kind_on_its_own(corners):
    assert flow_reports.worst(corners) == (9.9, -0.2)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        flow_reports.worst({})


# the script stops before the flow when it has nowhere to run

@pytest.mark.parametrize("change", [
    {"FLOW_HOME": str(ROOT / "no_such_folder")},
    {"SIGNOFF_DIR": "/tmp"},
])
def test_run_flow_fails_without_its_folders(change):
    environment = dict(os.environ)
    environment.setdefault("FLOW_HOME", str(ROOT))
    environment.setdefault("PDK_ROOT", str(ROOT))
    environment.update(change)
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run_flow.py")], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "error:" in done.stderr
    assert "violations" not in done.stdout
