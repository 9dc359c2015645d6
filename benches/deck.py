import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

LEVELS = ["spice/bias_core.spice", "spice/trim.spice", "spice/bank.spice", "spice/welmir.spice"]
COLUMNS = "benches/column.spice"
CODES = 64
PINS = 6
INVERTED = 0b011100  # trim2, trim3 and trim4 are active low, so every pin low is the reset code
SINKS = 8
LEAST_CORE = 1e-6  # below this the loop sits in its zero state
PB_SEED = 0.92  # source-gate voltage of MP4 at typical
FALLBACK = "Transient op finished"  # ngspice's word for an operating point that Newton never found


class BenchError(Exception):
    pass


# CORNER

def setting(name):
    value = os.environ.get(f"SIGNOFF_{name}", "")
    if not value:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def corner():
    found = {"header": Path(setting("HEADER")), "netlist": Path(setting("NETLIST")), "folder": Path(setting("DIR"))}
    for name in ("vdd", "vddd", "temp"):
        try:
            found[name] = float(setting(name.upper()))
        except ValueError:
            raise BenchError(f"SIGNOFF_{name.upper()} is not a number") from None
    for name in ("header", "netlist"):
        if not found[name].is_file():
            raise BenchError(f"{found[name]} is missing")
    return found


# DECK

def defined_cells(path):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", Path(path).read_text())}


def levels(where):
    """The SPICE levels to include beside the cells' netlist, less those that it already holds.

    A drawn cell (bias_core) comes extracted in the netlist, and a second definition must not follow it.
    """
    netlist = defined_cells(where["netlist"])
    return [Path.cwd() / level for level in LEVELS if not defined_cells(Path.cwd() / level) <= netlist]


def inner_net(nets, instance, net):
    """The name of net inside instance as ngspice flattens it: instance.net on the schematic, and
    instance_net inside a cell that comes extracted (xdut.xcore.xsnacc.c or xdut.xcore.xsnacc_c)."""
    parent, child = instance.rsplit(".", 1)
    for name in (f"{instance}.{net}", f"{parent}.{child}_{net}"):
        if name in nets:
            return name
    raise BenchError(f"no net {net} inside {instance}")


def pin_levels(code, vddd):
    """Voltages of trim0..trim5 for a code."""
    if not 0 <= code < CODES:
        raise BenchError(f"code {code} is out of range")
    pins = code ^ INVERTED
    return [vddd * ((pins >> bit) & 1) for bit in range(PINS)]


def frame(title, where, code=measure.RESET_CODE, seeds=None, pins=None, supplies=None):
    """The whole circuit with its supplies, trim pins and column lines, up to the control block.

    seeds ({node: volts}) replaces the seed of pb alone by one for every node, and an empty dict
    leaves every node unseeded. pins (one source line a pin, driving node pinK) replaces the fixed
    levels of code. supplies (the values of vsupply and vlogic) replaces the corner's DC levels.
    """
    root = Path.cwd()
    lines = [title, f'.include "{where["header"]}"', f'.include "{where["netlist"]}"']
    lines += [f'.include "{level}"' for level in levels(where) + [root / COLUMNS]]
    analog, logic = supplies or ("dc {vdd}", "dc {vddd}")
    lines += ["", "* SUPPLIES", f"vsupply vdd_src 0 {analog}", "rsupply vdd_src vdd 1",
              f"vlogic vddd_src 0 {logic}", "rlogic vddd_src vddd 10", "", "* TRIM PINS"]
    sources = pins or [f"vtrim{pin} pin{pin} 0 dc {level:g}" for pin, level in enumerate(pin_levels(code, where["vddd"]))]
    for pin, source in enumerate(sources):
        lines += [source, f"rtrim{pin} pin{pin} trim{pin} 1k"]
    lines += ["", "xdut vdd vddd 0 trim0 trim1 trim2 trim3 trim4 trim5 col0 col1 col2 col3 col4 col5 col6 col7 welmir",
              "xcols col0 col1 col2 col3 col4 col5 col6 col7 0 columns"]
    if seeds is None:
        seeds = {"xdut.pb": f"{where['vdd'] - PB_SEED:.4f}"}
    lines += [f".nodeset v({node})={value}" for node, value in seeds.items()] + [""]
    return "\n".join(lines) + "\n"


# SEEDS
# An operating point of the whole circuit can miss the working point or fall back to a transient at
# the total-dose corners. A power-up transient reaches it, and ngspice's wrnodev writes every node
# of its end, which then seeds the operating point as .nodeset.
SEED_TIME = 60e-6  # s, power-up at the code, settled well inside ramp_5us


def power_up_seeds(where, folder, code=measure.RESET_CODE, temp=None):
    """Every node of welmir at the end of a power-up at code, {net below xdut: volts}, at the corner's
    temperature or at temp."""
    supplies = (pwl(ramp_points(where["vdd"])), pwl(ramp_points(where["vddd"])))
    text = frame(f"seeds from a power-up at code {code}", where, code=code, seeds={}, supplies=supplies)
    name = f"seeds{code}"
    setting = f"option temp = {temp:g}\n" if temp is not None else ""
    text += f".control\n{setting}tran 50n {SEED_TIME:.9g} 0 200n\nwrnodev {name}.ic\n.endc\n.end\n"
    run(text, folder, name)
    try:
        lines = (folder / f"{name}.ic").read_text().split("\n")
    except OSError as error:
        raise BenchError(f"the seed run at code {code} wrote no node voltages: {error.strerror}") from None
    seeds = {}
    for line in lines:
        found = re.fullmatch(r"\.ic v\(xdut\.([^)#\s]+)\) = (\S+)", line.strip())
        if found:
            seeds[found[1]] = float(found[2])
    if not {"pb", "a", "x", "tap"} <= set(seeds):
        raise BenchError(f"the seed run at code {code} holds no voltage of pb, a, x or tap")
    return seeds


def run(text, folder, name, timeout=None, failures=None):
    """Run one deck in folder; the log, or BenchError on any ngspice error.

    timeout (s) stops a run that hangs, and failures (a compiled pattern) adds lines of the log
    that count as errors, such as a co-simulator's own messages.
    """
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice did not finish {deck} within {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = measure.simulation_errors(log)
    if failures is not None:
        errors += [line.strip() for line in log.split("\n") if failures.search(line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {deck}: {errors[0] if errors else f'exit code {done.returncode}'}")
    if FALLBACK in log:
        raise BenchError(f"an operating point in {deck} converged only by the transient fallback, so a node may be unsettled")
    return log


# POWER-UP
# Benches that need no operating point start from every node at 0 V and ramp both supplies
# together, as a part powers up, so that no figure rests on ngspice's transient fallback.

RAMP_START = 1e-6
RAMP = 5e-6


def ramp_points(level):
    """PWL corners of a supply ramped from 0 V to level."""
    return [(0.0, 0.0), (RAMP_START, 0.0), (RAMP_START + RAMP, level)]


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {level:.6g}" for time, level in points) + ")"


def settled_nodes(text, folder, name):
    """Every node voltage of the operating point of a circuit frame, to seed later operating points."""
    log = run(text + ".control\nop\nprint all\n.endc\n.end\n", folder, name)
    found = dict(re.findall(r"(?m)^([a-z_][\w.]*) = ([-+0-9.e]+)\s*$", log))
    sinks = [float(value) for value in re.findall(r"(?m)^v\.xcols\.vm\d#branch = (\S+)\s*$", log)]
    if "xdut.pb" not in found or len(sinks) != SINKS:
        raise BenchError(f"the operating point of {name} printed no xdut.pb or not every sink")
    means({"the operating point": sinks}, ["the operating point"])
    return found


def means(records, keys):
    """Mean sink current of every key; BenchError where the core current is below 1 uA."""
    found = []
    for key in keys:
        if str(key) not in records:
            raise BenchError(f"no sink currents for {key}")
        mean = sum(records[str(key)]) / SINKS
        if mean < LEAST_CORE:
            raise BenchError(f"at {key} the mean sink current is {mean * 1e6:.3g} uA, so the core is off")
        found.append(mean)
    return found
