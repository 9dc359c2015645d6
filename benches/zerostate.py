#!/usr/bin/env python3
import functools
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import measure  # noqa: E402

TOP = 3.6  # V, the highest supply of the specification
STEP = 0.1  # V, continuation step
LEAST_STEP = 0.1 / 64  # V, the finest step where Newton fails from the seeds
MOST_RUNS = 400
STEPPING = re.compile(r"Note: Starting .*stepping")
START_FROM = 3.0  # V, least supply at which the start-up arm must run
START_STEP = 0.01  # V
OPEN_LOOP_STEP = 0.005  # V
RAMP_RATE = 0.1  # V/s on ag, where the open loop is taken as a ramp
RAMP_HOLD = 1.0  # s at 0 V before the ramp
RAMP_MOST_STEP = 0.02  # s, 2 mV of ag
ZERO_LOOP = 1e-7  # A, the zero_state row's bar on the loop current
RIGID = ("vdd_src", "vdd", "vddd_src", "vddd", "code_low")  # driven by sources, never seeded
TIMEOUT = 120  # s, one operating point


# CIRCUIT
# One arm: the whole circuit at the reset code, with its supplies from one source. The loop's
# current is read in vloop, between MN2's source (x) and the top of the string. ag is its own node
# so that the loop can be opened there.

def arm(where, title, supply, startup, ag="a", seeds=None):
    root = Path.cwd()
    ratio = where["vddd"] / where["vdd"]
    lines = [title, f'.include "{where["header"]}"', f'.include "{where["netlist"]}"']
    lines += [f'.include "{level}"' for level in deck.levels(where) + [root / deck.COLUMNS]]
    lines += ["", "* SUPPLIES", f"vsupply vdd_src 0 {supply}", "rsupply vdd_src vdd 1",
              f"elogic vddd_src 0 vdd_src 0 {ratio:.6g}", "rlogic vddd_src vddd 10",
              "", "* TRIM PINS AT THE RESET CODE", "vcode code_low 0 0"]
    lines += [f"rtrim{pin} code_low trim{pin} 1k" for pin in range(deck.PINS)]
    lines += ["", f"xcore vdd 0 pb a {ag} x tap bias_core", "vloop x xl 0",
              "xtrim vdd vddd 0 xl tap trim0 trim1 trim2 trim3 trim4 trim5 trim",
              "xmirror vdd 0 pb nref ncas mirror", "xfilter 0 nref ncas ng nc filter",
              "xbank 0 ng nc c0 c1 c2 c3 c4 c5 c6 c7 bank", "xcols c0 c1 c2 c3 c4 c5 c6 c7 0 columns"]
    if not startup:
        # The start-up is held off through its own gate node, so that both arms are one netlist.
        lines += ["", "* START-UP HELD OFF", f"vdisable {startup_gate(where)} vdd 0"]
    lines += [f".nodeset v({node})={value:.9g}" for node, value in (seeds or {}).items()]
    return "\n".join(lines) + "\n"


def startup_gate(where):
    """The start-up's gate node s as ngspice names it: xcore.xstart.s, or xcore.xstart_s once extracted."""
    return _startup_gate(where["netlist"], tuple(deck.levels(where)))


# Read once a run, not once an operating point
@functools.lru_cache(maxsize=None)
def _startup_gate(netlist, levels):
    cells = measure.read_netlists([netlist, *levels])
    found = measure.flatten(cells, "bias_core", "vdd 0 pb a a x tap".split(), "xcore")
    nets = {net for device in found for net in (device.drain, device.gate, device.source)}
    return deck.inner_net(nets, "xcore.xstart", "s")


# CONTINUATION
# Each supply step starts from every node of the step before, rising and then falling. A plain DC
# sweep left the zero state at a supply that moved with its step and its linear solver, on a branch
# held only by picoampere conductances.

def solution(log):
    """Node voltages and the loop current of one printed operating point."""
    found = {name: float(value) for name, value in re.findall(r"(?m)^([a-z_][\w.#]*) = ([-+0-9.e]+)\s*$", log)}
    if "vloop#branch" not in found or "pb" not in found:
        raise deck.BenchError("the operating point printed no loop current or no pb")
    nodes = {name: value for name, value in found.items() if "#" not in name and name not in RIGID}
    return nodes, found["vloop#branch"]


def supply_steps(top=TOP, step=STEP):
    """Supplies of the continuation: 0 up to top, then back down to 0."""
    count = int(round(top / step))
    if count < 1 or abs(count * step - top) > 1e-9:
        raise ValueError(f"a step of {step} V does not divide {top} V")
    rising = [round(k * step, 9) for k in range(count + 1)]
    return rising + rising[-2::-1]


def newton_failed(log):
    """True where Newton did not converge from the seeds and ngspice went on to gmin or source stepping."""
    return STEPPING.search(log) is not None


def continuation(where, folder, targets, startup=False, name="step", reseed=None):
    """Loop current at every supply of targets, each step seeded from the one before, as (supply, amperes).

    A step whose Newton iteration fails from the seeds, or whose run fails outright, is halved, down to
    LEAST_STEP, where a run that fails outright is taken again from reseed(supply). A branch that
    ends (a fold) fails at every step size, and there the stepped solution is taken, so that a core
    with no zero state is seen to leave it.
    """
    supply, seeds, points, runs = targets[0], None, [], 0
    log = deck.run(step_deck(where, 0, supply, None, startup), folder, f"{name}000", TIMEOUT)
    seeds, current = solution(log)
    points.append((supply, current))
    for target in targets[1:]:
        step = target - supply
        while abs(target - supply) > 1e-9:
            runs += 1
            if runs > MOST_RUNS:
                raise deck.BenchError(f"the continuation needed more than {MOST_RUNS} operating points")
            trial = round(supply + step, 9)
            halving = abs(step) > LEAST_STEP * 1.001
            try:
                log = deck.run(step_deck(where, runs, trial, seeds, startup), folder, f"{name}{runs:03d}", TIMEOUT)
            except deck.BenchError:
                # Every stepping method and the transient fallback can fail from seeds a whole step
                # away (the start-up arm at 2.5 V at tid_slow_cold), so a shorter step is tried first.
                # Where the least step fails too the branch has folded (2.404 V there), and with
                # reseed the step starts again from the seeds that it gives at that supply.
                if halving:
                    step /= 2
                    continue
                if reseed is None:
                    raise
                runs += 1
                log = deck.run(step_deck(where, runs, trial, reseed(trial), startup), folder,
                               f"{name}{runs:03d}", TIMEOUT)
            if newton_failed(log) and halving:
                step /= 2
                continue
            seeds, current = solution(log)
            supply = trial
            points.append((supply, current))
            remaining = target - supply
            step = remaining if abs(2 * step) >= abs(remaining) else 2 * step
    return points


def step_deck(where, number, supply, seeds, startup=False):
    state = "with the start-up" if startup else "start-up held off"
    text = arm(where, f"zerostate: {state}, step {number} at {supply:g} V", f"dc {supply:g}",
               startup=startup, seeds=seeds)
    return text + ".control\nop\nprint all\n.endc\n.end\n"


def most_current_ua(points):
    """Largest loop current over the continuation, in uA."""
    if not points:
        raise ValueError("no points in the continuation")
    return max(abs(current) for _, current in points) * 1e6


# OPEN LOOP
# ag and a are forced together through vforce, whose current is what the circuit pulls out of a:
# positive where it pulls a down. The zero state is a stable crossing near 0 V, and the next
# crossing, where the push turns upward, is the barrier that a strike or a leak must cross. The
# sweep runs at the corner's own supply and at 3.6 V, where the leakage that MP3 returns is largest.
# Where a point of the DC sweep falls back to a transient, the open loop is taken again as a slow
# ramp of ag in one transient. At slow_cold with the NMOS threshold 0.2 V higher no stepping method
# converged with ag between 0.365 and 0.366 V, and the ramp matched the sweep elsewhere to 1e-4.
# At 0.1 V/s the 2.7 pF on a adds 0.27 pA to the pull.

def crossings(voltage, pull):
    """Voltages where pull changes sign, with the sense of each change (+1 rising, -1 falling)."""
    voltage, pull = np.asarray(voltage, float), np.asarray(pull, float)
    if voltage.ndim != 1 or voltage.shape != pull.shape or len(voltage) < 2:
        raise ValueError("the open-loop sweep needs two columns of equal length")
    found = []
    for k in range(len(voltage) - 1):
        if pull[k] == 0 or pull[k] * pull[k + 1] < 0:
            share = 0 if pull[k] == 0 else pull[k] / (pull[k] - pull[k + 1])
            found.append((voltage[k] + share * (voltage[k + 1] - voltage[k]), 1 if pull[k + 1] > pull[k] else -1))
    return found


def hold(voltage, pull, loop):
    """How firmly the open loop holds its zero state, as (pull in A, stable crossing in V, barrier in V).

    The stable crossing is the first rising one, or the sweep's start where a is pulled down from
    there on, and it is the zero state only where the loop current there is under ZERO_LOOP. The
    barrier is the height of the next, falling, crossing above it, and the pull is read halfway
    between the two. Without a zero state and a barrier above it the barrier is 0 and the pull is
    that at the sweep's start, or 0 where that pulls down.
    """
    voltage, pull, loop = (np.asarray(values, float) for values in (voltage, pull, loop))
    if voltage.ndim != 1 or pull.shape != voltage.shape or loop.shape != voltage.shape:
        raise ValueError("the open-loop sweep needs a pull and a loop current at every voltage")
    if len(voltage) < 2 or np.any(np.diff(voltage) <= 0) or not np.all(np.isfinite([voltage, pull, loop])):
        raise ValueError("the open-loop sweep must rise through finite values")
    found = crossings(voltage, pull)
    if pull[0] > 0:
        stable = voltage[0]
    else:
        rising = [place for place, sense in found if sense > 0]
        stable = rising[0] if rising else None
    falling = [place for place, sense in found if sense < 0 and stable is not None and place > stable]
    if not falling or abs(np.interp(stable, voltage, loop)) >= ZERO_LOOP:
        return min(0.0, float(pull[0])), float(voltage[0]), 0.0
    middle = (stable + falling[0]) / 2
    return float(np.interp(middle, voltage, pull)), float(stable), float(falling[0] - stable)


def open_loop_supplies(supply, top=TOP):
    """The corner's own supply and the top one, once each where they are the same."""
    return sorted({round(supply, 9), round(top, 9)})


def open_loop(where, folder, supply):
    """hold() of the open loop at supply, and the method that swept it."""
    name = f"openloop{supply * 1000:.0f}mv"
    text = arm(where, f"zerostate: loop opened at ag at {supply:g} V, start-up held off",
               f"dc {supply:g}", startup=False, ag="ag")
    text += "vag ag 0 0\nvforce ag a 0\n"
    text += (".control\nsave i(vforce) i(vloop)\n"
             f"dc vag 0 {supply:g} {OPEN_LOOP_STEP:g}\n"
             f"set wr_singlescale\nwrdata {name}.txt i(vforce) i(vloop)\n.endc\n.end\n")
    try:
        deck.run(text, folder, name, TIMEOUT)
    except deck.BenchError:
        if deck.FALLBACK not in (folder / f"{name}.log").read_text():
            raise
        return hold(*open_loop_ramp(where, folder, supply)), "ramp"
    voltage, columns = measure.read_wrdata(folder / f"{name}.txt")
    if columns.shape[1] != 2:
        raise ValueError(f"{name}.txt holds {columns.shape[1]} columns, not the pull and the loop current")
    return hold(voltage, columns[:, 0], columns[:, 1]), "sweep"


def open_loop_ramp(where, folder, supply, rate=RAMP_RATE, wait=RAMP_HOLD):
    """ag, the pull and the loop current of the open loop taken as a ramp of ag from 0 V to supply."""
    name = f"openramp{supply * 1000:.0f}mv"
    end = wait + supply / rate
    text = arm(where, f"zerostate: loop opened at ag at {supply:g} V and ramped, start-up held off",
               f"dc {supply:g}", startup=False, ag="ag")
    text += f"vag ag 0 pwl(0 0 {wait:g} 0 {end:g} {supply:g})\nvforce ag a 0\n"
    text += (".control\nsave v(ag) i(vforce) i(vloop)\n"
             f"tran {RAMP_MOST_STEP / 2:g} {end:g} 0 {RAMP_MOST_STEP:g}\n"
             f"set wr_singlescale\nwrdata {name}.txt v(ag) i(vforce) i(vloop)\n.endc\n.end\n")
    deck.run(text, folder, name, TIMEOUT)
    time, columns = measure.read_wrdata(folder / f"{name}.txt")
    return rising(time, columns, wait)


def rising(time, columns, wait):
    """The ramp's columns from wait on, one row for each value of ag, as (ag, pull, loop current)."""
    if columns.shape[1] != 3:
        raise ValueError(f"the open-loop ramp holds {columns.shape[1]} columns, not ag, the pull and the loop current")
    ramp = columns[np.asarray(time) >= wait]
    voltage, first = np.unique(ramp[:, 0], return_index=True)
    if len(voltage) < 2:
        raise ValueError("the open-loop ramp never rose")
    return voltage, ramp[first, 1], ramp[first, 2]


# START-UP ARM
# A DC sweep from 0 V with the start-up working, in 10 mV steps, since at cold_high 20 mV steps
# failed every stepping method and fell back to a transient. Where a step of the sweep still falls
# back, the arm is taken again as a continuation of seeded operating points, rising only, in 20 mV
# steps over the supply range.

def startup_steps(top=TOP, start=START_FROM, step=STEP, fine=2 * START_STEP):
    """Supplies of the start-up continuation: 0 to start in steps of step, then to top in steps of fine."""
    coarse = supply_steps(start, step)[:int(round(start / step)) + 1]
    count = int(round((top - start) / fine))
    if count < 1 or abs(start + count * fine - top) > 1e-9:
        raise ValueError(f"a step of {fine} V does not divide {start} to {top} V")
    return coarse + [round(start + k * fine, 9) for k in range(1, count + 1)]


def least_started_ua(points, start=START_FROM):
    """Least loop current from start upward, in uA."""
    window = [current for supply, current in points if supply >= start - 1e-9]
    if not window:
        raise ValueError(f"the start-up arm never reached {start} V")
    return min(window) * 1e6


def power_up_seeds(where, folder, supply):
    """The arm's nodes from a power-up of the whole circuit to supply at the reset code: the start-up
    arm is the circuit as it powers up, and the power-up reaches the branch that a fold cut off."""
    seeds = deck.power_up_seeds(dict(where, vdd=supply, vddd=where["vddd"] * supply / where["vdd"]), folder)
    return {net: volts for net, volts in dict(seeds, xl=seeds["x"]).items() if net not in RIGID}


def startup_arm(where, folder):
    """Least loop current with the start-up from START_FROM to TOP (uA), and the method that found it."""
    text = arm(where, "zerostate: supply swept with the start-up", "dc 0", startup=True)
    text += (".option itl2=200\n.control\nsave i(vloop)\n"
             f"dc vsupply 0 {TOP:g} {START_STEP:g}\n"
             "set wr_singlescale\nwrdata startup.txt i(vloop)\n.endc\n.end\n")
    try:
        deck.run(text, folder, "startup", TIMEOUT * 5)
    except deck.BenchError:
        if deck.FALLBACK not in (folder / "startup.log").read_text():
            raise
        points = continuation(where, folder, startup_steps(), startup=True, name="start",
                              reseed=lambda supply: power_up_seeds(where, folder, supply))
        return least_started_ua(points), "continuation"
    supply, columns = measure.read_wrdata(folder / "startup.txt")
    return least_started_ua(zip(supply, columns[:, 0])), "sweep"


def main():
    try:
        where = deck.corner()
        folder = where["folder"] / "zerostate"
        points = continuation(where, folder, supply_steps())
        opened = {supply: open_loop(where, folder, supply) for supply in open_loop_supplies(where["vdd"])}
        started, start_method = startup_arm(where, folder)
    except (deck.BenchError, ValueError, OSError) as error:
        print(f"zerostate: {error}", file=sys.stderr)
        return 1
    top = next(number for number, (supply, _) in enumerate(points) if abs(supply - TOP) < 1e-9)
    print(f"nostart_ua = {most_current_ua(points):.4g}")
    print(f"nostart_rising_ua = {most_current_ua(points[:top + 1]):.4g}")
    print(f"nostart_falling_ua = {most_current_ua(points[top:]):.4g}")
    print(f"nostart_points = {len(points)}")
    print(f"ag_pull_na = {min(pull for (pull, _, _), _ in opened.values()) * 1e9:.4g}")
    print(f"ag_barrier_v = {min(height for (_, _, height), _ in opened.values()):.4g}")
    for supply, ((pull, stable, height), method) in opened.items():
        print(f"open loop at {supply:g} V by {method}: zero state at {stable:.4g} V, barrier {height:.4g} V above it, "
              f"pull {pull * 1e9:.4g} nA halfway")
    print(f"start_ua = {started:.4g}")
    print(f"start-up arm by {start_method}")
    for number, (supply, current) in enumerate(points):
        print(f"point {number} {'rising' if number <= top else 'falling'} at {supply:g} V: {current * 1e6:.4g} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
