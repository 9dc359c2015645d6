#!/usr/bin/env python3
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
import measure  # noqa: E402
import plots  # noqa: E402

CORNERS = ["tt", "slow_cold", "fast_hot", "cold_high"]
TRANSISTORS = "transistors, core extracted"

# ROWS
# Each row of the table: the sign-off row, the parameter, its conditions and what the figure comes from.
ROWS = [
    ("main_typical", "Output error at the reset code, each sink", "tt, from power-up", TRANSISTORS),
    ("main_corners", "Output error after production trim, each sink",
     "trimmed at 27 C and 3.3 V, run at the corner's own temperature and supply", TRANSISTORS),
    ("untrimmed", "Untrimmed error, mean of eight sinks", "reset code, 27 C, 3.3 V", TRANSISTORS),
    ("untrimmed_mc", "Untrimmed error over mismatch", "20 samples a corner", TRANSISTORS),
    ("trim_error", "Trimmed error, mean of eight sinks", "best code, 27 C, 3.3 V", TRANSISTORS),
    ("trim_error_mc", "Trimmed error over mismatch", "20 samples a corner", TRANSISTORS),
    ("trim_step", "Largest trim step", "all 64 codes, 27 C, 3.3 V", TRANSISTORS),
    ("trim_step_mc", "Largest trim step over mismatch", "20 samples a corner", TRANSISTORS),
    ("drift", "Drift of the trimmed output", "-40 to 85 C, 3.0 to 3.6 V, from its 27 C and 3.3 V value", TRANSISTORS),
    ("sink_match", "Sink-to-sink mismatch, sigma",
     "col0 against the mean of the other seven, 30 samples a corner, an estimate uncertain by about ±13%", TRANSISTORS),
    ("compliance", "Output change over the column voltage", "0.5 to 2.8 V, from the 1.5 V value", TRANSISTORS),
    ("ramp_5us", "Settling after a 5 us supply ramp", "to 1%, from vdd reaching 3.0 V", TRANSISTORS),
    ("ramp_1ms", "Settling after a 1 ms supply ramp", "to 1%, from vdd reaching 3.0 V", TRANSISTORS),
    ("ramp_5us_final", "Final mean after a 5 us supply ramp, from a settled power-up",
     "last 10 us, same supply and code", TRANSISTORS),
    ("ramp_5us_late_final", "Final mean after a 5 us supply ramp, from a settled power-up",
     "vddd 50 us late, last 10 us, same supply and code", TRANSISTORS),
    ("ramp_1ms_final", "Final mean after a 1 ms supply ramp, from a settled power-up",
     "last 10 us, same supply and code", TRANSISTORS),
    ("zero_state", "Core current without start-up", "seeded operating points, vdd 0 to 3.6 V and back",
     TRANSISTORS),
    ("zero_state_corners", "Core current without start-up, every corner",
     "seeded operating points, vdd 0 to 3.6 V and back", TRANSISTORS),
    ("startup_dc", "Core current with start-up", "least from 3.0 to 3.6 V", TRANSISTORS),
    ("zero_state_pull", "Pull of the zero state on a", "loop opened at ag, halfway to the barrier, least of "
     "the corner's supply and 3.6 V", TRANSISTORS),
    ("zero_state_barrier", "Barrier of the zero state at ag", "loop opened at ag, least of the corner's supply and 3.6 V",
     TRANSISTORS),
    ("loop_pm", "Loop phase margin", "worst of codes 0, 28, 63 and the trimmed code", TRANSISTORS),
    ("loop_dc_gain", "DC loop gain", "least of codes 0, 28, 63 and the trimmed code", TRANSISTORS),
    ("core_loop_pm", "Loop phase margin of the drawn core", "reset code, the mirror as its load", TRANSISTORS),
    ("filter_tau", "Filter time constant", "with the bank as its load", TRANSISTORS),
    ("strike_peak", "Sink peak after a strike", "0.21 pC split 70/30 both ways, worst core node", TRANSISTORS),
    ("strike_time", "Time outside 5% after a strike", "0.21 pC split 70/30 both ways, worst core node", TRANSISTORS),
    ("strike_peak_041", "Sink peak after a strike", "0.41 pC, worst core node", TRANSISTORS),
    ("strike_time_041", "Time outside 5% after a strike", "0.41 pC, worst core node", TRANSISTORS),
    ("strike_ladder_peak", "Sink peak after a strike", "0.21 pC, worst ladder node", TRANSISTORS),
    ("strike_shifters_peak", "Sink peak after a strike", "0.21 pC, worst shifter or mirror node", TRANSISTORS),
    ("snacc_worst_ratio", "Worst pb peak, hardened over disabled", "0.21 pC, every core node", TRANSISTORS),
    ("snacc_worst_ratio_ladder", "Worst pb peak, hardened over disabled", "0.21 pC, every ladder node",
     TRANSISTORS),
    ("snacc_worst_ratio_shifters", "Worst pb peak, hardened over disabled", "0.21 pC, every shifter and mirror node",
     TRANSISTORS),
    ("snacc_peak_ratio", "pb peak, hardened over cancellation disabled", "0.21 pC, both orders, worst pair on pb", TRANSISTORS),
    ("snacc_time_ratio", "pb time outside 10%, hardened over disabled", "0.21 pC, both orders, worst pair on pb", TRANSISTORS),
    ("snacc_peak_ratio_041", "pb peak, hardened over cancellation disabled", "0.41 pC, both orders, worst pair on pb", TRANSISTORS),
    ("snacc_time_ratio_041", "pb time outside 10%, hardened over disabled", "0.41 pC, both orders, worst pair on pb", TRANSISTORS),
    ("iq", "Quiescent current", "both supplies, without the sink currents", TRANSISTORS),
    ("noise", "Output noise of one sink", "1 Hz to 100 kHz, relative to 10 uA, .noise", TRANSISTORS),
    ("model", "Model against transistors, trimmed current", "-40 to 85 C, 3.0 to 3.6 V", "model and transistors"),
    ("trim_toggle", "Wrong level-shifter outputs", "both ramps without vddd, every bit both ways, vdd 3.6 V",
     TRANSISTORS),
    ("logic_bench", "Failed checks of the register's bench", "RTL and synthesised netlist, Icarus", "logic"),
    ("logic_reset", "Unknown outputs after reset", "Icarus", "logic"),
    ("flow_violations", "Routing and DRC violations", "routed register", "routed layout"),
    ("flow_setup_slow", "Setup slack, slow corner", "50 MHz, 5% derate", "routed layout"),
    ("flow_hold_fast", "Hold slack, fast corner", "50 MHz, 5% derate", "routed layout"),
]


def number(value):
    return f"{value:.3g}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    text = " and ".join(parts) + unit if parts else "reported"
    return text + (" (stretch)" if row.get("stretch") and parts else "")


def worst(row, values):
    """The value nearest its limit: the least under a lower limit alone, else the largest magnitude."""
    if "min" in row and "max" not in row:
        return min(values)
    if "max" in row and "min" not in row:
        return max(values)
    return max(values, key=abs)


def verdict(row, values):
    if "min" not in row and "max" not in row:
        return ""
    inside = all(row.get("min", value) <= value <= row.get("max", value) for value in values)
    return "met" if inside else "**missed**"


def limits(configs):
    """Every [[spec]] row of the configurations and the files that they include."""
    found = {}
    for config in configs:
        data = tomllib.loads(config.read_text())
        included = data.get("include", [])
        for path in [included] if isinstance(included, str) else included:
            found |= limits([ROOT / path])
        found |= {row["name"]: row for row in data.get("spec", [])}
    return found


def read_values(paths):
    """Values of every row by corner, from the sign-off's values.csv files."""
    values = {}
    for path in paths:
        try:
            with open(path, newline="") as handle:
                rows = list(csv.DictReader(handle))
        except OSError as error:
            raise SystemExit(f"characteristics: {path}: {error.strerror}")
        if not rows or set(rows[0]) < {"row", "where", "value", "unit"}:
            raise SystemExit(f"characteristics: {path} is not a table of row, where and value")
        for row in rows:
            corner = re.split(r"[ ,]", row["where"])[0]
            try:
                value = float(row["value"])
            except ValueError:
                raise SystemExit(f"characteristics: {path}: {row['row']} at {row['where']} is not a number")
            values.setdefault(row["row"], {}).setdefault(corner, []).append(value)
    return values


def table(values, rows):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 24 24 8 8 8 12 6 10", "",
             "   * - Parameter", "     - Conditions", "     - Min", "     - Typ (tt)", "     - Max", "     - Limit",
             "     - Result", "     - From"]
    for name, parameter, conditions, source in ROWS:
        if name not in values:
            raise SystemExit(f"characteristics: the run has no values of {name}")
        if name not in rows:
            raise SystemExit(f"characteristics: no limit of {name}")
        found = values[name]
        every = [value for corner in found.values() for value in corner]
        single = not rows[name].get("samples") or rows[name].get("statistic")
        typ = number(worst(rows[name], found["tt"])) if "tt" in found and single else ""
        corners = ", ".join(corner for corner in CORNERS if corner in found)
        where = f"{conditions}; {corners}" if source in (TRANSISTORS, "model and transistors") else conditions
        unit = rows[name].get("unit", "")
        lines += [f"   * - {parameter}{f' ({unit})' if unit else ''}", f"     - {where}",
                  f"     - {number(min(every))}", f"     - {typ}", f"     - {number(max(every))}",
                  f"     - {limit_text(rows[name])}", f"     - {verdict(rows[name], every)}", f"     - {source}"]
    return lines


# RADIATION
PAIRS = [("pb_c", "core", "p+ drains on pb (MP4, MP11), 70% on pb"),
         ("pb_c", "partner", "their partners' p+ drains on c, 70% on c"),
         ("pb_d", "core", "n+ drains on pb (MN2, MN8), 70% on pb"),
         ("pb_d", "partner", "their partners' n+ drains on d, 70% on d")]
CHARGES = [("", "0.21"), ("041", "0.41")]
PARTS = ["strike", "strike_ladder", "strike_shifters"]


def printed(path, names):
    """Figures printed as 'name = number' in a bench's log, each exactly once."""
    try:
        return measure.printed_figures(path.read_text(), names)
    except OSError as error:
        raise SystemExit(f"characteristics: {path}: {error.strerror}")
    except ValueError as error:
        raise SystemExit(f"characteristics: {path}: {error}")


def drain_table(spec):
    """pb after a strike on each guarded pair in both orders, hardened and with the cancellation disabled."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Strike centred on", "     - Charge (pC)"]
    lines += [f"     - {corner}" for corner in CORNERS]
    figures = {}
    for corner in CORNERS:
        names = [f"{pair}_{order}_{state}_{kind}{suffix}_{unit}" for pair, order, _ in PAIRS for suffix, _ in CHARGES
                 for state in ("hardened", "disabled") for kind, unit in (("peak", "mv"), ("outside", "ns"))]
        figures[corner] = printed(spec / "snacc" / corner / "post.log", names)
    for pair, order, label in PAIRS:
        for suffix, charge in CHARGES:
            lines += [f"   * - {label}", f"     - {charge}"]
            for corner in CORNERS:
                f = figures[corner]
                key = f"{pair}_{order}"
                lines.append(f"     - {number(f[f'{key}_hardened_peak{suffix}_mv'])} / "
                             f"{number(f[f'{key}_disabled_peak{suffix}_mv'])} mV, "
                             f"{number(f[f'{key}_hardened_outside{suffix}_ns'])} / "
                             f"{number(f[f'{key}_disabled_outside{suffix}_ns'])} ns")
    return lines


def worst_table(spec):
    """The worst strike over every part of the campaign, hardened and bare, at every corner: the sinks'
    peak and time outside 5%, and pb's peak."""
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Circuit", "     - Charge (pC)"]
    lines += [f"     - {corner}" for corner in CORNERS]
    names = [f"{prefix}{figure}{suffix}_{unit}" for prefix in ("", "bare_") for suffix, _ in CHARGES
             for figure, unit in (("peak", "pct"), ("outside", "ns"), ("pb_peak", "mv"))]
    rows = {}
    for corner in CORNERS:
        parts = [printed(spec / part / corner / "command.log", names) for part in PARTS]
        rows[corner] = {name: max(part[name] for part in parts) for name in names}
    for prefix, label in (("", "hardened"), ("bare_", "cancellation disabled")):
        for suffix, charge in CHARGES:
            lines += [f"   * - {label}", f"     - {charge}"]
            for corner in CORNERS:
                f = rows[corner]
                lines.append(f"     - {number(f[f'{prefix}peak{suffix}_pct'])}%, "
                             f"{number(f[f'{prefix}outside{suffix}_ns'])} ns, "
                             f"pb {number(f[f'{prefix}pb_peak{suffix}_mv'])} mV")
    return lines


# MODEL AND TRIM
# The model's own figures beside the transistors', from the model bench's log at each corner
MODEL_ROWS = [
    ("Largest difference in the trimmed current (%)", "err_pct", None),
    ("Drift (%)", "model_drift_pct", "transistor_drift_pct"),
    ("Untrimmed error (%)", "model_untrimmed_pct", "transistor_untrimmed_pct"),
    ("Mean trim step over the codes inside the fits (%)", "model_step_pct", "transistor_step_pct"),
    ("Noise, 1 Hz to 100 kHz (% rms)", "model_noise_pct", "transistor_noise_pct"),
]


def bench_log(spec, bench, corner):
    try:
        return plots.corner_run([spec], bench, corner) / "command.log"
    except plots.PlotError as error:
        raise SystemExit(f"characteristics: {error}")


def model_table(spec):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Figure, model / transistors"]
    lines += [f"     - {corner}" for corner in CORNERS]
    names = [name for _, *pair in MODEL_ROWS for name in pair if name]
    figures = {corner: printed(bench_log(spec, "model", corner), names) for corner in CORNERS}
    for label, model, transistors in MODEL_ROWS:
        lines.append(f"   * - {label}")
        for corner in CORNERS:
            f = figures[corner]
            cell = number(f[model]) if transistors is None else f"{number(f[model])} / {number(f[transistors])}"
            lines.append(f"     - {cell}")
    return lines


def codes_of(path):
    """The production code that the product bench picked, printed once as 'code = N'."""
    try:
        found = re.findall(r"(?m)^code = (\d+)$", path.read_text())
    except OSError as error:
        raise SystemExit(f"characteristics: {path}: {error.strerror}")
    if len(found) != 1:
        raise SystemExit(f"characteristics: {path} prints {len(found)} production codes, not one")
    return int(found[0])


def trim_paragraph(spec, values):
    """The trim range at tt, the untrimmed spread of the corners and the production codes."""
    ends = (0, measure.RESET_CODE, 63)
    currents = printed(bench_log(spec, "trim", "tt"), [f"mean_ua_code{code:02d}" for code in ends])
    low, reset, high = (currents[f"mean_ua_code{code:02d}"] for code in ends)
    spread = [value for corner in values["untrimmed"].values() for value in corner]
    steps = [value for corner in values["trim_step"].values() for value in corner]
    codes = [codes_of(bench_log(spec, "product", corner)) for corner in CORNERS]
    corners = ", ".join(CORNERS[:-1]) + f" and {CORNERS[-1]}"
    picked = ", ".join(str(code) for code in codes[:-1]) + f" and {codes[-1]}"
    return [
        f"At tt the trim bench reads {low:.2f} uA at code 0 and {high:.2f} uA at code 63 against {reset:.2f} uA "
        f"at code {measure.RESET_CODE}, so the codes correct an untrimmed error from {(reset / high - 1) * 100:+.1f}% to "
        f"{(reset / low - 1) * 100:+.1f}%, while the corners' untrimmed error lies between {min(spread):+.1f}% and "
        f"{max(spread):+.1f}%. The largest step is {min(steps):.2f} to {max(steps):.2f}%. At {corners} the "
        f"production routine picks codes {picked}.",
    ]


# TOTAL DOSE
# Rows of the total-dose configuration at both of its corners, beside the same corner without the dose
DOSE_CORNERS = [("tid_fast_hot", "fast_hot"), ("tid_slow_cold", "slow_cold")]
DOSE_ROWS = [
    ("dose_nmos_shift_fast", "NMOS threshold shift (V)", "20u/2u at 1 V, against the corner without it"),
    ("dose_nmos_shift_slow", "NMOS threshold shift (V)", "20u/2u at 1 V, against the corner without it"),
    ("dose_pmos_shift", "PMOS threshold magnitude shift (V)", "20u/4u at 1 V, against the corner without it"),
    ("untrimmed", "Untrimmed error (%)", "reset code, 27 C, 3.3 V"),
    ("trim_error", "Re-trimmed error (%)", "best code, 27 C, 3.3 V"),
    ("trim_error_mc", "Re-trimmed error over mismatch (%)", "27 C, 3.3 V, mismatch samples"),
    ("trim_step", "Largest trim step (%)", "all 64 codes, 27 C, 3.3 V"),
    ("trim_step_mc", "Largest trim step over mismatch (%)", "27 C, 3.3 V, mismatch samples"),
    ("drift", "Drift after the re-trim (%)", "-40 to 85 C, 3.0 to 3.6 V"),
    ("main_corners", "Error after the production routine (%)", "corner's own temperature and supply"),
    ("model", "Model against transistors (%)", "trimmed current, -40 to 85 C"),
    ("zero_state", "Core current without start-up (uA)", "vdd 0 to 3.6 V and back"),
    ("zero_state_pull", "Pull of the zero state (nA)", "open loop, least of own supply and 3.6 V"),
    ("zero_state_barrier", "Barrier of the zero state (V)", "open loop, least of own supply and 3.6 V"),
    ("startup_dc", "Core current with start-up (uA)", "reset code, least from 3.0 to 3.6 V"),
    ("ramp_5us", "Settling after a 5 us ramp (us)", "reset code"),
    ("ramp_1ms", "Settling after a 1 ms ramp (us)", "reset code"),
    ("loop_pm", "Loop phase margin (deg)", "codes 0, 28, 63 and the trimmed code"),
    ("loop_dc_gain", "DC loop gain (dB)", "codes 0, 28, 63 and the trimmed code"),
    ("compliance", "Output change over the column voltage (%)", "0.5 to 2.8 V"),
    ("trim_toggle", "Wrong level-shifter outputs", "both ramps without vddd, every bit both ways, vdd 3.6 V"),
    ("shifter_strike_stuck", "Struck shifter latches left flipped", "0.41 pC on every latch node, 3.0 and 3.6 V"),
    ("iq", "Quiescent current (uA)", "both supplies"),
]


def dose_cell(row, found, corner):
    if corner not in row.get("corners", [corner]):
        return "(other corner)"
    if corner not in found:
        return "not sampled" if row.get("samples") else "no value"
    values = found[corner]
    cell = number(worst(row, values)) if len(values) == 1 else f"{number(min(values))} to {number(max(values))}"
    if row.get("samples"):
        cell += f" ({len(values)} samples)"
    return cell + ("" if verdict(row, values) in ("met", "") else " (missed)")


def dose_table(values, rows, locked):
    """Every row of the total-dose configuration at both corners, and the untrimmed error beside the
    same corner without the dose."""
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: 30 30 12 14 14", "",
             "   * - Parameter", "     - Conditions", "     - Limit"]
    lines += [f"     - {corner}" for corner, _ in DOSE_CORNERS]
    for name, parameter, conditions in DOSE_ROWS:
        if name not in rows:
            raise SystemExit(f"characteristics: no limit of {name} in the total-dose configuration")
        found = values.get(name, {})
        lines += [f"   * - {parameter}", f"     - {conditions}", f"     - {limit_text(rows[name])}"]
        lines += [f"     - {dose_cell(rows[name], found, corner)}" for corner, _ in DOSE_CORNERS]
    lines += ["   * - Dose shift of the untrimmed error (points of %)", "     - reset code, 27 C, 3.3 V, "
              "less the same corner without the dose", "     - reported"]
    for corner, bare in DOSE_CORNERS:
        dosed, undosed = values.get("untrimmed", {}).get(corner), locked.get("untrimmed", {}).get(bare)
        lines.append(f"     - {number(dosed[0] - undosed[0])}" if dosed and undosed else "     - not run")
    return lines


def dose_codes(spec):
    """The codes that the production routine picks at the total-dose corners, and the dose shift at the
    reset code that the model predicts beside the transistors'."""
    picked = [f"{codes_of(bench_log(spec, 'product', corner))} at {corner}" for corner, _ in DOSE_CORNERS]
    names = ["model_dose_shift_pct", "transistor_dose_shift_pct"]
    shifts = [(corner, printed(bench_log(spec, "model", corner), names)) for corner, _ in DOSE_CORNERS]
    said = " and ".join(f"{number(found[names[0]])}% against {number(found[names[1]])}% at {corner}"
                        for corner, found in shifts)
    return [f"The production routine picks code {picked[0]} and code {picked[1]}. From the block runs at each "
            f"total-dose corner the model predicts a dose shift of the current at the reset code, 27 C and 3.3 V, "
            f"of {said} (transistors, the same circuit powered up with the kit's flat-band factors)."]


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=ROOT / "build" / "signoff",
                        help="folder of the sign-off runs, holding welmir/, bias_core/ and dose/")
    parser.add_argument("--run-name", required=True, help="the run that made the values, named in the output")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "tables", help="folder of the tables")
    parser.add_argument("--only", help="these tables alone, with commas between them (dose.rst, trim.rst, ...)")
    options = parser.parse_args(arguments)

    values = read_values([options.runs / name / "spec" / "values.csv" for name in ("welmir", "bias_core")])
    rows = limits([ROOT / "signoff" / "welmir.toml", ROOT / "signoff" / "bias_core.toml"])
    header = [f".. Generated by doc/characteristics.py from the values of {options.run_name}. Do not edit.", ""]
    spec = options.runs / "welmir" / "spec"
    dose_spec = options.runs / "dose" / "spec"
    makers = {"electrical.rst": lambda: table(values, rows), "drains.rst": lambda: drain_table(spec),
              "worst.rst": lambda: worst_table(spec), "model.rst": lambda: model_table(spec),
              "trim.rst": lambda: trim_paragraph(spec, values),
              "dose.rst": lambda: dose_table(read_values([dose_spec / "values.csv"]), limits([ROOT / "signoff" / "dose.toml"]),
                                             values) + [""] + dose_codes(dose_spec)}
    wanted = options.only.split(",") if options.only else list(makers)
    unknown = [name for name in wanted if name not in makers]
    if unknown:
        parser.error(f"unknown tables {', '.join(unknown)}")
    tables = {name: makers[name]() for name in wanted}
    options.output.mkdir(parents=True, exist_ok=True)
    for name, lines in tables.items():
        (options.output / name).write_text("\n".join(header + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
