#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import measure  # noqa: E402
import product  # noqa: E402
from deck import BenchError  # noqa: E402

FILTER_DROP = 1e-4  # V; the filter's resistors carry no DC current once the operating point is settled
LEAST_CORE_UA = 1.0


# CIRCUIT WITH THE LOOP OPENED AT MN2'S GATE
# Each code runs in a deck of its own, from seeds that a power-up at that code reached, so that no
# code is reached by an operating point from another.
OPENED = """.subckt opened vdd vddd vss trim0 trim1 trim2 trim3 trim4 trim5 col0 col1 col2 col3 col4 col5 col6 col7
xcore vdd vss pb a ag x tap bias_core
vloop x xl 0
xtrim vdd vddd vss xl tap trim0 trim1 trim2 trim3 trim4 trim5 trim
xmirror vdd vss pb nref ncas mirror
xfilter vss nref ncas ng nc filter
xbank vss ng nc col0 col1 col2 col3 col4 col5 col6 col7 bank
vprobe a ag dc 0 ac 1
iprobe vss ag dc 0 ac 0
.ends opened
"""


def codes_run(trimmed):
    """Both end codes, the reset code and the corner's trimmed code, each once."""
    codes = [0, measure.RESET_CODE, deck.CODES - 1, trimmed]
    return list(dict.fromkeys(codes))


# SEEDS
# Newton from pb alone lost code 0 at 85 C with the NMOS threshold 0.2 V lower, and from eight seeded
# nets it still lost code 28 there, so each code starts from every node of a power-up at that code
# (deck.power_up_seeds).


def seed_lines(code, seeds):
    """The copy's nets at their values from the seed run; ag and xl sit on a and x at DC."""
    values = dict(seeds, ag=seeds["a"], xl=seeds["x"])
    return [f".nodeset v(xcode{code}.{net})={volts:.6g}" for net, volts in values.items()]


def copy_lines(code, where):
    lines = [f"* CODE {code}",
             f"vsupply{code} vdd_src{code} 0 {where['vdd']:g}", f"rsupply{code} vdd_src{code} vdd{code} 1",
             f"vlogic{code} vddd_src{code} 0 {where['vddd']:g}", f"rlogic{code} vddd_src{code} vddd{code} 10"]
    for pin, level in enumerate(deck.pin_levels(code, where["vddd"])):
        lines += [f"vpin{code}_{pin} s{code}_{pin} 0 {level:g}", f"rpin{code}_{pin} s{code}_{pin} p{code}_{pin} 1k"]
    pins = " ".join(f"p{code}_{pin}" for pin in range(deck.PINS))
    columns = " ".join(f"c{code}_{k}" for k in range(deck.SINKS))
    lines += [f"xcode{code} vdd{code} vddd{code} 0 {pins} {columns} opened",
              f"xcols{code} {columns} 0 columns", ""]
    return lines


def control(codes):
    """Operating point with its checks, then Tian's two AC runs. T = (Tv Ti - 1)/(Tv + Ti + 2)."""
    lines = ["op"]
    for code in codes:
        lines += [f"let core{code} = i(v.xcode{code}.vloop)*1e6", f'echo "core_code{code}_ua = $&core{code}"',
                  f"let headroom{code} = v(vdd{code}) - v(xcode{code}.a)", f'echo "mp3_vsd_code{code}_v = $&headroom{code}"',
                  f"let ratio{code} = v(xcode{code}.x)/v(xcode{code}.tap)", f'echo "x_over_tap_code{code} = $&ratio{code}"',
                  f"if core{code} < {LEAST_CORE_UA:g}", f'  echo "code {code}: core current below 1 uA, the loop sits in its zero state"',
                  "  quit 1", "end",
                  f"let drop{code} = max(abs(v(xcode{code}.nref) - v(xcode{code}.ng)), abs(v(xcode{code}.ncas) - v(xcode{code}.nc)))",
                  f"let drop{code}_mv = drop{code}*1e3", f'echo "filter_drop_code{code}_mv = $&drop{code}_mv"',
                  f"if drop{code} > {FILTER_DROP:g}", f'  echo "code {code}: the filter carries a DC drop, the operating point is not settled"',
                  "  quit 1", "end"]
    lines.append("ac dec 40 1 1g")
    lines += [f"let tv{code} = -v(xcode{code}.a)/v(xcode{code}.ag)" for code in codes]
    lines += [f"alter @v.xcode{code}.vprobe[acmag] = 0" for code in codes]
    lines += [f"alter @i.xcode{code}.iprobe[acmag] = 1" for code in codes]
    lines.append("ac dec 40 1 1g")
    for code in codes:
        lines += [f"let ti{code} = -i(v.xcode{code}.vprobe)/(1 + i(v.xcode{code}.vprobe))",
                  f"let gain{code} = (ac1.tv{code}*ti{code} - 1)/(ac1.tv{code} + ti{code} + 2)",
                  f"let db{code} = db(gain{code})", f"let ph{code} = cph(gain{code})*180/pi"]
    lines += ["set wr_singlescale", "set wr_vecnames",
              f"wrdata {response_name(codes)} " + " ".join(f"db{code} ph{code}" for code in codes)]
    for code in codes:
        lines += [f"meas ac dc_gain{code} find db{code} at=1", f"meas ac unity{code} when db{code}=0 fall=1",
                  f"meas ac phase{code} find ph{code} at=unity{code}", f"let pm{code} = 180 + phase{code}",
                  f"let ugf{code} = unity{code}/1e3",
                  f'echo "dc_gain_code{code}_db = $&dc_gain{code}"', f'echo "ugf_code{code}_khz = $&ugf{code}"',
                  f'echo "pm_code{code}_deg = $&pm{code}"']
    return lines


def response_name(codes):
    return "loop" + "_".join(str(code) for code in codes) + ".txt"


def loop_deck(where, codes, seeds):
    root = Path.cwd()
    lines = [f"loop: bootstrap loop gain by Tian's probe between a and ag, at code {', '.join(map(str, codes))}",
             f'.include "{where["header"]}"', f'.include "{where["netlist"]}"']
    lines += [f'.include "{level}"' for level in deck.levels(where) + [root / deck.COLUMNS]]
    lines += ["", OPENED]
    for code in codes:
        lines += copy_lines(code, where)
    for code in codes:
        lines += seed_lines(code, seeds)
    return "\n".join(lines) + "\n\n.control\n" + "\n".join(control(codes)) + "\n.endc\n.end\n"


def figures(log, codes):
    """Phase margin, DC loop gain, core current, MP3's headroom and x over the tap at each code."""
    names = []
    for code in codes:
        names += [f"pm_code{code}_deg", f"dc_gain_code{code}_db", f"core_code{code}_ua", f"mp3_vsd_code{code}_v",
                  f"x_over_tap_code{code}", f"filter_drop_code{code}_mv"]
    try:
        return measure.printed_figures(log, names)
    except ValueError as error:
        raise BenchError(f"the loop run: {error}") from None


def join_responses(folder, codes):
    """The codes' loop responses side by side in loop.txt, on their common frequencies."""
    frequency, columns = None, []
    for code in codes:
        found, values = measure.read_wrdata(folder / response_name([code]))
        if frequency is not None and (len(found) != len(frequency) or not np.allclose(found, frequency)):
            raise BenchError(f"the loop response at code {code} is on other frequencies")
        frequency = found
        columns.append(values)
    header = "frequency " + " ".join(f"db{code} ph{code}" for code in codes)
    np.savetxt(folder / "loop.txt", np.column_stack([frequency] + columns), header=header, comments="")


def main():
    try:
        where = deck.corner()
        folder = where["folder"] / "loop"
        folder.mkdir(parents=True, exist_ok=True)
        chosen = product.pick(product.production_routine(), product.reset_current(where, folder))
        codes = codes_run(chosen.code)
        found = {}
        for code in codes:
            seeds = deck.power_up_seeds(where, folder, code)
            found |= figures(deck.run(loop_deck(where, [code], seeds), folder, f"loop{code}"), [code])
        join_responses(folder, codes)
    except (BenchError, ValueError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    print(f"trimmed_code = {chosen.code}")
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    for code in codes:
        print(f"pm_deg = {found[f'pm_code{code}_deg']:.4f}")
        print(f"dc_gain_db = {found[f'dc_gain_code{code}_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
