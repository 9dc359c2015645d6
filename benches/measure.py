#!/usr/bin/env python3
import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

import numpy as np

TARGET = 10e-6  # amperes per sink
RESET_CODE = 28
LET_PER_PC_UM = 97.0  # MeV cm2/mg that deposits 1 pC per um of track
RISE = 10e-12
FALL = 200e-12


# STRIKE CHARGE

def strike_charge_pc(let, length_um):
    """Charge in pC that a track of linear energy transfer LET (MeV cm2/mg) leaves over length_um."""
    if not (math.isfinite(let) and math.isfinite(length_um)) or let <= 0 or length_um <= 0:
        raise ValueError(f"LET {let} and length {length_um} um must be positive")
    return let / LET_PER_PC_UM * length_um


def let_for_charge(charge_pc, length_um):
    """The LET (MeV cm2/mg) that deposits charge_pc over length_um."""
    if not (math.isfinite(charge_pc) and math.isfinite(length_um)) or charge_pc <= 0 or length_um <= 0:
        raise ValueError(f"charge {charge_pc} pC and length {length_um} um must be positive")
    return charge_pc * LET_PER_PC_UM / length_um


def double_exponential(charge, rise=RISE, fall=FALL, points=60):
    """Times from the strike onset and currents of a double-exponential pulse, as PWL corners.

    i(t) = Q / (fall - rise) * (exp(-t/fall) - exp(-t/rise)). The corners are spaced geometrically from a
    tenth of the rise time to 20 fall times, and the currents are scaled so that the trapezoidal
    integral, which is what ngspice integrates through the PWL corners, is exactly the charge.
    """
    if not charge > 0 or not 0 < rise < fall:
        raise ValueError(f"charge {charge} must be positive and rise {rise} below fall {fall}")
    times = np.concatenate([[0.0], np.geomspace(rise / 10, 20 * fall, points)])
    currents = np.exp(-times / fall) - np.exp(-times / rise)
    currents[-1] = 0.0
    currents *= charge / integral(times, currents)
    return times, currents


def integral(times, currents):
    """Trapezoidal integral, as ngspice integrates a PWL source."""
    times, currents = np.asarray(times, dtype=float), np.asarray(currents, dtype=float)
    return float(np.sum((currents[1:] + currents[:-1]) / 2 * np.diff(times)))


# STRIKE SPLIT

@dataclasses.dataclass(frozen=True)
class Mos:
    name: str  # hierarchical, e.g. xdut.xcore.xboot.xmp4
    kind: str  # "n" or "p"
    drain: str
    gate: str
    source: str
    bulk: str

    @property
    def base(self):
        return self.name.rsplit(".", 1)[-1]


@dataclasses.dataclass(frozen=True, order=True)
class Injection:
    """Strike current leaves the node source and enters the node sink (ngspice: I source sink)."""

    source: str
    sink: str
    share: float


def junction_injection(device, share):
    """The photocurrent of a drain junction, from its n side to its p side.

    An NMOS drain (n+ in the p substrate) collects electrons, so the current leaves the drain into the
    bulk and pulls the drain down. A PMOS drain (p+ in its n-well) collects holes, so the current flows
    from the well into the drain and pulls it up.
    """
    if not 0 < share <= 1:
        raise ValueError(f"share {share} is outside (0, 1]")
    if device.kind == "n":
        return Injection(device.drain, device.bulk, share)
    if device.kind == "p":
        return Injection(device.bulk, device.drain, share)
    raise ValueError(f"{device.name} is of unknown kind {device.kind!r}")


def split_strike(struck, partner=None, share=0.7):
    """Injections of one strike centred on struck: share on it and the rest on its partner, or all on it alone."""
    if partner is None:
        return [junction_injection(struck, 1.0)]
    if not 0.5 <= share < 1:
        raise ValueError(f"share {share} must lie in [0.5, 1)")
    return [junction_injection(struck, share), junction_injection(partner, round(1 - share, 12))]


@dataclasses.dataclass
class Strike:
    devices: list
    injections: list
    node: str  # net that takes the larger share, the struck drain
    partner: str = None  # net that takes the rest where the strike is split

    @property
    def label(self):
        return "+".join(self.devices)


def well_injection(device, substrate):
    """The photocurrent of a PMOS n-well into the p substrate: it leaves the well and pulls it down."""
    if device.kind != "p":
        raise ValueError(f"{device.name} has no well of its own")
    return Injection(device.bulk, substrate, 1.0)


def _junction(kind, node, bulk, share):
    return junction_injection(Mos("", kind, node, "", "", bulk), share)


def find_partners(devices, guarded, supplies):
    """{(kind, partner net): devices} of every partner of the sensitive nets in guarded.

    A partner has the kind of the diffusion it guards, one diffusion on the partner net and the other
    on a supply, whatever its gate does: the off devices and the devices that set a standing current
    from the partner net to a supply alike. A device of the other kind on the partner net (a mirror's
    diode) collects the opposite charge and is no partner.
    """
    supplies = {net.lower() for net in supplies}
    partner_nets = {(kind, partner) for (kind, _), partner in guarded.items()}
    found = {}
    for device in devices:
        for near, far in ((device.drain, device.source), (device.source, device.drain)):
            if (device.kind, near) in partner_nets and far in supplies and near not in supplies:
                found.setdefault((device.kind, near), []).append(device)
                break
    return found


def plan_strikes(devices, guarded, supplies, scope=None, share=0.7, pairs_within=None, sources=False,
                 substrate=None, whole=()):
    """Every distinct strike on the diffusions of devices, merged where they inject exactly the same way.

    guarded maps (kind, net) of a sensitive net to the net of its partners (see find_partners). A
    diffusion of that kind on the sensitive net shares each strike with the partner net in both orders:
    share on itself and the rest on the partner net, and the rest on itself and share on the partner
    net (labels end in :partner). A strike on a partner does the same from its side, so each order is
    one strike after merging. Pairing goes by net, not by device name, so that it holds for an
    extracted netlist with renumbered devices whose drain and source may be swapped. Where no partner
    exists (the unhardened core) the guarded diffusion takes the share alone. A diffusion on a supply,
    or tied to its own body, is not struck. scope keeps only devices whose name starts with one of its
    prefixes, and pairs_within limits pairing to devices below that prefix. sources strikes the source
    side as well (labels contain :source), and substrate (the substrate's net) strikes every PMOS well
    off the supplies, well to substrate (labels end in :well). whole lists (label, kind, node) of drawn
    diffusion that no partner faces: each takes a strike alone, in the sense of the devices of that kind
    on that node.
    """
    supplies = {net.lower() for net in supplies}

    def paired(device):
        return pairs_within is None or device.name.startswith(pairs_within)

    partner_nets = {(kind, partner): net for (kind, net), partner in guarded.items()}
    partners = find_partners(list(filter(paired, devices)), guarded, supplies)
    rest = round(1 - share, 12)

    def orders(device, node):
        """(label suffix, injections, node, partner net) of each order of a strike on node."""
        key = (device.kind, node)
        if paired(device) and key in guarded:
            found = partners.get((device.kind, guarded[key]), [])
            if not found:
                return [("", [_junction(device.kind, node, device.bulk, share)], node, None)]
            bulks = {partner.bulk for partner in found}
            if len(bulks) > 1:
                raise ValueError(f"the partners on {guarded[key]} sit in different wells {sorted(bulks)}")
            other, other_bulk = guarded[key], bulks.pop()
        elif paired(device) and device in partners.get(key, []):
            other, other_bulk = partner_nets[key], device.bulk
        else:
            return [("", [_junction(device.kind, node, device.bulk, 1.0)], node, None)]
        return [("", [_junction(device.kind, node, device.bulk, share),
                      _junction(device.kind, other, other_bulk, rest)], node, other),
                (":partner", [_junction(device.kind, node, device.bulk, rest),
                              _junction(device.kind, other, other_bulk, share)], other, node)]

    merged = {}

    def add(label, found, node, partner=None):
        key = tuple(sorted(found))
        merged.setdefault(key, Strike([], list(found), node, partner)).devices.append(label)

    for device in devices:
        if scope is not None and not device.name.startswith(tuple(scope)):
            continue
        sides = [(device.name, device.drain)] + ([(f"{device.name}:source", device.source)] if sources else [])
        for label, node in sides:
            if node in supplies or node == device.bulk:
                continue
            for suffix, found, centre, partner in orders(device, node):
                add(label + suffix, found, centre, partner)
        if substrate is not None and device.kind == "p" and device.bulk not in supplies:
            add(f"{device.name}:well", [well_injection(device, substrate)], device.bulk)
    for label, kind, node in whole:
        bulks = {device.bulk for device in devices if device.kind == kind and node in (device.drain, device.source)}
        if len(bulks) != 1:
            raise ValueError(f"{label}: {len(bulks)} bulks of {kind} diffusion on {node}, not one")
        add(label, [_junction(kind, node, bulks.pop(), 1.0)], node)
    if not merged:
        raise ValueError("no drain to strike")
    return list(merged.values())


# NETLIST

KIT_MOS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p", "sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
KIT_OTHER = {"rhigh", "rppd", "rsil", "cap_cmim", "cap_rfcmim", "sg13_hv_svaricap", "dantenna", "dpantenna",
             "npn13g2", "npn13g2l", "npn13g2v", "pnpmpa", "ptap1", "ntap1"}
GROUND = {"0", "gnd"}


def _logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"(\s;|\s\$\s).*", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_subcircuits(text):
    """{name: (ports, instance lines)} of every .subckt in a SPICE text, all in lower case."""
    found, current = {}, None
    for line in _logical_lines(text.lower()):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {line!r}")
            if len(words) < 2:
                raise ValueError(f"garbled line {line!r}")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = words[1]
            if current in found:
                raise ValueError(f"subcircuit {current} is defined twice")
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None and not words[0].startswith("."):
            found[current][1].append(line)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return found


def _instance(line):
    words = [word for word in re.split(r"\s+", re.sub(r"\s*=\s*", "=", line)) if "=" not in word]
    if len(words) < 3:
        raise ValueError(f"garbled instance {line!r}")
    return words[0], words[1:-1], words[-1]


def flatten(subcircuits, top, nets, path="xdut"):
    """Every kit MOS below the subcircuit top, with its nets as ngspice names them after flattening.

    nets are the top's port connections. A net that is no port is named by the instance path, so
    inside xdut the net pb of welmir is xdut.pb.
    """
    top = top.lower()
    if top not in subcircuits:
        raise ValueError(f"no subcircuit {top}")
    ports, lines = subcircuits[top]
    if len(nets) != len(ports):
        raise ValueError(f"{path} of {top} has {len(nets)} nets for {len(ports)} ports")
    local = dict(zip(ports, (net.lower() for net in nets)))

    def net(name):
        if name in GROUND:
            return "0"
        return local.get(name, f"{path}.{name}")

    devices = []
    for line in lines:
        if line[0] == "x":
            name, nodes, cell = _instance(line)
            if cell in KIT_MOS:
                if len(nodes) != 4:
                    raise ValueError(f"MOS {line!r} needs four nodes")
                drain, gate, source, bulk = map(net, nodes)
                devices.append(Mos(f"{path}.{name}", KIT_MOS[cell], drain, gate, source, bulk))
            elif cell in subcircuits:
                devices += flatten(subcircuits, cell, [net(node) for node in nodes], f"{path}.{name}")
            elif cell not in KIT_OTHER:
                raise ValueError(f"{path}.{name} instantiates unknown {cell}")
        elif line[0] == "m":
            name, nodes, model = _instance(line)
            kind = "p" if "pmos" in model or "pfet" in model else "n" if "nmos" in model or "nfet" in model else None
            if kind is None or len(nodes) != 4:
                raise ValueError(f"garbled MOS {line!r}")
            devices.append(Mos(f"{path}.{name}", kind, *map(net, nodes)))
        elif line[0] not in "rcvilbefghdkq":
            raise ValueError(f"unknown element {line!r}")
    return devices


def read_netlists(paths):
    """The subcircuits of several SPICE files. A missing, empty or unreadable file raises."""
    found = {}
    for path in paths:
        text = Path(path).read_text()
        if not text.strip():
            raise ValueError(f"{path} is empty")
        for name, body in read_subcircuits(text).items():
            if name in found:
                raise ValueError(f"subcircuit {name} of {path} is defined twice")
            found[name] = body
    if not found:
        raise ValueError("no subcircuit found")
    return found


# TRIM

def trim_figures(means, target=TARGET, reset=RESET_CODE):
    """Figures of the mean sink current at every code (index = code).

    untrimmed_pct: error at the reset code. best_code: smallest |error| (the lower code on a tie).
    err_pct: error at the best code. step_pct: largest |change| between adjacent codes relative
    to the smaller of the two.
    """
    values = np.asarray(means, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError(f"the currents per code must be finite and positive: {means!r}")
    if not 0 <= reset < len(values):
        raise ValueError(f"reset code {reset} is outside the {len(values)} codes")
    errors = (values / target - 1) * 100
    best = int(np.argmin(np.abs(errors)))
    steps = np.abs(np.diff(values)) / np.minimum(values[:-1], values[1:]) * 100
    return {"untrimmed_pct": float(errors[reset]), "err_pct": float(errors[best]), "step_pct": float(steps.max()),
            "best_code": best}


def drift_pct(currents, reference):
    """Largest |deviation| in percent of any sink (column) at any point (row) from its own reference."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim == 1:
        currents = currents[None, :]
    reference = np.asarray(reference, dtype=float)
    if currents.ndim != 2 or currents.size == 0 or reference.shape != currents.shape[1:]:
        raise ValueError(f"currents of shape {currents.shape} do not fit references of shape {reference.shape}")
    if not (np.all(np.isfinite(currents)) and np.all(np.isfinite(reference))) or np.any(reference <= 0):
        raise ValueError("currents and references must be finite, and references positive")
    return float(np.max(np.abs(currents / reference - 1)) * 100)


# WAVEFORMS

def _checked(time, signals):
    time = np.asarray(time, dtype=float)
    signals = np.asarray(signals, dtype=float)
    if signals.ndim == 1:
        signals = signals[:, None]
    if time.ndim != 1 or len(time) < 2 or signals.ndim != 2 or signals.shape[0] != len(time) or signals.shape[1] < 1:
        raise ValueError(f"time of shape {time.shape} and signals of shape {signals.shape} do not match")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signals))):
        raise ValueError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    return time, signals


def _references(signals, reference):
    reference = np.broadcast_to(np.asarray(reference, dtype=float), (signals.shape[1],))
    if not np.all(np.isfinite(reference)) or np.any(reference == 0):
        raise ValueError(f"reference {reference} must be finite and nonzero")
    return reference


def value_at(time, signals, when):
    """Each signal at time when, interpolated."""
    time, signals = _checked(time, signals)
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when} lies outside the waveform ({time[0]} to {time[-1]})")
    return np.array([np.interp(when, time, column) for column in signals.T])


def _runs_outside(time, excess):
    """Intervals where the piecewise-linear excess is above zero, as (start, end) times."""
    runs, start = [], time[0] if excess[0] > 0 else None
    for index in range(len(time) - 1):
        before, after = excess[index], excess[index + 1]
        if (before > 0) == (after > 0):
            continue
        crossing = time[index] + (time[index + 1] - time[index]) * before / (before - after)
        if after > 0:
            start = crossing
        else:
            runs.append((start, crossing))
            start = None
    if start is not None:
        runs.append((start, time[-1]))
    return runs


def _window(time, signals, start):
    if start is None:
        return time, signals
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start} lies outside the waveform ({time[0]} to {time[-1]})")
    head = value_at(time, signals, start)
    keep = time > start
    return np.concatenate([[start], time[keep]]), np.vstack([head, signals[keep]])


def outside_time(time, signals, reference, band_pct, start=None):
    """Longest time (s) that any signal stays outside +-band_pct of its reference, from start on.

    signals holds one column per sink, reference one value per sink (or one for all).
    A signal that never leaves its band gives exactly 0.
    """
    time, signals = _checked(time, signals)
    reference = _references(signals, reference)
    if not band_pct > 0:
        raise ValueError(f"band {band_pct} must be positive")
    time, signals = _window(time, signals, start)
    longest = 0.0
    for column, centre in zip(signals.T, reference):
        excess = np.abs(column - centre) - abs(centre) * band_pct / 100
        for begin, end in _runs_outside(time, excess):
            longest = max(longest, end - begin)
    return longest


def peak_deviation_pct(time, signals, reference, start=None):
    """Largest |deviation| of any signal from its reference, in percent of it, from start on."""
    time, signals = _checked(time, signals)
    reference = _references(signals, reference)
    time, signals = _window(time, signals, start)
    return float(np.max(np.abs(signals - reference) / np.abs(reference)) * 100)


def settle_time(time, signals, origin, band_pct=1.0):
    """Time (s) from origin until every signal stays within band_pct of its final value (its last sample).

    0 if every signal is within its band from origin on. The run must be long enough for the last
    sample to be the settled value.
    """
    time, signals = _checked(time, signals)
    if not time[0] <= origin <= time[-1]:
        raise ValueError(f"origin {origin} lies outside the waveform ({time[0]} to {time[-1]})")
    if not band_pct > 0:
        raise ValueError(f"band {band_pct} must be positive")
    final = _references(signals, signals[-1])
    time, signals = _window(time, signals, origin) if origin < time[-1] else (time[-1:], signals[-1:])
    latest = origin
    for column, centre in zip(signals.T, final):
        excess = np.abs(column - centre) - abs(centre) * band_pct / 100
        runs = _runs_outside(time, excess) if len(time) > 1 else []
        if runs:
            latest = max(latest, runs[-1][1])
    return latest - origin


# FILES AND LOGS

def read_wrdata(path):
    """Time and one column per vector from an ngspice wrdata file.

    The file is what `wrdata FILE v1 v2 ...` writes: one row a time point, with either a (time, value)
    pair of columns for every vector, or with `set wr_singlescale` one time column followed by one
    column per vector. With `set wr_vecnames` the first line names the columns and is skipped.
    A missing or empty file, a ragged or non-numeric row, or time that runs backwards raises.
    """
    text = Path(path).read_text()
    rows = [line.split() for line in text.split("\n") if line.strip()]
    if rows and not _numeric(rows[0]):
        rows = rows[1:]
    if len(rows) < 2:
        raise ValueError(f"{path} holds fewer than two time points")
    width = len(rows[0])
    if width < 2 or any(len(row) != width for row in rows):
        raise ValueError(f"{path} has ragged or single-column rows")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError:
        raise ValueError(f"{path} holds a row that is not numeric") from None
    if width % 2 == 0 and width > 2 and all(np.array_equal(table[:, 0], table[:, k]) for k in range(2, width, 2)):
        columns = table[:, 1::2]
    else:
        columns = table[:, 1:]
    time, columns = _checked(table[:, 0], columns)
    return time, columns


def _numeric(words):
    try:
        [float(word) for word in words]
    except ValueError:
        return False
    return True


FAILURE = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such vector|no such command|is not a valid .* line|undefined parameter|"
                     r"unable to open|too (few|many) parameters|"
                     r"failed!", re.I)


def simulation_errors(text):
    """The lines of an ngspice log that make its results worthless."""
    return [line.strip() for line in text.split("\n") if FAILURE.search(line)]


def printed_figures(text, names):
    """Figures printed as 'name = number' lines, each exactly once and finite, as {name: float}."""
    figures = {}
    for name in names:
        values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise ValueError(f"'{name}' printed {len(values)} times")
        try:
            figures[name] = float(values[0])
        except ValueError:
            raise ValueError(f"'{name}' is not a number: {values[0]}") from None
        if not math.isfinite(figures[name]):
            raise ValueError(f"'{name}' is {values[0]}")
    return figures


def read_records(text, tag, width):
    """Rows 'TAG key v1 v2 ...' of a log as {key: [floats]}; each row must hold width finite values."""
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != width + 2:
            raise ValueError(f"garbled record {line!r}")
        try:
            values = [float(word) for word in words[2:]]
        except ValueError:
            raise ValueError(f"garbled record {line!r}") from None
        if not all(map(math.isfinite, values)):
            raise ValueError(f"record {line!r} holds a value that is not finite")
        if words[1] in found:
            raise ValueError(f"record {words[1]} is printed twice")
        found[words[1]] = values
    return found


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Measure an ngspice wrdata file of sink currents.")
    parser.add_argument("measure", choices=["settle", "outside"])
    parser.add_argument("file")
    parser.add_argument("--origin-us", type=float, required=True)
    parser.add_argument("--band", type=float, required=True, help="band in percent")
    options = parser.parse_args(arguments)
    try:
        time, signals = read_wrdata(options.file)
        origin = options.origin_us * 1e-6
        if options.measure == "settle":
            print(f"settle_us = {settle_time(time, signals, origin, options.band) * 1e6:.6g}")
        else:
            reference = value_at(time, signals, origin)
            print(f"outside_ns = {outside_time(time, signals, reference, options.band, origin) * 1e9:.6g}")
    except (OSError, ValueError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
