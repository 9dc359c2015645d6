import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from trim_routine import CODES, RESET_CODE, STEP, pick_code  # noqa: E402


# KNOWN ANSWERS

def test_six_bits_with_the_reset_code_at_28():
    assert (CODES, RESET_CODE) == (64, 28)
    assert 1.02 < STEP < 1.025


def test_target_keeps_the_reset_code():
    assert pick_code(10e-6) == (28, "")


def test_one_step_high_goes_one_code_down():
    assert pick_code(10e-6 * STEP).code == 27


def test_one_step_low_goes_one_code_up():
    assert pick_code(10e-6 / STEP).code == 29


@pytest.mark.parametrize("steps", [-28, -16, -7, -1, 0, 3, 15, 30, 35])
def test_every_whole_step_inside_the_range(steps):
    assert pick_code(10e-6 / STEP ** steps) == (28 + steps, "")


def test_a_third_of_a_step_rounds_back():
    assert pick_code(10e-6 * STEP ** (1 / 3)).code == 28
    assert pick_code(10e-6 * STEP ** (-1 / 3)).code == 28


def test_string_from_a_tester():
    assert pick_code(" 1.0e-05 ").code == 28
    assert pick_code(str(10e-6 / STEP ** 2)).code == 30


def test_the_total_dose_corners_are_inside_the_range():
    # untrimmed -50.8% and +67.9% at the total-dose corners on the five-bit circuit (design review, case V10)
    assert not pick_code(10e-6 * (1 - 0.508)).clamped
    assert not pick_code(10e-6 * (1 + 0.679)).clamped


# ENDS OF THE RANGE

def test_far_too_high_clamps_to_code_0():
    chosen = pick_code(10e-6 * STEP ** 40)
    assert chosen.code == 0
    assert "high end" in chosen.clamped and "clamped" in chosen.clamped


def test_far_too_low_clamps_to_code_63():
    chosen = pick_code(10e-6 / STEP ** 40)
    assert chosen.code == 63
    assert "low end" in chosen.clamped and "clamped" in chosen.clamped


def test_the_end_codes_themselves_are_not_clamped():
    assert pick_code(10e-6 * STEP ** 28) == (0, "")
    assert pick_code(10e-6 / STEP ** 35) == (63, "")
    assert pick_code(10e-6 * STEP ** 28.6).clamped
    assert pick_code(10e-6 / STEP ** 35.6).clamped


# ORDER

@pytest.mark.parametrize("lower, higher", [(9.1e-6, 9.6e-6), (9.6e-6, 9.1e-6), (7e-6, 13e-6), (13e-6, 7e-6)])
def test_a_higher_current_never_gets_a_higher_code(lower, higher):
    low, high = sorted([lower, higher])
    assert pick_code(high).code < pick_code(low).code


def test_codes_never_rise_with_the_current():
    codes = [pick_code(current).code for current in [10e-6 * 1.005 ** k for k in range(-200, 200)]]
    assert all(later <= earlier for earlier, later in zip(codes, codes[1:]))


# BAD MEASUREMENTS

@pytest.mark.parametrize("measured", [None, "", "   ", -1e-5, 0, 0.0, "0", "-9.9e-6", math.nan, math.inf,
                                      -math.inf, "nan", "inf", "10 uA", "1e-5A", "garbled", [10e-6], True])
def test_bad_measurement_fails(measured):
    with pytest.raises(ValueError):
        pick_code(measured)

