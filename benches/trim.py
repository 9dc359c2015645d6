#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import deck  # noqa: E402
from deck import CODES, SINKS, BenchError, corner, frame, means, pin_levels, run  # noqa: E402

# SWEEP
# The part powers up at the reset code and then steps through its codes in one transient, as a host
# would load them, because a fresh operating point at each code converged to different currents
# under different tolerances at some codes. Each step is held for HOLD, five and a half filter time
# constants at the slowest corner (2.2 us at cold_high), which leaves 0.01% of a 2.3% step, and read
# over its last AVERAGE.

START = 30e-6  # power-up at the reset code, settled well inside ramp_5us
HOLD = 12e-6
AVERAGE = 2e-6
EDGE = 2e-9


def step_start(order):
    """Start of the hold of step order of a schedule."""
    return START + HOLD * order


def schedule_sources(steps, vdd, vddd):
    """PWL sources for a schedule of (code, vdd) steps after a power-up at the reset code.

    The supply ramps from 0 V to vdd and then takes each step's own level; the trim pins take each
    step's code. Returns the supply's value and the pin source lines.
    """
    supply = deck.ramp_points(vdd)
    pins = [[(0.0, level)] for level in pin_levels(measure.RESET_CODE, vddd)]
    for order, (code, level) in enumerate(steps):
        start = step_start(order)
        supply += [(start, supply[-1][1]), (start + EDGE, level)]
        for pin, value in enumerate(pin_levels(code, vddd)):
            pins[pin] += [(start, pins[pin][-1][1]), (start + EDGE, value)]
    return deck.pwl(supply), [f"vtrim{pin} pin{pin} 0 {deck.pwl(points)}" for pin, points in enumerate(pins)]


def control_steps(keys):
    """Transient over every step, then the mean of each sink over the end of each hold, echoed as 'step KEY i0 .. i7'."""
    lines = [f"tran 50n {step_start(len(keys)):.9g} 0 1u"]
    for order, key in enumerate(keys):
        end = step_start(order) + HOLD
        lines += [f"meas tran sink{k} avg i(v.xcols.vm{k}) from={end - AVERAGE:.9g} to={end:.9g}" for k in range(SINKS)]
        lines.append(f'echo "step {key} ' + " ".join(f"$&sink{k}" for k in range(SINKS)) + '"')
    return lines


def run_schedule(where, folder, name, steps, keys, title, temp=None):
    """One power-up transient through steps; the eight sink currents of every key."""
    supply, pins = schedule_sources(steps, where["vdd"], where["vddd"])
    text = frame(title, where, seeds={}, pins=pins, supplies=(supply, "dc {vddd}"))
    control = ([f"option temp = {temp:g}"] if temp is not None else []) + control_steps(keys)
    text += ".control\n" + "\n".join(control) + "\n.endc\n.end\n"
    records = measure.read_records(run(text, folder, name), "step", SINKS)
    means(records, keys)
    return {str(key): records[str(key)] for key in keys}


def sweep(where, folder):
    """Mean sink current at every code."""
    steps = [(code, where["vdd"]) for code in range(CODES)]
    records = run_schedule(where, folder, "codes", steps, list(range(CODES)), "trim: mean sink current at every code")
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
