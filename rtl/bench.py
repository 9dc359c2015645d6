import os
import re
import shutil
import importlib.util
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

RTL = ROOT / "rtl"
DESIGN = RTL / "trim_ctrl.sv"
BENCH = RTL / "tb_trim_ctrl.sv"
RESET = RTL / "tb_trim_reset.sv"
FLIPS = RTL / "tb_trim_flips.sv"
RTL_NETS = RTL / "trim_nets_rtl.svh"
ROUTED_NETS = "trim_nets_routed.svh"

# Loaded under a name of its own, since other folders have a run.py too
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_run)

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
LIBERTY = CELLS / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = CELLS / "verilog" / "sg13g2_stdcell.v"
CELL_PRIMITIVES = CELLS / "verilog" / "sg13g2_udp.v"

BENCH_FIGURES = ("checks", "failures")
RESET_FIGURES = ("samples", "unknowns", "setup_errors")
FLIP_FIGURES = ("nets", "flips", "lasting_flips")
COPIES = 3
FLIP_CODES = 5  # codes of tb_trim_flips


class BenchError(Exception):
    pass


def read_figures(text, names):
    """Counts printed as 'name = N', each exactly once."""
    figures = measure.printed_figures(text, names)
    for name, value in figures.items():
        if value < 0 or not value.is_integer():
            raise ValueError(f"'{name}' is not a count")
    return {name: int(value) for name, value in figures.items()}


def bench_counts(log, what):
    try:
        counts = read_figures(log, BENCH_FIGURES)
    except ValueError as error:
        raise BenchError(f"{what}: {error}")
    if counts["checks"] == 0:
        raise BenchError(f"{what} made no checks")
    return counts["checks"], counts["failures"]


def reset_unknowns(log, what):
    try:
        counts = read_figures(log, RESET_FIGURES)
    except ValueError as error:
        raise BenchError(f"{what}: {error}")
    if counts["samples"] == 0:
        raise BenchError(f"{what} took no samples")
    if counts["setup_errors"]:
        raise BenchError(f"{what} did not start from unknown registers")
    return counts["unknowns"]


def strip_edge_ifnone(text):
    """Drop ifnone paths on an edge, which Icarus refuses (and the standard forbids)."""
    return re.sub(r"\bifnone\s*\(\s*(?:posedge|negedge|edge)\b[^;]*;", "", text)


def run(command, log, timeout):
    try:
        result = subprocess.run(command, cwd=log.parent, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {timeout} s (log {log})")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode} (log {log})")
    return result.stdout


# BINDINGS
# The testbenches reach the copies and voters through tasks, which are written from the routed
# netlist with its own net names.

def reference(netlist, net):
    """The testbench's hierarchical name of one bit-level net of the routed netlist."""
    base, _, index = net.partition("[")
    if base in netlist.ports and netlist.ports[base][1] != [base]:
        return f"dut.{base}[{index}"
    if re.fullmatch(r"[A-Za-z_]\w*", net):
        return f"dut.{net}"
    return f"dut.\\{net} "


def bindings(netlist, width):
    """Verilog tasks that reach the copies, the voters and every net of the routed netlist."""
    def net(*names):
        for name in names:
            if name in netlist.nets:
                return reference(netlist, name)
        raise ValueError(f"the routed netlist has no net {' or '.join(names)}")

    def case(task, lines):
        body = "".join(f"    {index}: begin {line} end\n" for index, line in enumerate(lines))
        return f"task automatic {task}(input int k);\n  case (k)\n{body}  endcase\nendtask\n\n"

    text = "// Copies, voters and nets of the routed register, as the testbenches reach them.\n"
    bits = range(width - 1, -1, -1)
    for k in range(COPIES):
        text += f"wire [{width - 1}:0] seen{k} = {{{', '.join(net(f'stored{k}[{bit}]') for bit in bits)}}};\n"
    text += "\n"

    if list(netlist.ports.get("trim", ("", []))[1]) != [f"trim[{bit}]" for bit in range(width)]:
        raise ValueError(f"the routed netlist has no {width}-bit output trim")
    # A force's expression must be a whole net for Icarus to follow it, so each bit gets a net.
    for bit in bits:
        text += f"wire upset_bit{bit} = upset_value[{bit}];\nwire forced_bit{bit} = forced_vote[{bit}];\n"
    text += "\n"
    copies = [[(net(f"stored{k}[{bit}]"), f"upset_bit{bit}") for bit in bits] for k in range(COPIES)]
    # A vote that leaves its copy takes the name of the top level's net
    voters = [[(net(f"copy{k}/vote[{bit}]", f"vote{k}[{bit}]"), f"forced_bit{bit}") for bit in bits]
              for k in range(COPIES)]
    voters.append([("dut.trim", "forced_vote")])
    for task, groups in (("copy", copies), ("voter", voters)):
        text += case(f"force_{task}", [" ".join(f"force {name} = {value};" for name, value in group)
                                       for group in groups])
        text += case(f"release_{task}", [" ".join(f"release {name};" for name, _ in group) for group in groups])

    # Inputs are the host's, and every other net is flipped. Icarus can't force one bit of a
    # vector, so a port bit is forced as the whole port with that bit changed, which is the same
    # flip because the pins drive nothing inside the register.
    inputs = {bit for direction, port_bits in netlist.ports.values() if direction == "input" for bit in port_bits}
    flipped = sorted(netlist.nets - inputs)
    forces, releases = [], []
    for name in flipped:
        base, _, index = name.partition("[")
        if base in netlist.ports and netlist.ports[base][1] != [base]:
            forces.append(f"flip_port = dut.{base}; flip_port[{index.rstrip(']')}] = flip_level; "
                          f"force dut.{base} = flip_port;")
            releases.append(f"release dut.{base};")
        else:
            forces.append(f"force {reference(netlist, name)} = flip_level;")
            releases.append(f"release {reference(netlist, name)};")
    widest = max(len(bits) for _, bits in netlist.ports.values())
    text += f"localparam int NETS = {len(flipped)};\nlogic [{widest - 1}:0] flip_port;\n\n"
    text += case("flip_net", forces)
    text += case("unflip_net", releases)
    names = "".join(f'    {index}: return "{name}";\n' for index, name in enumerate(flipped))
    text += f"function automatic string net_name(input int k);\n  case (k)\n{names}    default: return \"?\";\n  endcase\nendfunction\n"
    return text


def flip_counts(log, what):
    try:
        counts = read_figures(log, FLIP_FIGURES)
    except ValueError as error:
        raise BenchError(f"{what}: {error}")
    if counts["nets"] == 0 or counts["flips"] != 2 * counts["nets"] * FLIP_CODES:
        raise BenchError(f"{what} made {counts['flips']} flips on {counts['nets']} nets")
    return counts["flips"], counts["lasting_flips"]


def simulate(folder, name, top, sources, defines=(), includes=()):
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-o", image, "-s", top]
    command += [f"-D{define}" for define in defines] + [f"-I{path}" for path in includes] + list(sources)
    run(command, folder / f"{name}_compile.log", 120)
    return run(["vvp", "-n", image], folder / f"{name}.log", 300)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # TOOLS AND FILES
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for path in (DESIGN, BENCH, RESET, FLIPS, RTL_NETS, CELL_MODELS, CELL_PRIMITIVES):
        if not path.is_file():
            raise BenchError(f"missing {path}")

    # ROUTED NETLIST
    # The flow runs here in a folder of its own, since no bench reads another's results.
    started = time.monotonic()
    try:
        places, _ = flow_run.build(folder / "flow")
    except flow_run.FlowError as error:
        raise BenchError(f"flow: {error}")
    routed = places["results"] / "6_final.v"
    try:
        netlist = flow_run.checks.Netlist(routed.read_text())
        width = len(netlist.ports["trim"][1])
        (folder / ROUTED_NETS).write_text(bindings(netlist, width))
    except (ValueError, KeyError, OSError) as error:
        raise BenchError(f"{routed}: {error}")
    models = folder / "sg13g2_stdcell.v"
    models.write_text(strip_edge_ifnone(CELL_MODELS.read_text()))
    gates = [routed, CELL_PRIMITIVES, models]

    # SIMULATIONS
    figures = {}
    runs = {
        "rtl": ([DESIGN], (), [RTL]),
        "netlist": (gates, ("NETLIST",), [RTL, folder]),
    }
    for label, (design, defines, includes) in runs.items():
        log = simulate(folder, f"bench_{label}", "tb_trim_ctrl", [BENCH, *design], defines, includes)
        checks, failures = bench_counts(log, f"bench on the {label} ({folder}/bench_{label}.log)")
        figures[f"checks_{label}"] = checks
        figures[f"failures_{label}"] = failures

        log = simulate(folder, f"reset_{label}", "tb_trim_reset", [RESET, *design], defines, includes)
        figures[f"reset_unknowns_{label}"] = reset_unknowns(log, f"reset test on the {label} ({folder}/reset_{label}.log)")

    log = simulate(folder, "flips", "tb_trim_flips", [FLIPS, *gates], ("NETLIST",), [folder])
    figures["flips"], figures["lasting_flips"] = flip_counts(log, f"flips on the netlist ({folder}/flips.log)")

    figures["failures"] = figures["failures_rtl"] + figures["failures_netlist"]
    figures["reset_unknowns"] = figures["reset_unknowns_rtl"] + figures["reset_unknowns_netlist"]
    figures["runtime_s"] = round(time.monotonic() - started)
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
