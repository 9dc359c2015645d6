import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(FLOW))
import checks  # noqa: E402
import measure  # noqa: E402

CELL_MODELS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
               / "verilog" / "sg13g2_stdcell.v")

PLATFORM = "ihp-sg13g2"
DESIGN = "trim_ctrl"

VOTED_BITS = 24  # three copy voters and the output voter, six bits each
REGISTERS = 39  # in each copy six of the code, six samples of code_in and one of load
FLOW_TIMEOUT = 17 * 60

STA_FIGURES = ("constraints_clean", "endpoints", "setup_ns", "hold_ns", "max_slew_violations",
               "max_capacitance_violations", "max_fanout_violations", "late_arrival_ns", "late_arrival_plain_ns",
               "early_arrival_ns", "early_arrival_plain_ns")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


# STEPS

def make(folder, targets, log, timeout):
    command = ["make", "--no-print-directory", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={folder}", *targets]
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise FlowError(f"make {' '.join(targets)} timed out after {timeout} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"make {' '.join(targets)} exited with {result.returncode} (log {log})")
    return result.stdout


def library(folder, corner):
    text = make(folder, [f"print-{corner.upper()}_LIB_FILES"], folder / f"{corner}_lib.log", 120)
    files = re.findall(rf"^{corner.upper()}_LIB_FILES: (.*)$", text, re.MULTILINE)
    if len(files) != 1 or len(files[0].split()) != 1 or not Path(files[0].strip()).is_file():
        raise FlowError(f"no single {corner} Liberty file from the platform: {files}")
    return files[0].strip()


def timing(folder, results, corner, sdf=None):
    """Slack, violations and derate at one corner; with sdf, also the corner's delays for simulation."""
    environment = dict(os.environ, STA_LIBERTY=library(folder, corner), STA_ODB=str(results / "6_final.odb"),
                       STA_SDC=str(FLOW / "constraint.sdc"), STA_SPEF=str(results / "6_final.spef"),
                       STA_SDF=str(sdf or ""))
    log = folder / f"sta_{corner}.log"
    if sdf is not None:
        Path(sdf).unlink(missing_ok=True)
    try:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "sta.tcl")], env=environment,
                                capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise FlowError(f"OpenSTA at the {corner} corner timed out")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"OpenSTA at the {corner} corner exited with {result.returncode} (log {log})")
    try:
        figures = measure.printed_figures(result.stdout, STA_FIGURES)
    except ValueError as error:
        raise FlowError(f"OpenSTA at the {corner} corner: {error} (log {log})")
    if figures["constraints_clean"] != 1 or figures["endpoints"] == 0:
        raise FlowError(f"the constraints leave paths untimed at the {corner} corner (log {log})")
    if sdf is not None and not (Path(sdf).is_file() and Path(sdf).stat().st_size > 0):
        raise FlowError(f"OpenSTA wrote no delays at the {corner} corner (log {log})")
    return figures


def outlines(folder, results):
    """Outlines of the placed cells, read from the routed design."""
    log = folder / "cells.log"
    environment = dict(os.environ, PLACED_ODB=str(results / "6_final.odb"))
    try:
        result = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "cells.tcl")], env=environment,
                                capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        raise FlowError("listing the placed cells timed out")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"listing the placed cells exited with {result.returncode} (log {log})")
    try:
        return checks.read_outlines(result.stdout)
    except ValueError as error:
        raise FlowError(f"placed cells: {error} (log {log})")


def build(folder):
    """Runs the stock flow to the kit's DRC in folder and returns its result, report and log folders."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / stale, ignore_errors=True)
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    if not (FLOW_HOME / "Makefile").is_file():
        raise FlowError(f"no flow at {FLOW_HOME}")

    started = time.monotonic()
    make(folder, ["finish", "drc"], folder / "flow.log", FLOW_TIMEOUT)
    runtime = time.monotonic() - started
    places = {name: folder / name / PLATFORM / DESIGN / "base" for name in ("results", "reports", "logs")}
    results, reports, logs = places["results"], places["reports"], places["logs"]
    needed = [results / "1_2_yosys.v", results / "6_final.v", results / "6_final.odb", results / "6_final.spef",
              reports / "5_route_drc.rpt", reports / "6_drc.lyrdb", logs / "5_2_route.json"]
    for path in needed:
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")
    return places, runtime


def check_copies(netlist_path, models_path=CELL_MODELS):
    """Fails on a cell with loads in more than one copy; returns the netlist and its copies."""
    try:
        netlist = checks.Netlist(netlist_path.read_text())
        copies = checks.Copies(netlist, checks.cell_pins(models_path.read_text()))
    except (ValueError, OSError) as error:
        raise FlowError(f"{netlist_path}: {error}")
    shared = copies.shared()
    if shared:
        listed = "; ".join(f"{name} ({cell}) reaches {', '.join(reached)}" for name, cell, reached in shared)
        raise FlowError(f"cells load more than one copy: {listed}")
    return netlist, copies


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()

    # FLOW
    places, runtime = build(folder)
    results, reports, logs = places["results"], places["reports"], places["logs"]

    # VOTERS AND COPIES
    # A shortfall, a shared cell or a lost filter cell fails the bench outright rather than adding
    # to the violations.
    synthesis = (results / "1_2_yosys.v").read_text()
    try:
        voted_bits, registers = checks.count_voters(synthesis)
        route = checks.read_metrics(logs / "5_2_route.json", ROUTE_METRICS)
        route_drc = checks.route_violations(route["detailedroute__route__drc_errors"],
                                            (reports / "5_route_drc.rpt").read_text())
        kit_drc, density = checks.count_klayout_drc((reports / "6_drc.lyrdb").read_text())
    except (ValueError, ElementTree.ParseError) as error:
        raise FlowError(str(error))
    print(f"voters = {voted_bits}")
    print(f"registers = {registers}")
    if voted_bits < VOTED_BITS or registers < REGISTERS:
        raise FlowError(f"synthesis left {voted_bits} voted bits of {VOTED_BITS} and "
                        f"{registers} registers of {REGISTERS}")
    netlist, copies = check_copies(results / "6_final.v")
    try:
        wanted, kept = checks.filter_cells(synthesis, netlist)
    except ValueError as error:
        raise FlowError(str(error))
    print(f"filter_cells = {kept}")
    if kept < wanted:
        raise FlowError(f"the routed netlist holds {kept} of the {wanted} reset filter cells")
    cells = [cell for cell, _, _ in netlist.instances if not checks.FILLER.match(cell)]
    print(f"cells = {len(cells)}")
    print(f"flip_flops = {sum(1 for cell in cells if checks.REGISTER.match(cell))}")

    # COPIES APART
    try:
        spacing, first, second = checks.copy_spacing(copies.members(), outlines(folder, results))
    except ValueError as error:
        raise FlowError(str(error))
    print(f"closest_copy_cells: {first} and {second}")
    print(f"copy_spacing_um = {spacing:.3f}")

    # TIMING
    slow = timing(folder, results, "slow")
    fast = timing(folder, results, "fast")
    drv = {corner: int(figures["max_slew_violations"] + figures["max_capacitance_violations"]
                       + figures["max_fanout_violations"]) for corner, figures in (("slow", slow), ("fast", fast))}
    try:
        derate = min(checks.derate_pct((figures["late_arrival_ns"], figures["late_arrival_plain_ns"]),
                                       (figures["early_arrival_ns"], figures["early_arrival_plain_ns"]))
                     for figures in (slow, fast))
        antenna = route["detailedroute__antenna__violating__nets"]
        total = checks.violations(route_drc, antenna, kit_drc, drv)
    except ValueError as error:
        raise FlowError(str(error))

    # FIGURES
    # The kit's global and 800 um window density rules are left to the chip's fill, since a block
    # this small can't meet them alone. They are printed apart and not counted as violations.
    print(f"route_drc = {route_drc}")
    print(f"antenna_nets = {int(antenna)}")
    print(f"kit_drc = {kit_drc}")
    print(f"density_rules_open = {density}")
    print(f"drv_slow = {drv['slow']}")
    print(f"drv_fast = {drv['fast']}")
    print(f"violations = {total}")
    print(f"derate_pct = {derate:g}")
    print(f"setup_slow_ns = {slow['setup_ns']:.4f}")
    print(f"setup_fast_ns = {fast['setup_ns']:.4f}")
    print(f"hold_slow_ns = {slow['hold_ns']:.4f}")
    print(f"hold_fast_ns = {fast['hold_ns']:.4f}")
    print(f"flow_runtime_s = {runtime:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
