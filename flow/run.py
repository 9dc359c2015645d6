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
import measure  # noqa: E402

PLATFORM = "ihp-sg13g2"
DESIGN = "trim_ctrl"

VOTED_BITS = 20  # three copy voters and the output voter, five bits each
REGISTERS = 15
FLOW_TIMEOUT = 17 * 60

STA_FIGURES = ("constraints_clean", "endpoints", "setup_ns", "hold_ns", "max_slew_violations",
               "max_capacitance_violations", "max_fanout_violations")
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


# READERS

def read_derate_pct(sdc_text):
    values = re.findall(r"^set derate (\S+)\s*$", sdc_text, re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"the constraints set the derate {len(values)} times")
    derate = float(values[0])
    if not 0 < derate < 1:
        raise ValueError(f"derate {derate} is outside 0 to 1")
    return round(derate * 100, 6)


def count_voters(netlist, top=DESIGN, voter="trim_voter"):
    """Voted bits and registers of the synthesised netlist.

    A voter counts once for each output bit, and voters that drive one net count once.
    """
    modules = dict(re.findall(r"^module\s+([^\s(]+)\s*\(.*?\);(.*?)^endmodule", netlist, re.MULTILINE | re.DOTALL))
    if top not in modules:
        raise ValueError(f"no module {top} in the netlist")
    if voter not in modules:
        raise ValueError(f"no module {voter} in the netlist: the voters were flattened")

    output = re.search(r"^\s*output\s+(?:\[(\d+):(\d+)\]\s*)?y\s*;", modules[voter], re.MULTILINE)
    if output is None:
        raise ValueError(f"{voter} has no output y")
    width = abs(int(output[1]) - int(output[2])) + 1 if output[1] is not None else 1
    gates = re.findall(r"^\s*sg13g2_\w+\s+\S+\s*\(", modules[voter], re.MULTILINE)
    if len(gates) < width:
        raise ValueError(f"{voter} has {len(gates)} gates for {width} outputs")

    outputs = set()
    for connections in re.findall(rf"^\s*{re.escape(voter)}\s+\S+\s*\((.*?)\);", modules[top],
                                  re.MULTILINE | re.DOTALL):
        net = re.search(r"\.y\s*\(\s*([^)]*?)\s*\)", connections)
        if net is None:
            raise ValueError(f"a {voter} instance has no output connected")
        outputs.add(net[1])
    registers = re.findall(r"^\s*sg13g2_s?df\w*\s+\S+\s*\(", modules[top], re.MULTILINE)
    return len(outputs) * width, len(registers)


def route_violations(metric, report):
    """The larger of the router's own count and the markers in its report."""
    markers = sum(1 for line in report.splitlines() if line.strip().startswith("violation type:"))
    return max(int(metric), markers)


def count_klayout_drc(lyrdb):
    """Markers of the kit's DRC, split into block rules and chip-level density rules."""
    root = ElementTree.fromstring(lyrdb)
    descriptions = {}
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            descriptions[name.strip("'")] = (category.findtext("description") or "").lower()
    block = density = 0
    for item in root.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in descriptions:
            raise ValueError(f"marker of unknown rule '{name}'")
        text = descriptions[name]
        if "density" in text and "global" in text or "chip area" in text:
            density += 1
        else:
            block += 1
    return block, density


def read_metrics(path, keys):
    metrics = json.loads(path.read_text())
    values = {}
    for key in keys:
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ValueError(f"{path.name} has no number for {key}")
        values[key] = value
    return values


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


def timing(folder, results, corner):
    environment = dict(os.environ, STA_LIBERTY=library(folder, corner), STA_ODB=str(results / "6_final.odb"),
                       STA_SDC=str(FLOW / "constraint.sdc"), STA_SPEF=str(results / "6_final.spef"))
    log = folder / f"sta_{corner}.log"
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
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / stale, ignore_errors=True)

    # TOOLS
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    if not (FLOW_HOME / "Makefile").is_file():
        raise FlowError(f"no flow at {FLOW_HOME}")
    derate_pct = read_derate_pct((FLOW / "constraint.sdc").read_text())

    # FLOW
    started = time.monotonic()
    make(folder, ["finish", "drc"], folder / "flow.log", FLOW_TIMEOUT)
    runtime = time.monotonic() - started
    results = folder / "results" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    needed = [results / "1_2_yosys.v", results / "6_final.odb", results / "6_final.spef",
              reports / "5_route_drc.rpt", reports / "6_drc.lyrdb", logs / "5_2_route.json"]
    for path in needed:
        if not path.is_file():
            raise FlowError(f"the flow left no {path}")

    # VOTERS
    # A shortfall fails the bench outright rather than adding to the violations.
    try:
        voted_bits, registers = count_voters((results / "1_2_yosys.v").read_text())
        route = read_metrics(logs / "5_2_route.json", ROUTE_METRICS)
        route_drc = route_violations(route["detailedroute__route__drc_errors"],
                                     (reports / "5_route_drc.rpt").read_text())
        kit_drc, density = count_klayout_drc((reports / "6_drc.lyrdb").read_text())
    except (ValueError, ElementTree.ParseError) as error:
        raise FlowError(str(error))
    print(f"voters = {voted_bits}")
    print(f"registers = {registers}")
    if voted_bits < VOTED_BITS or registers < REGISTERS:
        raise FlowError(f"synthesis left {voted_bits} voted bits of {VOTED_BITS} and "
                        f"{registers} registers of {REGISTERS}")

    # TIMING
    slow = timing(folder, results, "slow")
    fast = timing(folder, results, "fast")
    drv = {corner: int(figures["max_slew_violations"] + figures["max_capacitance_violations"]
                       + figures["max_fanout_violations"]) for corner, figures in (("slow", slow), ("fast", fast))}

    # FIGURES
    # The kit's global and 800 um window density rules are left to the chip's fill, since a block
    # this small can't meet them alone. They are printed apart and not counted as violations.
    antenna = route["detailedroute__antenna__violating__nets"]
    print(f"route_drc = {route_drc}")
    print(f"antenna_nets = {int(antenna)}")
    print(f"kit_drc = {kit_drc}")
    print(f"density_rules_open = {density}")
    print(f"drv_slow = {drv['slow']}")
    print(f"drv_fast = {drv['fast']}")
    print(f"violations = {int(route_drc + antenna + kit_drc + drv['slow'] + drv['fast'])}")
    print(f"derate_pct = {derate_pct:g}")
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
