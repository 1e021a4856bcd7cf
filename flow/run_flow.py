#!/usr/bin/env python3
"""Routes trim_sar with the stock OpenROAD flow on sky130hd and prints its violations and slack."""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure import flow_reports  # noqa: E402

DESIGN = ROOT / "flow" / "trim_sar"
PLATFORM = "sky130hd"
LIBERTY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")

# The flow repairs at the first view of each corner. OpenSTA also times the other temperature
# end at the same supply, because the slower ss view at 1.60 V is the cold one.
CORNERS = {
    "slow": ["ss_n40C_1v60", "ss_100C_1v60"],
    "fast": ["ff_n40C_1v95", "ff_100C_1v95"],
}


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise MeasureError(f"{name} must name the folder of the {'flow' if name == 'FLOW_HOME' else 'PDK'}")
    return Path(value)


def work_folder():
    """build/flow/trim_sar, or a folder inside the bench's own when signoff runs it."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        folder = ROOT / "build" / "flow" / "trim_sar"
    if not folder.is_relative_to(ROOT / "build"):
        raise MeasureError(f"the flow writes only under build/, not in {folder}")
    return folder


def read(path):
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"missing report {path}: {error.strerror}") from None


def run_flow(flow_home, work):
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    log = work / "make.log"
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}",
               "NUM_CORES=2", "finish"]
    print(" ".join(command), file=sys.stderr, flush=True)
    with log.open("w") as output:
        done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise MeasureError(f"the flow exited with {done.returncode}; end of {log}:\n" + "\n".join(tail))


def time_corner(pdk_root, results, view, work):
    environment = dict(os.environ)
    environment.update(
        TRIM_LIBERTY=str(pdk_root / LIBERTY / f"sky130_fd_sc_hd__{view}.lib"),
        TRIM_NETLIST=str(results / "6_final.v"),
        TRIM_SPEF=str(results / "6_final.spef"),
        TRIM_SAR_SDC=str(DESIGN / "constraint.sdc"),
    )
    log = work / f"sta_{view}.log"
    done = subprocess.run(["sta", "-no_init", "-exit", str(DESIGN / "sta.tcl")], env=environment,
                          capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise MeasureError(f"OpenSTA at {view} exited with {done.returncode}; see {log}")
    return flow_reports.sta_slacks(done.stdout)


def main():
    start = time.monotonic()
    try:
        flow_home = environment_path("FLOW_HOME")
        pdk_root = environment_path("PDK_ROOT")
        work = work_folder()
        run_flow(flow_home, work)

        tail = Path(PLATFORM) / "trim_sar" / "base"
        reports, logs, results = (work / kind / tail for kind in ("reports", "logs", "results"))
        route_log = read(logs / "5_2_route.log")
        drc = flow_reports.route_drc(read(reports / "5_route_drc.rpt"), route_log)
        antenna = flow_reports.antenna(read(reports / "drt_antennas.log"), route_log)
        cells, area = flow_reports.design_size(read(logs / "6_report.log"))

        corners = {}
        for corner, views in CORNERS.items():
            slacks = {}
            for view in views:
                slacks[view] = time_corner(pdk_root, results, view, work)
                print(f"{corner} corner, {view}: setup slack {slacks[view][0]:.3f} ns, "
                      f"hold slack {slacks[view][1]:.3f} ns", file=sys.stderr)
            corners[corner] = flow_reports.worst(slacks)
        setup, hold = flow_reports.worst(corners)
    except (MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"routing DRC {drc}, antenna nets {antenna}; {cells} cells without fill and taps, "
          f"{area:.0f} um^2; flow and timing took {time.monotonic() - start:.0f} s", file=sys.stderr)
    for corner, (corner_setup, corner_hold) in corners.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.1f}")
    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
