#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))
import drains  # noqa: E402
import strike  # noqa: E402

SIZES = ("small", "large")  # charge parameters of the deck
COPIES = ("", "_off")  # hardened, disabled
SUPPLY = {"": "vdd", "_off": "vdd_off"}
NODES = {"pb": {"": "pb", "_off": "pb_off"},
         "c": {"": "xcore.xsnacc.c", "_off": "xcore_off.xsnacc.c"},
         "d": {"": "xcore.xsnacc.d", "_off": "xcore_off.xsnacc.d"}}
PROBES = "v(vdd) v(pb) v(vdd_off) v(pb_off)"


# PLAN

def strikes(faced, unfaced):
    """(pair, order, kind, size, [(net, gain)]) of every strike, in the order of the deck.

    faced and unfaced are as strike.drawn_plan gives them.
    """
    found = []
    for size in SIZES:
        for kind in faced:
            partner = drains.PARTNER_NETS[kind]
            pair = f"{drains.CORE_NET}_{partner}"
            near, far = f"{{share*{size}*1m}}", f"{{(1-share)*{size}*1m}}"
            found.append((pair, "core", kind, size, [(drains.CORE_NET, near), (partner, far)]))
            found.append((pair, "partner", kind, size, [(drains.CORE_NET, far), (partner, near)]))
        for kind, net, _ in unfaced:
            found.append((f"unfaced_{kind}_{net}", "whole", kind, size, [(net, f"{{{size}*1m}}")]))
    if not found:
        raise ValueError("the drain measure gives nothing to strike")
    return found


def junction(kind, net, copy):
    """The two nodes of a strike's current source: from the well into a PMOS drain, from an NMOS drain to vss."""
    node = NODES[net][copy]
    return (SUPPLY[copy], node) if kind == "p" else (node, "0")


# DECK

def text(faced, unfaced):
    planned = strikes(faced, unfaced)
    lines = ["* STRIKES FROM THE DRAIN MEASURE"]
    if faced:
        lines.append(f"* drawn pairs on pb: {' '.join(f'{kind}+' for kind in faced)}")
    for kind, net, length in unfaced:
        lines.append(f"* unfaced: {kind}+ on {net}, {length:.2f} um")
    for index, (pair, order, kind, size, parts) in enumerate(planned):
        onset = "{first}" if index == 0 else f"{{first+{index}*spacing}}"
        lines += ["", f"xstrike{index} strike{index} pulse onset={onset}"]
        for copy in COPIES:
            for net, gain in parts:
                start, end = junction(kind, net, copy)
                lines.append(f"g{pair}_{order}_{size}_{net}{copy} {start} {end} strike{index} 0 {gain}")
    lines += ["", ".control", f"save {PROBES}", f"let stop = first + {len(planned)}*spacing",
              "tran 10n $&stop 0 10n", "set wr_singlescale", "set wr_vecnames", f"wrdata snacc.txt {PROBES}"]
    for index, (pair, order, _, size, _) in enumerate(planned):
        lines.append("let onset = first" + (f" + {index}*spacing" if index else ""))
        lines.append(f'echo "{pair} {order} $&{size} $&onset" {">" if index == 0 else ">>"} strikes.txt')
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description="the snacc bench's strikes from the drain measure of the drawn core")
    parser.add_argument("gds")
    parser.add_argument("nets", help="lines of 'net x y', a point on Metal4 of pb, c and d")
    parser.add_argument("--top", default="bias_core")
    args = parser.parse_args(arguments)
    try:
        faced, unfaced = strike.drawn_plan(drains.measure(args.gds, args.nets, args.top))
        sys.stdout.write(text(faced, unfaced))
    except (drains.DrainsError, ValueError) as error:
        print(f"snacc_deck: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
