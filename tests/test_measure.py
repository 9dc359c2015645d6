import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = Path(__file__).parent / "cases"


# TRIM FIGURES

def geometric(low=0.95, ratio=1.023):
    return [10e-6 * low * ratio ** (code - 28) for code in range(64)]


def test_trim_known_answer():
    figures = measure.trim_figures(geometric())
    assert figures["best_code"] == 30
    assert figures["untrimmed_pct"] == pytest.approx(-5.0, abs=1e-9)
    assert figures["err_pct"] == pytest.approx((0.95 * 1.023 ** 2 - 1) * 100, abs=1e-9)  # -0.58%
    assert figures["step_pct"] == pytest.approx(2.3, abs=1e-9)


@pytest.mark.parametrize("code", [5, 25])
def test_trim_step_picks_the_largest(code):
    means = geometric()
    means[code:] = [value * 1.01 for value in means[code:]]
    figures = measure.trim_figures(means)
    assert figures["step_pct"] == pytest.approx((1.023 * 1.01 - 1) * 100, abs=1e-9)


def test_trim_step_is_relative_to_the_smaller_value_in_both_orders():
    rising = measure.trim_figures([10e-6, 10e-6, 11e-6, 11e-6], reset=0)
    falling = measure.trim_figures([11e-6, 11e-6, 10e-6, 10e-6], reset=0)
    assert rising["step_pct"] == pytest.approx(10.0) and falling["step_pct"] == pytest.approx(10.0)


def test_trim_best_code_in_both_orders():
    assert measure.trim_figures([9.0e-6, 10.1e-6, 10.3e-6], reset=0)["best_code"] == 1
    assert measure.trim_figures([10.3e-6, 10.1e-6, 9.0e-6], reset=0)["best_code"] == 1
    below = measure.trim_figures([9.7e-6, 10.4e-6], reset=0)
    assert below["best_code"] == 0 and below["err_pct"] == pytest.approx(-3.0)
    above = measure.trim_figures([10.4e-6, 9.7e-6], reset=0)
    assert above["best_code"] == 1 and above["err_pct"] == pytest.approx(-3.0)


@pytest.mark.parametrize("means", [[], [10e-6], [10e-6, float("nan")], [10e-6, 0.0], [10e-6, -1e-6],
                                   [[10e-6, 11e-6]], "garbled"])
def test_trim_rejects_garbled(means):
    with pytest.raises(ValueError):
        measure.trim_figures(means, reset=0)


def test_trim_rejects_missing_reset_code():
    with pytest.raises(ValueError):
        measure.trim_figures([10e-6] * 8)


# DRIFT

def test_drift_known_answer_in_both_orders():
    reference = [10e-6, 20e-6]
    points = [[10.5e-6, 20e-6], [10e-6, 19e-6], [9.8e-6, 20.2e-6]]
    assert measure.drift_pct(points, reference) == pytest.approx(5.0)
    assert measure.drift_pct(points[::-1], reference) == pytest.approx(5.0)
    swapped = [row[::-1] for row in points]
    assert measure.drift_pct(swapped, reference[::-1]) == pytest.approx(5.0)
    assert measure.drift_pct([reference], reference) == 0


@pytest.mark.parametrize("points, reference", [([[1e-5, float("nan")]], [1e-5, 1e-5]), ([[1e-5, 1e-5]], [1e-5, 0]),
                                               ([[1e-5, 1e-5]], [1e-5]), ([], [1e-5])])
def test_drift_rejects_garbled(points, reference):
    with pytest.raises(ValueError):
        measure.drift_pct(points, reference)


def test_integral_known_answer():
    assert measure.integral([0, 1e-12, 3e-12], [0, 2e-3, 0]) == pytest.approx(3e-15, rel=1e-12)


# SETTLING

def test_settle_known_answer():
    time, sinks = measure.read_wrdata(CASES / "settle.wrdata")
    assert sinks.shape == (6, 2)
    assert measure.settle_time(time, sinks, 1e-6, 1) == pytest.approx(2.8e-6, rel=1e-9)
    assert measure.settle_time(time, sinks, 0.5e-6, 1) == pytest.approx(3.3e-6, rel=1e-9)
    assert measure.settle_time(time, sinks, 5e-6, 1) == 0


def test_settle_in_both_orders():
    time, sinks = measure.read_wrdata(CASES / "settle.wrdata")
    assert measure.settle_time(time, sinks[:, ::-1], 1e-6, 1) == pytest.approx(2.8e-6, rel=1e-9)
    assert measure.settle_time(time, sinks[:, 1], 0, 1) == pytest.approx(1.9e-6, rel=1e-9)
    assert measure.settle_time(time, sinks[:, 0], 0, 1) == pytest.approx(3.8e-6, rel=1e-9)


def test_settle_band():
    time, sinks = measure.read_wrdata(CASES / "settle.wrdata")
    assert measure.settle_time(time, sinks, 0, 2) == pytest.approx(3.6e-6, rel=1e-9)


def test_settle_rejects_origin_outside():
    time, sinks = measure.read_wrdata(CASES / "settle.wrdata")
    with pytest.raises(ValueError):
        measure.settle_time(time, sinks, 20e-6, 1)


def test_wrdata_pairs_layout():
    time, sinks = measure.read_wrdata(CASES / "settle_pairs.wrdata")
    single_time, single = measure.read_wrdata(CASES / "settle.wrdata")
    assert np.array_equal(time, single_time) and np.array_equal(sinks, single)


@pytest.mark.parametrize("case", ["garbled.wrdata", "ragged.wrdata", "empty.spice", "core.spice"])
def test_wrdata_rejects_garbled(case):
    with pytest.raises(ValueError):
        measure.read_wrdata(CASES / case)


def test_wrdata_rejects_missing():
    with pytest.raises(OSError):
        measure.read_wrdata(CASES / "absent.wrdata")


# TIME OUTSIDE A BAND

def test_outside_known_answer():
    time, sinks = measure.read_wrdata(CASES / "strike.wrdata")
    assert measure.outside_time(time, sinks, [10e-6, 10e-6], 5) == pytest.approx(15e-9, rel=1e-9)
    assert measure.outside_time(time, sinks[:, 1], 10e-6, 5) == pytest.approx(10e-9, rel=1e-9)
    assert measure.outside_time(time, sinks, [10e-6, 10e-6], 10, start=5e-9) == pytest.approx(10e-9, rel=1e-9)


def test_outside_in_both_orders():
    time, sinks = measure.read_wrdata(CASES / "strike.wrdata")
    assert measure.outside_time(time, sinks[:, ::-1], [10e-6, 10e-6], 5) == pytest.approx(15e-9, rel=1e-9)


def test_outside_never_is_zero():
    time, sinks = measure.read_wrdata(CASES / "strike.wrdata")
    assert measure.outside_time(time, sinks, [10e-6, 10e-6], 25) == 0
    assert measure.outside_time(time, sinks, [10e-6, 10e-6], 5, start=40e-9) == 0


def test_outside_from_start_inside_a_run():
    time, sinks = measure.read_wrdata(CASES / "strike.wrdata")
    assert measure.outside_time(time, sinks[:, 0], 10e-6, 5, start=20e-9) == pytest.approx(7.5e-9, rel=1e-9)


def test_outside_rejects_garbled():
    time, sinks = measure.read_wrdata(CASES / "strike.wrdata")
    with pytest.raises(ValueError):
        measure.outside_time(time, sinks, [10e-6, 0], 5)
    with pytest.raises(ValueError):
        measure.outside_time(time, sinks, [10e-6, 10e-6], 0)
    with pytest.raises(ValueError):
        measure.outside_time(time[:-1], sinks, [10e-6, 10e-6], 5)
    with pytest.raises(ValueError):
        measure.outside_time(time[::-1], sinks, [10e-6, 10e-6], 5)


def test_peak_known_answer_in_both_orders():
    time, sinks = measure.read_wrdata(CASES / "strike.wrdata")
    assert measure.peak_deviation_pct(time, sinks, [10e-6, 10e-6]) == pytest.approx(20.0)
    assert measure.peak_deviation_pct(time, sinks[:, ::-1], [10e-6, 10e-6]) == pytest.approx(20.0)
    assert measure.peak_deviation_pct(time, sinks[:, 1], 10e-6) == pytest.approx(10.0)
    assert measure.peak_deviation_pct(time, sinks, [10e-6, 10e-6], start=40e-9) == 0


# LOGS

def test_records_known_answer():
    text = "noise\nsink 3 1e-05 2e-05\nsink 4 3e-05 4e-05\n"
    assert measure.read_records(text, "sink", 2) == {"3": [1e-5, 2e-5], "4": [3e-5, 4e-5]}


@pytest.mark.parametrize("text", ["sink 3 1e-05\n", "sink 3 1e-05 nan\n", "sink 3 1e-05 x\n",
                                  "sink 3 1e-05 2e-05\nsink 3 1e-05 2e-05\n"])
def test_records_reject_garbled(text):
    with pytest.raises(ValueError):
        measure.read_records(text, "sink", 2)


def test_errors_found_in_log():
    assert measure.simulation_errors("Error: no such vector i(vx)\nok\n") == ["Error: no such vector i(vx)"]
    assert measure.simulation_errors("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")
    assert measure.simulation_errors("err_pct = 1.0\nCircuit: deck\n") == []


# COMMAND LINE

def test_cli_settle(capsys):
    assert measure.main(["settle", str(CASES / "settle.wrdata"), "--origin-us", "1", "--band", "1"]) == 0
    assert capsys.readouterr().out == "settle_us = 2.8\n"


def test_cli_outside(capsys):
    assert measure.main(["outside", str(CASES / "strike.wrdata"), "--origin-us", "0", "--band", "5"]) == 0
    assert capsys.readouterr().out == "outside_ns = 15\n"
    assert measure.main(["outside", str(CASES / "strike.wrdata"), "--origin-us", "0", "--band", "30"]) == 0
    assert capsys.readouterr().out == "outside_ns = 0\n"


@pytest.mark.parametrize("case", ["absent.wrdata", "garbled.wrdata"])
def test_cli_fails_on_bad_file(case, capsys):
    assert measure.main(["settle", str(CASES / case), "--origin-us", "0", "--band", "1"]) != 0
    assert capsys.readouterr().out == ""


# PRINTED FIGURES

def test_printed_figures_known_answer():
    log = "Warning: none\nsetup_ns = 14.8129\nhold_ns = -0.2532\nendpoints = 36\n"
    assert measure.printed_figures(log, ("setup_ns", "hold_ns", "endpoints")) == {
        "setup_ns": pytest.approx(14.8129), "hold_ns": pytest.approx(-0.2532), "endpoints": 36}


@pytest.mark.parametrize("log", [
    "setup_ns = 1.0\n",
    "setup_ns = 1.0\nhold_ns = 0.2\nhold_ns = 0.3\n",
    "setup_ns = 1.0\nhold_ns = nan\n",
    "setup_ns = inf\nhold_ns = 0.2\n",
    "setup_ns = 1.0\nhold_ns = INF\n",
    "setup_ns = 1.0\nhold_ns = 0.2ns\n",
])
def test_printed_figures_rejects_garbled(log):
    with pytest.raises(ValueError):
        measure.printed_figures(log, ("setup_ns", "hold_ns"))
