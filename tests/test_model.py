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
import trim_routine  # noqa: E402
import welmir_model as wm  # noqa: E402
from blocks import deck, measure  # noqa: E402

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

TOPS = [0, 16, 32, 48]


def string(top, threshold=0.6):
    return {"top": top, "gate": [threshold, 0, 0, 1.5, 0, math.log(3e-6), 0, 0], "line": [0, 0, 0],
            "range": [4e-6, 18e-6], "ratio": [[1.0, 0, 0, 0, 0]] * 3}


def parameters(share=0.45):
    grid = [[1.0, 1.0, 1.0]] * 3
    return {
        "ladder": {"resistance": [72e3 * 1.0202 ** (28 - code) for code in range(64)], "share": share,
                   "rhigh": [-0.23], "rppd": [0.017]},
        "core": {"strings": [string(top) for top in TOPS]},
        "chain": {"supplies": [3.0, 3.3, 3.6], "column": 0.0},
        "noise": {"temps": [-40, 27, 85], "codes": [0, 28, 63],
                  "core": {"white": [[1e-15] * 3] * 3, "flicker": [[1e-11] * 3] * 3, "exponent": grid},
                  "chain": {"white": [[1e-24] * 3] * 3, "flicker": [[1e-19] * 3] * 3, "exponent": grid},
                  "transfer": {"gain": [[5e-5] * 3] * 3, "corner": [[1e5] * 3] * 3}},
    }


def test_model_current_solves_the_loop_at_every_code():
    model = wm.Model(parameters())
    currents = [model.current(code, 27.0) for code in range(64)]
    assert all(later > earlier for earlier, later in zip(currents, currents[1:]))
    for code in (0, 28, 63):
        resistance = model.tap_resistance(code, 27.0)
        gate = model.string(code)["gate"]
        assert currents[code] * resistance == pytest.approx(
            float(wm.gate_voltage(gate, [0, 0, 0], currents[code], 27.0, 3.3)), abs=1e-9)


def test_model_step_is_the_mean_code_ratio():
    model = wm.Model(parameters())
    assert model.step() == pytest.approx((model.current(63, 27.0) / model.current(0, 27.0)) ** (1 / 63), rel=1e-12)
    assert 1.015 < model.step() < 1.03


def test_model_step_over_a_span_of_codes():
    model = wm.Model(parameters())
    assert model.step(first=10, last=40) == pytest.approx(
        (model.current(40, 27.0) / model.current(10, 27.0)) ** (1 / 30), rel=1e-12)
    with pytest.raises(ValueError):
        model.step(first=40, last=40)
    with pytest.raises(ValueError):
        model.step(first=0, last=64)


def test_fitted_span_is_the_run_of_codes_inside_the_fits():
    model = wm.Model(parameters())
    first, last = model.fitted_span()
    inside = [code for code in range(64) if model.in_range(code, 27.0)]
    assert (first, last) == (inside[0], inside[-1])
    assert inside == list(range(first, last + 1))
    assert first <= 28 <= last < 63


def test_fitted_span_needs_the_reset_code_inside_the_fits():
    found = parameters()
    for section in found["core"]["strings"]:
        section["range"] = [4e-6, 6e-6]
    with pytest.raises(ValueError):
        wm.Model(found).fitted_span()


def test_model_noise_adds_core_and_chain_power():
    model = wm.Model(parameters())
    current = model.current(28, 27.0)
    core = wm.filtered_band_power(1e-15, 1e-11, 1.0, 5e-5, 1e5)
    chain = wm.band_power(1e-24, 1e-19, 1.0)
    assert model.noise_pct(28, 27.0) == pytest.approx(math.sqrt(core + chain) / current * 100, rel=1e-9)


def test_more_rhigh_makes_the_current_rise_with_temperature():
    low = wm.Model(parameters(0.3))
    high = wm.Model(parameters(0.6))
    assert high.current(28, 85.0) / high.current(28, 27.0) > low.current(28, 85.0) / low.current(28, 27.0)


# STRINGS ON X

@pytest.mark.parametrize("code, top", [(0, 0), (15, 0), (16, 16), (28, 16), (31, 16), (32, 32), (47, 32),
                                       (48, 48), (63, 48)])
def test_a_code_takes_the_highest_string_top_at_or_below_it(code, top):
    assert wm.Model(parameters()).string(code)["top"] == top


def test_a_string_moves_only_its_own_codes():
    found = parameters()
    found["core"]["strings"][1] = string(16, threshold=0.61)
    plain, moved = wm.Model(parameters()), wm.Model(found)
    for code in (15, 32, 63):
        assert moved.current(code, 27.0) == pytest.approx(plain.current(code, 27.0), rel=1e-12)
    for code in (16, 28, 31):
        assert moved.current(code, 27.0) > plain.current(code, 27.0) * 1.005


def test_one_string_serves_every_code():
    found = parameters()
    found["core"]["strings"] = [string(0)]
    model = wm.Model(found)
    assert model.current(63, 27.0) == pytest.approx(wm.Model(parameters()).current(63, 27.0), rel=1e-12)


# THRESHOLD SHIFTS

def test_nmos_shift_moves_the_gate_voltage_one_for_one():
    coefficients = [0.6, -0.1, 0.01, 1.4, 0.1, math.log(3e-6), -0.4, 0.1]
    for current, temp in ((3e-6, -40.0), (10e-6, 27.0), (20e-6, 85.0)):
        base = wm.gate_voltage(coefficients, [1e-3, 0, 0], current, temp, 3.6)
        moved = wm.gate_voltage(coefficients, [1e-3, 0, 0], current, temp, 3.6, shift_n=-0.2)
        assert moved - base == pytest.approx(-0.2, abs=1e-12)


def test_nmos_shift_solves_the_loop_with_the_moved_threshold():
    model = wm.Model(parameters())
    current = model.core_current(28, 27.0, shift_n=0.05)
    assert current * model.tap_resistance(28, 27.0) == pytest.approx(
        float(wm.ekv_gate_voltage(current, 0.65, 1.5, 3e-6, 27.0)), abs=1e-9)
    assert model.current(28, 27.0, shift_n=-0.05) < model.current(28, 27.0) < model.current(28, 27.0, shift_n=0.05)


def test_pmos_shift_enters_no_term():
    model = wm.Model(parameters())
    assert model.current(28, 27.0, shift_p=0.2) == model.current(28, 27.0)


def test_dose_shift_is_taken_from_the_corner_without_its_shifts():
    model = wm.Model(parameters())
    bare = model.current(28, 27.0, 3.3, shift_n=0.2, shift_p=-0.2)
    expected = (model.current(28, 27.0, 3.3) / bare - 1) * 100
    assert model.dose_shift_pct(-0.2, 0.2) == pytest.approx(expected, rel=1e-12)
    assert model.dose_shift_pct(-0.2, 0.2) < -20
    assert model.dose_shift_pct(0.2, 0.2) > 20
    assert model.dose_shift_pct(0.0, 0.0) == 0.0


@pytest.mark.parametrize("shift", [math.nan, math.inf, "0.2", None, True])
def test_model_refuses_a_shift_that_is_not_a_voltage(shift):
    model = wm.Model(parameters())
    with pytest.raises(ValueError):
        model.current(28, 27.0, shift_n=shift)
    with pytest.raises(ValueError):
        model.current(28, 27.0, shift_p=shift)


def test_range_check_sees_the_shifted_current():
    model = wm.Model(parameters())
    assert model.in_range(28, 27.0)
    assert not model.in_range(28, 27.0, shift_n=-0.45)
    assert not model.in_range(28, 27.0, shift_n=0.6)


# GARBLED PARAMETERS

def garbled(path, value):
    found = parameters()
    keys = path.split(".")
    target = found
    for key in keys[:-1]:
        target = target[int(key)] if isinstance(target, list) else target[key]
    if value is KeyError:
        del target[keys[-1]]
    else:
        target[keys[-1]] = value
    return found


@pytest.mark.parametrize("path, value", [
    ("ladder", KeyError),
    ("core.strings", KeyError),
    ("core.strings", []),
    ("core.strings.0.gate", KeyError),
    ("core.strings.0.gate", [0.6, 0, 0]),
    ("core.strings.1.top", 0),
    ("core.strings.0.top", 16),
    ("core.strings.3.top", 64),
    ("core.strings.2.top", "32"),
    ("core.strings.2.ratio", [[1.0, 0, 0, 0, 0]] * 2),
    ("core.strings.1.range", [0, 18e-6]),
    ("ladder.resistance", [72e3 * 1.0202 ** (code - 28) for code in range(64)]),
    ("ladder.resistance", [72e3 * 1.0202 ** (16 - code) for code in range(32)]),
    ("ladder.share", math.nan),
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
    assert wm.Model.load(path).current(28, 27.0) == pytest.approx(wm.Model(parameters()).current(28, 27.0))


def test_parameters_are_not_changed_by_the_model():
    found = parameters()
    before = copy.deepcopy(found)
    wm.Model(found).current(3, 85.0, 3.6, shift_n=0.1)
    assert found == before


def test_the_model_and_the_benches_take_the_same_codes():
    assert (wm.CODES, wm.RESET_CODE) == (deck.CODES, measure.RESET_CODE)
    assert (trim_routine.CODES, trim_routine.RESET_CODE) == (wm.CODES, wm.RESET_CODE)
    assert deck.pin_levels(wm.RESET_CODE, 1.2) == [0.0] * deck.PINS


# BLOCK RUNS

def test_gate_levels_select_the_tap_of_the_code():
    assert blocks.gate_levels(0, "high") == ["0", "high"] * 6
    assert blocks.gate_levels(5, "high") == ["high", "0", "0", "high", "high", "0"] + ["0", "high"] * 3
    assert blocks.gate_levels(48, "high") == ["0", "high"] * 4 + ["high", "0"] * 2
    assert blocks.gate_levels(63, "high") == ["high", "0"] * 6
    with pytest.raises(deck.BenchError):
        blocks.gate_levels(64, "high")


def test_string_tops_are_where_a_bypass_closes():
    resistance = [126e3] * 16 + [92.5e3] * 16 + [67.3e3] * 16 + [49.8e3] * 16
    assert blocks.string_tops(resistance) == [0, 16, 32, 48]
    assert blocks.string_tops([126e3 * (1 + 1e-9 * code) for code in range(64)]) == [0]


@pytest.mark.parametrize("resistance", [[126e3] * 63, [126e3] * 32 + [140e3] * 32, [126e3] * 63 + [math.nan],
                                        [126e3] * 63 + [0.0]])
def test_string_tops_refuse_a_string_that_no_bypass_explains(resistance):
    with pytest.raises(deck.BenchError):
        blocks.string_tops(resistance)


def test_ladder_runs_cover_every_code_once():
    groups = blocks.ladder_groups()
    assert [code for group in groups for code in group] == list(range(64))
    assert max(len(group) for group in groups) == blocks.LADDER_GROUP


def test_core_deck_hangs_the_string_of_its_top_on_x(tmp_path):
    where = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    text = blocks.core_deck(where, [27], 32)
    assert blocks.ladder_line("xstring", "top", "tap_free", 32, "high") in text.split("\n")
    assert "core_32_27_3.3.txt" in text


# TOTAL DOSE

def header(tmp_path, lines):
    path = tmp_path / "header.spice"
    path.write_text("* tid_fast_hot\n.lib cornerMOShv.lib mos_ff\n.temp 85\n.param vdd=3.6\n" + "\n".join(lines) + "\n")
    return path


def test_dose_factors_of_a_total_dose_corner(tmp_path):
    path = header(tmp_path, [".param vddd=1.32", ".param sg13g2_hv_nmos_vfbo=1.2226", ".param sg13g2_hv_pmos_vfbo=0.8134"])
    assert blocks.dose_factors(path) == {"nmos": 1.2226, "pmos": 0.8134}


def test_dose_factors_of_a_corner_without_dose(tmp_path):
    assert blocks.dose_factors(header(tmp_path, [".param vddd=1.2"])) == {}


@pytest.mark.parametrize("line", [".param sg13g2_lv_nmos_vfbo=1.2", ".param sg13g2_hv_nmos_vfbo={1.2226}",
                                  ".param sg13g2_hv_pmos_vfbo=garbled"])
def test_dose_factors_refuse_what_the_model_does_not_take(tmp_path, line):
    with pytest.raises(deck.BenchError):
        blocks.dose_factors(header(tmp_path, [line]))


def test_threshold_deck_sets_the_temperature_again_after_reset(tmp_path):
    where = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    lines = blocks.threshold_deck(where).split("\n")
    reset = lines.index("reset")
    assert lines[reset - 2:reset] == ["alterparam sg13g2_hv_nmos_vfbo = 1", "alterparam sg13g2_hv_pmos_vfbo = 1"]
    assert lines[reset + 1] == "option temp = 27"
    assert lines.count("option temp = 27") == 2


def test_threshold_shifts_of_a_known_log():
    log = "vtn_dose_v = 0.3423\nvtn_bare_v = 0.5423\nvtp_dose_v = 0.8390\nvtp_bare_v = 0.6390\n"
    assert blocks.read_shifts(log) == pytest.approx((-0.2, 0.2), abs=1e-12)


@pytest.mark.parametrize("log", ["", "vtn_dose_v = 0.3423\nvtn_bare_v = 0.5423\nvtp_dose_v = 0.8390\n",
                                 "vtn_dose_v = 0.3423\nvtn_bare_v = nan\nvtp_dose_v = 0.8390\nvtp_bare_v = 0.6390\n"])
def test_threshold_shifts_of_a_garbled_log_fail(log):
    with pytest.raises(deck.BenchError):
        blocks.read_shifts(log)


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


def test_fitted_tops_take_every_fourth_string_of_sixteen():
    assert blocks.fitted_tops(list(range(0, 64, 4))) == [0, 16, 32, 48]
    assert blocks.fitted_tops([0, 16, 32, 48]) == [0, 16, 32, 48]
    assert blocks.fitted_tops([0]) == [0]
    with pytest.raises(deck.BenchError):
        blocks.fitted_tops([4, 8])
