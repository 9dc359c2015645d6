import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import deck  # noqa: E402
import measure  # noqa: E402

TEMPERATURES = [-40, -25, -10, 5, 27, 40, 55, 70, 85]
SUPPLIES = [3.0, 3.3, 3.6]
NOISE_TEMPERATURES = [-40, 27, 85]
NOISE_CODES = [0, 16, 31]
LADDER_CODE = 16  # the code of the string on x in the core run: x always sees the whole string
TARGETS = (0.9, 0.05)  # V: first servo target on a and its step
HEADROOM = 0.25  # V: the servo target stops this far below the supply
SERVO_GAIN = 100
WORKING_TARGET = 2.0  # V on a, about 10 uA at typical, for the column sweep
COLUMN = 1.5  # V, column supply
COLUMN_SWEEP = (0.5, 2.8, 0.1)
NOISE_POINTS = "dec 10 1 100k"
SINKS = deck.SINKS


def gate_levels(code, high):
    """Nodes g0 g0b .. g4 g4b of the ladder for a code, at 0 or at high; tap k is selected by code k."""
    levels = []
    for bit in range(5):
        on = (code >> bit) & 1
        levels += [high if on else "0", "0" if on else high]
    return levels


def ladder_line(name, x, tap, code, high):
    return f"{name} {x} {tap} 0 " + " ".join(gate_levels(code, high)) + " ladder"


def header(title, where, includes=()):
    lines = [title, f'.include "{where["header"]}"', f'.include "{where["netlist"]}"']
    lines += [f'.include "{ROOT / path}"' for path in includes]
    return lines


def columns():
    """Eight column lines to one column supply, each sink read at its own source vmK."""
    lines = ["* COLUMN LINES", f"vcolumn column_src 0 dc {COLUMN:g}", "rcolumn column_src far 10"]
    for sink in range(SINKS):
        lines += [f"vm{sink} line{sink} col{sink} 0", f"xline{sink} line{sink} far 0 column"]
    return lines


def sink_vectors():
    return " ".join(f"i(vm{sink})" for sink in range(SINKS))


def control(lines):
    return ".control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(lines) + "\n.endc\n.end\n"


# CORE WITH ITS MIRROR CHAIN
# MN1's gate is driven by a servo that holds a at a target voltage, so the loop is opened at the
# gate while a, x and pb keep their closed-loop values for every current. Sweeping the target sweeps
# the core current through the string on x, and the servo's output is the gate voltage that MN1 in
# place needs for it. The mirror, filter and bank hang on pb as in the circuit.

def core_deck(where, temps, column_sweep=False):
    lines = header("model: core current against MN1's gate voltage, with the mirror chain on pb", where,
                   ["spice/bank.spice", "benches/column.spice"])
    lines += ["", "* SUPPLY", "vsupply vdd 0 dc 3.3", "vhigh high 0 dc 3.3", "",
              "* CORE, LOOP OPENED AT MN1'S GATE",
              "xcore vdd 0 pb a a x tap bias_core",
              "vtarget target 0 dc 1.6",
              f"eservo tap 0 a target {SERVO_GAIN}",
              "vstring x top 0",
              ladder_line("xstring", "top", "tap_free", LADDER_CODE, "high"), "",
              "* MIRROR CHAIN",
              "xmirror vdd 0 pb nref ncas mirror",
              "xfilter 0 nref ncas ng nc filter",
              "xbank 0 ng nc col0 col1 col2 col3 col4 col5 col6 col7 bank"]
    lines += columns() + ["", f".nodeset v(pb)={3.3 - deck.PB_SEED:.3f} v(a)=1.6 v(tap)=0.72", ""]
    steps = []
    for temp in temps:
        steps.append(f"option temp = {temp:g}")
        for supply in SUPPLIES:
            stop = supply - HEADROOM
            steps += [f"alter vsupply dc = {supply:g}", f"alter vhigh dc = {supply:g}",
                      f"dc vtarget {TARGETS[0]:g} {stop:.3f} {TARGETS[1]:g}",
                      f"wrdata {core_file(temp, supply)} i(vstring) v(tap) v(a) v(pb) {sink_vectors()}"]
    if column_sweep:
        steps += [f"option temp = {27:g}", "alter vsupply dc = 3.3", "alter vhigh dc = 3.3",
                  f"alter vtarget dc = {WORKING_TARGET:g}",
                  "dc vcolumn {:g} {:g} {:g}".format(*COLUMN_SWEEP),
                  f"wrdata column.txt {sink_vectors()}"]
    return "\n".join(lines) + "\n" + control(steps)


def core_file(temp, supply):
    return f"core_{temp:g}_{supply:g}.txt".replace("-", "m")


def read_core(folder, temps):
    """{(temp, supply): columns core current, gate voltage, a, pb, mean sink} of the core runs."""
    found = {}
    for temp in temps:
        for supply in SUPPLIES:
            _, columns = measure.read_wrdata(folder / core_file(temp, supply))
            if columns.shape[1] != 4 + SINKS:
                raise deck.BenchError(f"{core_file(temp, supply)} holds {columns.shape[1]} columns, not {4 + SINKS}")
            core = columns[:, 0]
            sinks = columns[:, 4:].mean(axis=1)
            found[(temp, supply)] = np.column_stack([core, columns[:, 1], columns[:, 2], columns[:, 3], sinks])
    return found


def read_column(folder):
    scale, columns = measure.read_wrdata(folder / "column.txt")
    if columns.shape[1] != SINKS:
        raise deck.BenchError("column.txt does not hold every sink")
    return scale, columns.mean(axis=1)


# LADDER
# Every code's string gets its own copy with 10 uA forced into x, so that one operating point
# serves all codes, and a lone rhigh and rppd of the ladder's own geometry give the kit's drifts.

LADDER_CURRENT = 10e-6
LADDER_SWEEP = (-40, 85, 12.5)


def ladder_geometry(netlist):
    """Width and median length of the ladder's rhigh and rppd pieces, read from the cells' netlist."""
    text = Path(netlist).read_text().lower()
    body = re.search(r"(?ms)^\.subckt\s+ladder\b.*?^\.ends", text)
    if body is None:
        raise deck.BenchError("the netlist holds no ladder")
    geometry = {}
    for kind in ("rhigh", "rppd"):
        pieces = re.findall(rf"(?m)^x\S+\s+\S+\s+\S+\s+\S+\s+{kind}\s+(.*)$", body.group(0))
        sizes = []
        for piece in pieces:
            values = {name: float(number) * (1e-6 if unit else 1)
                      for name, number, unit in re.findall(r"\b(w|l)\s*=\s*([\d.e+-]+)(u?)", piece)}
            if "w" not in values or "l" not in values:
                raise deck.BenchError(f"a ladder {kind} has no w or l: {piece!r}")
            sizes.append((values["w"], values["l"]))
        if not sizes:
            raise deck.BenchError(f"the ladder holds no {kind}")
        widths = {width for width, _ in sizes}
        if len(widths) != 1:
            raise deck.BenchError(f"the ladder's {kind} pieces have several widths {sorted(widths)}")
        geometry[kind] = (widths.pop(), float(np.median([length for _, length in sizes])))
    return geometry


def ladder_deck(where):
    lines = header("model: tap resistance of every code and the drift of rhigh and rppd", where)
    lines += ["", "vhigh high 0 dc 3.3", "", "* ONE STRING PER CODE"]
    for code in range(deck.CODES):
        lines += [f"iforce{code} 0 x{code} dc {LADDER_CURRENT:g}",
                  ladder_line(f"xladder{code}", f"x{code}", f"tap{code}", code, "high")]
    lines += ["", "* KIT RESISTORS"]
    for kind, (width, length) in ladder_geometry(where["netlist"]).items():
        lines += [f"x{kind} lone_{kind} 0 0 {kind} w={width * 1e6:.4g}u l={length * 1e6:.4g}u",
                  f"i{kind} 0 lone_{kind} dc {LADDER_CURRENT:g}"]
    taps = " ".join(f"v(tap{code})" for code in range(deck.CODES))
    steps = ["option temp = 27", "op", f"wrdata ladder27.txt {taps}",
             "dc temp {:g} {:g} {:g}".format(*LADDER_SWEEP), f"wrdata ladder.txt {taps} v(lone_rhigh) v(lone_rppd)"]
    return "\n".join(lines) + "\n" + control(steps)


def read_ladder(folder):
    """Tap resistances at 27 C, and temperatures with tap, rhigh and rppd resistances over the sweep."""
    at27 = read_point(folder / "ladder27.txt")
    temps, columns = measure.read_wrdata(folder / "ladder.txt")
    if columns.shape[1] != deck.CODES + 2 or len(at27) != deck.CODES:
        raise deck.BenchError("the ladder run does not hold every tap")
    return at27 / LADDER_CURRENT, temps, columns[:, :deck.CODES] / LADDER_CURRENT, \
        columns[:, deck.CODES] / LADDER_CURRENT, columns[:, deck.CODES + 1] / LADDER_CURRENT


def read_point(path):
    """The values of the one row that wrdata writes after an operating point, less its scale."""
    rows = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    if len(rows) != 2 or len(rows[0]) != len(rows[1]):
        raise deck.BenchError(f"{path} does not hold one named row")
    try:
        values = np.array([float(word) for word in rows[1]])
    except ValueError:
        raise deck.BenchError(f"{path} holds a value that is not numeric") from None
    if not np.all(np.isfinite(values)):
        raise deck.BenchError(f"{path} holds a value that is not finite")
    return values[1:]


# NOISE
# The core is closed on its ladder at three codes and read as the noise voltage of pb. The mirror
# chain is then driven from a noiseless pb at each of those voltages and read as the noise current
# of sink 0, with the transfer from pb to that sink beside it. KLU breaks .noise, so the sparse solver is named.

def core_noise_deck(where):
    lines = header("model: noise voltage of pb with the core closed at three codes", where)
    lines += ["", ".option sparse", "vsupply vdd 0 dc 3.3 ac 1", "vhigh high 0 dc 3.3", ""]
    for code in NOISE_CODES:
        lines += [f"xcore{code} vdd 0 pb{code} a{code} a{code} x{code} tap{code} bias_core",
                  f"vstring{code} x{code} top{code} 0",
                  ladder_line(f"xladder{code}", f"top{code}", f"tap{code}", code, "high")]
    lines += [" ".join([".nodeset"] + [f"v(pb{code})={3.3 - deck.PB_SEED:.3f}" for code in NOISE_CODES]), ""]
    steps = []
    for temp in NOISE_TEMPERATURES:
        steps += [f"option temp = {temp:g}", "op",
                  f"wrdata {noise_name('point', temp)} " + " ".join(f"v(pb{code}) i(vstring{code})" for code in NOISE_CODES)]
        for code in NOISE_CODES:
            steps += [f"noise v(pb{code}) vsupply {NOISE_POINTS}",
                      "setplot previous", f"wrdata {noise_name('core', temp, code)} onoise_spectrum", "destroy all"]
    return "\n".join(lines) + "\n" + control(steps)


def noise_name(kind, temp, code=None):
    name = f"noise_{kind}_{temp:g}" + ("" if code is None else f"_{code}")
    return name.replace("-", "m") + ".txt"


def read_core_noise(folder):
    """pb voltages {(temp, code): volts} and pb noise spectra {(temp, code): (f, V^2/Hz)}."""
    voltages, spectra = {}, {}
    for temp in NOISE_TEMPERATURES:
        values = read_point(folder / noise_name("point", temp))
        if len(values) != 2 * len(NOISE_CODES):
            raise deck.BenchError(f"{noise_name('point', temp)} does not hold every pb")
        for index, code in enumerate(NOISE_CODES):
            if values[2 * index + 1] < deck.LEAST_CORE:
                raise deck.BenchError(f"the core closed at code {code} and {temp:g} C sits in its zero state")
            voltages[(temp, code)] = float(values[2 * index])
            frequency, density = measure.read_wrdata(folder / noise_name("core", temp, code))
            spectra[(temp, code)] = (frequency, density[:, 0] ** 2)
    return voltages, spectra


def chain_noise_deck(where, voltages):
    lines = header("model: noise and transfer of the mirror chain from a noiseless pb", where,
                   ["spice/bank.spice", "benches/column.spice"])
    lines += ["", ".option sparse", "vsupply vdd 0 dc 3.3", "vpb pb 0 dc 2.3 ac 1",
              "xmirror vdd 0 pb nref ncas mirror",
              "xfilter 0 nref ncas ng nc filter",
              "xbank 0 ng nc col0 col1 col2 col3 col4 col5 col6 col7 bank"]
    lines += columns() + ["hsense sensed 0 vm0 1", ""]
    steps = []
    for temp in NOISE_TEMPERATURES:
        steps.append(f"option temp = {temp:g}")
        for code in NOISE_CODES:
            steps += [f"alter vpb dc = {voltages[(temp, code)]:.9g}", "op",
                      f"wrdata {noise_name('sink', temp, code)} v(pb) i(vm0)",
                      f"ac {NOISE_POINTS}", f"wrdata {noise_name('transfer', temp, code)} mag(v(sensed))",
                      f"noise v(sensed) vpb {NOISE_POINTS}",
                      "setplot previous", f"wrdata {noise_name('chain', temp, code)} onoise_spectrum", "destroy all"]
    return "\n".join(lines) + "\n" + control(steps)


def read_chain_noise(folder):
    """Sink 0 current, transfer (f, A/V) and chain noise (f, A^2/Hz) for every (temp, code)."""
    found = {}
    for temp in NOISE_TEMPERATURES:
        for code in NOISE_CODES:
            current = read_point(folder / noise_name("sink", temp, code))
            frequency, gain = measure.read_wrdata(folder / noise_name("transfer", temp, code))
            noise_frequency, density = measure.read_wrdata(folder / noise_name("chain", temp, code))
            found[(temp, code)] = (float(current[-1]), (frequency, gain[:, 0]), (noise_frequency, density[:, 0] ** 2))
    return found
