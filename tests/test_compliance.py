import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import compliance  # noqa: E402
import deck  # noqa: E402


def sweep_log(nominal_ua=10.0, drop_uv=5.0, sinks=8):
    lines = [f"filter_drop_uv = {drop_uv}"] + [f"sink {k} {nominal_ua} {0.1 + 0.01 * k}" for k in range(sinks)]
    return "\n".join(lines) + "\n"


def test_deviations_of_every_sink():
    drop, deviations = compliance.figures(sweep_log())
    assert drop == pytest.approx(5.0)
    assert deviations == pytest.approx([0.1 + 0.01 * k for k in range(8)])


def test_core_in_its_zero_state_fails():
    with pytest.raises(deck.BenchError, match="zero state"):
        compliance.figures(sweep_log(nominal_ua=1e-6))


def test_unsettled_filter_fails():
    with pytest.raises(deck.BenchError, match="DC drop"):
        compliance.figures(sweep_log(drop_uv=500))


def test_missing_sink_fails():
    with pytest.raises(deck.BenchError):
        compliance.figures(sweep_log(sinks=7))
