#!/usr/bin/env python3
import concurrent.futures
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import welmir_model as wm  # noqa: E402
from blocks import deck, measure  # noqa: E402
import tempco  # noqa: E402
import trim  # noqa: E402

PROCESSES = 3
REFERENCE = (wm.REFERENCE_TEMP, wm.REFERENCE_SUPPLY)
PARAMETERS = "model.json"
LEAST_CURRENT = 3e-6  # A: the gate fit starts here
MOST_CURRENT = 40e-6  # A: the top code at slow_cold carries about 29 uA
LEAST_HEADROOM = 0.5  # V across MP3, below which the point is left out of the fits


# TRANSISTORS
# The whole circuit, as the tempco bench runs it: all codes at 27 C and 3.3 V for the best code,
# then one power-up transient per temperature that steps the supply at that code.

def reference_corner(where):
    return dict(where, vdd=REFERENCE[1])


def code_sweep(where, folder):
    steps = [(code, REFERENCE[1]) for code in range(wm.CODES)]
    records = trim.run_schedule(reference_corner(where), folder, "codes", steps, list(range(wm.CODES)),
                                "model: mean sink current at every code at 27 C and 3.3 V", temp=REFERENCE[0])
    return deck.means(records, range(wm.CODES))


def temperature_run(where, folder, code, temp):
    steps = [(code, supply) for supply in tempco.SUPPLIES]
    keys = [tempco.point_key(code, temp, supply) for supply in tempco.SUPPLIES]
    records = trim.run_schedule(reference_corner(where), folder, f"temp{temp:g}", steps, keys,
                                f"model: every sink at {temp:g} C over the supply at code {code}", temp=temp)
    return dict(zip(keys, deck.means(records, keys)))


def noise_run(where, folder, code):
    """rms noise of sink 0 from 1 Hz to 100 kHz by .noise on the whole circuit, in percent of its current."""
    # From pb alone the operating point fell back to a transient at cold_high, so every node is seeded
    # from a power-up at the same code, temperature and supply.
    seeds = deck.power_up_seeds(reference_corner(where), folder, code, temp=REFERENCE[0])
    text = deck.frame("model: output noise of sink 0 at the best code", reference_corner(where), code=code,
                      seeds={f"xdut.{net}": f"{volts:.6g}" for net, volts in seeds.items()},
                      supplies=(f"dc {REFERENCE[1]:g} ac 1", "dc {vddd}"))
    text += ".option sparse\nhsense sensed 0 v.xcols.vm0 1\n"
    steps = [f"option temp = {REFERENCE[0]:g}", "op", "wrdata whole_sink.txt i(v.xcols.vm0)",
             "noise v(sensed) vsupply dec 20 1 100k", "let total = onoise_total", 'echo "noise_total sink0 $&total"']
    log = deck.run(text + blocks.control(steps), folder, "whole_noise")
    current = blocks.read_point(folder / "whole_sink.txt")[0]
    if current < deck.LEAST_CORE:
        raise deck.BenchError(f"sink 0 carries {current * 1e6:.3g} uA in the noise run, so the core is off")
    total = measure.read_records(log, "noise_total", 1).get("sink0", [0.0])[0]
    if not total > 0:
        raise deck.BenchError("the noise run printed no positive total")
    return total / current * 100


def dose_run(where, folder):
    """Mean sink current at the reset code at 27 C and 3.3 V with the corner's dose, then without it.

    Both power-ups are in one deck, as the trim bench steps its codes, with the factors put back to
    the kit's value between them.
    """
    corner = reference_corner(where)
    supply, pins = trim.schedule_sources([(wm.RESET_CODE, REFERENCE[1])], corner["vdd"], corner["vddd"])
    text = deck.frame("model: every sink at the reset code at 27 C and 3.3 V with the corner's dose and without it",
                      corner, seeds={}, pins=pins, supplies=(supply, "dc {vddd}"))
    steps = [f"option temp = {REFERENCE[0]:g}"] + trim.control_steps(["dose"]) + blocks.restore_factors()
    steps += [f"option temp = {REFERENCE[0]:g}"] + trim.control_steps(["bare"])
    log = deck.run(text + ".control\n" + "\n".join(steps) + "\n.endc\n.end\n", folder, "dose")
    return deck.means(measure.read_records(log, "step", deck.SINKS), ["dose", "bare"])


def threshold_run(where, folder):
    return blocks.read_shifts(deck.run(blocks.threshold_deck(where), folder, "thresholds"))


# BLOCKS

def core_runs(where, folder, temps, top, column_sweep):
    deck.run(blocks.core_deck(where, temps, top, column_sweep), folder, f"core_{top}_{temps[0]:g}".replace("-", "m"))
    found = blocks.read_core(folder, temps, top)
    return found, blocks.read_column(folder) if column_sweep else None


def ladder_run(where, folder, codes):
    deck.run(blocks.ladder_deck(where, codes), folder, f"ladder{codes[0]}")


def noise_runs(where, folder):
    deck.run(blocks.core_noise_deck(where), folder, "core_noise")
    voltages, spectra = blocks.read_core_noise(folder)
    deck.run(blocks.chain_noise_deck(where, voltages), folder, "chain_noise")
    return spectra, blocks.read_chain_noise(folder)


# FITS

def usable(table, supply):
    """Rows of one core sweep that the fits take: rising current inside the gate fit's span, MP3 saturated."""
    current, headroom = table[:, 0], supply - table[:, 2]
    rising = np.concatenate([[True], np.diff(current) > 0])
    keep = rising & (current >= LEAST_CURRENT) & (current <= MOST_CURRENT) & (headroom >= LEAST_HEADROOM)
    if keep.sum() < 5:
        raise deck.BenchError(f"only {keep.sum()} points of a core sweep at {supply:g} V are usable")
    return table[keep]


def fit_core(core, top):
    """The core fit of the string with its top at code top."""
    temps = sorted({temp for temp, _ in core})
    rows = {(temp, supply): usable(core[(temp, supply)], supply) for temp, supply in core}

    reference = [(temp, rows[(temp, REFERENCE[1])]) for temp in temps]
    currents = np.concatenate([table[:, 0] for _, table in reference])
    gate, worst = wm.fit_gate(currents, np.concatenate([[temp] * len(table) for temp, table in reference]),
                              np.concatenate([table[:, 1] for _, table in reference]))

    shift_rows = []
    for temp in temps:
        base = rows[(temp, REFERENCE[1])]
        for supply in blocks.SUPPLIES:
            if supply == REFERENCE[1]:
                continue
            other = rows[(temp, supply)]
            inside = (base[:, 0] >= other[0, 0]) & (base[:, 0] <= other[-1, 0])
            moved = np.interp(np.log(base[inside, 0]), np.log(other[:, 0]), other[:, 1])
            shift_rows += [(current, temp, shift, supply)
                           for current, shift in zip(base[inside, 0], moved - base[inside, 1])]
    line = wm.fit_line(*map(list, zip(*shift_rows)))

    ratio = []
    for supply in blocks.SUPPLIES:
        tables = [(temp, rows[(temp, supply)]) for temp in temps]
        ratio.append(wm.fit_ratio(np.concatenate([table[:, 0] for _, table in tables]),
                                  np.concatenate([[temp] * len(table) for temp, table in tables]),
                                  np.concatenate([table[:, 4] / table[:, 0] for _, table in tables])))
    return {"top": top, "gate": gate, "line": line, "range": [float(currents.min()), float(currents.max())],
            "ratio": ratio, "gate_residual_mv": worst * 1e3}


def fit_column(column):
    voltage, current = column
    near = (voltage >= 1.0) & (voltage <= 2.0)
    if near.sum() < 3:
        raise deck.BenchError("the column sweep has too few points near 1.5 V")
    slope, intercept = np.polyfit(voltage[near], current[near], 1)
    return float(slope / (slope * wm.COLUMN + intercept))


def fit_ladder(ladder):
    temps = ladder["temps"]
    high = wm.fit_drift(temps, ladder["rhigh"])
    low = wm.fit_drift(temps, ladder["rppd"])
    relative = ladder["sweep"] / ladder["taps"][None, :]
    share = wm.fit_share(temps, relative, high, low)
    blend = wm.blend_drift(share, high, low, temps)
    residual = float(np.max(np.abs(relative / blend[:, None] - 1)) * 100)
    return {"resistance": [float(value) for value in ladder["taps"]], "share": share, "rhigh": high, "rppd": low,
            "x_resistance": [float(value) for value in ladder["x"]], "fit_residual_pct": residual}


def fit_noise(core_spectra, chain):
    grids = {part: {key: [] for key in ("white", "flicker", "exponent")} for part in ("core", "chain")}
    grids["transfer"] = {"gain": [], "corner": []}
    for temp in blocks.NOISE_TEMPERATURES:
        rows = {part: {key: [] for key in grids[part]} for part in grids}
        for code in blocks.NOISE_CODES:
            for part, (frequency, density) in (("core", core_spectra[(temp, code)]), ("chain", chain[(temp, code)][2])):
                for key, value in wm.fit_spectrum(frequency, density).items():
                    rows[part][key].append(value)
            for key, value in wm.fit_pole(*chain[(temp, code)][1]).items():
                rows["transfer"][key].append(value)
        for part in grids:
            for key in grids[part]:
                grids[part][key].append(rows[part][key])
    return dict(grids, temps=blocks.NOISE_TEMPERATURES, codes=blocks.NOISE_CODES)


# FIGURES

def worst_error_pct(rows):
    """Largest difference of the model from the transistors over the points, in percent."""
    if not rows:
        raise ValueError("no points to compare the model with")
    errors = []
    for temp, supply, predicted, measured in rows:
        if not (np.isfinite(predicted) and np.isfinite(measured)) or measured <= 0:
            raise ValueError(f"no usable current at {temp:g} C and {supply:g} V")
        errors.append(abs(predicted / measured - 1))
    return max(errors) * 100


# MAIN

def main():
    try:
        if (deck.CODES, measure.RESET_CODE) != (wm.CODES, wm.RESET_CODE):
            raise deck.BenchError(f"the benches take {deck.CODES} codes with reset code {measure.RESET_CODE}, "
                                  f"the model {wm.CODES} with {wm.RESET_CODE}")
        where = deck.corner()
        folder = where["folder"] / "model"
        factors = blocks.dose_factors(where["header"])
        halves = (blocks.TEMPERATURES[:4], blocks.TEMPERATURES[4:])
        with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
            codes = pool.submit(code_sweep, where, folder)
            for run in [pool.submit(ladder_run, where, folder, group) for group in blocks.ladder_groups()]:
                run.result()
            ladder_data = blocks.read_ladder(folder)
            tops = blocks.fitted_tops(blocks.string_tops(ladder_data["x"]))
            strings = {top: [pool.submit(core_runs, where, folder, half, top, top == 0 and half is halves[1])
                             for half in halves] for top in tops}
            noise = pool.submit(noise_runs, where, folder)
            if factors:
                shifts = pool.submit(threshold_run, where, folder)
                dose = pool.submit(dose_run, where, folder)
            currents = codes.result()
            best = measure.trim_figures(currents)["best_code"]
            runs = [pool.submit(temperature_run, where, folder, best, temp) for temp in tempco.TEMPERATURES]
            whole_noise = pool.submit(noise_run, where, folder, best)
            points = {}
            for run in runs:
                points |= run.result()
            transistor_noise = whole_noise.result()
            cores = {top: cold.result()[0] | warm.result()[0] for top, (cold, warm) in strings.items()}
            column = strings[0][1].result()[1]
            core_spectra, chain = noise.result()
            shift_n, shift_p, transistor_shift = 0.0, 0.0, 0.0
            if factors:
                shift_n, shift_p = shifts.result()
                dosed, bare = dose.result()
                transistor_shift = (dosed / bare - 1) * 100

        parameters = {
            "corner": {name: os.environ.get(f"SIGNOFF_{name.upper()}", "") for name in
                       ("corner", "process", "res", "cap")} | {"factors": factors},
            "ladder": fit_ladder(ladder_data),
            "core": {"strings": [fit_core(cores[top], top) for top in tops]},
            "chain": {"supplies": blocks.SUPPLIES, "column": fit_column(column)},
            "noise": fit_noise(core_spectra, chain),
        }
        (where["folder"] / PARAMETERS).write_text(json.dumps(parameters, indent=1) + "\n")
        model = wm.Model(parameters)

        rows = []
        for temp in tempco.TEMPERATURES:
            for supply in tempco.SUPPLIES:
                if not model.in_range(best, temp, supply):
                    raise deck.BenchError(f"at {temp:g} C and {supply:g} V the model's core current lies outside "
                                          "the currents that its gate fit saw")
                measured = points[tempco.point_key(best, temp, supply)]
                rows.append((temp, supply, model.current(best, temp, supply), measured))
        if not model.in_range(wm.RESET_CODE, *REFERENCE, shift_n=-shift_n):
            raise deck.BenchError("without the corner's threshold shifts the model's core current at the reset code "
                                  "lies outside the currents that its gate fit saw")
        # The step figures span only the codes inside the fits. At tid_slow_cold the core carries over
        # 25 uA from code 46 on, where MP3 has under 0.5 V of headroom and the fits take no points, and
        # at tid_fast_hot it carries under 3 uA below code 8.
        first, last = model.fitted_span()
        reference_model = model.current(best, *REFERENCE)
        reference_measured = points[tempco.point_key(best, *REFERENCE)]
        figures = {
            "err_pct": worst_error_pct(rows),
            "model_drift_pct": max(abs(predicted / reference_model - 1) for *_, predicted, _ in rows) * 100,
            "transistor_drift_pct": max(abs(measured / reference_measured - 1) for *_, measured in rows) * 100,
            "model_untrimmed_pct": (model.current(wm.RESET_CODE, *REFERENCE) / measure.TARGET - 1) * 100,
            "transistor_untrimmed_pct": (currents[wm.RESET_CODE] / measure.TARGET - 1) * 100,
            "model_noise_pct": model.noise_pct(best, REFERENCE[0]),
            "transistor_noise_pct": transistor_noise,
            "model_step_pct": (model.step(first=first, last=last) - 1) * 100,
            "transistor_step_pct": ((currents[last] / currents[first]) ** (1 / (last - first)) - 1) * 100,
            "step_first_code": first,
            "step_last_code": last,
            "model_rhigh_share": parameters["ladder"]["share"],
            "nmos_shift_v": shift_n,
            "pmos_shift_v": shift_p,
            "model_dose_shift_pct": model.dose_shift_pct(shift_n, shift_p),
            "transistor_dose_shift_pct": transistor_shift,
        }
    except (deck.BenchError, ValueError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"best_code = {best}")
    print("strings on x from codes " + " ".join(map(str, tops)))
    for temp, supply, predicted, measured in rows:
        print(f"point {temp:g} {supply:g} model {predicted * 1e6:.5f} uA transistors {measured * 1e6:.5f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
