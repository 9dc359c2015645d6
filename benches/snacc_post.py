#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
from deck import BenchError  # noqa: E402

BAND_PCT = 10.0  # of MP4's source-gate voltage
LANDED_MV = 1.0  # least pb swing of a strike that reached its drain
QUIET_PCT = 0.1  # largest drift of the source-gate voltage in the microsecond before a strike
SETTLED_PCT = 1.0  # largest offset from the quiet value at the end of a strike's window
LEAD = 1e-6
WORSE = 999.0  # time ratio where only the hardened copy leaves the band
SUFFIX = {0.21: "", 0.41: "041"}
COPIES = ("hardened", "disabled")
ORDERS = ("core", "partner")  # share on the drain on pb, or on its partner net
WHOLE = "whole"  # an unfaced length, which takes the whole charge on its own net


# FILES

def read_strikes(path):
    """(pair, order, charge in pC, onset in s) of every strike, in the order of the deck."""
    strikes = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) != 4 or words[1] not in (*ORDERS, WHOLE):
            raise BenchError(f"garbled strike {line!r}")
        try:
            charge, onset = float(words[2]), float(words[3])
        except ValueError:
            raise BenchError(f"garbled strike {line!r}") from None
        charge = round(charge, 6)
        if charge not in SUFFIX:
            raise BenchError(f"strike {line!r} has a charge other than {sorted(SUFFIX)} pC")
        strikes.append((words[0], words[1], charge, onset))
    if not strikes:
        raise BenchError(f"{path} lists no strike")
    onsets = [onset for *_, onset in strikes]
    if any(later <= earlier for earlier, later in zip(onsets, onsets[1:])):
        raise BenchError(f"{path}: the onsets do not rise")
    if len({strike[:3] for strike in strikes}) != len(strikes):
        raise BenchError(f"{path} lists a strike twice")
    return strikes


def source_gate(path):
    """Time and MP4's source-gate voltage of each copy, from columns vdd, pb, vdd_off, pb_off."""
    time, columns = measure.read_wrdata(path)
    if columns.shape[1] != 4:
        raise BenchError(f"{path} holds {columns.shape[1]} vectors, not 4")
    return time, {"hardened": columns[:, 0] - columns[:, 1], "disabled": columns[:, 2] - columns[:, 3]}


# MEASURES

def response(time, gate, onset, end, still=False):
    """pb peak (mV) and time outside the band (ns) of one copy in the window from onset to end.

    still allows a pb that the strike does not move, as in the disabled copy struck on a held net.
    """
    keep = (time >= onset - LEAD) & (time <= end)
    time, gate = time[keep], gate[keep]
    if len(time) < 2 or time[0] > onset - LEAD / 2 or time[-1] < end - LEAD / 2:
        raise BenchError(f"the waveform does not cover the window from {onset:.4g} s to {end:.4g} s")
    quiet = float(measure.value_at(time, gate, onset)[0])
    if not quiet > 0:
        raise BenchError(f"MP4's source-gate voltage is {quiet:.4g} V at {onset:.4g} s, so the core is off")
    before = gate[time <= onset]
    if np.ptp(before) > quiet * QUIET_PCT / 100:
        raise BenchError(f"pb drifts by {np.ptp(before) * 1e3:.3g} mV before the strike at {onset:.4g} s")
    after = time >= onset
    peak = float(np.max(np.abs(gate[after] - quiet))) * 1e3
    if peak < LANDED_MV and not still:
        raise BenchError(f"pb moved {peak:.3g} mV after {onset:.4g} s, so the strike missed it")
    if abs(gate[-1] - quiet) > quiet * SETTLED_PCT / 100:
        raise BenchError(f"pb has not recovered by {end:.4g} s from the strike at {onset:.4g} s")
    outside = measure.outside_time(time, gate, quiet, BAND_PCT, onset) * 1e9
    return {"peak_mv": peak, "outside_ns": outside, "quiet_v": quiet}


def time_ratio(hardened, disabled):
    """Hardened over disabled time outside the band, and a note where the disabled time is 0.

    Both at 0 is a ratio of 0, because hardening cannot shorten a time that is already 0. A hardened
    time above a disabled 0 is WORSE, a failing stand-in for an infinite ratio.
    """
    if disabled > 0:
        return hardened / disabled, None
    if hardened == 0:
        return 0.0, "both copies stay inside the band, ratio taken as 0"
    return WORSE, f"only the hardened copy leaves the band, ratio printed as {WORSE:g}"


def peak_ratio(hardened, disabled):
    """Hardened over disabled pb peak, and a note where the disabled copy does not move.

    Only an unfaced length on a partner net moves the hardened copy alone, because the disabled
    copy holds that net. Its ratio is WORSE, a failing stand-in for an infinite one.
    """
    if disabled >= LANDED_MV:
        return hardened / disabled, None
    return WORSE, f"only the hardened copy moves, peak ratio printed as {WORSE:g}"


def figures(time, gates, strikes):
    """Every strike's figures and the worst ratios, as (name, value) pairs and notes.

    A pair's ratio is the worse of its two orders hardened over the worse of its two orders disabled,
    since a 1:1 mirror trades the one order against the other. An unfaced length is struck once, whole.
    """
    rows, notes, found = [], [], {}
    ends = [onset for *_, onset in strikes[1:]] + [time[-1]]
    for (pair, order, charge, onset), end in zip(strikes, ends):
        suffix = SUFFIX[charge]
        for copy in COPIES:
            figures = response(time, gates[copy], onset, end, still=order == WHOLE and copy == "disabled")
            found[pair, suffix, order, copy] = figures
            rows.append((f"{pair}_{order}_{copy}_peak{suffix}_mv", figures["peak_mv"]))
            rows.append((f"{pair}_{order}_{copy}_outside{suffix}_ns", figures["outside_ns"]))
        if order == WHOLE and found[pair, suffix, order, "hardened"]["peak_mv"] < LANDED_MV:
            raise BenchError(f"pb moved in neither copy after {onset:.4g} s, so the strike on {pair} missed it")
    worst = {}
    for pair, charge in dict.fromkeys((pair, charge) for pair, _, charge, _ in strikes):
        suffix = SUFFIX[charge]
        orders = [order for order in (*ORDERS, WHOLE) if (pair, suffix, order, "hardened") in found]
        if WHOLE in orders and len(orders) > 1:
            raise BenchError(f"{pair} at {charge:g} pC is struck both whole and split")
        missing = [order for order in ORDERS if order not in orders]
        if WHOLE not in orders and missing:
            raise BenchError(f"{pair} at {charge:g} pC is not struck in the order {missing[0]}")
        worse = {(copy, kind): max(found[pair, suffix, order, copy][kind] for order in orders)
                 for copy in COPIES for kind in ("peak_mv", "outside_ns")}
        peak, note = peak_ratio(worse["hardened", "peak_mv"], worse["disabled", "peak_mv"])
        if note:
            notes.append(f"{pair} at {charge:g} pC: {note}")
        span, note = time_ratio(worse["hardened", "outside_ns"], worse["disabled", "outside_ns"])
        if note:
            notes.append(f"{pair} at {charge:g} pC: {note}")
        rows += [(f"{pair}_peak_ratio{suffix}", peak), (f"{pair}_time_ratio{suffix}", span)]
        for name, value in ((f"peak_ratio{suffix}", peak), (f"time_ratio{suffix}", span)):
            if value >= worst.get(name, (-1, ""))[0]:
                worst[name] = (value, pair)
    for name in ("peak_ratio", "time_ratio", "peak_ratio041", "time_ratio041"):
        if name not in worst:
            raise BenchError(f"no strike gives {name}")
    rows += [(name, value) for name, (value, _) in worst.items()]
    notes += [f"worst {name}: {pair}" for name, (_, pair) in worst.items()]
    return rows, notes


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        strikes = read_strikes(folder / "strikes.txt")
        time, gates = source_gate(folder / "snacc.txt")
        rows, notes = figures(time, gates, strikes)
    except (OSError, ValueError, BenchError) as error:
        print(f"snacc: {error}", file=sys.stderr)
        return 1
    for name, value in rows:
        print(f"{name} = {value:.4g}")
    for note in notes:
        print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main())
