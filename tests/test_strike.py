import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import deck  # noqa: E402
import drains  # noqa: E402
import measure  # noqa: E402
import strike  # noqa: E402

CASES = Path(__file__).parent / "cases"
GUARDED = {("p", "xdut.pb"): "xdut.xcore.xguard.c", ("n", "xdut.pb"): "xdut.xcore.xguard.d"}
SUPPLIES = ["vdd", "0"]


# CHARGE

def test_charge_of_let_97_over_1um_is_1pc():
    assert measure.strike_charge_pc(97, 1) == 1.0
    assert measure.strike_charge_pc(97, 1) not in (0.5, 2.0)


def test_charge_scales_with_length_and_let():
    assert measure.strike_charge_pc(97, 2) == pytest.approx(2.0, rel=1e-12)
    assert measure.strike_charge_pc(20.37, 1) == pytest.approx(0.21, rel=1e-12)
    assert measure.let_for_charge(0.41, 1) == pytest.approx(39.77, rel=1e-12)
    assert measure.let_for_charge(0.21, 1) == pytest.approx(20.37, rel=1e-12)


@pytest.mark.parametrize("let, length", [(0, 1), (97, 0), (-97, 1), (float("nan"), 1)])
def test_charge_rejects_bad_input(let, length):
    with pytest.raises(ValueError):
        measure.strike_charge_pc(let, length)


def test_pulse_carries_the_charge():
    times, currents = measure.double_exponential(0.147e-12)
    assert measure.integral(times, currents) == pytest.approx(0.147e-12, rel=1e-12)
    assert currents[0] == 0 and currents[-1] == 0


def test_pulse_edges():
    times, currents = measure.double_exponential(1e-12)
    peak_time = np.log(20) * 10e-12 * 200e-12 / 190e-12  # 31.5 ps
    peak = 1e-12 / 190e-12 * (np.exp(-peak_time / 200e-12) - np.exp(-peak_time / 10e-12))
    assert times[np.argmax(currents)] == pytest.approx(peak_time, rel=0.2)
    assert currents.max() == pytest.approx(peak, rel=0.03)
    # one fall time after the peak, where the rise term has died
    later = np.interp(peak_time + 200e-12, times, currents)
    assert later / currents.max() == pytest.approx(np.exp(-1) / (1 - 1 / 20), rel=0.01)


def test_pulse_rejects_swapped_edges():
    with pytest.raises(ValueError):
        measure.double_exponential(1e-12, rise=200e-12, fall=10e-12)
    with pytest.raises(ValueError):
        measure.double_exponential(0)


# SPLIT

NMOS = measure.Mos("x.xmn2", "n", "pb", "a", "x", "0")
NPARTNER = measure.Mos("x.xmn7a", "n", "d", "0", "0", "0")
PMOS = measure.Mos("x.xmp4", "p", "pb", "pb", "vdd", "vdd")
PPARTNER = measure.Mos("x.xmp12a", "p", "c", "vdd", "vdd", "vdd")


def test_nmos_drain_is_pulled_down():
    (only,) = measure.split_strike(NMOS)
    assert only == measure.Injection("pb", "0", 1.0)


def test_pmos_drain_is_pulled_up():
    (only,) = measure.split_strike(PMOS)
    assert only == measure.Injection("vdd", "pb", 1.0)


def test_split_70_30_to_the_right_nodes():
    struck, partner = measure.split_strike(NMOS, NPARTNER, 0.7)
    assert struck == measure.Injection("pb", "0", 0.7)
    assert partner == measure.Injection("d", "0", 0.3)
    struck, partner = measure.split_strike(PMOS, PPARTNER, 0.7)
    assert struck == measure.Injection("vdd", "pb", 0.7)
    assert partner == measure.Injection("vdd", "c", 0.3)


def test_strike_centred_on_partner():
    struck, partner = measure.split_strike(PPARTNER, PMOS, 0.7)
    assert struck == measure.Injection("vdd", "c", 0.7)
    assert partner == measure.Injection("vdd", "pb", 0.3)


@pytest.mark.parametrize("share", [0.3, 1.0, 1.5])
def test_split_rejects_bad_share(share):
    with pytest.raises(ValueError):
        measure.split_strike(NMOS, NPARTNER, share)


# DRAINS FROM THE NETLIST

def hardened():
    cells = measure.read_netlists([CASES / "core.spice"])
    return measure.flatten(cells, "top", ["vdd", "0", "out"])


def test_flatten_names_nets_as_ngspice():
    devices = {device.name: device for device in hardened()}
    assert len(devices) == 17
    assert devices["xdut.xcore.xboot.xmp4"] == measure.Mos("xdut.xcore.xboot.xmp4", "p", "xdut.pb", "xdut.pb",
                                                           "vdd", "vdd")
    assert devices["xdut.xcore.xguard.xmn7a"].drain == "xdut.xcore.xguard.d"
    assert devices["xdut.xcore.xboot.xmn2"].source == "xdut.xcore.x"
    assert devices["xdut.xcore.xguard.xmp11"].kind == "p"  # continued line
    assert devices["xdut.xtail.xma"].drain == "out"


def by_label(strikes):
    """{label of one device's side: its strike} of a plan."""
    return {label: strike for strike in strikes for label in strike.devices}


def core_plan(devices=None, **options):
    return measure.plan_strikes(hardened() if devices is None else devices, GUARDED, SUPPLIES,
                                pairs_within="xdut.xcore.", **options)


PB_C = [measure.Injection("vdd", "xdut.pb", 0.7), measure.Injection("vdd", "xdut.xcore.xguard.c", 0.3)]
C_PB = [measure.Injection("vdd", "xdut.pb", 0.3), measure.Injection("vdd", "xdut.xcore.xguard.c", 0.7)]
PB_D = [measure.Injection("xdut.pb", "0", 0.7), measure.Injection("xdut.xcore.xguard.d", "0", 0.3)]
D_PB = [measure.Injection("xdut.pb", "0", 0.3), measure.Injection("xdut.xcore.xguard.d", "0", 0.7)]


def test_plan_pairs_partners_and_merges():
    strikes = by_label(core_plan())
    # MP4 and MP11 put the same charge on pb and c, so they are one strike
    assert strikes["xdut.xcore.xboot.xmp4"] is strikes["xdut.xcore.xguard.xmp11"]
    assert sorted(strikes["xdut.xcore.xboot.xmp4"].injections) == PB_C
    assert strikes["xdut.xcore.xguard.xmn7a"] is strikes["xdut.xcore.xguard.xmn7b"]
    assert sorted(strikes["xdut.xcore.xguard.xmn7a"].injections) == D_PB
    assert sorted(strikes["xdut.xcore.xguard.xmp12a"].injections) == C_PB
    assert strikes["xdut.xcore.xboot.xmp3"].injections == [measure.Injection("vdd", "xdut.xcore.a", 1.0)]
    assert strikes["xdut.xtail.xmb"] is strikes["xdut.xtail.xmc"]
    assert strikes["xdut.xtail.xmb"].injections == [measure.Injection("vdd", "xdut.xtail.n1", 1.0)]
    assert not any("xdut.xtail.xmd" in label for label in strikes)  # drain on vdd
    assert strikes["xdut.xtail.xmn2"].injections == [measure.Injection("xdut.xtail.n2", "0", 1.0)]
    assert len(core_plan()) == 11


def test_plan_strikes_each_pair_in_both_orders():
    strikes = by_label(core_plan())
    # the strike centred on MP4's partner is the strike centred on the partner itself
    assert strikes["xdut.xcore.xboot.xmp4:partner"] is strikes["xdut.xcore.xguard.xmp12a"]
    assert strikes["xdut.xcore.xguard.xmp12a:partner"] is strikes["xdut.xcore.xboot.xmp4"]
    assert strikes["xdut.xcore.xboot.xmn2:partner"] is strikes["xdut.xcore.xguard.xmn7a"]
    assert sorted(strikes["xdut.xcore.xboot.xmn2"].injections) == PB_D
    assert sorted(strikes["xdut.xcore.xboot.xmn2:partner"].injections) == D_PB
    # unpaired drains take one strike alone
    assert "xdut.xcore.xboot.xmp3:partner" not in strikes


def test_plan_strikes_both_orders_without_the_partner_in_scope():
    devices = [device for device in hardened() if device.name == "xdut.xcore.xboot.xmp4" or ".xguard.xmp12" in device.name]
    strikes = measure.plan_strikes(devices, GUARDED, SUPPLIES, scope=["xdut.xcore.xboot."], pairs_within="xdut.xcore.")
    assert sorted(sorted(strike.injections) for strike in strikes) == sorted([PB_C, C_PB])


def test_plan_names_the_struck_drain_and_its_partner():
    strikes = by_label(core_plan())
    assert strikes["xdut.xcore.xguard.xmp12a"].node == "xdut.xcore.xguard.c"
    assert strikes["xdut.xcore.xguard.xmp12a"].partner == "xdut.pb"
    assert strikes["xdut.xcore.xboot.xmn2"].node == "xdut.pb"
    assert strikes["xdut.xcore.xboot.xmn2"].partner == "xdut.xcore.xguard.d"
    assert strikes["xdut.xcore.xboot.xmn2:partner"].node == "xdut.xcore.xguard.d"
    assert strikes["xdut.xcore.xboot.xmp3"].partner is None


def test_plan_refuses_partners_in_two_wells():
    devices = hardened()
    devices.append(measure.Mos("xdut.xcore.xguard.xmp12c", "p", "xdut.xcore.xguard.c", "vdd", "vdd", "xdut.well"))
    with pytest.raises(ValueError):
        core_plan(devices)


def test_plan_pairs_by_net_with_drain_and_source_swapped():
    swapped = [measure.Mos(device.name, device.kind, device.source, device.gate, device.drain, device.bulk)
               if ".xguard.xmp12" in device.name or device.name.endswith("xmp4") else device for device in hardened()]
    strikes = by_label(core_plan(swapped, sources=True))
    assert strikes["xdut.xcore.xboot.xmp4:source"] is strikes["xdut.xcore.xguard.xmp11"]
    assert sorted(strikes["xdut.xcore.xboot.xmp4:source"].injections) == PB_C
    assert strikes["xdut.xcore.xguard.xmp12a:source"] is strikes["xdut.xcore.xguard.xmp12b:source"]
    assert sorted(strikes["xdut.xcore.xguard.xmp12a:source"].injections) == C_PB


# PARTNERS BY NET
# A standing-current device with its drain on the partner net and its source on a supply is a
# partner whatever its gate does; a mirror's diode on that net is of the other kind and is not.

STANDING_P = measure.Mos("xdut.xcore.xguard.xmp13", "p", "xdut.xcore.xguard.c", "xdut.pb", "vdd", "vdd")
STANDING_N = measure.Mos("xdut.xcore.xguard.xmn16", "n", "0", "xdut.xcore.tap", "xdut.xcore.xguard.d", "0")


def test_standing_current_devices_are_partners():
    strikes = by_label(core_plan(hardened() + [STANDING_P, STANDING_N], sources=True))
    assert strikes["xdut.xcore.xguard.xmp13"] is strikes["xdut.xcore.xguard.xmp12a"]
    assert strikes["xdut.xcore.xguard.xmp13:partner"] is strikes["xdut.xcore.xboot.xmp4"]
    # MN16's drain and source come swapped, as an extracted netlist may give them
    assert strikes["xdut.xcore.xguard.xmn16:source"] is strikes["xdut.xcore.xguard.xmn7a"]
    assert sorted(strikes["xdut.xcore.xguard.xmn16:source"].injections) == D_PB
    assert "xdut.xcore.xguard.xmn16" not in strikes  # its other diffusion is on vss
    assert len(core_plan(hardened() + [STANDING_P, STANDING_N])) == len(core_plan())


def test_partners_are_found_by_kind_net_and_supply():
    found = measure.find_partners(hardened() + [STANDING_P, STANDING_N], GUARDED, SUPPLIES)
    names = {key: sorted(device.base for device in devices) for key, devices in found.items()}
    assert names == {("p", "xdut.xcore.xguard.c"): ["xmp12a", "xmp12b", "xmp13"],
                     ("n", "xdut.xcore.xguard.d"): ["xmn16", "xmn7a", "xmn7b"]}


def test_mirror_diodes_are_no_partners():
    strikes = by_label(core_plan())
    # MN9 (n+ on c) and MP10 (p+ on d) collect the other kind of charge and take their strikes whole
    assert strikes["xdut.xcore.xguard.xmn9"].injections == [measure.Injection("xdut.xcore.xguard.c", "0", 1.0)]
    assert strikes["xdut.xcore.xguard.xmp10"].injections == [measure.Injection("vdd", "xdut.xcore.xguard.d", 1.0)]


def test_a_device_between_the_partner_net_and_another_node_is_no_partner():
    between = measure.Mos("xdut.xcore.xguard.xmps", "p", "xdut.xcore.xguard.c", "vdd", "xdut.xcore.a", "vdd")
    strikes = by_label(core_plan(hardened() + [between]))
    assert strikes["xdut.xcore.xguard.xmps"].injections == [measure.Injection("vdd", "xdut.xcore.xguard.c", 1.0)]
    assert "xdut.xcore.xguard.xmps:partner" not in strikes


def test_partners_outside_the_paired_prefix_do_not_count():
    outside = measure.Mos("xdut.xtail.xmp13", "p", "xdut.xcore.xguard.c", "xdut.pb", "vdd", "vdd")
    found = measure.find_partners([outside], GUARDED, SUPPLIES)
    assert found  # by net alone it would be one
    strikes = by_label(core_plan(hardened() + [outside]))
    assert strikes["xdut.xtail.xmp13"].injections == [measure.Injection("vdd", "xdut.xcore.xguard.c", 1.0)]


def test_plan_without_partners_keeps_the_share():
    bare = [device for device in hardened() if ".xguard." not in device.name]
    strikes = {strike.label: strike.injections
               for strike in measure.plan_strikes(bare, GUARDED, SUPPLIES, pairs_within="xdut.xcore.")}
    assert strikes["xdut.xcore.xboot.xmp4"] == [measure.Injection("vdd", "xdut.pb", 0.7)]
    assert strikes["xdut.xcore.xboot.xmn2"] == [measure.Injection("xdut.pb", "0", 0.7)]
    assert strikes["xdut.xcore.xboot.xmn1"] == [measure.Injection("xdut.xcore.a", "0", 1.0)]
    assert len(strikes) == 7


def test_plan_scope():
    strikes = measure.plan_strikes(hardened(), GUARDED, SUPPLIES, scope=["xdut.xtail."], pairs_within="xdut.xcore.")
    assert sorted(strike.label for strike in strikes) == ["xdut.xtail.xma", "xdut.xtail.xmb+xdut.xtail.xmc",
                                                           "xdut.xtail.xmn2"]
    with pytest.raises(ValueError):
        measure.plan_strikes(hardened(), GUARDED, SUPPLIES, scope=["xdut.xnothing."])


# DISABLED COPY

HELD = {"xdut.xcore.xguard.c", "xdut.xcore.xguard.d"}


def test_disabled_copy_keeps_both_orders_and_probes_the_net_that_moves():
    plan = core_plan()
    kept = by_label(strike.disabled_plan(plan, HELD))
    assert kept["xdut.xcore.xboot.xmp4"].node == "xdut.pb"
    # centred on the held net c: the same injections, probed on pb
    assert sorted(kept["xdut.xcore.xguard.xmp12a"].injections) == C_PB
    assert kept["xdut.xcore.xguard.xmp12a"].node == "xdut.pb"
    assert kept["xdut.xcore.xguard.xmn7a"].node == "xdut.pb"
    # a strike on a held net alone has nothing left to move
    assert "xdut.xcore.xguard.xmn9" not in kept and "xdut.xcore.xguard.xmp10" not in kept
    assert len(strike.disabled_plan(plan, HELD)) == len(plan) - 2
    assert by_label(plan)["xdut.xcore.xguard.xmp12a"].node == "xdut.xcore.xguard.c"  # plan untouched


# WORST FIGURES

def figures(peak, pb_peak, outside=0.0, pb_outside=0.0):
    return {"peak_pct": peak, "outside_ns": outside, "pb_peak_mv": pb_peak, "pb_outside_ns": pb_outside}


def node(name):
    return measure.Strike([name], [], name)


def results(hardened_pb=(150.0, 100.0), disabled_pb=(120.0, 140.0)):
    """Two strikes, a and b, on each circuit at each charge; the sink worst and the pb worst differ."""
    rows = []
    for circuit, (on_a, on_b) in (("welmir", hardened_pb), ("bare", disabled_pb)):
        for suffix, scale in (("", 1.0), ("041", 2.0)):
            rows += [(circuit, suffix, node("a"), figures(1.0 * scale, on_a * scale, 0.0, 3.0)),
                     (circuit, suffix, node("b"), figures(1.5 * scale, on_b * scale, 2.0, 1.0))]
    return rows


def test_worst_pb_ratio_compares_the_worst_node_of_each_circuit():
    rows, notes = strike.worst_figures(results())
    found = dict(rows)
    # hardened worst 150 mV on a, disabled worst 140 mV on b
    assert found["pb_worst_ratio"] == pytest.approx(150 / 140, rel=1e-9)
    assert found["pb_worst_ratio041"] == pytest.approx(150 / 140, rel=1e-9)
    assert found["pb_peak_mv"] == 150 and found["bare_pb_peak_mv"] == 140
    assert "pb_worst_node a on a" in notes and "bare_pb_worst_node b on b" in notes


def test_worst_pb_ratio_in_the_other_order():
    found = dict(strike.worst_figures(results((100.0, 130.0), (160.0, 90.0)))[0])
    assert found["pb_worst_ratio"] == pytest.approx(130 / 160, rel=1e-9)


def test_worst_sink_figures_beside_the_pb_figures():
    rows, notes = strike.worst_figures(results())
    found = dict(rows)
    assert found["peak_pct"] == 1.5 and found["peak041_pct"] == 3.0
    assert found["outside_ns"] == 2.0 and found["pb_outside_ns"] == 3.0
    assert found["bare_peak041_pct"] == 3.0
    assert "worst_node b on b" in notes


def test_worst_figures_fail_without_a_circuit_or_a_pb_swing():
    with pytest.raises(deck.BenchError):
        strike.worst_figures([row for row in results() if row[0] == "welmir"])
    with pytest.raises(deck.BenchError):
        strike.worst_figures(results((150.0, 100.0), (0.0, 0.0)))


# PARTS

def test_every_device_ahead_of_the_filter_falls_in_one_part():
    assert strike.part_of(measure.Mos("xdut.xcore.xsnacc.xmp13", "p", "c", "pb", "vdd", "vdd")) == "core"
    assert strike.part_of(measure.Mos("xdut.xtrim.xladder.xms0", "n", "x", "g0", "tap", "0")) == "ladder"
    assert strike.part_of(measure.Mos("xdut.xtrim.xshift4.xmn1", "n", "out", "in", "0", "0")) == "shifters"
    assert strike.part_of(measure.Mos("xdut.xmirror.xmpa", "p", "pa", "pb", "vdd", "vdd")) == "shifters"
    assert strike.part_of(measure.Mos("xdut.xbank.xs0.xm1", "n", "col0", "ng", "0", "0")) is None


def test_a_device_in_no_part_fails():
    with pytest.raises(deck.BenchError):
        strike.part_of(measure.Mos("xdut.xtrim.xbypass.xm1", "n", "x", "g0", "tap", "0"))


def test_main_needs_a_part(capsys):
    assert strike.main([]) == 1
    assert strike.main(["everything"]) == 1
    assert "name one part" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["unknown_cell.spice", "no_ends.spice", "port_count.spice", "short_mos.spice",
                                  "empty.spice"])
def test_garbled_netlist_raises(case):
    with pytest.raises(ValueError):
        cells = measure.read_netlists([CASES / case])
        measure.flatten(cells, "top", ["vdd", "0", "out"])


def test_missing_netlist_raises():
    with pytest.raises(OSError):
        measure.read_netlists([CASES / "absent.spice"])


def test_missing_top_raises():
    cells = measure.read_netlists([CASES / "core.spice"])
    with pytest.raises(ValueError):
        measure.flatten(cells, "welmir", ["vdd", "0", "out"])


# EXTRACTED CORE

def extracted():
    cells = measure.read_netlists([CASES / "extracted_snacc.spice"])
    devices = measure.flatten(cells, "bias_core", ["vdd", "0", "xdut.pb", "xdut.a", "xdut.a", "xdut.x", "xdut.tap"],
                              "xdut.xcore")
    c, d = strike.cancellation_nets(devices)
    return devices, {("p", "xdut.pb"): c, ("n", "xdut.pb"): d}


def test_extracted_partners_are_found_by_net():
    devices, guarded = extracted()
    assert guarded == {("p", "xdut.pb"): "xdut.xcore.xsnacc_c", ("n", "xdut.pb"): "xdut.xcore.xsnacc_d"}
    found = measure.find_partners(devices, guarded, SUPPLIES)
    # MP12a, MP12b, MP13 on c and MN7a, MN7b, MN16 on d; not the diodes X4 (n+ on c) and X10 (p+ on d)
    assert {key: sorted(device.base for device in group) for key, group in found.items()} == {
        ("p", "xdut.xcore.xsnacc_c"): ["x1", "x2", "x3"], ("n", "xdut.xcore.xsnacc_d"): ["x7", "x8", "x9"]}


def test_extracted_pairs_are_struck_in_both_orders():
    devices, guarded = extracted()
    strikes = measure.plan_strikes(devices, guarded, SUPPLIES, ["xdut.xcore."], 0.7, "xdut.xcore.", sources=True)
    split = sorted(sorted((injection.share, injection.source, injection.sink) for injection in found.injections)
                   for found in strikes if len(found.injections) == 2)
    c, d = "xdut.xcore.xsnacc_c", "xdut.xcore.xsnacc_d"
    assert split == sorted([
        sorted([(0.7, "vdd", "xdut.pb"), (0.3, "vdd", c)]), sorted([(0.3, "vdd", "xdut.pb"), (0.7, "vdd", c)]),
        sorted([(0.7, "xdut.pb", "0"), (0.3, d, "0")]), sorted([(0.3, "xdut.pb", "0"), (0.7, d, "0")])])
    whole = {found.node for found in strikes if len(found.injections) == 1}
    assert {c, d} <= whole  # the mirror diodes take their strikes whole


# PLAN FROM THE DRAIN MEASURE

def drawn(case):
    return strike.drawn_plan(drains.read_report((CASES / case).read_text()))


def drawn_strikes(case):
    devices, _ = extracted()
    faced, unfaced = drawn(case)
    return measure.plan_strikes(devices, strike.guarded_nets(devices, faced), SUPPLIES, ["xdut.xcore."], 0.7,
                                "xdut.xcore.", sources=True, whole=strike.whole_strikes(devices, unfaced))


def test_new_drawing_is_faced_pairs_only():
    faced, unfaced = drawn("drains_new_drawing.txt")
    assert faced == ["n", "p"] and unfaced == []
    assert not [label for found in drawn_strikes("drains_new_drawing.txt") for label in found.devices
                if label.startswith("unfaced")]


def test_old_drawing_gives_every_unfaced_length():
    faced, unfaced = drawn("drains_old_drawing.txt")
    assert faced == ["n", "p"]
    assert [(kind, net) for kind, net, _ in unfaced] == [("n", "d"), ("n", "pb"), ("p", "c"), ("p", "pb")]
    assert [length for *_, length in unfaced] == pytest.approx([10.0, 9.7, 10.0, 9.7])


def test_old_drawing_strikes_the_cases_of_w1_and_w2_whole():
    c, d = "xdut.xcore.xsnacc_c", "xdut.xcore.xsnacc_d"
    strikes = drawn_strikes("drains_old_drawing.txt")
    whole = {label.split()[1] + " " + label.split()[2]: found for found in strikes for label in found.devices
             if label.startswith("unfaced")}
    # W1: drain on pb facing a dummy, p+ and n+
    assert whole["p+ pb"].injections == [measure.Injection("vdd", "xdut.pb", 1.0)]
    assert whole["n+ pb"].injections == [measure.Injection("xdut.pb", "0", 1.0)]
    # W2: a partner's unfaced end on c and on d
    assert whole["p+ c"].injections == [measure.Injection("vdd", c, 1.0)]
    assert whole["n+ d"].injections == [measure.Injection(d, "0", 1.0)]
    # the faced lengths are still struck in both orders
    split = {tuple(sorted((injection.share, injection.sink) for injection in found.injections))
             for found in strikes if len(found.injections) == 2}
    assert ((0.3, c), (0.7, "xdut.pb")) in split and ((0.3, "xdut.pb"), (0.7, c)) in split


def test_a_type_with_no_faced_drain_on_pb_is_struck_whole():
    rows = [row for row in drains.read_report((CASES / "drains_old_drawing.txt").read_text())
            if not (row["kind"] == "p" and row["net"] == "pb")]
    rows.append({"kind": "p", "net": "pb", "paired": "c", "x": 0.0, "y": 0.0, "length": 5.0, "faced": 0.0,
                 "unfaced": 5.0, "spacing": None, "between": False})
    faced, unfaced = strike.drawn_plan(rows)
    assert faced == ["n"]
    devices, _ = extracted()
    assert strike.guarded_nets(devices, faced) == {("n", "xdut.pb"): "xdut.xcore.xsnacc_d"}
    assert ("p", "pb", 5.0) in unfaced


def test_whole_strike_on_a_net_with_no_such_diffusion_fails():
    devices, _ = extracted()
    with pytest.raises(ValueError):
        measure.plan_strikes(devices, {}, SUPPLIES, ["xdut.xcore."], whole=[("unfaced", "n", "xdut.nowhere")])


def test_missing_drawing_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(strike, "GDS", str(tmp_path / "none.gds"))
    with pytest.raises(deck.BenchError, match="drain measure"):
        strike.measured_plan()
