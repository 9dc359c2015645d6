import collections
import math

TARGET = 10e-6  # A, mean sink current
RESET_CODE = 28
CODES = 64
# Current ratio of one code step, the model's mean step at tt: model_step_pct 2.1768 from
# `signoff sim signoff/welmir.toml model --corner tt` on the 64-tap ladder with a bypass at every
# fourth tap, core extracted.
STEP = 1.0218

Pick = collections.namedtuple("Pick", ["code", "clamped"])


def measurement(measured):
    """The measured mean sink current in amperes, from a float or from a tester's string."""
    if measured is None or (isinstance(measured, str) and not measured.strip()):
        raise ValueError("the measurement is missing")
    if isinstance(measured, bool):
        raise ValueError(f"the measurement {measured!r} is not a current")
    try:
        current = float(measured.strip() if isinstance(measured, str) else measured)
    except (TypeError, ValueError):
        raise ValueError(f"the measurement {measured!r} is not a number") from None
    if not math.isfinite(current):
        raise ValueError(f"the measurement {measured!r} is not finite")
    if current <= 0:
        raise ValueError(f"the measurement {measured!r} is not a positive current")
    return current


def pick_code(measured):
    """The trim code for one measurement of the mean sink current at the reset code, 27 C and 3.3 V."""
    current = measurement(measured)
    code = RESET_CODE + round(math.log(TARGET / current) / math.log(STEP))
    if code < 0:
        return Pick(0, f"The current of {current * 1e6:.4g} uA lies beyond the high end of the trim range, "
                       "so the code was clamped to 0.")
    if code > CODES - 1:
        return Pick(CODES - 1, f"The current of {current * 1e6:.4g} uA lies beyond the low end of the trim range, "
                               f"so the code was clamped to {CODES - 1}.")
    return Pick(code, "")
