#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

LEVELS = ["spice/bias_core.spice", "spice/trim.spice", "spice/bank.spice", "spice/welmir.spice"]
COLUMNS = "benches/column.spice"
CODES = 32
SINKS = 8
LEAST_CORE = 1e-6  # below this the loop sits in its zero state
PB_SEED = 0.92  # source-gate voltage of MP4 at typical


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

def pin_levels(code, vddd):
    """Voltages of trim0..trim4 for a code; trim4 is active low, so code 16 has every pin low."""
    if not 0 <= code < CODES:
        raise BenchError(f"code {code} is out of range")
    bits = [(code >> bit) & 1 for bit in range(5)]
    bits[4] = 1 - bits[4]
    return [vddd * bit for bit in bits]


def frame(title, where, code=measure.RESET_CODE, seeds=None, pins=None):
    """The whole circuit with its supplies, trim pins and column lines, up to the control block.

    seeds ({node: volts}) replaces the seed of pb alone by one for every node. pins (one source
    line a pin, driving node pinK) replaces the fixed levels of code.
    """
    root = Path.cwd()
    lines = [title, f'.include "{where["header"]}"', f'.include "{where["netlist"]}"']
    lines += [f'.include "{root / level}"' for level in LEVELS + [COLUMNS]]
    lines += ["", "* SUPPLIES", "vsupply vdd_src 0 dc {vdd}", "rsupply vdd_src vdd 1",
              "vlogic vddd_src 0 dc {vddd}", "rlogic vddd_src vddd 10", "", "* TRIM PINS"]
    sources = pins or [f"vtrim{pin} pin{pin} 0 dc {level:g}" for pin, level in enumerate(pin_levels(code, where["vddd"]))]
    for pin, source in enumerate(sources):
        lines += [source, f"rtrim{pin} pin{pin} trim{pin} 1k"]
    lines += ["", "xdut vdd vddd 0 trim0 trim1 trim2 trim3 trim4 col0 col1 col2 col3 col4 col5 col6 col7 welmir",
              "xcols col0 col1 col2 col3 col4 col5 col6 col7 0 columns"]
    seeds = seeds or {"xdut.pb": f"{where['vdd'] - PB_SEED:.4f}"}
    lines += [f".nodeset v({node})={value}" for node, value in seeds.items()] + [""]
    return "\n".join(lines) + "\n"


def code_lines(code, vddd):
    return [f"alter vtrim{pin} dc = {level:g}" for pin, level in enumerate(pin_levels(code, vddd))]


def record_lines(tag, key):
    """Control lines that echo 'TAG KEY i0 .. i7' of the operating point just solved."""
    lines = [f"let sink{k} = i(v.xcols.vm{k})" for k in range(SINKS)]
    values = " ".join(f"$&sink{k}" for k in range(SINKS))
    return lines + [f'echo "{tag} {key} {values}"']


def run(text, folder, name):
    """Run one deck in folder; the log, or BenchError on any ngspice error."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = measure.simulation_errors(log)
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed in {deck}: {errors[0] if errors else f'exit code {done.returncode}'}")
    return log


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


# SWEEP
# The codes are stepped in one transient, as a host would load them, because a fresh operating
# point at each code converged to different currents under different tolerances at some codes.
# The transient follows the circuit from one code to the next. Each code is held for HOLD, about
# nine filter time constants at the slowest corner, and read over its last AVERAGE.

HOLD = 20e-6
AVERAGE = 2e-6
EDGE = 2e-9


def code_start(order):
    """Start of the hold of the code in place order of the sweep; the reset code holds first."""
    return HOLD * (order + 1)


def pin_sources(vddd):
    """PWL trim pins: the reset code first, then codes 0 to 31, each held for HOLD."""
    sequence = [measure.RESET_CODE] + list(range(CODES))
    sources = []
    for pin in range(5):
        points = [(0.0, pin_levels(sequence[0], vddd)[pin])]
        for order, code in enumerate(sequence[1:]):
            start = code_start(order)
            level = pin_levels(code, vddd)[pin]
            points += [(start, points[-1][1]), (start + EDGE, level)]
        text = " ".join(f"{time:.9g} {level:g}" for time, level in points)
        sources.append(f"vtrim{pin} pin{pin} 0 pwl({text})")
    return sources


def control_codes():
    lines = [f"tran 50n {code_start(CODES):.9g} 0 200n"]
    for code in range(CODES):
        end = code_start(code) + HOLD
        lines += [f"meas tran sink{k} avg i(v.xcols.vm{k}) from={end - AVERAGE:.9g} to={end:.9g}" for k in range(SINKS)]
        lines.append(f'echo "code {code} ' + " ".join(f"$&sink{k}" for k in range(SINKS)) + '"')
    return lines


def sweep(where, folder):
    # The start at the reset code is seeded from its own operating point, so that it can't sit in
    # the zero state.
    seeds = settled_nodes(frame("trim: operating point at the reset code", where), folder, "reset_op")
    text = frame("trim: mean sink current at every code", where, seeds=seeds, pins=pin_sources(where["vddd"]))
    text += ".control\n" + "\n".join(control_codes()) + "\n.endc\n.end\n"
    log = run(text, folder, "codes")
    records = measure.read_records(log, "code", SINKS)
    return means(records, range(CODES))


def main():
    try:
        where = corner()
        currents = sweep(where, where["folder"] / "trim")
        figures = measure.trim_figures(currents)
    except (BenchError, ValueError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name in ("untrimmed_pct", "err_pct", "step_pct"):
        print(f"{name} = {figures[name]:.4f}")
    print(f"best_code = {figures['best_code']}")
    for code, current in enumerate(currents):
        print(f"mean_ua_code{code:02d} = {current * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
