"""Flow bench: the trim logic through the stock OpenROAD flow, its slack, violations and idle current when routed."""
from __future__ import annotations

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import spice

SCRIPT = "flow/run.sh"
REPORT = "flow/report.tcl"
SDC = "flow/constraint.sdc"
LIB = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
TYPICAL_LIB = "sky130_fd_sc_hd__tt_025C_1v80.lib"
TYPICAL_VDD = 1.8
DESIGN = "results/sky130hd/sylrosc_trim/base"
REPORTS = "reports/sky130hd/sylrosc_trim/base"

# STA prints the slack of an untimed pin as inf
_FIGURE = re.compile(r"^([a-z_]+) = ([-+0-9.eE]+|[-+]?inf)\s*$", re.MULTILINE)
# the report's listings: clocks found, unclocked pins, unconstrained endpoints, annotation
_LISTING = re.compile(r"^(clock|unclocked|unconstrained|annotation): ", re.MULTILINE)

CLOCKS = 2
# A slack this large means an unclocked path (STA prints 1e39), not a met one.
NO_PATH_SLACK = 1e30


def setup() -> dict[str, Path]:
    """The flow, the kit and the tools, or an InputError naming what is missing."""
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise spice.InputError(f"FLOW_HOME='{flow_home}' holds no OpenROAD flow: point it at "
                               "OpenROAD-flow-scripts' flow/ folder")
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise spice.InputError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    lib = Path(root) / LIB
    if not lib.is_dir():
        raise spice.InputError(f"PDK_ROOT={root} holds no sky130A kit (no {lib})")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise spice.InputError(f"{tool} is not on PATH: the flow needs it")
    return {"flow_home": Path(flow_home), "slow": lib / SLOW_LIB, "fast": lib / FAST_LIB,
            "typical": lib / TYPICAL_LIB}


def drc_count(path: Path) -> int:
    """Violations in the detailed router's report (empty when clean)."""
    if not path.is_file():
        raise spice.SimError(f"the flow wrote no routing DRC report {path}")
    return sum(1 for line in path.read_text().splitlines() if line.startswith("violation type"))


def figures(log: str) -> dict[str, float]:
    """The report's figures, checked: two clocks, real slacks, annotated drivers."""
    if "report complete" not in log:
        raise spice.SimError("the timing report stopped before its end")
    found = {m.group(1): float(m.group(2)) for m in _FIGURE.finditer(log)}
    if "clocks" in found and found["clocks"] != CLOCKS:
        raise spice.SimError(f"the constraints put {found['clocks']:g} clocks on the design's ports, not "
                             f"{CLOCKS} (clk and refclk): see the report's clock lines")
    names = ["clocks", "unclocked_pins", "unconstrained_endpoints", "unannotated_drivers", "port_count",
             "setup_slack_ns", "hold_slack_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
             "gate_setup_slack_ns", "gate_hold_slack_ns", "slew_violations", "cap_violations",
             "antenna_violations", "idle_power_uw", "idle_current_ua"]
    for key in names:
        if key not in found:
            raise spice.SimError(f"the timing report printed no '{key}'")
    fig = {k: found[k] for k in names}

    for key in ("setup_slack_ns", "hold_slack_ns", "setup_slack_fast_ns", "hold_slack_slow_ns",
                "gate_setup_slack_ns", "gate_hold_slack_ns"):
        if abs(fig[key]) >= NO_PATH_SLACK:
            raise spice.SimError(f"{key} is {fig[key]:g}: no clocked path was timed")
    if fig["unannotated_drivers"] > fig["port_count"]:
        raise spice.SimError(f"{fig['unannotated_drivers']:g} drivers have no extracted parasitics, more "
                             f"than the {fig['port_count']:g} ports: the SPEF was not read")
    if not fig["idle_current_ua"] > 0:
        raise spice.SimError(f"idle current {fig['idle_current_ua']:g} uA: the power report is empty")
    return fig


def listing(log: str) -> list[str]:
    """The report's lines that name clocks, unclocked pins, unconstrained endpoints and annotation."""
    return [line for line in log.splitlines() if _LISTING.match(line)]


def run(folder: Path, kit: dict[str, Path]) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, NUM_CORES="2")

    # synthesis to the filled, routed layout
    proc = subprocess.run(["bash", str(spice.ROOT / SCRIPT), str(folder)], cwd=spice.ROOT, env=env,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    print("\n".join(f"# {line}" for line in proc.stdout.splitlines()), flush=True)
    if proc.returncode != 0:
        raise spice.SimError(f"the flow failed (exit {proc.returncode}): see {folder / 'flow.log'}")
    odb = folder / DESIGN / "6_final.odb"
    if not odb.is_file():
        raise spice.SimError(f"the flow wrote no {odb}")

    # slack at each corner and violations, on the routed database
    env.update(FLOW_RESULTS=str(folder / DESIGN), SLOW_LIB=str(kit["slow"]), FAST_LIB=str(kit["fast"]),
               TYPICAL_LIB=str(kit["typical"]), TYPICAL_VDD=str(TYPICAL_VDD),
               FLOW_SPEF=str(folder / "6_final.spef"), FLOW_SDC=str(spice.ROOT / SDC),
               FLOW_HOME=str(kit["flow_home"]))
    proc = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(spice.ROOT / REPORT)],
                          cwd=folder, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "report.log").write_text(proc.stdout)
    if proc.returncode != 0:
        raise spice.SimError(f"openroad exited {proc.returncode} on the timing report: see {folder / 'report.log'}")
    print("\n".join(f"# {line}" for line in listing(proc.stdout)), flush=True)
    fig = figures(proc.stdout)
    fig["drc_violations"] = float(drc_count(folder / REPORTS / "5_route_drc.rpt"))
    fig["violations"] = (fig["drc_violations"] + fig["antenna_violations"] + fig["slew_violations"]
                         + fig["cap_violations"] + fig["unclocked_pins"] + fig["unconstrained_endpoints"])
    return fig


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m sylrosc.flow", description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", ""))
    a = ap.parse_args(argv)

    def work() -> dict[str, float]:
        kit = setup()
        return run(Path(a.out or spice.ROOT / "build" / "flow").resolve(), kit)

    return spice.cli("flow", work)


if __name__ == "__main__":
    sys.exit(main())
