#!/usr/bin/env python3
import concurrent.futures
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import measure  # noqa: E402
import trim  # noqa: E402

TEMPERATURES = [-40, -10, 27, 55, 85]
SUPPLIES = [3.0, 3.3, 3.6]
REFERENCE = (27, 3.3)
PROCESSES = 3


def point_key(code, temp, vdd):
    return f"{code}/{temp:g}/{vdd:g}"


# TEMPERATURE RUNS
# Each temperature is one power-up transient that steps the codes and, within each code, the
# supply. No point rests on an operating point, which at cold_high fell back to a transient that
# left the filter unsettled.

def temperature_run(where, folder, codes, temp):
    steps = [(code, vdd) for code in codes for vdd in SUPPLIES]
    keys = [point_key(code, temp, vdd) for code, vdd in steps]
    title = f"tempco: every sink at {temp:g} C over the supply at codes {' '.join(map(str, codes))}"
    return trim.run_schedule(where, folder, f"temp{temp:g}", steps, keys, title, temp=temp)


def drift(sinks, code):
    keys = [point_key(code, temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]
    return measure.drift_pct([sinks[key] for key in keys], sinks[point_key(code, *REFERENCE)]), keys


def main():
    try:
        where = deck.corner()
        if abs(where["temp"] - REFERENCE[0]) > 0.01 or abs(where["vdd"] - REFERENCE[1]) > 1e-6:
            raise deck.BenchError(f"the trim is taken at {REFERENCE[0]} C and {REFERENCE[1]} V, "
                                  f"not at {where['temp']:g} C and {where['vdd']:g} V")
        folder = where["folder"] / "tempco"
        best = measure.trim_figures(trim.sweep(where, folder))["best_code"]
        codes = list(dict.fromkeys([best, 0, deck.CODES - 1]))
        sinks = {}
        with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
            for found in pool.map(lambda temp: temperature_run(where, folder, codes, temp), TEMPERATURES):
                sinks |= found
        figures = {code: drift(sinks, code) for code in codes}
    except (deck.BenchError, ValueError, OSError) as error:
        print(f"tempco: {error}", file=sys.stderr)
        return 1
    print(f"drift_pct = {figures[best][0]:.4f}")
    print(f"drift_code0_pct = {figures[0][0]:.4f}")
    print(f"drift_code{deck.CODES - 1}_pct = {figures[deck.CODES - 1][0]:.4f}")
    print(f"best_code = {best}")
    for code in codes:
        for key in figures[code][1]:
            print(f"point {key} mean {sum(sinks[key]) / deck.SINKS * 1e6:.5f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
