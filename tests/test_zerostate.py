import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import deck  # noqa: E402
import measure  # noqa: E402
import zerostate  # noqa: E402


def where(netlist):
    return {"header": Path("header.spice"), "netlist": netlist, "folder": Path("."), "vdd": 3.3, "vddd": 1.2,
            "temp": 27.0}


# SUPPLY STEPS

def test_supply_steps_rise_and_fall():
    steps = zerostate.supply_steps(3.6, 0.1)
    assert len(steps) == 73
    assert steps[0] == 0 and steps[36] == pytest.approx(3.6) and steps[-1] == 0
    assert steps[:37] == sorted(steps[:37]) and steps[36:] == sorted(steps[36:], reverse=True)


def test_supply_steps_must_divide():
    with pytest.raises(ValueError):
        zerostate.supply_steps(3.6, 0.25)


# OPEN LOOP

ZERO = np.full(301, 1e-12)  # loop current in the zero state


def three_crossings(stable=0.1, barrier=0.5, working=2.0):
    # a stable zero state, the barrier above it and the working point, with the loop current
    # rising from the barrier on
    voltage = np.linspace(0, 3, 301)
    pull = np.where(voltage < barrier, 80e-9 * (voltage - stable) * (barrier - voltage) / (barrier - stable) ** 2,
                    -1e-6 * (voltage - barrier) * (working - voltage))
    loop = np.where(voltage < barrier, 1e-12, 1e-5 * (voltage - barrier))
    return voltage, pull, loop


def test_hold_known_answer():
    # halfway at 0.3 V the pull is 80 nA/4
    held, stable, height = zerostate.hold(*three_crossings())
    assert stable == pytest.approx(0.1, abs=1e-9)
    assert height == pytest.approx(0.4, abs=1e-9)
    assert held == pytest.approx(20e-9, rel=1e-3)
    senses = [sense for _, sense in zerostate.crossings(*three_crossings()[:2])]
    assert senses == [1, -1, 1]


def test_hold_pulled_down_from_the_start():
    # a pulled down from 0 V: the zero state is the sweep's start
    voltage = np.linspace(0, 3, 301)
    pull = np.where(voltage < 0.5, 40e-9 * (0.5 - voltage) / 0.5, -1e-6 * (voltage - 0.5) * (2 - voltage))
    held, stable, height = zerostate.hold(voltage, pull, ZERO)
    assert stable == 0 and height == pytest.approx(0.5, abs=1e-9)
    assert held == pytest.approx(20e-9, rel=1e-6)


def test_hold_takes_the_nearer_barrier_in_both_orders():
    # the barrier nearest the zero state counts, whichever crossing comes last in the sweep
    assert zerostate.hold(*three_crossings(0.05, 0.3, 2.5))[2] == pytest.approx(0.25, abs=1e-9)
    assert zerostate.hold(*three_crossings(0.05, 0.8, 1.5))[2] == pytest.approx(0.75, abs=1e-9)


def test_hold_reads_halfway_not_at_a_fixed_voltage():
    # a low barrier: the pull at 0.1 V would pass, the pull halfway to the barrier is far smaller
    voltage = np.linspace(0, 3, 3001)
    pull = np.where(voltage < 0.12, 15e-9 * np.minimum(voltage / 0.01, 1) * np.minimum((0.12 - voltage) / 0.02, 1),
                    -1e-6 * (voltage - 0.12))
    held, stable, height = zerostate.hold(voltage, pull, np.full(3001, 1e-12))
    assert height == pytest.approx(0.12, abs=1e-6)
    assert held == pytest.approx(15e-9, rel=1e-6)
    assert float(np.interp(0.11, voltage, pull)) < 10e-9


def test_no_zero_state_has_no_barrier():
    # leakage pushing a up everywhere below the working point: the pull is negative, no barrier
    voltage = np.linspace(0, 3, 301)
    pull = -1e-9 - 1e-6 * voltage * (2 - voltage).clip(0)
    loop = 1e-5 * voltage
    held, stable, height = zerostate.hold(voltage, pull, loop)
    assert held == pytest.approx(-1e-9) and height == 0


def test_working_point_is_not_a_zero_state():
    # pushed up to a working point at 2 V and pulled down again above 2.5 V: the crossing at 2 V
    # carries the loop current, so there is no zero state
    voltage = np.linspace(0, 3, 301)
    pull = -1e-6 * (2 - voltage) * (2.5 - voltage)
    held, stable, height = zerostate.hold(voltage, pull, 5e-6 * voltage)
    assert height == 0 and held <= 0


def test_pulled_down_everywhere_has_no_barrier():
    voltage = np.linspace(0, 3, 301)
    held, stable, height = zerostate.hold(voltage, np.full(301, 40e-9), ZERO)
    assert held == 0 and height == 0


def test_hold_rejects_garbled():
    voltage, pull, loop = three_crossings()
    with pytest.raises(ValueError):
        zerostate.hold(voltage, pull, loop[:-1])
    with pytest.raises(ValueError):
        zerostate.hold(voltage[::-1], pull, loop)
    with pytest.raises(ValueError):
        zerostate.hold(voltage, np.where(voltage > 1, np.nan, pull), loop)
    with pytest.raises(ValueError):
        zerostate.crossings([0.0], [1.0])
    with pytest.raises(ValueError):
        zerostate.crossings([0.0, 1.0, 2.0], [1.0, -1.0])


def test_dose_corner_sweeps():
    # open-loop sweeps at fast_hot with the NMOS threshold 0.2 V lower and 3.6 V, core extracted:
    # MN6 1u/2u leaves a barrier under the 0.2 V row, 8u/2u holds it
    for width, barrier, pull in ((1, 0.1256, 28.0e-9), (8, 0.2522, 269e-9)):
        voltage, columns = measure.read_wrdata(CASES / f"openloop_dose_fast_hot_mn6_{width}u.wrdata")
        held, stable, height = zerostate.hold(voltage, columns[:, 0], columns[:, 1])
        assert height == pytest.approx(barrier, abs=1e-3)
        assert held == pytest.approx(pull, rel=1e-2)
        assert 0 < stable < 0.001


def test_open_loop_supplies():
    assert zerostate.open_loop_supplies(3.3) == [3.3, 3.6]
    assert zerostate.open_loop_supplies(3.6) == [3.6]
    assert zerostate.open_loop_supplies(3.0) == [3.0, 3.6]


def test_open_loop_reads_both_columns(monkeypatch, tmp_path):
    voltage, pull, loop = three_crossings()

    def run(text, folder, name, timeout=None):
        assert "dc vag 0 3.3 " in text and "wrdata openloop3300mv.txt i(vforce) i(vloop)" in text
        rows = [f"{v:.6e} {p:.6e} {c:.6e}" for v, p, c in zip(voltage, pull, loop)]
        (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")
        return ""

    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(zerostate, "startup_gate", lambda where: "xcore.xstart.s")
    (held, stable, height), method = zerostate.open_loop(where(CASES / "zerostate_extracted.spice"), tmp_path, 3.3)
    assert height == pytest.approx(0.4, abs=1e-3) and held == pytest.approx(20e-9, rel=1e-2)
    assert method == "sweep"


def ramp_run(log):
    # the DC sweep ends with log, and the ramp holds ag at 0 V for 1 s and then rises at 0.1 V/s
    voltage, pull, loop = three_crossings()
    names = []

    def run(text, folder, name, timeout=None):
        names.append(name)
        if name.startswith("openloop"):
            (folder / f"{name}.log").write_text(log)
            raise deck.BenchError("failed")
        assert "vag ag 0 pwl(0 0 1 0 34 3.3)" in text and "tran " in text
        time = np.concatenate([[0, 0.5], 1 + voltage / 0.1])
        rows = [f"{t:.6e} 0 {pull[0]:.6e} {loop[0]:.6e}" for t in time[:2]]
        rows += [f"{t:.6e} {v:.6e} {p:.6e} {c:.6e}" for t, v, p, c in zip(time[2:], voltage, pull, loop)]
        (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")
        return ""

    return run, names


def test_open_loop_ramps_where_the_sweep_falls_back(monkeypatch, tmp_path):
    run, names = ramp_run(deck.FALLBACK + "\n")
    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(zerostate, "startup_gate", lambda where: "xcore.xstart.s")
    (held, stable, height), method = zerostate.open_loop(where(CASES / "zerostate_extracted.spice"), tmp_path, 3.3)
    assert names == ["openloop3300mv", "openramp3300mv"] and method == "ramp"
    assert height == pytest.approx(0.4, abs=1e-3) and held == pytest.approx(20e-9, rel=1e-2)


def test_open_loop_fails_on_other_errors(monkeypatch, tmp_path):
    run, names = ramp_run("Error: something else\n")
    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(zerostate, "startup_gate", lambda where: "xcore.xstart.s")
    with pytest.raises(deck.BenchError):
        zerostate.open_loop(where(CASES / "zerostate_extracted.spice"), tmp_path, 3.3)
    assert names == ["openloop3300mv"]


def test_ramp_from_its_start():
    # the hold at 0 V is dropped, and a repeated value of ag keeps its first row whatever the second holds
    time = np.array([0, 0.5, 1.0, 1.5, 1.5, 2.0])
    for repeat in ([0.05, 1e-9, 1e-12], [0.05, 2e-9, 1e-12]):
        columns = np.array([[0, 1e-9, 1e-12], [0, 1e-9, 1e-12], [0, 1e-9, 1e-12], [0.05, 2e-9, 1e-12], repeat,
                            [0.1, 3e-9, 1e-12]])
        voltage, pull, loop = zerostate.rising(time, columns, 1.0)
        assert list(voltage) == [0, 0.05, 0.1] and list(pull) == [1e-9, 2e-9, 3e-9]
    with pytest.raises(ValueError):
        zerostate.rising(time, columns[:, :2], 1.0)
    with pytest.raises(ValueError):
        zerostate.rising(time, np.zeros((6, 3)), 1.0)


def test_main_prints_the_least_over_both_supplies(monkeypatch, tmp_path, capsys):
    # the pull is least at 3.3 V and the barrier at 3.6 V: each figure takes its own least
    holds = {3.3: (12e-9, 0.0, 0.45), 3.6: (30e-9, 0.0, 0.21)}
    monkeypatch.setattr(deck, "corner", lambda: dict(where(None), folder=tmp_path))
    monkeypatch.setattr(zerostate, "continuation",
                        lambda where, folder, targets, **options: [(supply, 1e-13) for supply in targets])
    monkeypatch.setattr(zerostate, "open_loop", lambda where, folder, supply: (holds[supply], "sweep"))
    monkeypatch.setattr(zerostate, "startup_arm", lambda where, folder: (9.9, "sweep"))
    assert zerostate.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if " = " in line)
    assert float(figures["ag_pull_na"]) == pytest.approx(12)
    assert float(figures["ag_barrier_v"]) == pytest.approx(0.21)


def test_main_names_the_start_up_arm_method_apart_from_the_open_loop(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(deck, "corner", lambda: dict(where(None), folder=tmp_path))
    monkeypatch.setattr(zerostate, "continuation",
                        lambda where, folder, targets, **options: [(supply, 1e-13) for supply in targets])
    monkeypatch.setattr(zerostate, "open_loop", lambda where, folder, supply: ((30e-9, 0.0, 0.5), "sweep"))
    monkeypatch.setattr(zerostate, "startup_arm", lambda where, folder: (9.9, "continuation"))
    assert zerostate.main() == 0
    assert "start-up arm by continuation" in capsys.readouterr().out.splitlines()

def test_open_loop_fails_on_one_column(monkeypatch, tmp_path):
    def run(text, folder, name, timeout=None):
        (folder / f"{name}.txt").write_text("0 1e-9\n0.005 2e-9\n0.01 3e-9\n")
        return ""

    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(zerostate, "startup_gate", lambda where: "xcore.xstart.s")
    with pytest.raises(ValueError):
        zerostate.open_loop(where(CASES / "zerostate_extracted.spice"), tmp_path, 3.3)


# CONTINUATION

def test_most_current_in_both_orders():
    assert zerostate.most_current_ua([(0, 1e-12), (1, 9.9e-6), (2, -2e-12)]) == pytest.approx(9.9)
    assert zerostate.most_current_ua([(2, -2e-12), (1, 9.9e-6), (0, 1e-12)]) == pytest.approx(9.9)
    with pytest.raises(ValueError):
        zerostate.most_current_ua([])


def test_solution_needs_the_loop_current():
    log = "pb = 3.1\nxcore.xboot.hold = 0.66\nvdd = 3.3\nvloop#branch = 1.5e-13\n"
    nodes, current = zerostate.solution(log)
    assert current == 1.5e-13 and nodes == {"pb": 3.1, "xcore.xboot.hold": 0.66}
    with pytest.raises(deck.BenchError):
        zerostate.solution("pb = 3.1\n")


def test_newton_failure_is_read():
    assert zerostate.newton_failed("Note: Starting dynamic gmin stepping\n")
    assert zerostate.newton_failed("Note: Starting source stepping\n")
    assert not zerostate.newton_failed("Circuit: zerostate\n")


def test_continuation_halves_a_failed_step(monkeypatch):
    supplies = []

    def run(text, folder, name, timeout=None):
        supply = float(text.split("vsupply vdd_src 0 dc ")[1].split()[0])
        supplies.append(supply)
        note = "Note: Starting dynamic gmin stepping\n" if supply == pytest.approx(0.2) and supplies.count(supply) == 1 else ""
        return note + f"pb = {supply}\nvloop#branch = 1e-13\n"

    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(zerostate, "startup_gate", lambda where: "xcore.xstart.s")
    points = zerostate.continuation(where(CASES / "zerostate_extracted.spice"), Path("."), [0, 0.1, 0.2, 0.3])
    assert [round(supply, 6) for supply, _ in points] == [0, 0.1, 0.15, 0.2, 0.3]


def test_continuation_halves_a_step_whose_run_fails(monkeypatch):
    supplies = []

    def run(text, folder, name, timeout=None):
        supply = float(text.split("vsupply vdd_src 0 dc ")[1].split()[0])
        supplies.append(supply)
        if supply == pytest.approx(0.2) and supplies.count(supply) == 1:
            raise deck.BenchError("Error: Transient op failed, timestep too small")
        return f"pb = {supply}\nvloop#branch = 1e-13\n"

    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(zerostate, "startup_gate", lambda where: "xcore.xstart.s")
    points = zerostate.continuation(where(CASES / "zerostate_extracted.spice"), Path("."), [0, 0.1, 0.2, 0.3])
    assert [round(supply, 6) for supply, _ in points] == [0, 0.1, 0.15, 0.2, 0.3]


def test_continuation_reseeds_where_the_least_step_fails(monkeypatch):
    def run(text, folder, name, timeout=None):
        supply = float(text.split("vsupply vdd_src 0 dc ")[1].split()[0])
        if supply > 0.15 and ".nodeset v(pb)=9" not in text and supply != pytest.approx(0.2):
            raise deck.BenchError("Error: Transient op failed, timestep too small")
        return f"pb = {supply}\nvloop#branch = 1e-13\n"

    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(zerostate, "startup_gate", lambda where: "xcore.xstart.s")
    points = zerostate.continuation(where(CASES / "zerostate_extracted.spice"), Path("."), [0, 0.1, 0.2],
                                    reseed=lambda supply: {"pb": 9.0})
    assert points[-1][0] == pytest.approx(0.2)


def test_continuation_fails_at_a_fold_without_reseed(monkeypatch):
    def run(text, folder, name, timeout=None):
        supply = float(text.split("vsupply vdd_src 0 dc ")[1].split()[0])
        if supply > 0.15:
            raise deck.BenchError("Error: Transient op failed, timestep too small")
        return f"pb = {supply}\nvloop#branch = 1e-13\n"

    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(zerostate, "startup_gate", lambda where: "xcore.xstart.s")
    with pytest.raises(deck.BenchError):
        zerostate.continuation(where(CASES / "zerostate_extracted.spice"), Path("."), [0, 0.1, 0.2])


def test_continuation_seeds_from_the_step_before(monkeypatch):
    texts = []

    def run(text, folder, name, timeout=None):
        texts.append(text)
        supply = float(text.split("vsupply vdd_src 0 dc ")[1].split()[0])
        return f"pb = {supply + 0.5}\nvdd = {supply}\nvloop#branch = 1e-13\n"

    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(zerostate, "startup_gate", lambda where: "xcore.xstart.s")
    zerostate.continuation(where(CASES / "zerostate_extracted.spice"), Path("."), [0, 0.1, 0.2])
    assert ".nodeset" not in texts[0]
    assert ".nodeset v(pb)=0.6" in texts[2] and ".nodeset v(vdd)" not in texts[2]


def test_startup_arm_holds_the_start_up(monkeypatch):
    texts = []

    def run(text, folder, name, timeout=None):
        texts.append(text)
        return "pb = 1\nvloop#branch = 1e-5\n"

    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(zerostate, "startup_gate", lambda where: "xcore.xstart.s")
    zerostate.continuation(where(CASES / "zerostate_extracted.spice"), Path("."), [0, 0.1], startup=True)
    assert not any("vdisable" in text for text in texts)
    zerostate.continuation(where(CASES / "zerostate_extracted.spice"), Path("."), [0, 0.1])
    assert "vdisable xcore.xstart.s vdd 0" in texts[-1]


def test_startup_steps():
    steps = zerostate.startup_steps(3.6, 3.0, 0.1, 0.02)
    assert steps[0] == 0 and steps[30] == pytest.approx(3.0) and steps[-1] == pytest.approx(3.6)
    assert len(steps) == 31 + 30 and steps == sorted(steps)
    with pytest.raises(ValueError):
        zerostate.startup_steps(3.6, 3.0, 0.1, 0.25)


def test_least_started_in_both_orders():
    points = [(2.9, 1e-12), (3.0, 7.5e-6), (3.3, 9.9e-6), (3.6, 10e-6)]
    assert zerostate.least_started_ua(points) == pytest.approx(7.5)
    assert zerostate.least_started_ua(points[::-1]) == pytest.approx(7.5)
    assert zerostate.least_started_ua([(3.0, 9e-6), (3.6, 4e-6)]) == pytest.approx(4)
    with pytest.raises(ValueError):
        zerostate.least_started_ua([(2.9, 1e-5)])


def test_startup_falls_back_to_the_continuation_only_on_a_transient_operating_point(monkeypatch, tmp_path):
    calls = []

    def run(text, folder, name, timeout=None):
        calls.append(name)
        if name == "startup":
            (folder / "startup.log").write_text(log)
            raise deck.BenchError("failed")
        supply = float(text.split("vsupply vdd_src 0 dc ")[1].split()[0])
        return f"pb = 1\nvloop#branch = {9e-6 if supply >= 3 else 1e-12}\n"

    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(zerostate, "startup_gate", lambda where: "xcore.xstart.s")
    log = deck.FALLBACK + "\n"
    least, method = zerostate.startup_arm(where(CASES / "zerostate_extracted.spice"), tmp_path)
    assert method == "continuation" and least == pytest.approx(9)
    log = "Error: something else\n"
    with pytest.raises(deck.BenchError):
        zerostate.startup_arm(where(CASES / "zerostate_extracted.spice"), tmp_path)


# NETLIST

def test_startup_gate_extracted_and_schematic():
    assert zerostate.startup_gate(where(CASES / "zerostate_extracted.spice")) == "xcore.xstart_s"
    assert zerostate.startup_gate(where(CASES / "zerostate_leaves.spice")) == "xcore.xstart.s"


def test_startup_gate_missing_fails():
    with pytest.raises(deck.BenchError):
        zerostate.startup_gate(where(CASES / "extracted_core.spice"))
