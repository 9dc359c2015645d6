import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import measure  # noqa: E402
import welmir_model as wm  # noqa: E402

TEMPERATURES = [-40, -25, -10, 5, 27, 40, 55, 70, 85]
SUPPLIES = [3.0, 3.3, 3.6]
NOISE_TEMPERATURES = [-40, 27, 85]
NOISE_CODES = [0, wm.RESET_CODE, wm.CODES - 1]
LEVELS = (wm.CODES - 1).bit_length()  # levels of the switch tree, one gate pair each
TARGETS = (0.9, 0.05)  # V: first servo target on a and its step
GATE_SPAN = 1.5  # V: the servo drives MN1's gate from 0 V to this
HEADROOM = 0.25  # V: the servo target stops this far below the supply
SERVO_GAIN = 100
WORKING_TARGET = 2.0  # V on a, about 10 uA at typical, for the column sweep
COLUMN = 1.5  # V, column supply
COLUMN_SWEEP = (0.5, 2.8, 0.1)
NOISE_POINTS = "dec 10 1 100k"
SINKS = deck.SINKS


def gate_levels(code, high):
    """Nodes g0 g0b .. g5 g5b of the ladder for a code, at 0 or at high; tap k is selected by code k."""
    if not 0 <= code < wm.CODES:
        raise deck.BenchError(f"code {code} is out of range")
    levels = []
    for bit in range(LEVELS):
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
# x sees a different string above each bypass tap, and that string sets a and so MN1's drain and
# MP3's headroom, so each string gets its own run, with the ladder at the code of its top.
# The servo's output is bounded to the gate voltages that MN1 can need. A linear servo let Newton
# settle with the gate at kilovolts and a at the supply (string of code 0, -40 C, 3.6 V), and the
# fresh operating point of the sweep failed.

def core_deck(where, temps, top, column_sweep=False):
    lines = header(f"model: core current against MN1's gate voltage on the string of code {top}, "
                   "with the mirror chain on pb", where, ["spice/bank.spice", "benches/column.spice"])
    half = GATE_SPAN / 2
    lines += ["", "* SUPPLY", "vsupply vdd 0 dc 3.3", "vhigh high 0 dc 3.3", "",
              "* CORE, LOOP OPENED AT MN1'S GATE",
              "xcore vdd 0 pb a a x tap bias_core",
              "vtarget target 0 dc 1.6",
              f"bservo tap 0 v = {half:g} + {half:g}*tanh({SERVO_GAIN}*(v(a) - v(target))/{half:g})",
              "vstring x top 0",
              ladder_line("xstring", "top", "tap_free", top, "high"), "",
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
                      f"wrdata {core_file(temp, supply, top)} i(vstring) v(tap) v(a) v(pb) {sink_vectors()}"]
    if column_sweep:
        steps += [f"option temp = {27:g}", "alter vsupply dc = 3.3", "alter vhigh dc = 3.3",
                  f"alter vtarget dc = {WORKING_TARGET:g}",
                  "dc vcolumn {:g} {:g} {:g}".format(*COLUMN_SWEEP),
                  f"wrdata column.txt {sink_vectors()}"]
    return "\n".join(lines) + "\n" + control(steps)


def core_file(temp, supply, top):
    return f"core_{top}_{temp:g}_{supply:g}.txt".replace("-", "m")


def read_core(folder, temps, top):
    """{(temp, supply): columns core current, gate voltage, a, pb, mean sink} of the core runs on one string."""
    found = {}
    for temp in temps:
        for supply in SUPPLIES:
            name = core_file(temp, supply, top)
            _, columns = measure.read_wrdata(folder / name)
            if columns.shape[1] != 4 + SINKS:
                raise deck.BenchError(f"{name} holds {columns.shape[1]} columns, not {4 + SINKS}")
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
# serves several codes and shows both the tap's resistance and the string that x sees. A lone rhigh
# and rppd of the ladder's own geometry give the kit's drifts. The strings are split over runs of
# eight codes, because every kit device brings a model card of its own and ngspice's set-up grows
# far faster than the deck: the operating point of all 64 strings in one deck took 106 s, that of
# eight strings 2.3 s.

LADDER_CURRENT = 10e-6
LADDER_SWEEP = (-40, 85, 12.5)
LADDER_GROUP = 8  # codes in one ladder run


def ladder_groups():
    return [list(range(first, min(first + LADDER_GROUP, wm.CODES))) for first in range(0, wm.CODES, LADDER_GROUP)]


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


def ladder_deck(where, codes):
    """Strings at codes, with the lone kit resistors beside the run that holds code 0."""
    lines = header(f"model: tap resistance and string on x at codes {codes[0]} to {codes[-1]}", where)
    lines += ["", "vhigh high 0 dc 3.3", "", "* ONE STRING PER CODE"]
    for code in codes:
        lines += [f"iforce{code} 0 x{code} dc {LADDER_CURRENT:g}",
                  ladder_line(f"xladder{code}", f"x{code}", f"tap{code}", code, "high")]
    lone = ""
    if 0 in codes:
        lines += ["", "* KIT RESISTORS"]
        for kind, (width, length) in ladder_geometry(where["netlist"]).items():
            lines += [f"x{kind} lone_{kind} 0 0 {kind} w={width * 1e6:.4g}u l={length * 1e6:.4g}u",
                      f"i{kind} 0 lone_{kind} dc {LADDER_CURRENT:g}"]
        lone = " v(lone_rhigh) v(lone_rppd)"
    taps = " ".join(f"v(tap{code})" for code in codes)
    tops = " ".join(f"v(x{code})" for code in codes)
    steps = ["option temp = 27", "op", f"wrdata {ladder_file(codes, 27)} {taps} {tops}",
             "dc temp {:g} {:g} {:g}".format(*LADDER_SWEEP), f"wrdata {ladder_file(codes)} {taps}{lone}"]
    return "\n".join(lines) + "\n" + control(steps)


def ladder_file(codes, temp=None):
    return f"ladder{codes[0]}" + ("" if temp is None else f"_{temp:g}") + ".txt"


def read_ladder(folder):
    """Tap and x resistances at 27 C, and temperatures with tap, rhigh and rppd resistances over the sweep."""
    taps, tops, sweeps, lone = [], [], [], None
    temps = None
    for codes in ladder_groups():
        at27 = read_point(folder / ladder_file(codes, 27))
        swept, columns = measure.read_wrdata(folder / ladder_file(codes))
        extra = 2 if 0 in codes else 0
        if len(at27) != 2 * len(codes) or columns.shape[1] != len(codes) + extra:
            raise deck.BenchError(f"the ladder run of codes {codes[0]} to {codes[-1]} does not hold every tap")
        if temps is not None and not np.array_equal(swept, temps):
            raise deck.BenchError("the ladder runs swept different temperatures")
        temps = swept
        taps.append(at27[:len(codes)])
        tops.append(at27[len(codes):])
        sweeps.append(columns[:, :len(codes)])
        if extra:
            lone = columns[:, len(codes):]
    return {"taps": np.concatenate(taps) / LADDER_CURRENT, "x": np.concatenate(tops) / LADDER_CURRENT,
            "temps": temps, "sweep": np.column_stack(sweeps) / LADDER_CURRENT,
            "rhigh": lone[:, 0] / LADDER_CURRENT, "rppd": lone[:, 1] / LADDER_CURRENT}


def string_tops(x_resistance, tolerance=1e-3):
    """The codes at which x starts to see a new string: code 0, and every code where a bypass closes.

    Within one string the resistance on x is the same at every code, since the switch tree carries no
    current, and a bypass changes it by a whole tap group.
    """
    x_resistance = np.asarray(x_resistance, dtype=float)
    if len(x_resistance) != wm.CODES or not np.all(np.isfinite(x_resistance)) or np.any(x_resistance <= 0):
        raise deck.BenchError("the resistance on x is not known at every code")
    moved = np.abs(x_resistance[1:] / x_resistance[:-1] - 1) > tolerance
    if np.any(x_resistance[1:][moved] > x_resistance[:-1][moved]):
        raise deck.BenchError("the resistance on x rises with the code, so no bypass closes there")
    return [0] + [int(code) + 1 for code in np.flatnonzero(moved)]


# A bypass closes at every fourth code, and a core fit for each of the sixteen strings took the
# model bench past its ten minutes in CI. The core is fitted on every fourth string, and the codes
# between take the fit below them, where x sits up to 1.25 times higher than the string that they see.
STRINGS_FITTED = 4


def fitted_tops(tops, count=STRINGS_FITTED):
    """count of the string tops, evenly spaced from code 0, for the core fits."""
    if not tops or tops[0] != 0:
        raise deck.BenchError(f"the string tops {tops} do not start at code 0")
    stride = max(1, -(-len(tops) // count))
    return tops[::stride]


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


# TOTAL DOSE
# A total-dose corner sets the kit's flat-band factors of the thick-oxide devices among its params,
# after the kit's library call, and the kit holds both at 1.0 in every corner of its own. The shifts
# in volts are read from lone devices of MN1's and MP4's sizes at 27 C, first with the corner's
# factors and then with both put back to 1.0. reset reloads the circuit at the header's temperature,
# so the temperature is set again after it.

FACTORS = {"nmos": "sg13g2_hv_nmos_vfbo", "pmos": "sg13g2_hv_pmos_vfbo"}
KIT_FACTOR = 1.0
THRESHOLD_TEMP = 27


def dose_factors(header_path):
    """{kind: factor} of the flat-band factors that a corner's header sets, none for a corner without dose."""
    found = {}
    for line in re.findall(r"(?im)^\s*\.param\s+(.*)$", Path(header_path).read_text()):
        for name, value in re.findall(r"([\w.]+)\s*=\s*(\S+)", line):
            if "vfbo" not in name.lower():
                continue
            kinds = [kind for kind, known in FACTORS.items() if known == name.lower()]
            if not kinds:
                raise deck.BenchError(f"the corner sets {name}, a threshold factor that the model does not take")
            try:
                found[kinds[0]] = float(value)
            except ValueError:
                raise deck.BenchError(f"the corner's {name} is not a number: {value}") from None
    return found


def restore_factors():
    """Control lines that put both factors back to the kit's value."""
    return [f"alterparam {name} = {KIT_FACTOR:g}" for name in FACTORS.values()] + ["reset"]


def threshold_deck(where):
    lines = header("model: thresholds of MN1's and MP4's sizes with the corner's dose and without it", where)
    lines += ["", "vgn gn 0 1", "xmn gn gn 0 0 sg13_hv_nmos w=20u l=2u ng=4 m=1",
              "vgp gp 0 -1", "xmp gp gp 0 0 sg13_hv_pmos w=20u l=4u ng=4 m=1", ""]
    steps = []
    for state in ("dose", "bare"):
        if state == "bare":
            steps += restore_factors()
        steps += [f"option temp = {THRESHOLD_TEMP:g}", "op",
                  "let vtn = @n.xmn.nsg13_hv_nmos[vth]", "let vtp = @n.xmp.nsg13_hv_pmos[vth]",
                  f'echo "vtn_{state}_v = $&vtn"', f'echo "vtp_{state}_v = $&vtp"']
    return "\n".join(lines) + "\n" + control(steps)


def read_shifts(log):
    """NMOS threshold and PMOS |threshold| with the dose less the same without it, in volts."""
    try:
        found = measure.printed_figures(log, ["vtn_dose_v", "vtn_bare_v", "vtp_dose_v", "vtp_bare_v"])
    except ValueError as error:
        raise deck.BenchError(f"the threshold run: {error}") from None
    return (found["vtn_dose_v"] - found["vtn_bare_v"], abs(found["vtp_dose_v"]) - abs(found["vtp_bare_v"]))
