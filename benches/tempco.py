#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import trim  # noqa: E402

TEMPERATURES = [-40, -10, 27, 55, 85]
SUPPLIES = [3.0, 3.3, 3.6]
REFERENCE = (27, 3.3)


def point_key(code, temp, vdd):
    return f"{code}/{temp:g}/{vdd:g}"


def control_points(codes, vddd):
    lines = []
    for code in codes:
        lines += trim.code_lines(code, vddd)
        for temp in TEMPERATURES:
            lines.append(f"option temp = {temp:g}")
            for vdd in SUPPLIES:
                lines += [f"alter vsupply dc = {vdd:g}", "op"] + trim.record_lines("point", point_key(code, temp, vdd))
    return lines


def drift(records, code):
    keys = [point_key(code, temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]
    trim.means(records, keys)
    reference = records[point_key(code, *REFERENCE)]
    return measure.drift_pct([records[key] for key in keys], reference), keys


def main():
    try:
        where = trim.corner()
        if abs(where["temp"] - REFERENCE[0]) > 0.01 or abs(where["vdd"] - REFERENCE[1]) > 1e-6:
            raise trim.BenchError(f"the trim is taken at {REFERENCE[0]} C and {REFERENCE[1]} V, "
                                  f"not at {where['temp']:g} C and {where['vdd']:g} V")
        folder = where["folder"] / "tempco"
        best = measure.trim_figures(trim.sweep(where, folder))["best_code"]
        codes = list(dict.fromkeys([best, 0, trim.CODES - 1]))
        text = trim.frame("tempco: every sink over temperature and supply at three codes", where, best)
        text += ".control\n" + "\n".join(control_points(codes, where["vddd"])) + "\n.endc\n.end\n"
        records = measure.read_records(trim.run(text, folder, "points"), "point", trim.SINKS)
        figures = {code: drift(records, code) for code in codes}
    except (trim.BenchError, ValueError, OSError) as error:
        print(f"tempco: {error}", file=sys.stderr)
        return 1
    print(f"drift_pct = {figures[best][0]:.4f}")
    print(f"drift_code0_pct = {figures[0][0]:.4f}")
    print(f"drift_code31_pct = {figures[trim.CODES - 1][0]:.4f}")
    print(f"best_code = {best}")
    for code in codes:
        for key in figures[code][1]:
            mean = sum(records[key]) / trim.SINKS
            print(f"point {key} mean {mean * 1e6:.5f} uA")
    return 0


if __name__ == "__main__":
    sys.exit(main())
