#!/usr/bin/env python3
import concurrent.futures
import dataclasses
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))
import measure  # noqa: E402
import deck  # noqa: E402
import drains  # noqa: E402

LENGTH_UM = 1.0  # stated collection length
CHARGES = {"": 0.21, "041": 0.41}  # pC, figure suffix
SHARE = 0.7
CANCELLATION = "xdut.xcore.xsnacc"  # SNACC, whose partners sit on c (PMOS) and d (NMOS)
SCOPE = ["xdut.xcore.", "xdut.xtrim.", "xdut.xmirror."]  # every diffusion ahead of the filter
# Each part is a bench of its own, so that no run comes near its time limit.
PARTS = {"core": ["xdut.xcore."], "ladder": ["xdut.xtrim.xladder."],
         "shifters": ["xdut.xtrim.xshift", "xdut.xmirror."]}
GDS = "build/gds/bias_core.gds"  # the drawn core that the run extracts, and the points of its nets
NET_POINTS = "build/gds/bias_core.nets"
UNFACED_UM = 0.005  # least unfaced length that takes a strike alone, a rounding step of the report
SUBSTRATE = "0"
SUPPLIES = ["vdd", "vddd", "0"]
TOP_NETS = "vdd vddd 0 trim0 trim1 trim2 trim3 trim4 trim5 col0 col1 col2 col3 col4 col5 col6 col7".split()
ONSET = 1e-6  # after the operating point
WINDOW = 20e-6
SINK_BAND = 5.0  # percent
PB_BAND = 10.0  # percent of the source-gate voltage of MP4
LANDED = 1e-3  # least swing of the struck drain, in volts
PULSE_POINTS = 30  # corners of the pulse, each a breakpoint of the transient
PULSE_SCALE = 1e3  # volts per ampere of the pulse source
MAX_STEP = 1e-6
PROCESSES = 3
JOBS = 12
PROBES = [f"i(v.xcols.vm{k})" for k in range(deck.SINKS)] + ["v(vdd)", "v(xdut.pb)"]


# CIRCUITS
# The unhardened copy is the same netlist with its cancellation disabled (c held to vss, d to vdd),
# so that both share one set of parasitics once the core is extracted.

def devices(where):
    cells = measure.read_netlists([where["netlist"], *deck.levels(where)])
    return measure.flatten(cells, "welmir", TOP_NETS)


def cancellation_nets(found):
    nets = {net for device in found for net in (device.drain, device.source, device.gate)}
    return deck.inner_net(nets, CANCELLATION, "c"), deck.inner_net(nets, CANCELLATION, "d")


def drawn_nets(found):
    """The simulated name of each net that the drain measure reads."""
    c, d = cancellation_nets(found)
    return {drains.CORE_NET: "xdut.pb", drains.PARTNER_NETS["p"]: c, drains.PARTNER_NETS["n"]: d}


def drawn_plan(rows):
    """The types of diffusion whose drains on pb face a partner, and (type, net, um) of every unfaced length.

    rows are the drain measure's pieces. A faced length is struck in both orders of the split and an
    unfaced one takes the whole charge.
    """
    faced = sorted({row["kind"] for row in rows if row["net"] == drains.CORE_NET and row["paired"] is not None
                    and row["faced"] > 0})
    unfaced = {}
    for row in rows:
        if row["paired"] is not None and row["unfaced"] >= UNFACED_UM:
            key = (row["kind"], row["net"])
            unfaced[key] = unfaced.get(key, 0.0) + row["unfaced"]
    return faced, [(kind, net, length) for (kind, net), length in sorted(unfaced.items())]


def guarded_nets(found, faced):
    """The partner net of each type of diffusion on pb that the drawing faces with a partner."""
    nets = drawn_nets(found)
    return {(kind, nets[drains.CORE_NET]): nets[drains.PARTNER_NETS[kind]] for kind in faced}


def whole_strikes(found, unfaced):
    """(label, type, node) of each unfaced length, for measure.plan_strikes."""
    nets = drawn_nets(found)
    return [(f"unfaced {kind}+ {net} {length:.2f} um", kind, nets[net]) for kind, net, length in unfaced]


# DECK

def pulse_source(charge_pc):
    """The strike waveform as a voltage, PULSE_SCALE volts per ampere, for the strike transconductors."""
    times, currents = measure.double_exponential(charge_pc * 1e-12, points=PULSE_POINTS)
    corners = " ".join(f"{ONSET + time:.12e} {current * PULSE_SCALE:.9e}" for time, current in zip(times, currents))
    return f"vpulse pulse 0 pwl(0 0 {corners})"


def circuit_frame(title, where, bare, seeds=None):
    """The circuit, hardened, or with its cancellation disabled where bare gives the nets c and d."""
    text = deck.frame(title, where, seeds=seeds)
    if bare:
        c, d = bare
        text += f"* CANCELLATION DISABLED\nvdisable_c {c} 0 0\nvdisable_d {d} vdd 0\n"
    return text


def settled_nodes(where, circuit, bare, folder, seeds=None):
    """Every node voltage of the operating point, to seed the operating point before each strike."""
    text = circuit_frame(f"strike: operating point of {circuit}", where, bare, seeds)
    return deck.settled_nodes(text, folder, f"{circuit}_op")


def job_deck(where, circuit, strikes, charge_pc, bare, seeds):
    # Seeding every node cuts each strike's operating point from hundreds of iterations to a few.
    text = circuit_frame(f"strike: {len(strikes)} strikes of {charge_pc} pC on {circuit}", where, bare, seeds)
    # One pulse drives every strike through a transconductor per junction, all off but those of the strike
    # under way, so that a strike needs an alter and no reset of the circuit.
    lines = ["* STRIKES", pulse_source(charge_pc)]
    for index, strike in strikes:
        lines += [f"gstrike{index}_{part} {injection.source} {injection.sink} pulse 0 0"
                  for part, injection in enumerate(strike.injections)]
    drains = list(dict.fromkeys(f"v({strike.node})" for _, strike in strikes))
    control = [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(PROBES + drains)]
    for index, strike in strikes:
        parts = list(enumerate(strike.injections))
        control += [f"alter gstrike{index}_{part} gain = {injection.share / PULSE_SCALE:.9e}"
                    for part, injection in parts]
        control += [f"tran 1n {ONSET + WINDOW:.3e} 0 {MAX_STEP:.3e}",
                    f"wrdata strike{index}.txt " + " ".join(PROBES + [f"v({strike.node})"])]
        control += [f"alter gstrike{index}_{part} gain = 0" for part, _ in parts] + ["destroy all"]
    return text + "\n".join(lines + control + [".endc", ".end"]) + "\n"


# MEASURES

def judge(path):
    time, columns = measure.read_wrdata(path)
    if columns.shape[1] != len(PROBES) + 1:
        raise ValueError(f"{path} holds {columns.shape[1]} columns, not {len(PROBES) + 1}")
    drain = columns[:, -1]
    swing = np.max(np.abs(drain[time >= ONSET] - measure.value_at(time, drain, ONSET)[0]))
    if swing < LANDED:
        raise deck.BenchError(f"{path}: the struck drain moved {swing * 1e3:.3g} mV, so the strike missed it")
    columns = columns[:, :-1]
    if time[-1] < ONSET + WINDOW * 0.999:
        raise ValueError(f"{path} ends at {time[-1]:.3g} s")
    sinks = columns[:, :deck.SINKS]
    gate = columns[:, -2] - columns[:, -1]
    before = measure.value_at(time, sinks, ONSET)
    if before.mean() < deck.LEAST_CORE:
        raise deck.BenchError(f"{path}: the mean sink current is {before.mean() * 1e6:.3g} uA before the strike")
    quiet = measure.value_at(time, gate, ONSET)
    return {"peak_pct": measure.peak_deviation_pct(time, sinks, before, ONSET),
            "outside_ns": measure.outside_time(time, sinks, before, SINK_BAND, ONSET) * 1e9,
            "pb_peak_mv": float(np.max(np.abs(gate[time >= ONSET] - quiet[0]))) * 1e3,
            "pb_outside_ns": measure.outside_time(time, gate, quiet, PB_BAND, ONSET) * 1e9}


def part_of(device):
    """The part that strikes device, None outside SCOPE; BenchError where no part or two parts hold it."""
    if not device.name.startswith(tuple(SCOPE)):
        return None
    holders = [name for name, prefixes in PARTS.items() if device.name.startswith(tuple(prefixes))]
    if len(holders) != 1:
        raise deck.BenchError(f"{device.name} is struck by {len(holders)} parts of the strike bench, not by one")
    return holders[0]


def disabled_plan(plan, held):
    """The strikes of the disabled copy: the same, less the share that lands on the held nets.

    A split strike centred on a held net is probed on its partner net, which still moves, and a strike
    on a held net alone is dropped.
    """
    kept = []
    for strike in plan:
        if strike.node not in held:
            kept.append(strike)
        elif strike.partner is not None and strike.partner not in held:
            kept.append(dataclasses.replace(strike, node=strike.partner, partner=strike.node))
    return kept


def measured_plan():
    """drawn_plan of the drain measure of the drawn core."""
    try:
        return drawn_plan(drains.measure(GDS, NET_POINTS))
    except drains.DrainsError as error:
        raise deck.BenchError(f"drain measure: {error}") from None


def campaign(where, folder, part, drawn):
    """Every strike of part, on the circuit and on its disabled copy; drawn is (faced, unfaced) of drawn_plan."""
    folder.mkdir(parents=True, exist_ok=True)
    faced, unfaced = drawn
    found = devices(where)
    circuits = {"welmir": (found, None), "bare": (found, cancellation_nets(found))}
    # Every device ahead of the filter must fall in exactly one part, so that the parts together strike all.
    for device in found:
        part_of(device)
    # The disabled copy differs only in c and d, so it starts from the hardened copy's solution.
    seeds = {"welmir": settled_nodes(where, "welmir", None, folder)}
    seeds["bare"] = settled_nodes(where, "bare", circuits["bare"][1], folder, seeds["welmir"])
    plan = measure.plan_strikes(found, guarded_nets(found, faced), SUPPLIES, PARTS[part], SHARE, "xdut.xcore.",
                                sources=True, substrate=SUBSTRATE,
                                whole=whole_strikes(found, unfaced) if part == "core" else ())
    plans = {"welmir": plan, "bare": disabled_plan(plan, set(circuits["bare"][1]))}
    jobs = []
    for name, strikes in plans.items():
        for suffix, charge in CHARGES.items():
            numbered = list(enumerate(strikes))
            size = -(-len(numbered) // (JOBS // (len(plans) * len(CHARGES))))
            for start in range(0, len(numbered), size):
                jobs.append((name, suffix, charge, numbered[start:start + size]))

    def work(number):
        name, suffix, charge, chunk = jobs[number]
        place = folder / f"job{number:02d}"
        deck.run(job_deck(where, name, chunk, charge, circuits[name][1], seeds[name]), place, "strikes")
        return [(name, suffix, strike, judge(place / f"strike{index}.txt")) for index, strike in chunk]

    # The first failure cancels the jobs that have not started.
    pool = concurrent.futures.ThreadPoolExecutor(PROCESSES)
    try:
        results = [row for rows in pool.map(work, range(len(jobs))) for row in rows]
    finally:
        pool.shutdown(cancel_futures=True)
    expected = sum(len(strikes) for strikes in plans.values()) * len(CHARGES)
    if len(results) != expected:
        raise deck.BenchError(f"{len(results)} strikes measured, not {expected}")
    return results


def worst_figures(results):
    """The worst figures of each circuit and charge, and the worst pb peak hardened over disabled.

    results holds (circuit, charge suffix, strike, figures) rows. Returns (name, value) pairs and
    lines naming the worst strikes.
    """
    rows, notes, pb = [], [], {}
    for circuit, prefix in (("welmir", ""), ("bare", "bare_")):
        for suffix in CHARGES:
            found = [(strike, figures) for name, mark, strike, figures in results if name == circuit and mark == suffix]
            if not found:
                raise deck.BenchError(f"no strike on {circuit} at {CHARGES[suffix]:g} pC")
            worst = max(found, key=lambda row: row[1]["peak_pct"])
            highest = max(found, key=lambda row: row[1]["pb_peak_mv"])
            pb[circuit, suffix] = highest[1]["pb_peak_mv"]
            rows += [(f"{prefix}peak{suffix}_pct", worst[1]["peak_pct"]),
                     (f"{prefix}outside{suffix}_ns", max(figures["outside_ns"] for _, figures in found)),
                     (f"{prefix}pb_peak{suffix}_mv", highest[1]["pb_peak_mv"]),
                     (f"{prefix}pb_outside{suffix}_ns", max(figures["pb_outside_ns"] for _, figures in found))]
            notes += [f"{prefix}worst_node{suffix} {worst[0].label} on {worst[0].node}",
                      f"{prefix}pb_worst_node{suffix} {highest[0].label} on {highest[0].node}"]
    for suffix in CHARGES:
        if not pb["bare", suffix] > 0:
            raise deck.BenchError(f"no strike moved pb in the disabled copy at {CHARGES[suffix]:g} pC")
        rows.append((f"pb_worst_ratio{suffix}", pb["welmir", suffix] / pb["bare", suffix]))
    return rows, notes


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if len(arguments) != 1 or arguments[0] not in PARTS:
        print(f"strike: name one part of {sorted(PARTS)}", file=sys.stderr)
        return 1
    part = arguments[0]
    try:
        where = deck.corner()
        drawn = measured_plan()
        results = campaign(where, where["folder"] / f"strike_{part}", part, drawn)
        rows, notes = worst_figures(results)
    except (deck.BenchError, ValueError, OSError) as error:
        print(f"strike: {error}", file=sys.stderr)
        return 1
    print(f"charge_pc = {CHARGES['']:g}")
    print(f"share_pct = {SHARE * 100:g}")
    print(f"let_mev_cm2_mg = {measure.let_for_charge(CHARGES[''], LENGTH_UM):.4g}")
    print(f"length_um = {LENGTH_UM:g}")
    for name, value in rows:
        print(f"{name} = {value:.4g}")
    for note in notes:
        print(note)
    faced, unfaced = drawn
    print(f"drawn pairs struck in both orders: {' '.join(f'{kind}+' for kind in faced) or 'none'}")
    for kind, net, length in unfaced:
        print(f"drawn unfaced length struck alone: {kind}+ {net} {length:.2f} um")
    for circuit in ("welmir", "bare"):
        nodes = sorted({strike.node for name, _, strike, _ in results if name == circuit})
        print(f"{circuit}_struck_nodes = {len(nodes)}")
        print(f"{circuit} struck nodes: {' '.join(nodes)}")
    for name, mark, strike, figures in results:
        summary = " ".join(f"{key} {value:.4g}" for key, value in figures.items())
        print(f"struck {name} {CHARGES[mark]:g} pC {strike.label} on {strike.node}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
