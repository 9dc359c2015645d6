#!/usr/bin/env python3
"""Settling figures of the ramp decks, read from the files that they leave in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import read_wrdata, settle_time  # noqa: E402

BAND_PCT = 1.0
LEAST_FINAL = 5e-6  # A, mean sink current of a core that has started


def settle_us(time, sinks, origin, band_pct=BAND_PCT, least_final=LEAST_FINAL):
    """Settling time (us) of the sinks after origin.

    A core that never starts settles at once on its zero state, so a final mean under least_final
    is an error, not a figure.
    """
    final = sum(sinks[-1]) / len(sinks[-1]) if sinks.ndim == 2 else float(sinks[-1])
    if not final >= least_final:
        raise ValueError(f"the final mean sink current is {final * 1e6:.3g} uA, under {least_final * 1e6:g} uA, "
                         "so the core has not started")
    return settle_time(time, sinks, origin, band_pct) * 1e6


def main(names):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        origin = float((folder / "origin.txt").read_text().split()[0])
        for figure, name in (pair.split("=") for pair in names):
            time, sinks = read_wrdata(folder / name)
            print(f"{figure} = {settle_us(time, sinks, origin):.4g}")
    except (OSError, ValueError, IndexError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
