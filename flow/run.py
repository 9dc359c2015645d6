import json
import math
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

CELL_MODELS = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
               / "verilog" / "sg13g2_stdcell.v")

PLATFORM = "ihp-sg13g2"
DESIGN = "trim_ctrl"

VOTED_BITS = 20  # three copy voters and the output voter, five bits each
REGISTERS = 15
FLOW_TIMEOUT = 17 * 60

STA_FIGURES = ("constraints_clean", "endpoints", "setup_ns", "hold_ns", "max_slew_violations",
               "max_capacitance_violations", "max_fanout_violations", "late_arrival_ns", "late_arrival_plain_ns",
               "early_arrival_ns", "early_arrival_plain_ns")
# Global and 800 um window density rules of the kit's DRC, which the chip's fill meets
DENSITY_RULES = frozenset(["AFil.g/g1", "AFil.g2/g3", "GFil.g",
                           "M1.j/k", "M2.j/k", "M3.j/k", "M4.j/k", "M5.j/k",
                           "M1Fil.h/k", "M2Fil.h/k", "M3Fil.h/k", "M4Fil.h/k", "M5Fil.h/k"])
ROUTE_METRICS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")


class FlowError(Exception):
    pass


# READERS

def derate_pct(late, early):
    """Derate seen on one register-to-register path, from its arrivals with and without it.

    late and early are (derated, plain) arrival pairs of the slowest and fastest paths. The
    smaller of the two shares is returned, so a missing early or late derate reads 0.
    """
    shares = []
    for derated, plain in (late, early):
        if not (math.isfinite(derated) and math.isfinite(plain)) or plain <= 0 or derated <= 0:
            raise ValueError(f"arrival {derated} ns with the derate and {plain} ns without cannot be compared")
        shares.append(abs(derated / plain - 1) * 100)
    return round(min(shares), 3)


def count_voters(netlist, top=DESIGN, voter="trim_voter"):
    """Voted bits and registers of the synthesised netlist, through its kept modules.

    A voter counts once for each output bit, and voters of one module that drive one net count once.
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

    def count(name, depth=0):
        if depth > 8:
            raise ValueError(f"module {name} is nested too deep")
        body = modules[name]
        outputs = set()
        for connections in re.findall(rf"^\s*{re.escape(voter)}\s+\S+\s*\((.*?)\);", body,
                                      re.MULTILINE | re.DOTALL):
            net = re.search(r"\.y\s*\(\s*([^)]*?)\s*\)", connections)
            if net is None:
                raise ValueError(f"a {voter} instance has no output connected")
            outputs.add(net[1])
        bits = len(outputs) * width
        registers = len(re.findall(r"^\s*sg13g2_s?df\w*\s+\S+\s*\(", body, re.MULTILINE))
        for module, _ in re.findall(r"^\s*(\S+)\s+(\S+)\s*\(", body, re.MULTILINE):
            if module in modules and module != voter:
                sub_bits, sub_registers = count(module, depth + 1)
                bits += sub_bits
                registers += sub_registers
        return bits, registers

    return count(top)


# ROUTED NETLIST
# The routed netlist is flat, with the kept modules' instances named copy0/..., copy1/... and so on.

TOKEN = re.compile(r"\s+|//[^\n]*|/\*.*?\*/|(\\\S+)|([A-Za-z_][\w$]*)|(\d+'[bBdDhH][0-9a-fA-FxXzZ_]+|\d+)"
                   r"|([\[\]();,.:=])|(.)", re.DOTALL)
PASSING = re.compile(r"^sg13g2_(buf|inv|dlygate)")  # buffers and inverters
COPY = re.compile(r"^(copy\d+)/")
FILLER = re.compile(r"^sg13g2_(fill|decap)")
REGISTER = re.compile(r"^sg13g2_s?df")


def tokens(text):
    found = []
    for match in TOKEN.finditer(text):
        escaped, name, number, mark, other = match.groups()
        if other is not None:
            raise ValueError(f"unexpected '{other}' in the netlist")
        if escaped is not None:
            found.append(("name", escaped[1:]))
        elif name is not None:
            found.append(("name", name))
        elif number is not None:
            found.append(("number", number))
        elif mark is not None:
            found.append(("mark", mark))
    return found


class Netlist:
    """One flat module: its ports, its nets and its cell instances."""

    def __init__(self, text):
        self.ports = {}      # port name: (direction, bit names)
        self.nets = set()    # bit-level net names, ports included
        self.instances = []  # (cell, name, {pin: net or None})
        self.tokens = tokens(text)
        self.position = 0
        self.parse()

    def next(self):
        if self.position >= len(self.tokens):
            raise ValueError("the netlist ends early")
        self.position += 1
        return self.tokens[self.position - 1]

    def expect(self, value):
        kind, seen = self.next()
        if seen != value:
            raise ValueError(f"expected '{value}' in the netlist, found '{seen}'")

    def name(self):
        kind, value = self.next()
        if kind != "name":
            raise ValueError(f"expected a name in the netlist, found '{value}'")
        return value

    def range(self):
        if self.position >= len(self.tokens) or self.tokens[self.position] != ("mark", "["):
            return None
        self.next()
        high = self.next()
        self.expect(":")
        low = self.next()
        self.expect("]")
        if high[0] != "number" or low[0] != "number":
            raise ValueError(f"range [{high[1]}:{low[1]}] is not numeric")
        return int(high[1]), int(low[1])

    def declaration(self, kind):
        bounds = self.range()
        while True:
            name = self.name()
            if bounds is None:
                bits = [name]
            else:
                high, low = bounds
                step = 1 if high >= low else -1
                bits = [f"{name}[{index}]" for index in range(low, high + step, step)]
            if kind != "wire":
                self.ports[name] = (kind, bits)
            self.nets.update(bits)
            if self.next()[1] == ";":
                return

    def net(self):
        kind, value = self.next()
        if (kind, value) == ("mark", ")"):
            return None
        if kind == "number":
            self.expect(")")
            return None
        if kind != "name":
            raise ValueError(f"unexpected '{value}' on a pin")
        if self.position < len(self.tokens) and self.tokens[self.position] == ("mark", "["):
            self.next()
            kind, index = self.next()
            if kind != "number":
                raise ValueError(f"bit '{index}' of {value} is not a number")
            value = f"{value}[{index}]"
            self.expect("]")
        if value not in self.nets:
            raise ValueError(f"net {value} is not declared")
        self.expect(")")
        return value

    def parse(self):
        if self.name() != "module":
            raise ValueError("the netlist does not begin with a module")
        self.name()
        self.expect("(")
        while self.next()[1] != ")":
            pass
        self.expect(";")
        while True:
            word = self.name()
            if word == "endmodule":
                break
            if word in ("input", "output", "inout", "wire"):
                self.declaration(word)
                continue
            if word == "assign":
                raise ValueError("assignments in the routed netlist are not traced")
            instance = self.name()
            self.expect("(")
            pins = {}
            while True:
                kind, value = self.next()
                if value == ")":
                    break
                if value == ",":
                    continue
                if value != ".":
                    raise ValueError(f"instance {instance} has a connection by position")
                pin = self.name()
                self.expect("(")
                pins[pin] = self.net()
            self.expect(";")
            self.instances.append((word, instance, pins))
        if self.position != len(self.tokens):
            raise ValueError("text after the module")
        if not self.instances:
            raise ValueError("the netlist holds no cells")


def cell_pins(models):
    """Pin directions of every cell in the kit's Verilog models."""
    cells = {}
    for name, body in re.findall(r"^module\s+(\w+)\s*\(.*?\);(.*?)^endmodule", models, re.MULTILINE | re.DOTALL):
        pins = {}
        for direction, names in re.findall(r"^\s*(input|output|inout)\s+([^;]+);", body, re.MULTILINE):
            for pin in names.split(","):
                pins[pin.strip()] = direction
        cells[name] = pins
    if not cells:
        raise ValueError("no cell models")
    return cells


def shared_cells(netlist, pins, clock="clk", copies=3):
    """Cells outside the copies whose loads lie in more than one copy. The trace goes through
    buffers and inverters, and through every other cell outside the copies, since a shared gate
    that feeds one multiplexer of each copy outside them is as much a common point. The buffers
    and inverters of the clock tree are left out, because a spurious clock edge only rewrites each
    copy from its own vote."""
    drivers, loads = {}, {}
    cells = {}
    for cell, name, connections in netlist.instances:
        if cell not in pins:
            raise ValueError(f"no model of cell {cell} ({name})")
        cells[name] = cell
        for pin, net in connections.items():
            if pin not in pins[cell]:
                raise ValueError(f"cell {cell} has no pin {pin} ({name})")
            if net is None:
                continue
            if pins[cell][pin] != "input":
                drivers.setdefault(name, []).append(net)
            if pins[cell][pin] != "output":
                loads.setdefault(net, []).append(name)

    found = {COPY.match(name)[1] for name in cells if COPY.match(name)}
    if len(found) != copies:
        raise ValueError(f"{len(found)} copies in the netlist, not {copies}")
    if clock not in netlist.nets:
        raise ValueError(f"no clock net {clock}")
    clock_tree = set()
    nets = [clock]
    while nets:
        for name in loads.get(nets.pop(), []):
            if PASSING.match(cells[name]) and name not in clock_tree:
                clock_tree.add(name)
                nets += drivers.get(name, [])

    shared = []
    for name, cell in cells.items():
        if COPY.match(name) or name in clock_tree:
            continue
        reached, seen = set(), set()
        nets = list(drivers.get(name, []))
        while nets:
            net = nets.pop()
            if net in seen:
                continue
            seen.add(net)
            for load in loads.get(net, []):
                inside = COPY.match(load)
                if inside:
                    reached.add(inside[1])
                if PASSING.match(cells[load]) or not inside:
                    nets += drivers.get(load, [])
        if len(reached) > 1:
            shared.append((name, cell, sorted(reached)))
    return shared


def route_violations(metric, report):
    """The larger of the router's own count and the markers in its report."""
    markers = sum(1 for line in report.splitlines() if line.strip().startswith("violation type:"))
    return max(int(metric), markers)


def count_klayout_drc(lyrdb):
    """Markers of the kit's DRC, split into block rules and chip-level density rules."""
    root = ElementTree.fromstring(lyrdb)
    rules = set()
    for category in root.iter("category"):
        name = category.findtext("name")
        if name is not None:
            rules.add(name.strip("'"))
    if not rules:
        raise ValueError("the DRC report lists no rules")
    block = density = 0
    for item in root.iter("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in rules:
            raise ValueError(f"marker of unknown rule '{name}'")
        if name in DENSITY_RULES:
            density += 1
        else:
            block += 1
    return block, density


def violations(route_drc, antenna, kit_drc, drv):
    """Every violation the flow leaves, density rules apart; drv holds the counts of each corner."""
    counts = [route_drc, antenna, kit_drc, *drv.values()]
    if not drv or any(not isinstance(count, (int, float)) or isinstance(count, bool) or count < 0
                      or count != int(count) for count in counts):
        raise ValueError(f"violation counts {counts} are not all counts")
    return int(sum(counts))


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


def check_sharing(netlist_path, models_path=CELL_MODELS):
    """Fails on a cell outside the copies with loads in more than one copy; returns the netlist."""
    try:
        netlist = Netlist(netlist_path.read_text())
        shared = shared_cells(netlist, cell_pins(models_path.read_text()))
    except (ValueError, OSError) as error:
        raise FlowError(f"{netlist_path}: {error}")
    if shared:
        listed = "; ".join(f"{name} ({cell}) reaches {', '.join(copies)}" for name, cell, copies in shared)
        raise FlowError(f"cells outside the copies load more than one copy: {listed}")
    return netlist


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()

    # FLOW
    places, runtime = build(folder)
    results, reports, logs = places["results"], places["reports"], places["logs"]

    # VOTERS AND COPIES
    # A shortfall or a shared cell fails the bench outright rather than adding to the violations.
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
    netlist = check_sharing(results / "6_final.v")
    cells = [cell for cell, _, _ in netlist.instances if not FILLER.match(cell)]
    print(f"cells = {len(cells)}")
    print(f"flip_flops = {sum(1 for cell in cells if REGISTER.match(cell))}")

    # TIMING
    slow = timing(folder, results, "slow")
    fast = timing(folder, results, "fast")
    drv = {corner: int(figures["max_slew_violations"] + figures["max_capacitance_violations"]
                       + figures["max_fanout_violations"]) for corner, figures in (("slow", slow), ("fast", fast))}
    try:
        derate = min(derate_pct((figures["late_arrival_ns"], figures["late_arrival_plain_ns"]),
                                (figures["early_arrival_ns"], figures["early_arrival_plain_ns"]))
                     for figures in (slow, fast))
        antenna = route["detailedroute__antenna__violating__nets"]
        total = violations(route_drc, antenna, kit_drc, drv)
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
