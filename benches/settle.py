#!/usr/bin/env python3
"""Settling figures of the ramp decks, read from the files that they leave in $SIGNOFF_DIR."""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import integral, read_wrdata, settle_time  # noqa: E402

BAND_PCT = 1.0
LEAST_FINAL = 5e-6  # A, mean sink current of a core that has started
FINAL_WINDOW = 10e-6  # s, the main bench's averaging window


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


def final_mean(time, sinks, window=FINAL_WINDOW):
    """Mean of every sink over the last window of the waveform, weighted by time, in A."""
    time, sinks = np.asarray(time, float), np.asarray(sinks, float)
    if sinks.ndim == 1:
        sinks = sinks[:, None]
    if time.ndim != 1 or sinks.shape[0] != len(time) or not window > 0:
        raise ValueError("the final mean needs one time a row and a positive window")
    start = time[-1] - window
    if start < time[0]:
        raise ValueError(f"the waveform is shorter than the {window * 1e6:g} us window of the final mean")
    head = np.array([np.interp(start, time, column) for column in sinks.T])
    keep = time > start
    span = np.concatenate([[start], time[keep]])
    values = np.vstack([head, sinks[keep]]).mean(axis=1)
    return integral(span, values) / window


def final_pct(time, sinks, settled_time, settled_sinks, window=FINAL_WINDOW, least_final=LEAST_FINAL):
    """Final mean of a ramp against the settled power-up mean, in % of the settled mean."""
    reference = final_mean(settled_time, settled_sinks, window)
    if not reference >= least_final:
        raise ValueError(f"the settled power-up mean is {reference * 1e6:.3g} uA, under {least_final * 1e6:g} uA, "
                         "so the reference has not started")
    return (final_mean(time, sinks, window) / reference - 1) * 100


def pairs(text):
    figure, separator, name = text.partition("=")
    if not separator or not figure or not name:
        raise argparse.ArgumentTypeError(f"{text} is not FIGURE=FILE")
    return figure, name


def main(arguments):
    parser = argparse.ArgumentParser(prog="settle")
    parser.add_argument("settle", nargs="*", type=pairs, help="settling time figure and its waveform")
    parser.add_argument("--final", action="append", type=pairs, default=[],
                        help="final mean figure and its waveform, against --settled")
    parser.add_argument("--settled", help="waveform of the settled power-up at the same supply and code")
    options = parser.parse_args(arguments)
    if options.final and not options.settled:
        parser.error("--final needs --settled")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        origin = float((folder / "origin.txt").read_text().split()[0])
        for figure, name in options.settle:
            time, sinks = read_wrdata(folder / name)
            print(f"{figure} = {settle_us(time, sinks, origin):.4g}")
        if options.final:
            settled = read_wrdata(folder / options.settled)
            for figure, name in options.final:
                print(f"{figure} = {final_pct(*read_wrdata(folder / name), *settled):.4g}")
    except (OSError, ValueError, IndexError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
