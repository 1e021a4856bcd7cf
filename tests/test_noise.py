import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from measure import MeasureError
from measure.noise import cell_shares, device_entries, noise_shares, read_noise_print

CASES = Path(__file__).resolve().parent / "cases" / "noise"


def test_shares_of_known_print():
    shares = noise_shares(read_noise_print(CASES / "two_kinds.txt"))
    assert shares["mos"] == pytest.approx(64.0, abs=0.01)
    assert shares["res_high_po"] == pytest.approx(100 * (24**2 + 10**2) / 50**2, abs=0.01)
    assert shares["bench"] == pytest.approx(100 * 224 / 2500, abs=0.01)
    assert math.fsum(shares.values()) == pytest.approx(100, abs=1e-6)


def test_parts_of_a_device_are_not_counted_again():
    devices = device_entries(read_noise_print(CASES / "two_kinds.txt"))
    assert sorted(devices) == [
        "onoise.m.xdut.xcore.xload.xmlp.msky130_fd_pr__pfet_01v8_lvt",
        "onoise_r.xdut.xcore.xarray.x1.rbody",
        "onoise_r.xdut.xcore.xarray.x1.rhead",
        "onoise_rs_ip",
    ]


def test_total_that_does_not_add_up_fails():
    with pytest.raises(MeasureError, match="add to"):
        noise_shares(read_noise_print(CASES / "wrong_total.txt"))


@pytest.mark.parametrize("name, message", [
    ("garbled.txt", "not a 'name = value' line"),
    ("no_total.txt", "no onoise_spectrum"),
    ("missing.txt", "no such file"),
])
def test_bad_print_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_noise_print(CASES / name)


def test_post_script_fails_without_its_prints(tmp_path):
    root = Path(__file__).resolve().parents[1]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "measure.post_datasheet"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "noise_c0_1mhz.txt" in done.stderr
    assert done.stdout == ""


def test_cell_shares_of_known_print():
    shares = cell_shares(read_noise_print(CASES / "two_kinds.txt"))
    assert shares["xload"] == pytest.approx(64.0, abs=0.01)
    assert shares["xarray"] == pytest.approx(100 * (24**2 + 10**2) / 50**2, abs=0.01)
    assert shares["bench"] == pytest.approx(100 * 224 / 2500, abs=0.01)
