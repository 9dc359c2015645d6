#!/usr/bin/env python3
"""Settling figures of the ramp decks, read from the files that they leave in $SIGNOFF_DIR."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import read_wrdata, settle_time  # noqa: E402

BAND_PCT = 1.0


def main(names):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        origin = float((folder / "origin.txt").read_text().split()[0])
        for figure, name in (pair.split("=") for pair in names):
            time, sinks = read_wrdata(folder / name)
            print(f"{figure} = {settle_time(time, sinks, origin, BAND_PCT) * 1e6:.4g}")
    except (OSError, ValueError, IndexError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
