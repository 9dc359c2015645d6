#!/usr/bin/env python3
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import deck  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402
from deck import SINKS, BenchError  # noqa: E402

RTL = ROOT / "rtl" / "trim_ctrl.sv"
ROUTINE = ROOT / "model"
TEST_TEMP = 27
TEST_VDD = 3.3
PINS = deck.PINS
PIN_TOLERANCE = 0.1  # of vddd
TIMEOUT = 480  # seconds for the trimmed run; a d_cosim that can't start its simulator hangs ngspice

# HOST TIMING
# The clock runs at 1 MHz to keep the run short. The logic's own 50 MHz timing is closed by the flow.
CLOCK_PERIOD = 1e-6
CLOCK_DELAY = 0.5e-6  # first rising edge
EDGE = 2e-9
RELEASE = 10.2e-6  # rst_n rises, about 4 us after the supplies are up
LOAD_EDGE = 12.5e-6  # the first of the two rising clk edges with load high
SETTLE = 42e-6
AVERAGE = 2e-6
STOP = LOAD_EDGE + SETTLE + AVERAGE
HOST_SOURCE = "1k"
INPUTS = ["clk", "rst_n", "load"] + [f"code_in{bit}" for bit in reversed(range(PINS))]
OUTPUTS = [f"trim_d{bit}" for bit in reversed(range(PINS))]

COSIM_FAILURE = re.compile(r"mismatched XSPICE/co-simulator|unable to open input file|icarus shim failed|"
                           r"can't open|no such file|^\s*error:", re.I | re.M)


# PRODUCTION TEST

def reference_corner(where):
    """The corner's process at the production test supply; its temperature is set in the run."""
    return dict(where, vdd=TEST_VDD)


def reset_current(where, folder):
    """Mean sink current after power-up at the reset code at 27 C and 3.3 V."""
    records = trim.run_schedule(reference_corner(where), folder, "reset", [(measure.RESET_CODE, TEST_VDD)], ["reset"],
                                "product: every sink at the reset code at 27 C and 3.3 V", temp=TEST_TEMP)
    return deck.means(records, ["reset"])[0]


def production_routine(folder=ROUTINE):
    """pick_code of the production routine, loaded from its file so that no search path is changed."""
    path = folder / "trim_routine.py"
    spec = importlib.util.spec_from_file_location("trim_routine", path)
    try:
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
        return module.pick_code
    except (OSError, SyntaxError, AttributeError, ImportError) as error:
        raise BenchError(f"the production routine can't be loaded from {path}: {error}") from None


def pick(pick_code, current):
    chosen = pick_code(current)
    if not isinstance(chosen.code, int) or not 0 <= chosen.code < deck.CODES:
        raise BenchError(f"the production routine picked code {chosen.code!r}")
    return chosen


# TRIMMED RUN

def step_pwl(level, rise, fall=None):
    """A host signal at 0 V that rises to level at rise and falls back at fall, with EDGE-long edges."""
    points = [(0.0, 0.0), (rise, 0.0), (rise + EDGE, level)]
    if fall is not None:
        points += [(fall, level), (fall + EDGE, 0.0)]
    return deck.pwl(points)


def host_sources(code, vddd):
    """Clock, reset, load and code sources, each behind its own source resistance.

    The host changes its pins 0.3 periods after a rising edge. load is high for two periods, so that
    the register sees it at the falling edge before LOAD_EDGE and at the two rising edges after,
    and code_in takes the code a little earlier and holds it to the end, as the datasheet asks.
    """
    low, high = CLOCK_PERIOD / 2 - EDGE, CLOCK_PERIOD
    load_rise = LOAD_EDGE - 0.7 * CLOCK_PERIOD
    signals = {
        "clk": f"pulse(0 {vddd:g} {CLOCK_DELAY - EDGE / 2:.9g} {EDGE:g} {EDGE:g} {low:.9g} {high:.9g})",
        "rst_n": step_pwl(vddd, RELEASE),
        "load": step_pwl(vddd, load_rise, load_rise + 2 * CLOCK_PERIOD),
    }
    for bit in range(PINS):
        level = vddd if (code >> bit) & 1 else 0.0
        signals[f"code_in{bit}"] = step_pwl(level, load_rise - 0.1 * CLOCK_PERIOD)
    lines = []
    for name in INPUTS:
        lines += [f"vhost_{name} host_{name}_src 0 {signals[name]}",
                  f"rhost_{name} host_{name}_src host_{name} {HOST_SOURCE}"]
    return lines


def logic_lines(vvp, vddd):
    """Bridges and the co-simulated register. Its ports are one input vector (clk rst_n load code_in[5:0],
    most significant bit first) and one output vector (trim[5:0]), in the order of the module."""
    return [
        "* One threshold at half vddd, so that no edge passes through an unknown, which Icarus would take",
        "* for a second clock edge",
        "ahost [" + " ".join(f"host_{name}" for name in INPUTS) + "] [" + " ".join(INPUTS) + "] host_in",
        f".model host_in adc_bridge in_low={vddd / 2:g} in_high={vddd / 2:g}",
        "atrim [" + " ".join(INPUTS) + "] [" + " ".join(OUTPUTS) + "] trim_register",
        f'.model trim_register d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        f".model pin_out dac_bridge out_low=0 out_high={vddd:g} out_undef={vddd / 2:g} t_rise={EDGE:g} t_fall={EDGE:g}",
    ]


def pin_drivers():
    """One dac_bridge a pin, driving node pinK, which reaches trimK through the frame's 1 kOhm."""
    return [f"apin{pin} [trim_d{pin}] [pin{pin}] pin_out" for pin in range(PINS)]


def control(stop=STOP):
    start = stop - AVERAGE
    probes = [f"i(v.xcols.vm{k})" for k in range(SINKS)] + [f"v(trim{pin})" for pin in range(PINS)]
    lines = ["save " + " ".join(probes), f"tran 50n {stop:.9g} 0 200n"]
    lines += [f"meas tran sink{k} avg i(v.xcols.vm{k}) from={start:.9g} to={stop:.9g}" for k in range(SINKS)]
    lines.append('echo "sinks trimmed ' + " ".join(f"$&sink{k}" for k in range(SINKS)) + '"')
    lines += [f"meas tran pin{pin} avg v(trim{pin}) from={start:.9g} to={stop:.9g}" for pin in range(PINS)]
    lines.append('echo "pins trimmed ' + " ".join(f"$&pin{pin}" for pin in range(PINS)) + '"')
    return lines


def trimmed_deck(where, code, vvp):
    supplies = (deck.pwl(deck.ramp_points(where["vdd"])), deck.pwl(deck.ramp_points(where["vddd"])))
    text = deck.frame(f"product: whole circuit loaded with code {code} through trim_ctrl", where, seeds={},
                      pins=pin_drivers(), supplies=supplies)
    lines = ["* HOST"] + host_sources(code, where["vddd"]) + ["", "* TRIM REGISTER"] + logic_lines(vvp, where["vddd"])
    return text + "\n".join(lines) + "\n\n.control\n" + "\n".join(control()) + "\n.endc\n.end\n"


def compile_register(folder, rtl=RTL):
    if not rtl.is_file():
        raise BenchError(f"{rtl} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "trim_ctrl.vvp"
    vvp.unlink(missing_ok=True)
    done = subprocess.run(["iverilog", "-g2012", "-s", "trim_ctrl", "-o", str(vvp), str(rtl)],
                          capture_output=True, text=True)
    if done.returncode != 0 or not vvp.is_file():
        raise BenchError(f"iverilog failed on {rtl}: {(done.stderr or done.stdout).strip()}")
    return vvp


def read_code(voltages, vddd):
    """The code that the trim pins' voltages show; BenchError where a pin sits between its levels."""
    if len(voltages) != PINS:
        raise BenchError(f"{len(voltages)} pin voltages for {PINS} pins")
    pins = 0
    for pin, volts in enumerate(voltages):
        if abs(volts) <= PIN_TOLERANCE * vddd:
            high = False
        elif abs(volts - vddd) <= PIN_TOLERANCE * vddd:
            high = True
        else:
            raise BenchError(f"trim{pin} sits at {volts:.3f} V, more than {PIN_TOLERANCE:.0%} of vddd from either level")
        if high:
            pins |= 1 << pin
    return pins ^ deck.INVERTED


def check_pins(voltages, code, vddd):
    expected = deck.pin_levels(code, vddd)
    for pin, (volts, level) in enumerate(zip(voltages, expected)):
        if abs(volts - level) > PIN_TOLERANCE * vddd:
            raise BenchError(f"trim{pin} sits at {volts:.3f} V where code {code} puts it at {level:g} V")
    found = read_code(voltages, vddd)
    if found != code:
        raise BenchError(f"the trim pins read back code {found}, not the loaded code {code}")


def read_trimmed(log, code, vddd):
    """The eight sink currents of the trimmed run, after the pin and core checks."""
    try:
        sinks = measure.read_records(log, "sinks", SINKS)
        pins = measure.read_records(log, "pins", PINS)
    except ValueError as error:
        raise BenchError(str(error)) from None
    if "trimmed" not in sinks or "trimmed" not in pins:
        raise BenchError("the trimmed run printed no sink currents or no pin voltages")
    check_pins(pins["trimmed"], code, vddd)
    deck.means(sinks, ["trimmed"])
    return sinks["trimmed"]


def error_pct(current):
    return (current / measure.TARGET - 1) * 100


# MAIN

def main():
    try:
        where = deck.corner()
        folder = where["folder"] / "product"
        folder.mkdir(parents=True, exist_ok=True)
        pick_code = production_routine()
        measured = reset_current(where, folder)
        chosen = pick(pick_code, measured)
        vvp = compile_register(folder)
        log = deck.run(trimmed_deck(where, chosen.code, vvp.name), folder, "trimmed", TIMEOUT, COSIM_FAILURE)
        sinks = read_trimmed(log, chosen.code, where["vddd"])
    except (BenchError, ValueError, OSError) as error:
        print(f"product: {error}", file=sys.stderr)
        return 1
    print(f"code = {chosen.code}")
    print(f"measured_ua = {measured * 1e6:.5f}")
    if chosen.clamped:
        print(f"clamped: {chosen.clamped}")
    for current in sinks:
        print(f"err_pct = {error_pct(current):.4f}")
    for sink, current in enumerate(sinks):
        print(f"sink{sink}_ua = {current * 1e6:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
