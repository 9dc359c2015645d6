import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import strike  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot", "cold_high"]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red", "cold_high": "tab:purple"}
TYPICAL = "tt"
SIZE = (8, 5)  # inches at 100 dpi
DPI = 100
SINKS = 8
CODES = 64
TARGET_UA = 10.0
STRIKE_CHARGE = 0.21  # pC
RAMPS = {"ramp5u": "5 µs", "ramp1m": "1 ms"}


class PlotError(Exception):
    pass


# RUN FOLDERS

def bench_folder(folders, bench):
    """The first of folders that holds runs of bench."""
    for folder in folders:
        if (folder / bench).is_dir():
            return folder / bench
    raise PlotError(f"no runs of bench {bench} in {', '.join(map(str, folders))}")


def corner_run(folders, bench, corner):
    """The run of bench at corner, without mismatch; a row's operating point may follow the corner's name."""
    parent = bench_folder(folders, bench)
    found = [path for path in sorted(parent.iterdir()) if path.is_dir() and "_sample_" not in path.name
             and (path.name == corner or re.fullmatch(rf"{corner}(_(temp|vdd)_[-0-9.]+)+", path.name))]
    if len(found) != 1:
        raise PlotError(f"{parent} holds {len(found)} runs at {corner}, not one")
    return found[0]


def core_view(run):
    """'core extracted' or 'schematic', from the cells that signoff handed to the run."""
    path = run / "cells.spice"
    try:
        text = path.read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    if re.search(r"(?m)^\* bias_core, extracted", text):
        return "core extracted"
    if re.search(r"(?m)^\* bias_core\s*$", text):
        return "schematic"
    raise PlotError(f"{path} does not say how bias_core was netlisted")


def caption(bench, runs):
    """Bench, corners and netlist of a plot, for its footnote and its PNG metadata."""
    views = {corner: core_view(run) for corner, run in runs.items()}
    if len(set(views.values())) == 1:
        where = f"{', '.join(views)}, {next(iter(views.values()))}"
    else:
        where = ", ".join(f"{corner} ({view})" for corner, view in views.items())
    return f"bench {bench} at {where}"


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None


def read_waveform(path):
    try:
        return measure.read_wrdata(path)
    except OSError as error:
        raise PlotError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise PlotError(str(error)) from None


def figures(path, pattern):
    """{name: value} of every 'name = number' line of a log whose name matches pattern."""
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", read_text(path)):
        if re.fullmatch(pattern, name):
            try:
                found[name] = float(value)
            except ValueError:
                raise PlotError(f"{path}: {name} = {value} is not a number") from None
    return found


# PLOTS

def save(figure, path, text):
    figure.text(0.01, 0.01, text, fontsize=8, color="0.35")
    figure.savefig(path, dpi=DPI, metadata={"Description": text})
    plt.close(figure)
    print(f"{path}: {text}")


def tempco_points(path):
    """{(temp, vdd): mean uA} of the tempco bench at its best code."""
    text = read_text(path)
    best = re.findall(r"(?m)^best_code = (\d+)\s*$", text)
    if len(best) != 1:
        raise PlotError(f"{path} holds {len(best)} best_code lines, not one")
    points = {}
    for temp, vdd, mean in re.findall(rf"(?m)^point {best[0]}/(\S+)/(\S+) mean (\S+) uA\s*$", text):
        try:
            points[float(temp), float(vdd)] = float(mean)
        except ValueError:
            raise PlotError(f"{path}: garbled point {best[0]}/{temp}/{vdd}") from None
    temps = sorted({temp for temp, _ in points})
    supplies = sorted({vdd for _, vdd in points})
    if len(temps) < 2 or len(supplies) < 1 or len(points) != len(temps) * len(supplies):
        raise PlotError(f"{path} holds no full grid of points at code {best[0]}")
    return int(best[0]), temps, supplies, points


def plot_tempco(folders, corners):
    runs = {corner: corner_run(folders, "tempco", corner) for corner in corners}
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, run in runs.items():
        code, temps, supplies, points = tempco_points(run / "command.log")
        if 3.3 not in supplies:
            raise PlotError(f"{run / 'command.log'} holds no points at 3.3 V")
        low = [min(points[temp, vdd] for vdd in supplies) for temp in temps]
        high = [max(points[temp, vdd] for vdd in supplies) for temp in temps]
        axes.fill_between(temps, low, high, color=COLOURS[corner], alpha=0.2)
        axes.plot(temps, [points[temp, 3.3] for temp in temps], "o-", color=COLOURS[corner],
                  label=f"{corner}, code {code}")
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Mean sink current (µA)")
    axes.set_title(f"Trimmed current over temperature (line 3.3 V, band {min(supplies):g} to {max(supplies):g} V)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure, "plot_tempco.png", caption("tempco", runs)


def code_currents(run):
    found = figures(run / "command.log", r"mean_ua_code\d\d")
    codes = [f"mean_ua_code{code:02d}" for code in range(CODES)]
    if sorted(found) != codes:
        raise PlotError(f"{run / 'command.log'} holds {len(found)} of the {CODES} codes' currents")
    return [found[code] for code in codes]


def trim_axes(title):
    figure, axes = plt.subplots(figsize=SIZE)
    axes.axhspan(TARGET_UA * 0.98, TARGET_UA * 1.02, color="0.85", label="10 µA ± 2%")
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Mean sink current at 27 °C, 3.3 V (µA)")
    axes.set_title(title)
    axes.set_xticks(range(0, CODES, 4))
    axes.grid(True, alpha=0.3)
    return figure, axes


def plot_trim(folders, corners):
    runs = {corner: corner_run(folders, "trim", corner) for corner in corners}
    figure, axes = trim_axes("Current against trim code")
    for corner, run in runs.items():
        axes.plot(range(CODES), code_currents(run), ".-", color=COLOURS[corner], label=corner)
    axes.legend()
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure, "plot_trim.png", caption("trim", runs)


# Each total-dose corner beside the locked corner that it shifts, in the same colour
DOSE = {"tid_fast_hot": "fast_hot", "tid_slow_cold": "slow_cold"}


def plot_dose_trim(folders, dose_folders):
    runs = {}
    for dosed, bare in DOSE.items():
        runs[bare] = corner_run(folders, "trim", bare)
        runs[dosed] = corner_run(dose_folders, "trim", dosed)
    figure, axes = trim_axes("Current against trim code with the thresholds shifted by 0.2 V")
    for dosed, bare in DOSE.items():
        axes.plot(range(CODES), code_currents(runs[bare]), ".-", color=COLOURS[bare], label=bare)
        axes.plot(range(CODES), code_currents(runs[dosed]), ".--", color=COLOURS[bare], label=dosed)
    axes.axvline(measure.RESET_CODE, color="0.5", linewidth=0.8, label="reset code")
    axes.legend()
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure, "plot_trim_dose.png", caption("trim", runs)


def strike_file(run, circuit):
    """The waveform of the 0.21 pC strike with 70% on the PMOS drains of pb (MP4 and MP11) on circuit."""
    found = []
    gain = f"{strike.SHARE / strike.PULSE_SCALE:.9e}"
    for path in sorted((run / "strike_core").glob("job*/strikes.sp")):
        text = read_text(path)
        if not text.split("\n", 1)[0].endswith(f" strikes of {STRIKE_CHARGE:g} pC on {circuit}"):
            continue
        for index, part in re.findall(r"(?m)^gstrike(\d+)_(\d+) vdd xdut\.pb pulse", text):
            if re.search(rf"(?m)^alter gstrike{index}_{part} gain = {re.escape(gain)}$", text):
                found.append(path.parent / f"strike{index}.txt")
    if len(found) != 1:
        raise PlotError(f"{run / 'strike_core'} holds {len(found)} strikes of {STRIKE_CHARGE:g} pC with "
                        f"{strike.SHARE:.0%} on the PMOS drains of pb of {circuit}, not one")
    return found[0]


def strike_response(path):
    time, columns = read_waveform(path)
    if columns.shape[1] != len(strike.PROBES) + 1:
        raise PlotError(f"{path} holds {columns.shape[1]} columns, not {len(strike.PROBES) + 1}")
    if time[-1] < strike.ONSET + strike.WINDOW * 0.999:
        raise PlotError(f"{path} ends at {time[-1]:.3g} s")
    gate = columns[:, SINKS] - columns[:, SINKS + 1]
    sinks = columns[:, :SINKS]
    before = measure.value_at(time, sinks, strike.ONSET)
    deviation = (sinks / before - 1) * 100
    worst = int(np.argmax(np.max(np.abs(deviation[time >= strike.ONSET]), axis=0)))
    return (time - strike.ONSET, (gate - measure.value_at(time, gate, strike.ONSET)[0]) * 1e3,
            deviation[:, worst], worst)


def plot_strike(folders):
    run = corner_run(folders, "strike", TYPICAL)
    figure, (pb_axes, sink_axes) = plt.subplots(2, 1, figsize=SIZE)
    for circuit, label, style in (("welmir", "hardened", "-"), ("bare", "cancellation disabled", "--")):
        time, gate, sink, worst = strike_response(strike_file(run, circuit))
        pb_axes.plot(time * 1e9, gate, style, color="tab:blue", label=label)
        sink_axes.plot(time * 1e6, sink, style, color="tab:red", label=f"{label}, sink {worst}")
    pb_axes.set_xlim(-2, 60)
    pb_axes.set_xlabel("Time from the strike (ns)")
    pb_axes.set_ylabel("Change of MP4\nsource-gate (mV)")
    pb_axes.set_title(f"{STRIKE_CHARGE:g} pC strike on the PMOS drains of pb, 70/30 with the partner")
    sink_axes.set_xlim(-0.5, strike.WINDOW * 1e6)
    sink_axes.set_xlabel("Time from the strike (µs)")
    sink_axes.set_ylabel("Sink current\nchange (%)")
    for axes in (pb_axes, sink_axes):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure, "plot_strike.png", caption("strike", {TYPICAL: run})


def plot_loop(folders):
    run = corner_run(folders, "loop", TYPICAL)
    frequency, columns = read_waveform(run / "loop" / "loop.txt")
    margins = figures(run / "command.log", r"pm_code\d+_deg")
    codes = [int(re.search(r"\d+", name).group()) for name in margins]
    if not codes or columns.shape[1] != 2 * len(codes):
        raise PlotError(f"{run / 'loop' / 'loop.txt'} holds {columns.shape[1]} columns, not gain and phase at "
                        f"the {len(codes)} codes of {run / 'command.log'}")
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for order, code in enumerate(codes):
        label = f"code {code}, margin {margins[f'pm_code{code}_deg']:.0f}°"
        gain_axes.semilogx(frequency, columns[:, 2 * order], label=label)
        phase_axes.semilogx(frequency, columns[:, 2 * order + 1], label=label)
    gain_axes.axhline(0, color="0.5", linewidth=0.8)
    phase_axes.axhline(-180, color="0.5", linewidth=0.8)
    gain_axes.set_ylabel("Loop gain (dB)")
    phase_axes.set_ylabel("Phase (°)")
    phase_axes.set_xlabel("Frequency (Hz)")
    gain_axes.set_title("Bootstrap loop gain, opened between a and ag")
    for axes in (gain_axes, phase_axes):
        axes.grid(True, which="both", alpha=0.3)
    gain_axes.legend(fontsize=8)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure, "plot_loop.png", caption("loop", {TYPICAL: run})


def plot_ramp(folders, corners, bench, span_us):
    runs = {corner: corner_run(folders, bench, corner) for corner in corners}
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, run in runs.items():
        words = read_text(run / "origin.txt").split()
        try:
            origin = float(words[0])
        except (IndexError, ValueError):
            raise PlotError(f"{run / 'origin.txt'} holds no time") from None
        time, sinks = read_waveform(run / f"{bench}.txt")
        if sinks.shape[1] != SINKS:
            raise PlotError(f"{run / f'{bench}.txt'} holds {sinks.shape[1]} columns, not {SINKS} sinks")
        axes.plot((time - origin) * 1e6, sinks.mean(axis=1) * 1e6, color=COLOURS[corner], label=corner)
    axes.axvline(0, color="0.4", linewidth=0.8)
    axes.axvline(20, color="0.4", linewidth=0.8, linestyle="--")
    axes.set_xlim(*span_us)
    axes.set_xlabel("Time from vdd reaching 3.0 V (µs)")
    axes.set_ylabel("Mean sink current (µA)")
    axes.set_title(f"Start-up on a {RAMPS[bench]} supply ramp (dashed: 20 µs)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure, f"plot_{bench}.png", caption(bench, runs)


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the benches' runs.")
    parser.add_argument("folders", nargs="*", type=Path, default=[ROOT / "build/signoff/welmir/spec"],
                        help="folders holding BENCH/CORNER runs, searched in order for each bench")
    parser.add_argument("--dose", type=Path, action="append",
                        help="folders holding the total-dose configuration's runs (default build/signoff/dose/spec)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc")
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args(arguments)
    corners = options.corners.split(",")
    unknown = [corner for corner in corners if corner not in COLOURS]
    if unknown:
        parser.error(f"unknown corners {', '.join(unknown)}")
    # Every plot is drawn before any is written, so that a bad input leaves the old set whole.
    try:
        drawn = [plot_tempco(options.folders, corners), plot_trim(options.folders, corners),
                 plot_strike(options.folders), plot_loop(options.folders),
                 plot_ramp(options.folders, corners, "ramp5u", (-8, 60)),
                 plot_ramp(options.folders, corners, "ramp1m", (-1000, 60)),
                 plot_dose_trim(options.folders, options.dose or [ROOT / "build/signoff/dose/spec"])]
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    options.output.mkdir(parents=True, exist_ok=True)
    for figure, name, text in drawn:
        save(figure, options.output / name, text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
