#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck  # noqa: E402
import measure  # noqa: E402
from deck import SINKS, BenchError  # noqa: E402

NOMINAL_POINT = 100  # the 1.5 V point of the sweep
FILTER_DROP_UV = 100  # the filter's resistors carry no DC current once the operating point is settled
LEAST_NOMINAL_UA = 1.0  # below this the core sits in its zero state

# SWEEP
# All columns swing together from the far end of their lines, from the operating point that a
# power-up at the reset code reached.
CONTROL = f"""dc v.xcols.vcolumn 0.5 2.8 0.01
let drop_uv = vecmax(abs(v(xdut.nref) - v(xdut.ng)) + abs(v(xdut.ncas) - v(xdut.nc)))*1e6
echo "filter_drop_uv = $&drop_uv"
let k = 0
while k < {SINKS}
  let sink = i(v.xcols.vm$&k)
  let nominal_ua = sink[{NOMINAL_POINT}]*1e6
  let deviation = vecmax(abs(sink/sink[{NOMINAL_POINT}] - 1))*100
  echo "sink $&k $&nominal_ua $&deviation"
  let k = k + 1
end"""


def figures(log):
    """Each sink's largest deviation from its 1.5 V value, after the checks of a working point."""
    try:
        drop = measure.printed_figures(log, ["filter_drop_uv"])["filter_drop_uv"]
        records = measure.read_records(log, "sink", 2)
    except ValueError as error:
        raise BenchError(f"the sweep: {error}") from None
    if drop > FILTER_DROP_UV:
        raise BenchError(f"the filter carries a DC drop of {drop:.3g} uV: the operating point is not settled")
    if sorted(records) != [str(k) for k in range(SINKS)]:
        raise BenchError(f"the sweep printed sinks {sorted(records)}")
    for sink, (nominal, _) in records.items():
        if nominal < LEAST_NOMINAL_UA:
            raise BenchError(f"sink {sink} carries {nominal:.3g} uA at 1.5 V: the core sits in its zero state")
    return drop, [records[str(k)][1] for k in range(SINKS)]


def main():
    try:
        where = deck.corner()
        folder = where["folder"] / "compliance"
        seeds = deck.power_up_seeds(where, folder)
        text = deck.frame("compliance: sink current over the column swing", where,
                          seeds={f"xdut.{net}": f"{volts:.6g}" for net, volts in seeds.items()})
        text += ".control\n" + CONTROL + "\n.endc\n.end\n"
        drop, deviations = figures(deck.run(text, folder, "sweep"))
    except (BenchError, ValueError, OSError) as error:
        print(f"compliance: {error}", file=sys.stderr)
        return 1
    print(f"filter_drop_uv = {drop:.4g}")
    for deviation in deviations:
        print(f"dev_pct = {deviation:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
