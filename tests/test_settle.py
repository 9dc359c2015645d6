import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import settle  # noqa: E402


def test_working_core_known_answer():
    time, sinks = measure.read_wrdata(CASES / "working_core.wrdata")
    # Final 9.9609 uA, band 0.0996 uA: the sinks enter it between 8 and 9 us, at 8.2249 us.
    assert settle.settle_us(time, sinks, 1e-6) == pytest.approx(7.2249, abs=1e-3)


def test_dead_core_fails():
    time, sinks = measure.read_wrdata(CASES / "dead_core.wrdata")
    assert measure.settle_time(time, sinks, 1e-6) == 0
    with pytest.raises(ValueError, match="has not started"):
        settle.settle_us(time, sinks, 1e-6)


def test_final_mean_at_the_bar():
    time = np.linspace(0, 1e-5, 11)
    low = np.full((11, 8), 4.99e-6)
    with pytest.raises(ValueError):
        settle.settle_us(time, low, 1e-6)
    assert settle.settle_us(time, low + 0.02e-6, 1e-6) == 0


def test_mean_not_one_sink():
    # one sink working and seven dead must not pass on the working one, in either place
    time = np.linspace(0, 1e-5, 11)
    sinks = np.full((11, 8), 1e-12)
    for column in (0, 7):
        mixed = sinks.copy()
        mixed[:, column] = 10e-6
        with pytest.raises(ValueError):
            settle.settle_us(time, mixed, 1e-6)


def test_main_fails_on_dead_core(tmp_path, monkeypatch, capsys):
    (tmp_path / "origin.txt").write_text("1e-6\n")
    (tmp_path / "ramp.txt").write_text((CASES / "dead_core.wrdata").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["settle_us=ramp.txt"]) == 1
    assert "has not started" in capsys.readouterr().err


def test_main_prints_working_core(tmp_path, monkeypatch, capsys):
    (tmp_path / "origin.txt").write_text("1e-6\n")
    (tmp_path / "ramp.txt").write_text((CASES / "working_core.wrdata").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["settle_us=ramp.txt"]) == 0
    assert capsys.readouterr().out.strip() == "settle_us = 7.225"


def test_main_fails_on_missing_and_garbled(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["settle_us=ramp.txt"]) == 1
    (tmp_path / "origin.txt").write_text("1e-6\n")
    assert settle.main(["settle_us=ramp.txt"]) == 1
    (tmp_path / "ramp.txt").write_text((CASES / "garbled.wrdata").read_text())
    assert settle.main(["settle_us=ramp.txt"]) == 1


# FINAL MEAN AGAINST THE SETTLED POWER-UP

def test_final_mean_weighted_by_time():
    # 9 uA for the first 9 us of the window and 19 uA over its last 1 us, on uneven steps
    time = np.array([0, 5e-6, 10e-6, 19e-6, 19e-6 + 1e-12, 20e-6])
    sinks = np.array([0, 9e-6, 9e-6, 9e-6, 19e-6, 19e-6])
    assert settle.final_mean(time, sinks) == pytest.approx(10e-6, rel=1e-6)


def test_final_mean_starts_inside_a_step():
    # the window opens halfway along a ramp from 0 to 10 uA
    time = np.array([0, 20e-6])
    sinks = np.array([[0, 0], [10e-6, 10e-6]])
    assert settle.final_mean(time, sinks) == pytest.approx(7.5e-6, rel=1e-9)


def test_final_mean_needs_the_whole_window():
    time, sinks = measure.read_wrdata(CASES / "working_core.wrdata")
    with pytest.raises(ValueError, match="shorter"):
        settle.final_mean(time, sinks, window=20e-6)


def test_wrong_state_passes_settling_and_fails_the_final_mean():
    # zero until 8 us after the origin, then settled at 5.2 uA: it settles well inside 20 us and
    # over 5 uA, and only the final mean against the settled power-up shows it
    time, sinks = measure.read_wrdata(CASES / "ramp_wrong_state.wrdata")
    settled = measure.read_wrdata(CASES / "settled_power_up.wrdata")
    assert settle.settle_us(time, sinks, 1e-6) == pytest.approx(12.6, abs=0.3)
    assert settle.final_pct(time, sinks, *settled) == pytest.approx(-48.0, abs=0.1)


def test_final_pct_in_both_orders():
    # a ramp that ends high reads as much above as the settled one reads below it
    settled = measure.read_wrdata(CASES / "settled_power_up.wrdata")
    time, sinks = settled
    assert settle.final_pct(time, sinks, *settled) == pytest.approx(0, abs=1e-12)
    assert settle.final_pct(time, sinks * 1.008, *settled) == pytest.approx(0.8, rel=1e-6)
    assert settle.final_pct(time, sinks * 0.992, *settled) == pytest.approx(-0.8, rel=1e-6)
    assert settle.final_pct(time, sinks[:, ::-1], *settled) == pytest.approx(0, abs=1e-12)


def test_dead_reference_fails():
    time, sinks = measure.read_wrdata(CASES / "settled_power_up.wrdata")
    with pytest.raises(ValueError, match="reference has not started"):
        settle.final_pct(time, sinks, time, sinks * 1e-6)


def write_ramp_case(folder):
    (folder / "origin.txt").write_text("1e-6\n")
    (folder / "ramp.txt").write_text((CASES / "ramp_wrong_state.wrdata").read_text())
    (folder / "settled.txt").write_text((CASES / "settled_power_up.wrdata").read_text())


def test_main_prints_the_final_mean(tmp_path, monkeypatch, capsys):
    write_ramp_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["settle_us=ramp.txt", "--settled", "settled.txt", "--final", "final_pct=ramp.txt"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert set(figures) == {"settle_us", "final_pct"}
    assert float(figures["final_pct"]) == pytest.approx(-48.0, abs=0.1)


def test_main_fails_without_the_settled_waveform(tmp_path, monkeypatch):
    write_ramp_case(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["--settled", "missing.txt", "--final", "final_pct=ramp.txt"]) == 1
    (tmp_path / "garbled.txt").write_text((CASES / "garbled.wrdata").read_text())
    assert settle.main(["--settled", "garbled.txt", "--final", "final_pct=ramp.txt"]) == 1
    with pytest.raises(SystemExit):
        settle.main(["--final", "final_pct=ramp.txt"])
    with pytest.raises(SystemExit):
        settle.main(["--settled", "settled.txt", "--final", "final_pct"])
