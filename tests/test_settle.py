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
