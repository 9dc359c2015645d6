import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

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


def test_plan_pairs_partners_and_merges():
    strikes = {strike.label: strike.injections
               for strike in measure.plan_strikes(hardened(), GUARDED, SUPPLIES, pairs_within="xdut.xcore.")}
    # MP4 and MP11 put the same charge on pb and c, so they are one strike
    assert strikes["xdut.xcore.xboot.xmp4+xdut.xcore.xguard.xmp11"] == [
        measure.Injection("vdd", "xdut.pb", 0.7), measure.Injection("vdd", "xdut.xcore.xguard.c", 0.3)]
    assert strikes["xdut.xcore.xguard.xmn7a+xdut.xcore.xguard.xmn7b"] == [
        measure.Injection("xdut.xcore.xguard.d", "0", 0.7), measure.Injection("xdut.pb", "0", 0.3)]
    assert strikes["xdut.xcore.xguard.xmp12a+xdut.xcore.xguard.xmp12b"] == [
        measure.Injection("vdd", "xdut.xcore.xguard.c", 0.7), measure.Injection("vdd", "xdut.pb", 0.3)]
    assert strikes["xdut.xcore.xboot.xmp3"] == [measure.Injection("vdd", "xdut.xcore.a", 1.0)]
    assert strikes["xdut.xtail.xmb+xdut.xtail.xmc"] == [measure.Injection("vdd", "xdut.xtail.n1", 1.0)]
    assert not any("xdut.xtail.xmd" in label for label in strikes)  # drain on vdd
    assert strikes["xdut.xtail.xmn2"] == [measure.Injection("xdut.xtail.n2", "0", 1.0)]
    assert len(strikes) == 11


def test_plan_refuses_partners_in_two_wells():
    devices = hardened()
    devices.append(measure.Mos("xdut.xcore.xguard.xmp12c", "p", "xdut.xcore.xguard.c", "vdd", "vdd", "xdut.well"))
    with pytest.raises(ValueError):
        measure.plan_strikes(devices, GUARDED, SUPPLIES, pairs_within="xdut.xcore.")


def test_plan_pairs_by_net_with_drain_and_source_swapped():
    swapped = [measure.Mos(device.name, device.kind, device.source, device.gate, device.drain, device.bulk)
               if ".xguard.xmp12" in device.name or device.name.endswith("xmp4") else device for device in hardened()]
    strikes = {strike.label: strike.injections for strike in measure.plan_strikes(
        swapped, GUARDED, SUPPLIES, pairs_within="xdut.xcore.", sources=True)}
    assert strikes["xdut.xcore.xboot.xmp4:source+xdut.xcore.xguard.xmp11"] == [
        measure.Injection("vdd", "xdut.pb", 0.7), measure.Injection("vdd", "xdut.xcore.xguard.c", 0.3)]
    assert strikes["xdut.xcore.xguard.xmp12a:source+xdut.xcore.xguard.xmp12b:source"] == [
        measure.Injection("vdd", "xdut.xcore.xguard.c", 0.7), measure.Injection("vdd", "xdut.pb", 0.3)]


def test_plan_gives_a_device_on_the_partner_net_that_is_on_no_partner_its_whole_strike():
    devices = hardened() + [measure.Mos("xdut.xcore.xguard.xmps", "p", "xdut.xcore.xguard.c", "xdut.pb", "vdd", "vdd")]
    strikes = {strike.label: strike.injections
               for strike in measure.plan_strikes(devices, GUARDED, SUPPLIES, pairs_within="xdut.xcore.")}
    assert strikes["xdut.xcore.xguard.xmps"] == [measure.Injection("vdd", "xdut.xcore.xguard.c", 1.0)]


def test_plan_names_the_struck_drain():
    strikes = {strike.label: strike.node
               for strike in measure.plan_strikes(hardened(), GUARDED, SUPPLIES, pairs_within="xdut.xcore.")}
    assert strikes["xdut.xcore.xguard.xmp12a+xdut.xcore.xguard.xmp12b"] == "xdut.xcore.xguard.c"
    assert strikes["xdut.xcore.xboot.xmn2+xdut.xcore.xguard.xmn8"] == "xdut.pb"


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
