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
GLITCHES = RTL / "tb_trim_glitches.sv"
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
GLITCH_FIGURES = ("cases", "pin_glitch_changes")
RESET_WIDTHS = ("reset_ignored_ns", "reset_taken_ns", "reset_unsettled")
GLITCH_CASES = 1 + 4 * (1 + 48 + 49)  # power-up, and at each code a load, 48 pin glitches and 49 loads
COPIES = 3
FLIP_CODES = 5  # codes of tb_trim_flips, each flip high and low across both clock edges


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
    if counts["nets"] == 0 or counts["flips"] != 4 * counts["nets"] * FLIP_CODES:
        raise BenchError(f"{what} made {counts['flips']} flips on {counts['nets']} nets")
    return counts["flips"], counts["lasting_flips"]


def glitch_counts(log, what, cases=GLITCH_CASES):
    try:
        counts = read_figures(log, GLITCH_FIGURES)
    except ValueError as error:
        raise BenchError(f"{what}: {error}")
    if counts["cases"] != cases:
        raise BenchError(f"{what} ran {counts['cases']} cases of {cases}")
    return counts["pin_glitch_changes"]


def reset_widths(log, what):
    """The widest low pulse on rst_n that left the code (0 for none) and the narrowest that reset every copy."""
    try:
        widths = measure.printed_figures(log, RESET_WIDTHS)
    except ValueError as error:
        raise BenchError(f"{what}: {error}")
    ignored, taken = widths["reset_ignored_ns"], widths["reset_taken_ns"]
    if widths["reset_unsettled"] != 0:
        raise BenchError(f"{what}: {widths['reset_unsettled']:g} reset pulses left neither the code nor the reset code")
    if not 0 <= ignored < taken < 100:
        raise BenchError(f"{what}: reset pulses of {ignored:g} ns left the code and of {taken:g} ns reset it")
    return ignored, taken


def annotated(log, what):
    """Fails on any complaint of Icarus's SDF reader in a run's log, since a delay left out is a delay of zero.

    Timing checks are the one exception: Icarus has none, and setup and hold are closed by the flow.
    """
    complaints = [line for line in re.findall(r"^.*(?:SDF ERROR|SDF WARNING|ERROR:).*$", log, re.MULTILINE)
                  if not re.search(r"SDF WARNING: .*: TIMINGCHECK not supported\.$", line)]
    if complaints:
        raise BenchError(f"{what}: {len(complaints)} complaints of the SDF reader, the first '{complaints[0]}'")


def simulate(folder, name, top, sources, defines=(), includes=(), options=(), arguments=()):
    image = folder / f"{name}.vvp"
    image.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", *options, "-o", image, "-s", top]
    command += [f"-D{define}" for define in defines] + [f"-I{path}" for path in includes] + list(sources)
    run(command, folder / f"{name}_compile.log", 120)
    return run(["vvp", "-n", image, *arguments], folder / f"{name}.log", 300)


def readable_sdf(text, netlist):
    """OpenSTA's SDF in the form that Icarus's reader takes.

    Every COND expression is put in parentheses with logical operators. Icarus can't insert a
    wire delay on a bit of a port vector into a cell's input, so such a delay is added instead to
    every path of that cell from that pin, the larger of its rise and fall for both edges (they
    differ by a few ps). Into a pin that starts no path, a flip-flop's data input, it is left out,
    and the data arrives those few ps early.
    """
    def condition(match):
        return "(COND (" + re.sub(r"\s*(&|\|)\s*", r" \1\1 ", match[1].strip()) + ")\n"

    text = re.sub(r"\(COND (?!\()([^\n]*?)\s*\n", condition, text)

    vector_bits = {bit for _, bits in netlist.ports.values() if len(bits) > 1 for bit in bits}
    nets = {(name, pin): net for _, name, pins in netlist.instances for pin, net in pins.items()}
    triple = r"\(([\d.]*):([\d.]*):([\d.]*)\)"
    wire = re.compile(rf"^\s*\(INTERCONNECT (\S+) (\S+) {triple} {triple}\)\n", re.MULTILINE)
    moved = []
    for match in wire.finditer(text):
        source, load = match[1].replace("\\", ""), match[2].replace("\\", "")
        net = source if source in netlist.ports or source in vector_bits else nets.get(tuple(source.rsplit(".", 1)))
        if net not in vector_bits or load in vector_bits:
            continue
        instance, pin = match[2].rsplit(".", 1)
        moved.append((match, instance, pin, max(float(value) for value in match.groups()[2:] if value)))

    for match, instance, pin, added in moved:
        cell = re.search(rf"\(INSTANCE {re.escape(instance)}\)(.*?)(?=\n \(CELL|\Z)", text, re.DOTALL)
        if cell is None:
            raise BenchError(f"the SDF has no cell {instance}")
        body = cell[1]
        for path in reversed(list(re.finditer(rf"\(IOPATH {pin} \S+ {triple} {triple}\)", body))):
            split = path[0].index("(", 1)
            delays = re.sub(r"[\d.]+", lambda number: f"{float(number[0]) + added:.3f}", path[0][split:])
            body = body[:path.start()] + path[0][:split] + delays + body[path.end():]
        text = text[:cell.start(1)] + body + text[cell.end(1):]
    for match, _, _, _ in moved:
        text = text.replace(match[0], "", 1)
    return text


def timed(sdf):
    """Icarus options and defines for a run with the delays of one SDF file."""
    return ("-gspecify", "-ginterconnect", "-Tmax"), (f'SDF="{sdf}"',)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # TOOLS AND FILES
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for path in (DESIGN, BENCH, RESET, FLIPS, GLITCHES, RTL_NETS, CELL_MODELS, CELL_PRIMITIVES):
        if not path.is_file():
            raise BenchError(f"missing {path}")

    # ROUTED NETLIST
    # The flow runs here in a folder of its own, since no bench reads another's results.
    started = time.monotonic()
    try:
        places, _ = flow_run.build(folder / "flow")
        delays = {}
        for corner in ("fast", "slow"):
            delays[corner] = folder / f"trim_ctrl_{corner}.sdf"
            flow_run.timing(folder / "flow", places["results"], corner, folder / "flow" / delays[corner].name)
    except flow_run.FlowError as error:
        raise BenchError(f"flow: {error}")
    routed = places["results"] / "6_final.v"
    try:
        netlist = flow_run.checks.Netlist(routed.read_text())
        width = len(netlist.ports["trim"][1])
        (folder / ROUTED_NETS).write_text(bindings(netlist, width))
        for corner, sdf in delays.items():
            sdf.write_text(readable_sdf((folder / "flow" / sdf.name).read_text(), netlist))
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

    # PIN GLITCHES
    # A 1 ns low pulse on rst_n must reset the register without delays, or the filter's cases prove
    # nothing. With the delays it must not.
    log = simulate(folder, "glitch_control", "tb_trim_glitches", [GLITCHES, *gates], (), [folder],
                   arguments=["+only_reset"])
    figures["control_resets"] = glitch_counts(log, f"glitch control without delays ({folder}/glitch_control.log)",
                                              cases=1 + 4 * 2)
    if figures["control_resets"] == 0:
        raise BenchError(f"a 1 ns reset pulse without delays reset nothing ({folder}/glitch_control.log)")
    changes = 0
    for corner, sdf in delays.items():
        options, defines = timed(sdf)
        log = simulate(folder, f"glitches_{corner}", "tb_trim_glitches", [GLITCHES, *gates], defines, [folder],
                       options)
        annotated((folder / f"glitches_{corner}.log").read_text(), f"glitches at the {corner} corner")
        what = f"glitches at the {corner} corner ({folder}/glitches_{corner}.log)"
        figures[f"pin_glitch_changes_{corner}"] = glitch_counts(log, what)
        figures[f"reset_ignored_{corner}_ns"], figures[f"reset_taken_{corner}_ns"] = reset_widths(log, what)
        changes += figures[f"pin_glitch_changes_{corner}"]
    figures["pin_glitch_changes"] = changes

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
