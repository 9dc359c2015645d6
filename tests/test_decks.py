import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import deck  # noqa: E402
import measure  # noqa: E402
import strike  # noqa: E402
import tempco  # noqa: E402
import trim  # noqa: E402

CASES = Path(__file__).parent / "cases"
WHERE = {"header": Path("header.spice"), "netlist": Path(__file__).parent / "cases" / "core.spice",
         "vdd": 3.3, "vddd": 1.2, "temp": 27.0}


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)
NMOS = measure.Mos("xdut.xcore.xboot.xmn2", "n", "xdut.pb", "xdut.a", "xdut.x", "0")
PMOS = measure.Mos("xdut.xcore.xboot.xmp4", "p", "xdut.pb", "xdut.pb", "vdd", "vdd")


# STRIKE DECK

def strike_lines(strikes, charge=0.21):
    text = strike.job_deck(WHERE, "welmir", list(enumerate(strikes)), charge, None, {"xdut.pb": "2.4"})
    return text.split("\n")


def test_nmos_strike_runs_drain_to_bulk():
    lines = strike_lines([measure.Strike(["n"], measure.split_strike(NMOS), NMOS.drain)])
    assert "gstrike0_0 xdut.pb 0 pulse 0 0" in lines


def test_pmos_strike_runs_well_to_drain():
    lines = strike_lines([measure.Strike(["p"], measure.split_strike(PMOS), PMOS.drain)])
    assert "gstrike0_0 vdd xdut.pb pulse 0 0" in lines


def test_strike_gain_is_the_share():
    partner = measure.Mos("xdut.xcore.xsnacc.xmn7a", "n", "xdut.xcore.xsnacc.d", "0", "0", "0")
    lines = strike_lines([measure.Strike(["n"], measure.split_strike(NMOS, partner, 0.7), NMOS.drain)])
    gains = {match[1]: float(match[2]) * strike.PULSE_SCALE
             for match in (re.match(r"alter (gstrike0_\d) gain = (\S+)", line) for line in lines) if match and float(match[2])}
    assert gains == {"gstrike0_0": pytest.approx(0.7), "gstrike0_1": pytest.approx(0.3)}
    assert "gstrike0_1 xdut.xcore.xsnacc.d 0 pulse 0 0" in lines


@pytest.mark.parametrize("charge", [0.21, 0.41])
def test_strike_pulse_integrates_to_its_charge(charge):
    source = next(line for line in strike_lines([measure.Strike(["n"], [measure.junction_injection(NMOS, 1.0)],
                                                                 NMOS.drain)], charge) if line.startswith("vpulse"))
    values = [float(word) for word in source[source.index("pwl(") + 4:-1].split()]
    times, volts = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(volts / strike.PULSE_SCALE, times) == pytest.approx(charge * 1e-12, rel=0.01)
    assert times[np.argmax(volts)] > strike.ONSET


def test_strike_list_holds_sources_and_wells():
    cells = measure.read_netlists([CASES / "core.spice"])
    devices = measure.flatten(cells, "top", ["vdd", "0", "out"])
    strikes = measure.plan_strikes(devices, {}, ["vdd", "0"], sources=True, substrate="0")
    by_label = {label: found for found in strikes for label in found.devices}
    assert by_label["xdut.xcore.xboot.xmn2:source"].injections == [measure.Injection("xdut.xcore.x", "0", 1.0)]
    assert by_label["xdut.xcore.xboot.xmn2:source"].node == "xdut.xcore.x"
    assert not any(label.endswith(":well") for label in by_label)  # every well of the case is on vdd


def test_well_off_the_supply_is_struck_into_the_substrate():
    floating = measure.Mos("xdut.xmirror.xmpca", "p", "xdut.ncas", "xdut.xmirror.cb", "xdut.xmirror.s", "xdut.xmirror.s")
    strikes = measure.plan_strikes([floating], {}, ["vdd", "0"], sources=True, substrate="0")
    by_label = {label: found for found in strikes for label in found.devices}
    assert by_label["xdut.xmirror.xmpca:well"].injections == [measure.Injection("xdut.xmirror.s", "0", 1.0)]
    # the source is tied to its own well, a shorted junction
    assert "xdut.xmirror.xmpca:source" not in by_label


def test_nmos_has_no_well():
    with pytest.raises(ValueError):
        measure.well_injection(NMOS, "0")


# TRIM SCHEDULE

def pwl_points(line):
    values = [float(word) for word in line[line.index("pwl(") + 4:-1].split()]
    return list(zip(values[0::2], values[1::2]))


def level_at(points, when):
    return np.interp(when, [time for time, _ in points], [level for _, level in points])


def test_each_code_window_lies_inside_its_own_hold():
    codes = list(range(deck.CODES))
    supply, pins = trim.schedule_sources([(code, 3.3) for code in codes], 3.3, 1.2)
    windows = [tuple(float(value) for value in re.findall(r"from=(\S+) to=(\S+)", line)[0])
               for line in trim.control_steps(codes) if line.startswith("meas tran sink0 ")]
    assert len(windows) == deck.CODES
    for order, (start, end) in enumerate(windows):
        hold = trim.step_start(order)
        assert hold + trim.EDGE < start < end <= hold + trim.HOLD + 1e-15  # the deck prints nine digits
        levels = [level_at(pwl_points(pin), (start + end) / 2) for pin in pins]
        assert levels == pytest.approx(deck.pin_levels(codes[order], 1.2))


def test_schedule_powers_up_at_the_reset_code_then_steps_the_supply():
    supply, pins = trim.schedule_sources([(0, 3.0), (0, 3.6)], 3.3, 1.2)
    points = pwl_points(supply)
    assert points[0] == (0.0, 0.0)
    assert level_at(points, trim.step_start(0) - 1e-9) == pytest.approx(3.3)
    assert level_at(points, trim.step_start(0) + trim.HOLD / 2) == pytest.approx(3.0)
    assert level_at(points, trim.step_start(1) + trim.HOLD / 2) == pytest.approx(3.6)
    assert [level_at(pwl_points(pin), trim.step_start(0) - 1e-9) for pin in pins] == [0] * 6
    assert [level_at(pwl_points(pin), trim.step_start(0) + 1e-6) for pin in pins] == [0, 0, 1.2, 1.2, 1.2, 0]


def test_the_run_refuses_a_transient_fallback(tmp_path, monkeypatch):
    class Done:
        returncode = 0
        stdout = "Note: Transient op finished successfully\nsink_ua = 10\n"
        stderr = ""
    monkeypatch.setattr(deck.subprocess, "run", lambda *args, **kwargs: Done())
    with pytest.raises(deck.BenchError, match="transient fallback"):
        deck.run("title\n.end\n", tmp_path, "fallback")


# COMMANDS WITHOUT A CORNER

@pytest.mark.parametrize("bench", [tempco, trim, strike])
def test_command_fails_without_its_corner(bench, monkeypatch, capsys):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    assert bench.main() == 1
    assert capsys.readouterr().out == ""


def test_tempco_refuses_a_corner_off_27c(monkeypatch, tmp_path, capsys):
    for name in ("HEADER", "NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name))
    for name, value in (("DIR", str(tmp_path)), ("VDD", "3.3"), ("VDDD", "1.2"), ("TEMP", "85")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert tempco.main() == 1
    assert capsys.readouterr().out == ""


# LEVELS BESIDE A DRAWN CELL

def test_levels_drop_the_core_that_comes_extracted():
    found = [path.name for path in deck.levels(dict(WHERE, netlist=CASES / "extracted_core.spice"))]
    assert found == ["trim.spice", "bank.spice", "welmir.spice"]
    assert [path.name for path in deck.levels(WHERE)] == ["bias_core.spice", "trim.spice", "bank.spice", "welmir.spice"]
