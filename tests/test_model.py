import copy
import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

MODEL = Path(__file__).resolve().parents[1] / "model"
sys.path.insert(0, str(MODEL))
import blocks  # noqa: E402
import welmir_model as wm  # noqa: E402

SPEC = importlib.util.spec_from_file_location("model_bench", MODEL / "bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

CASES = Path(__file__).parent / "cases"


# LOOP EQUATION

def test_linear_gate_voltage_gives_the_known_working_point():
    # Vgs = 0.6 V + 10 kOhm * I on a 70 kOhm tap: I = 0.6 / 60k = 10 uA
    current = wm.solve_loop(lambda i: 0.6 + 10e3 * i, 70e3)
    assert current == pytest.approx(10e-6, rel=1e-9)


def test_a_steeper_gate_voltage_gives_more_current():
    assert wm.solve_loop(lambda i: 0.6 + 20e3 * i, 70e3) == pytest.approx(0.6 / 50e3, rel=1e-9)


def test_the_working_point_is_the_upper_crossing():
    # EKV gate voltage crosses I*R twice: the zero state in weak inversion and the working point.
    def gate(current):
        return wm.ekv_gate_voltage(current, 0.6, 1.5, 3e-6, 27.0)
    current = wm.solve_loop(gate, 72e3)
    assert gate(current) == pytest.approx(current * 72e3, abs=1e-9)
    assert 5e-6 < current < 20e-6
    assert gate(current / 2) > current / 2 * 72e3


def test_no_working_point_fails():
    with pytest.raises(ValueError):
        wm.solve_loop(lambda i: 0.6 + 100e3 * i, 70e3)
    with pytest.raises(ValueError):
        wm.solve_loop(lambda i: 0.6, -1.0)


# MN1 GATE VOLTAGE

def test_ekv_at_its_threshold_current():
    # exp(sqrt(I/Is)) - 1 = 1 where sqrt(I/Is) = ln 2, so Vgs = Vth
    assert wm.ekv_gate_voltage(2e-6 * math.log(2) ** 2, 0.55, 1.4, 2e-6, 27.0) == pytest.approx(0.55, abs=1e-12)


def test_ekv_in_strong_inversion_is_linear_in_the_root_of_the_current():
    ut = wm.thermal_voltage(27.0)
    vgs = wm.ekv_gate_voltage(2e-6 * 400, 0.55, 1.4, 2e-6, 27.0)
    assert vgs == pytest.approx(0.55 + 2 * 1.4 * ut * (20 + math.log(1 - math.exp(-20))), abs=1e-9)
    assert ut == pytest.approx(0.025865, rel=1e-4)


def synthetic_gate(coefficients, currents, temps):
    threshold, slope, specific = wm.ekv_terms(coefficients, temps)
    return wm.ekv_gate_voltage(currents, threshold, slope, specific, temps)


def test_gate_fit_recovers_a_known_transistor():
    known = [0.60, -0.12, -0.02, 1.5, -0.3, math.log(3e-6), -0.5, -0.2]
    temps = np.repeat([-40, 0, 27, 55, 85], 12).astype(float)
    currents = np.tile(np.geomspace(4e-6, 18e-6, 12), 5)
    voltages = synthetic_gate(known, currents, temps)
    fitted, worst = wm.fit_gate(currents, temps, voltages)
    assert worst < 20e-6
    check = np.array([7e-6, 10e-6, 15e-6])
    for temp in (-40.0, 27.0, 85.0):
        assert synthetic_gate(fitted, check, temp) == pytest.approx(synthetic_gate(known, check, temp), abs=1e-4)


def test_line_shift_fit_recovers_its_coefficients():
    currents = np.tile(np.geomspace(5e-6, 15e-6, 5), 4)
    temps = np.repeat([-40.0, -40.0, 85.0, 85.0], 5)
    supplies = np.repeat([3.0, 3.6, 3.0, 3.6], 5)
    known = [2e-4, -1e-4, 5e-4]
    shifts = (supplies - 3.3) * (known[0] + known[1] * wm.reduced(temps) + known[2] * np.log(currents / 10e-6))
    assert wm.fit_line(currents, temps, shifts, supplies) == pytest.approx(known, abs=1e-12)


# LADDER DRIFT

def test_drift_of_a_known_blend():
    # rhigh -2300 ppm/K and rppd +170 ppm/K, half and half, 100 K above and below 27 C
    rhigh, rppd = [-0.23], [0.017]
    assert wm.blend_drift(0.5, rhigh, rppd, 127.0) == pytest.approx(0.5 * 0.77 + 0.5 * 1.017, abs=1e-12)
    assert wm.blend_drift(0.5, rhigh, rppd, -73.0) == pytest.approx(0.5 * 1.23 + 0.5 * 0.983, abs=1e-12)
    assert wm.blend_drift(0.45, rhigh, rppd, 27.0) == pytest.approx(1.0, abs=1e-12)


def test_blend_drift_weights_rhigh_by_its_share():
    hot = wm.blend_drift(0.3, [-0.23], [0.017], 127.0)
    swapped = wm.blend_drift(0.7, [-0.23], [0.017], 127.0)
    assert hot == pytest.approx(1 + 0.3 * -0.23 + 0.7 * 0.017, abs=1e-12)
    assert swapped < hot


def test_drift_fit_and_share_fit_recover_known_values():
    temps = np.arange(-40.0, 86.0, 12.5)
    rhigh = [-0.23, 0.03, -0.004]
    rppd = [0.017, 0.002, 0.0]
    high = 2e3 * wm.drift(rhigh, temps)
    low = 5e3 * wm.drift(rppd, temps)
    assert wm.fit_drift(temps, high) == pytest.approx(rhigh, abs=1e-9)
    assert wm.fit_drift(temps, low) == pytest.approx(rppd, abs=1e-9)
    blend = wm.blend_drift(0.45, rhigh, rppd, temps)
    assert wm.fit_share(temps, np.column_stack([blend, blend]), rhigh, rppd) == pytest.approx(0.45, abs=1e-9)


# NOISE

def test_band_power_of_white_and_flicker():
    power = wm.band_power(1e-24, 1e-20, 1.0)
    assert power == pytest.approx(1e-24 * (1e5 - 1) + 1e-20 * math.log(1e5), rel=1e-12)


def test_band_power_of_a_steeper_flicker():
    assert wm.band_power(0.0, 1e-20, 2.0) == pytest.approx(1e-20 * (1 - 1e-5), rel=1e-12)


def test_filtered_band_power_of_white_noise_through_one_pole():
    # integral of g^2 W / (1 + (f/fc)^2) is g^2 W fc (atan(f2/fc) - atan(f1/fc))
    power = wm.filtered_band_power(1e-24, 0.0, 1.0, 2e-5, 1e5)
    expected = (2e-5) ** 2 * 1e-24 * 1e5 * (math.atan(1.0) - math.atan(1e-5))
    assert power == pytest.approx(expected, rel=1e-4)


def test_filtered_band_power_with_a_far_pole_is_the_plain_integral():
    power = wm.filtered_band_power(1e-24, 1e-20, 1.1, 3.0, 1e12)
    assert power == pytest.approx(9.0 * wm.band_power(1e-24, 1e-20, 1.1), rel=1e-4)


def test_spectrum_fit_recovers_white_and_flicker():
    frequency = np.geomspace(1, 1e5, 51)
    density = wm.spectrum(2e-23, 5e-19, 1.12, frequency)
    fitted = wm.fit_spectrum(frequency, density)
    assert fitted["white"] == pytest.approx(2e-23, rel=1e-3)
    assert fitted["flicker"] == pytest.approx(5e-19, rel=1e-3)
    assert fitted["exponent"] == pytest.approx(1.12, abs=1e-9)


def test_pole_fit_recovers_gain_and_corner():
    frequency = np.geomspace(1, 1e5, 51)
    gain = 5e-5 / np.sqrt(1 + (frequency / 97e3) ** 2)
    assert wm.fit_pole(frequency, gain) == pytest.approx({"gain": 5e-5, "corner": 97e3}, rel=1e-6)


def test_quadratic_through_three_points():
    assert wm.quadratic_through([-40, 27, 85], [1.0, 2.0, 5.0], 27) == pytest.approx(2.0)
    value = wm.quadratic_through([0, 1, 2], [0.0, 1.0, 4.0], 1.5)
    assert value == pytest.approx(2.25)


# GARBLED INPUTS TO THE FITS

GOOD_CURRENTS = np.tile(np.geomspace(4e-6, 18e-6, 8), 3)
GOOD_TEMPS = np.repeat([-40.0, 27.0, 85.0], 8)
GOOD_VOLTS = synthetic_gate([0.6, -0.12, 0, 1.5, 0, math.log(3e-6), 0, 0], GOOD_CURRENTS, GOOD_TEMPS)


@pytest.mark.parametrize("currents, temps, voltages", [
    (None, GOOD_TEMPS, GOOD_VOLTS),
    (GOOD_CURRENTS[:-1], GOOD_TEMPS, GOOD_VOLTS),
    (np.where(np.arange(24) == 3, np.nan, GOOD_CURRENTS), GOOD_TEMPS, GOOD_VOLTS),
    (-GOOD_CURRENTS, GOOD_TEMPS, GOOD_VOLTS),
    (GOOD_CURRENTS, GOOD_TEMPS, ["0.7"] * 23 + ["garbled"]),
    (GOOD_CURRENTS[:8], GOOD_TEMPS[:8], GOOD_VOLTS[:8]),
    (GOOD_CURRENTS, np.full(24, 27.0), GOOD_VOLTS),
])
def test_gate_fit_refuses_garbled_input(currents, temps, voltages):
    with pytest.raises(ValueError):
        wm.fit_gate(currents, temps, voltages)


@pytest.mark.parametrize("frequency, density", [
    ([1, 10, 100, 1000], [1e-20, 0.0, 1e-22, 1e-23]),
    ([1, 10, 100], [1e-20, 1e-21, 1e-22]),
    ([1, 10, 100, 1000], [1e-20, 1e-21, 1e-22]),
    ([1, 10, "x", 1000], [1e-20, 1e-21, 1e-22, 1e-23]),
])
def test_spectrum_fit_refuses_garbled_input(frequency, density):
    with pytest.raises(ValueError):
        wm.fit_spectrum(frequency, density)


def test_share_fit_refuses_equal_drifts():
    temps = np.array([-40.0, 27.0, 85.0])
    with pytest.raises(ValueError):
        wm.fit_share(temps, wm.drift([0.01], temps), [0.01], [0.01])


def test_drift_fit_refuses_too_few_temperatures():
    with pytest.raises(ValueError):
        wm.fit_drift([-40, 27, 85], [1.1, 1.0, 0.9])


def test_ratio_and_line_fits_refuse_garbled_input():
    with pytest.raises(ValueError):
        wm.fit_ratio([10e-6] * 5, [27] * 5, [1.0] * 5)
    with pytest.raises(ValueError):
        wm.fit_ratio([10e-6] * 6, [27] * 6, [1.0] * 5 + [math.inf])
    with pytest.raises(ValueError):
        wm.fit_line([10e-6] * 3, [27] * 3, [0.0] * 3, [3.3] * 3)


# WHOLE MODEL

def parameters(share=0.45):
    grid = [[1.0, 1.0, 1.0]] * 3
    return {
        "ladder": {"resistance": [72e3 * 1.0202 ** (16 - code) for code in range(32)], "share": share,
                   "rhigh": [-0.23], "rppd": [0.017]},
        "core": {"gate": [0.6, 0, 0, 1.5, 0, math.log(3e-6), 0, 0], "line": [0, 0, 0], "range": [4e-6, 18e-6]},
        "chain": {"supplies": [3.0, 3.3, 3.6], "ratio": [[1.0, 0, 0, 0, 0]] * 3, "column": 0.0},
        "noise": {"temps": [-40, 27, 85], "codes": [0, 16, 31],
                  "core": {"white": [[1e-15] * 3] * 3, "flicker": [[1e-11] * 3] * 3, "exponent": grid},
                  "chain": {"white": [[1e-24] * 3] * 3, "flicker": [[1e-19] * 3] * 3, "exponent": grid},
                  "transfer": {"gain": [[5e-5] * 3] * 3, "corner": [[1e5] * 3] * 3}},
    }


def test_model_current_solves_the_loop_at_every_code():
    model = wm.Model(parameters())
    currents = [model.current(code, 27.0) for code in range(32)]
    assert all(later > earlier for earlier, later in zip(currents, currents[1:]))
    for code in (0, 16, 31):
        resistance = model.tap_resistance(code, 27.0)
        assert currents[code] * resistance == pytest.approx(
            float(wm.gate_voltage(model.gate, model.line, currents[code], 27.0, 3.3)), abs=1e-9)


def test_model_step_is_the_mean_code_ratio():
    model = wm.Model(parameters())
    assert model.step() == pytest.approx((model.current(31, 27.0) / model.current(0, 27.0)) ** (1 / 31), rel=1e-12)
    assert 1.015 < model.step() < 1.03


def test_model_noise_adds_core_and_chain_power():
    model = wm.Model(parameters())
    current = model.current(16, 27.0)
    core = wm.filtered_band_power(1e-15, 1e-11, 1.0, 5e-5, 1e5)
    chain = wm.band_power(1e-24, 1e-19, 1.0)
    assert model.noise_pct(16, 27.0) == pytest.approx(math.sqrt(core + chain) / current * 100, rel=1e-9)


def test_more_rhigh_makes_the_current_rise_with_temperature():
    low = wm.Model(parameters(0.3))
    high = wm.Model(parameters(0.6))
    assert high.current(16, 85.0) / high.current(16, 27.0) > low.current(16, 85.0) / low.current(16, 27.0)


def garbled(path, value):
    found = parameters()
    keys = path.split(".")
    target = found
    for key in keys[:-1]:
        target = target[key]
    if value is KeyError:
        del target[keys[-1]]
    else:
        target[keys[-1]] = value
    return found


@pytest.mark.parametrize("path, value", [
    ("ladder", KeyError),
    ("core.gate", KeyError),
    ("core.gate", [0.6, 0, 0]),
    ("ladder.resistance", [72e3 * 1.0202 ** (code - 16) for code in range(32)]),
    ("ladder.resistance", [72e3] * 31),
    ("ladder.share", math.nan),
    ("chain.ratio", [[1.0, 0, 0, 0, 0]] * 2),
    ("core.range", [0, 18e-6]),
    ("noise.core.white", KeyError),
    ("chain.column", "steep"),
])
def test_model_refuses_garbled_parameters(path, value):
    with pytest.raises(ValueError):
        wm.Model(garbled(path, value))


def test_model_refuses_a_file_that_is_not_json(tmp_path):
    path = tmp_path / "model.json"
    path.write_text('{"ladder": ')
    with pytest.raises(ValueError):
        wm.Model.load(path)


def test_model_loads_its_own_json(tmp_path):
    path = tmp_path / "model.json"
    path.write_text(json.dumps(parameters()))
    assert wm.Model.load(path).current(16, 27.0) == pytest.approx(wm.Model(parameters()).current(16, 27.0))


def test_parameters_are_not_changed_by_the_model():
    found = parameters()
    before = copy.deepcopy(found)
    wm.Model(found).current(3, 85.0, 3.6)
    assert found == before


# BLOCK RUNS

def test_gate_levels_select_the_tap_of_the_code():
    assert blocks.gate_levels(0, "high") == ["0", "high"] * 5
    assert blocks.gate_levels(5, "high") == ["high", "0", "0", "high", "high", "0", "0", "high", "0", "high"]
    assert blocks.gate_levels(31, "high") == ["high", "0"] * 5


def test_ladder_geometry_reads_widths_and_lengths():
    geometry = blocks.ladder_geometry(CASES / "model_ladder.spice")
    assert geometry["rhigh"] == pytest.approx((6e-6, 3.655e-6))
    assert geometry["rppd"] == pytest.approx((2e-6, 7.92e-6))


def test_ladder_geometry_without_a_ladder_fails():
    with pytest.raises(blocks.deck.BenchError):
        blocks.ladder_geometry(CASES / "core.spice")


def test_operating_point_file(tmp_path):
    path = tmp_path / "point.txt"
    path.write_text(" in  v(pb0)  i(vstring0)\n 1.0  2.27  -9.9e-06\n")
    assert list(blocks.read_point(path)) == [2.27, -9.9e-06]


@pytest.mark.parametrize("text", ["", " in v(pb)\n", " in v(pb)\n 1.0 garbled\n", " in v(pb)\n 1.0 nan\n",
                                  " in v(pb)\n 1.0 2.0\n 1.0 2.0\n", " in v(pb)\n 1.0 2.0 3.0\n"])
def test_garbled_operating_point_file_fails(tmp_path, text):
    path = tmp_path / "point.txt"
    path.write_text(text)
    with pytest.raises(blocks.deck.BenchError):
        blocks.read_point(path)


def test_column_conductance_of_a_known_slope():
    voltage = np.arange(0.5, 2.85, 0.1)
    current = 10e-6 * (1 + 0.002 * (voltage - 1.5))
    assert bench.fit_column((voltage, current)) == pytest.approx(0.002, rel=1e-9)


def test_usable_points_stop_where_the_current_falls_or_mp3_runs_out_of_headroom():
    # columns: core current, gate, a, pb, mean sink
    current = np.array([2e-6, 4e-6, 6e-6, 8e-6, 10e-6, 12e-6, 11e-6, 14e-6])
    a_node = np.array([1.0, 1.2, 1.5, 1.8, 2.0, 2.3, 2.5, 2.9])
    table = np.column_stack([current, np.full(8, 0.7), a_node, np.full(8, 2.2), current])
    kept = bench.usable(table, 3.3)
    assert list(kept[:, 0]) == [4e-6, 6e-6, 8e-6, 10e-6, 12e-6]


# MODEL ERROR

def test_worst_error_known_answer():
    rows = [(-40, 3.0, 10.2e-6, 10e-6), (27, 3.3, 9.9e-6, 10e-6), (85, 3.6, 10e-6, 10e-6)]
    assert bench.worst_error_pct(rows) == pytest.approx(2.0)


def test_worst_error_in_both_orders():
    low = (-40, 3.0, 9.5e-6, 10e-6)
    high = (85, 3.6, 10.3e-6, 10e-6)
    assert bench.worst_error_pct([low, high]) == pytest.approx(5.0)
    assert bench.worst_error_pct([high, low]) == pytest.approx(5.0)


@pytest.mark.parametrize("rows", [
    [],
    [(27, 3.3, 10e-6, 0.0)],
    [(27, 3.3, 10e-6, -10e-6)],
    [(27, 3.3, float("nan"), 10e-6)],
    [(27, 3.3, 10e-6, 10e-6), (85, 3.6, 10e-6, float("inf"))],
])
def test_worst_error_refuses_garbled_points(rows):
    with pytest.raises(ValueError):
        bench.worst_error_pct(rows)
