#!/usr/bin/env python3
"""Runs the stock OpenROAD flow on the logic and times the routed design at the slow and fast libraries."""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kowhai.bench import read_figures  # noqa: E402
from kowhai.flow import leakage_power, route_violations, worst  # noqa: E402

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
LIBRARY = PDK / "libs.ref/sky130_fd_sc_hd/lib"
RULES = PDK / "libs.tech/openlane"
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}
# leakage is read at the hot fast library, as the power-down row sits at ff and 85 C
LEAKAGE = ("sky130_fd_sc_hd__ff_100C_1v95.lib", "min")
LEAKAGE_VDD = 1.95
THREADS = 4
FIGURES = ["setup_slack_ns", "hold_slack_ns", "slew_violations", "capacitance_violations", "antenna_violations",
           "cells", "cell_area_um2"]


def run(command, log, work, **env):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT, text=True,
                              env={**os.environ, **home(work), **env})
    text = log.read_text()
    if done.returncode:
        sys.exit(f"flow: {command[0]} failed (exit {done.returncode}), see {log}")
    return text


def home(work):
    """Keep the tools' history and caches inside the work folder."""
    return {"HOME": str(work / "home"), "XDG_CACHE_HOME": str(work / "home/cache"),
            "XDG_STATE_HOME": str(work / "home/state"), "XDG_CONFIG_HOME": str(work / "home/config")}


def report(work, odb, name, library, rules):
    log = run(["openroad", "-exit", "-no_init", "-threads", "1", str(ROOT / "flow/report.tcl")],
              work / f"report_{name}.log", work,
              REPORT_ODB=str(odb), REPORT_LIB=str(LIBRARY / library), REPORT_SDC=str(ROOT / "flow/logic.sdc"),
              REPORT_RULES=str(RULES / f"rules.openrcx.sky130A.{rules}.calibre"), REPORT_SPEF=str(work / f"{name}.spef"))
    try:
        return read_figures(log, FIGURES), leakage_power(log)
    except ValueError as error:
        sys.exit(f"flow: report at the {name} corner: {error}")


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "flow" if "SIGNOFF_DIR" in os.environ else ROOT / "build/flow"
    shutil.rmtree(work, ignore_errors=True)
    (work / "home").mkdir(parents=True)

    # routing takes most of the flow's time, and in a signoff run the flow is the last bench to start
    run(["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={THREADS}"], work / "flow.log", work, TMPDIR="/tmp")

    base = "sky130hd/kowhai_logic/base"
    odb = work / "results" / base / "6_final.odb"
    try:
        drc = route_violations((work / "logs" / base / "5_2_route.log").read_text(),
                               (work / "reports" / base / "5_route_drc.rpt").read_text())
    except (OSError, ValueError) as error:
        sys.exit(f"flow: routing report: {error}")

    corners = {}
    for name, (library, rules) in CORNERS.items():
        corners[name], _ = report(work, odb, name, library, rules)
    design, leakage = report(work, odb, "leakage", *LEAKAGE)

    for name, figures in corners.items():
        for figure in FIGURES[:5]:
            print(f"{figure}_{name} = {figures[figure]:.4g}")
    setup = worst(corners, "setup_slack_ns")
    hold = worst(corners, "hold_slack_ns")
    violations = drc + sum(int(figures[figure]) for figures in corners.values()
                           for figure in ("slew_violations", "capacitance_violations", "antenna_violations"))
    print(f"route_violations = {drc}")
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cells = {int(design['cells'])}")
    print(f"cell_area_um2 = {design['cell_area_um2']:.1f}")
    print(f"leakage_ff_ua = {1e6 * leakage / LEAKAGE_VDD:.4g}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")


if __name__ == "__main__":
    main()
