#!/usr/bin/env python3
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import welmir_model as wm  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/welmir.toml"
CORNERS = ["tt", "slow_cold", "fast_hot"]
RUNS = ROOT / "build/signoff/welmir.sim.model/spec/model"
KEPT = ROOT / "build/records"
OUTPUT = ROOT / "doc/records"
TEMPERATURES = sorted(set(range(-40, 86, 5)) | {27})
SUPPLIES = [3.0, 3.3, 3.6]
FREQUENCIES = np.geomspace(*wm.BAND, 51)


def command(corner):
    return f"signoff sim {CONFIG} model --corner {corner}"


def parameters(corner, reuse):
    """The model's parameters at a corner, from a fresh run of the model bench unless reuse finds a kept copy."""
    kept = KEPT / f"model_{corner}.json"
    if reuse and kept.is_file():
        return wm.Model.load(kept)
    done = subprocess.run(command(corner).split(), cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{command(corner)} failed:\n{done.stdout}{done.stderr}")
    found = RUNS / corner / "model.json"
    if not found.is_file():
        raise RuntimeError(f"{command(corner)} left no {found}")
    KEPT.mkdir(parents=True, exist_ok=True)
    shutil.copy(found, kept)
    return wm.Model.load(kept)


def origin(corner):
    return f"# model/records.py from the parameters of `{command(corner)}` (model figures, not transistors)"


# RECORDS

def currents(model, corner):
    lines = [origin(corner), "temp_c,supply_v," + ",".join(f"code{code}_ua" for code in range(wm.CODES)) + ",in_fit"]
    for temp in TEMPERATURES:
        for supply in SUPPLIES:
            values = [model.current(code, temp, supply) * 1e6 for code in range(wm.CODES)]
            inside = all(model.in_range(code, temp, supply) for code in range(wm.CODES))
            lines.append(f"{temp},{supply:g}," + ",".join(f"{value:.5f}" for value in values) + f",{int(inside)}")
    return lines


def best_code(model):
    errors = [abs(model.current(code, wm.REFERENCE_TEMP) / wm.REFERENCE_CURRENT - 1) for code in range(wm.CODES)]
    return int(np.argmin(errors))


def noise(model, corner, code):
    lines = [origin(corner), f"# sink noise at code {code}, 27 C and 3.3 V",
             "frequency_hz,core_a_per_rthz,chain_a_per_rthz,total_a_per_rthz"]
    core, chain, transfer = model.noise_terms(code, wm.REFERENCE_TEMP)
    for frequency in FREQUENCIES:
        through = transfer["gain"] ** 2 / (1 + (frequency / transfer["corner"]) ** 2)
        core_part = through * wm.spectrum(core["white"], core["flicker"], core["exponent"], frequency)
        chain_part = wm.spectrum(chain["white"], chain["flicker"], chain["exponent"], frequency)
        lines.append(f"{frequency:.5g},{np.sqrt(core_part):.4e},{np.sqrt(chain_part):.4e},"
                     f"{np.sqrt(core_part + chain_part):.4e}")
    return lines


def summary_row(model, corner):
    code = best_code(model)
    errors = [(model.current(code, temp, supply) / wm.REFERENCE_CURRENT - 1) * 100
              for temp in TEMPERATURES for supply in SUPPLIES]
    reference = model.current(code, wm.REFERENCE_TEMP)
    drifts = [abs(model.current(code, temp, supply) / reference - 1) * 100
              for temp in TEMPERATURES for supply in SUPPLIES]
    untrimmed = (model.current(wm.RESET_CODE, wm.REFERENCE_TEMP) / wm.REFERENCE_CURRENT - 1) * 100
    trimmed = (reference / wm.REFERENCE_CURRENT - 1) * 100
    first, last = model.fitted_span()
    return (f"{corner},{code},{untrimmed:.3f},{trimmed:.3f},{min(errors):.3f},"
            f"{max(errors):.3f},{max(drifts):.3f},{(model.step(first=first, last=last) - 1) * 100:.3f},"
            f"{first}-{last},{model.noise_pct(code, wm.REFERENCE_TEMP):.4f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the model's long records under doc/records.")
    parser.add_argument("--reuse", action="store_true", help="take the parameters kept in build/records")
    options = parser.parse_args(arguments)
    try:
        OUTPUT.mkdir(parents=True, exist_ok=True)
        summary = ["# model/records.py from the parameters of `" + "`, `".join(map(command, CORNERS)) +
                   "` (model figures, not transistors)",
                   "# error from 10 uA at the best code over -40 to 85 C (5 C steps and 27 C) at 3.0, 3.3 and 3.6 V",
                   "# mean step over the codes whose core current at 27 C and 3.3 V lies inside the fits",
                   "corner,best_code,untrimmed_pct,trimmed_pct,least_error_pct,greatest_error_pct,drift_pct,"
                   "step_pct,step_codes,noise_pct"]
        for corner in CORNERS:
            model = parameters(corner, options.reuse)
            (OUTPUT / f"model_currents_{corner}.csv").write_text("\n".join(currents(model, corner)) + "\n")
            (OUTPUT / f"model_noise_{corner}.csv").write_text("\n".join(noise(model, corner, best_code(model))) + "\n")
            summary.append(summary_row(model, corner))
        (OUTPUT / "model_summary.csv").write_text("\n".join(summary) + "\n")
    except (RuntimeError, ValueError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary))
    return 0


if __name__ == "__main__":
    sys.exit(main())
