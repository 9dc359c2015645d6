import json
import math
from pathlib import Path

import numpy as np

BOLTZMANN_OVER_CHARGE = 1.380649e-23 / 1.602176634e-19  # V/K
KELVIN = 273.15
REFERENCE_TEMP = 27.0
REFERENCE_SUPPLY = 3.3
REFERENCE_CURRENT = 10e-6
COLUMN = 1.5  # V, column line at which the sinks are read
CODES = 64
RESET_CODE = 28
BAND = (1.0, 100e3)  # Hz, output noise band


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (np.asarray(temp, dtype=float) + KELVIN)


def reduced(temp):
    """Temperature offset from 27 C in units of 100 K, the variable of every temperature polynomial."""
    return (np.asarray(temp, dtype=float) - REFERENCE_TEMP) / 100


def checked(values, name, length=None, positive=False):
    """values as a finite float array; ValueError for a missing, garbled or wrongly sized input."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric: {values!r}") from None
    if array.ndim == 0:
        array = array[None]
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError(f"{name} is empty or holds a value that is not finite")
    if length is not None and array.shape[-1] != length:
        raise ValueError(f"{name} holds {array.shape[-1]} values, not {length}")
    if positive and np.any(array <= 0):
        raise ValueError(f"{name} holds a value that is not positive")
    return array


# MN1 GATE VOLTAGE
# Vgs1 is MN1's gate voltage against the core current, taken with MN1 in place, so that it holds
# the mirror MP3/MP4 and the pull-down on a as well. EKV's interpolation carries it from weak to
# strong inversion. The threshold and the log of the specific current are quadratic in temperature
# and the slope factor is linear.
# A shift of the NMOS threshold moves Vgs1 by the same amount at every current. A shift of the PMOS
# threshold moves MP3 and MP4 alike, and the mirror's copy of pb with them, so it enters no term.
# Alone, 0.2 V of it lowers the current at the reset code by about 0.1% at the total-dose corners.

def ekv_gate_voltage(current, threshold, slope, specific, temp):
    """Vgs = Vth + 2 n Ut ln(exp(sqrt(I/Is)) - 1)."""
    root = np.sqrt(np.asarray(current, dtype=float) / specific)
    return threshold + 2 * slope * thermal_voltage(temp) * np.log(np.expm1(root))


def ekv_terms(coefficients, temp):
    """Threshold, slope factor and specific current of the eight gate coefficients at temp."""
    c = coefficients
    t = reduced(temp)
    threshold = c[0] + c[1] * t + c[2] * t * t
    slope = c[3] + c[4] * t
    specific = np.exp(c[5] + c[6] * t + c[7] * t * t)
    return threshold, slope, specific


def gate_voltage(coefficients, line, current, temp, supply, shift_n=0.0):
    """Vgs1 at the supply: the fit at 3.3 V plus the supply's shift of the core, linear in the supply,
    plus the NMOS threshold shift from the threshold of the fit."""
    threshold, slope, specific = ekv_terms(coefficients, temp)
    moved = (supply - REFERENCE_SUPPLY) * (line[0] + line[1] * reduced(temp)
                                           + line[2] * np.log(np.asarray(current) / REFERENCE_CURRENT))
    return ekv_gate_voltage(current, threshold + shift_n, slope, specific, temp) + moved


# LADDER
# R_tap is the string below the selected tap. Every piece has the same blend of rhigh and rppd, so
# the tap's resistance at 27 C times one drift, the blend of the two kit resistors' own drifts.

def drift(coefficients, temp):
    """Relative resistance 1 + a1 dT + a2 dT^2 + a3 dT^3 with dT in units of 100 K from 27 C."""
    t = reduced(temp)
    return 1 + sum(value * t ** (power + 1) for power, value in enumerate(coefficients))


def blend_drift(share, rhigh, rppd, temp):
    """Drift of a series blend with share of its resistance (at 27 C) in rhigh."""
    return share * drift(rhigh, temp) + (1 - share) * drift(rppd, temp)


# LOOP

def solve_loop(gate, resistance, low=1e-7, high=1e-3):
    """The working point I = Vgs1(I)/R_tap, the upper crossing of the gate voltage with I*R.

    gate maps a current to MN1's gate voltage. The crossing is bracketed by a geometric search down
    from high, since the zero state is a second crossing at far lower current.
    """
    if not resistance > 0:
        raise ValueError(f"resistance {resistance} is not positive")

    def excess(current):
        return float(gate(current)) - current * resistance

    if not excess(high) < 0:
        raise ValueError(f"no working point below {high:g} A")
    upper = high
    lower = upper
    while excess(lower) <= 0:
        lower /= 1.25
        if lower < low:
            raise ValueError(f"no working point between {low:g} and {high:g} A")
    for _ in range(200):
        middle = math.sqrt(lower * upper)
        if excess(middle) > 0:
            lower = middle
        else:
            upper = middle
        if upper / lower - 1 < 1e-12:
            break
    return math.sqrt(lower * upper)


# NOISE
# Each block's spectrum is white plus flicker, S(f) = W + F/f^alpha. The core's share reaches a
# sink through the mirror's transconductance and the filter's pole.

def spectrum(white, flicker, exponent, frequency):
    return white + flicker / np.asarray(frequency, dtype=float) ** exponent


def band_power(white, flicker, exponent, band=BAND):
    """Integral of W + F/f^alpha over band."""
    low, high = band
    if not 0 < low < high:
        raise ValueError(f"band {band} is not ordered and positive")
    if abs(exponent - 1) < 1e-9:
        flicker_part = flicker * math.log(high / low)
    else:
        flicker_part = flicker * (high ** (1 - exponent) - low ** (1 - exponent)) / (1 - exponent)
    return white * (high - low) + flicker_part


def filtered_band_power(white, flicker, exponent, gain, corner, band=BAND, points=4000):
    """Integral of |gain/(1 + j f/corner)|^2 (W + F/f^alpha) over band, by the trapezoid rule on a log grid."""
    frequency = np.geomspace(*band, points)
    density = gain ** 2 / (1 + (frequency / corner) ** 2) * spectrum(white, flicker, exponent, frequency)
    return float(np.sum((density[1:] + density[:-1]) / 2 * np.diff(frequency)))


# FITS

def fit_spectrum(frequency, density):
    """W, F and alpha of S(f) = W + F/f^alpha fitted to a power spectral density, in relative error."""
    frequency = checked(frequency, "frequencies", positive=True)
    density = checked(density, "spectral density", len(frequency), positive=True)
    if len(frequency) < 4:
        raise ValueError("a spectrum needs at least four points")
    best = None
    for exponent in np.linspace(0.5, 2.0, 301):
        basis = np.column_stack([np.ones_like(frequency), frequency ** -exponent]) / density[:, None]
        terms, *_ = np.linalg.lstsq(basis, np.ones_like(frequency), rcond=None)
        terms = np.maximum(terms, 0)
        error = float(np.sum((basis @ terms - 1) ** 2))
        if best is None or error < best[0]:
            best = (error, terms[0], terms[1], exponent)
    return {"white": float(best[1]), "flicker": float(best[2]), "exponent": float(best[3])}


def fit_pole(frequency, gain):
    """DC gain and corner of |H| = g/sqrt(1 + (f/fc)^2) fitted to a magnitude response."""
    frequency = checked(frequency, "frequencies", positive=True)
    gain = checked(gain, "gain", len(frequency), positive=True)
    inverse = 1 / gain ** 2  # 1/g^2 + f^2/(g fc)^2, linear in f^2
    slope, intercept = np.polyfit(frequency ** 2, inverse, 1)
    if not (intercept > 0 and slope > 0):
        raise ValueError("the response has no low-pass shape")
    return {"gain": float(1 / math.sqrt(intercept)), "corner": float(math.sqrt(intercept / slope))}


def fit_drift(temps, resistances, order=3):
    """Coefficients a1..a_order of a resistor's drift, relative to its value at 27 C."""
    temps = checked(temps, "temperatures")
    resistances = checked(resistances, "resistances", len(temps), positive=True)
    if len(temps) <= order + 1:
        raise ValueError(f"{len(temps)} temperatures are too few for a drift of order {order}")
    t = reduced(temps)
    basis = np.column_stack([t ** power for power in range(order + 1)])
    terms, *_ = np.linalg.lstsq(basis, resistances, rcond=None)
    return [float(value / terms[0]) for value in terms[1:]]


def fit_share(temps, relative, rhigh, rppd):
    """rhigh's share of a blend whose relative resistance (R(T)/R(27 C)) is relative, one row a temperature."""
    temps = checked(temps, "temperatures")
    relative = checked(relative, "relative resistances", positive=True)
    if relative.ndim == 1:
        relative = relative[:, None]
    if relative.shape[0] != len(temps):
        raise ValueError("one row of relative resistances is needed per temperature")
    high = drift(rhigh, temps)[:, None] * np.ones_like(relative)
    low = drift(rppd, temps)[:, None] * np.ones_like(relative)
    spread = (high - low).ravel()
    if not np.any(np.abs(spread) > 1e-6):
        raise ValueError("rhigh and rppd drift alike, so no share can be fitted")
    return float(spread @ (relative - low).ravel() / (spread @ spread))


def levenberg_marquardt(function, start, target, iterations=400):
    """Least squares of target - function(parameters), with a numerical Jacobian."""
    parameters = np.array(start, dtype=float)
    residual = target - function(parameters)
    cost = float(residual @ residual)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(target), len(parameters)))
        for index in range(len(parameters)):
            moved = parameters.copy()
            moved[index] += 1e-7
            jacobian[:, index] = (function(moved) - function(parameters)) / 1e-7
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        with np.errstate(all="ignore"):
            try:
                step = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = parameters + step
            trial_residual = target - function(trial)
            trial_cost = float(trial_residual @ trial_residual)
        if np.isfinite(trial_cost) and trial_cost < cost:
            parameters, residual, cost = trial, trial_residual, trial_cost
            damping /= 3
            if np.max(np.abs(step)) < 1e-11:
                break
        else:
            damping *= 10
            if damping > 1e12:
                break
    return parameters, residual


def fit_gate(currents, temps, voltages):
    """The eight gate coefficients fitted to MN1's gate voltage against current and temperature."""
    currents = checked(currents, "currents", positive=True)
    temps = checked(temps, "temperatures", len(currents))
    voltages = checked(voltages, "gate voltages", len(currents), positive=True)
    if len(currents) < 16 or len(set(temps.tolist())) < 3:
        raise ValueError("the gate fit needs at least 16 points at three temperatures")

    # Start from the best slope and specific current on a grid, with the threshold solved.
    best = None
    for slope in np.linspace(1.0, 2.0, 11):
        for specific in np.geomspace(1e-7, 1e-4, 31):
            shape = ekv_gate_voltage(currents, 0, slope, specific, temps)
            threshold = float(np.mean(voltages - shape))
            error = float(np.sum((voltages - shape - threshold) ** 2))
            if best is None or error < best[0]:
                best = (error, [threshold, 0, 0, slope, 0, math.log(specific), 0, 0])

    def model(coefficients):
        threshold, slope, specific = ekv_terms(coefficients, temps)
        return ekv_gate_voltage(currents, threshold, slope, specific, temps)

    coefficients, residual = levenberg_marquardt(model, best[1], voltages)
    return [float(value) for value in coefficients], float(np.max(np.abs(residual)))


def fit_line(currents, temps, shifts, supplies):
    """Coefficients of the core's gate-voltage shift per volt of supply: k0 + k1 t + k2 ln(I/10 uA)."""
    currents = checked(currents, "currents", positive=True)
    temps = checked(temps, "temperatures", len(currents))
    shifts = checked(shifts, "shifts", len(currents))
    supplies = checked(supplies, "supplies", len(currents)) - REFERENCE_SUPPLY
    if np.any(np.abs(supplies) < 1e-6) or len(currents) < 3:
        raise ValueError("the line fit needs points away from 3.3 V")
    basis = supplies[:, None] * np.column_stack([np.ones_like(currents), reduced(temps),
                                                 np.log(currents / REFERENCE_CURRENT)])
    terms, *_ = np.linalg.lstsq(basis, shifts, rcond=None)
    return [float(value) for value in terms]


def fit_ratio(currents, temps, ratios):
    """Coefficients of the mirror and sink ratio: g0 + g1 t + g2 t^2 + (h0 + h1 t) ln(I/10 uA)."""
    currents = checked(currents, "currents", positive=True)
    temps = checked(temps, "temperatures", len(currents))
    ratios = checked(ratios, "ratios", len(currents), positive=True)
    if len(currents) < 6:
        raise ValueError("the ratio fit needs at least six points")
    t = reduced(temps)
    logarithm = np.log(currents / REFERENCE_CURRENT)
    basis = np.column_stack([np.ones_like(t), t, t * t, logarithm, logarithm * t])
    terms, *_ = np.linalg.lstsq(basis, ratios, rcond=None)
    return [float(value) for value in terms]


def ratio(coefficients, current, temp):
    c = coefficients
    t = reduced(temp)
    return c[0] + c[1] * t + c[2] * t * t + (c[3] + c[4] * t) * np.log(np.asarray(current) / REFERENCE_CURRENT)


def quadratic_through(points, values, where):
    """Lagrange interpolation through three (point, value) pairs, used across supplies, codes and temperatures."""
    points = checked(points, "points", 3)
    values = checked(values, "values", 3)
    total = 0.0
    for index in range(3):
        others = [points[other] for other in range(3) if other != index]
        total += values[index] * np.prod([(where - other) / (points[index] - other) for other in others])
    return float(total)


# MODEL
# x sees a shorter string once a bypass above the selected tap closes, which moves a and with it
# MN1's drain and MP3's headroom. The core is therefore fitted on the strings that x can see, and a
# code takes the fitted string whose top is the highest at or below it.

SECTIONS = {
    "ladder": ("resistance", "share", "rhigh", "rppd"),
    "core": ("strings",),
    "chain": ("supplies", "column"),
    "noise": ("temps", "codes", "core", "chain", "transfer"),
}
STRING_KEYS = ("top", "gate", "line", "range", "ratio")


def checked_shift(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"the {name} threshold shift {value!r} is not a finite number of volts")
    return float(value)


class Model:
    """The fitted model of one corner; parameters is the dictionary that the bench writes as JSON."""

    def __init__(self, parameters):
        if not isinstance(parameters, dict):
            raise ValueError("the parameters must be a dictionary")
        for section, keys in SECTIONS.items():
            if not isinstance(parameters.get(section), dict):
                raise ValueError(f"the parameters have no section {section}")
            for key in keys:
                if key not in parameters[section]:
                    raise ValueError(f"section {section} has no {key}")
        ladder, chain = parameters["ladder"], parameters["chain"]
        self.resistance = checked(ladder["resistance"], "ladder resistance", CODES, positive=True)
        if np.any(np.diff(self.resistance) >= 0):
            raise ValueError("the tap resistance must fall with the code")
        self.share = float(checked(ladder["share"], "rhigh share", 1)[0])
        self.rhigh = checked(ladder["rhigh"], "rhigh drift")
        self.rppd = checked(ladder["rppd"], "rppd drift")
        self.supplies = checked(chain["supplies"], "chain supplies", 3)
        self.column = float(checked(chain["column"], "column conductance", 1)[0])
        self.strings = self._strings(parameters["core"]["strings"])
        self.noise = parameters["noise"]
        self.noise_temps = checked(self.noise["temps"], "noise temperatures", 3)
        self.noise_codes = checked(self.noise["codes"], "noise codes", 3)
        for part in ("core", "chain"):
            for key in ("white", "flicker", "exponent"):
                checked(self.noise[part].get(key), f"noise {part} {key}")
        for key in ("gain", "corner"):
            checked(self.noise["transfer"].get(key), f"noise transfer {key}")
        self.parameters = parameters

    @staticmethod
    def _strings(strings):
        if not isinstance(strings, list) or not strings:
            raise ValueError("the core has no strings")
        found = []
        for string in strings:
            if not isinstance(string, dict) or any(key not in string for key in STRING_KEYS):
                raise ValueError(f"a core string lacks one of {', '.join(STRING_KEYS)}")
            top = string["top"]
            if isinstance(top, bool) or not isinstance(top, int) or not 0 <= top < CODES:
                raise ValueError(f"the string top {top!r} is not a code")
            ratio = checked(string["ratio"], f"ratio coefficients of string {top}")
            if ratio.shape != (3, 5):
                raise ValueError("the ratio needs five coefficients at each of three supplies")
            found.append({"top": top, "gate": checked(string["gate"], f"gate coefficients of string {top}", 8),
                          "line": checked(string["line"], f"line coefficients of string {top}", 3),
                          "range": checked(string["range"], f"fitted current range of string {top}", 2, positive=True),
                          "ratio": ratio})
        tops = [string["top"] for string in found]
        if tops[0] != 0 or any(later <= earlier for earlier, later in zip(tops, tops[1:])):
            raise ValueError(f"the string tops {tops} must start at code 0 and rise")
        return found

    @classmethod
    def load(cls, path):
        try:
            return cls(json.loads(Path(path).read_text()))
        except json.JSONDecodeError as error:
            raise ValueError(f"{path} is not JSON: {error}") from None

    # CURRENT

    def string(self, code):
        """The core fit of the string that x sees at a code."""
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} is out of range")
        return [string for string in self.strings if string["top"] <= code][-1]

    def tap_resistance(self, code, temp):
        if not 0 <= code < CODES:
            raise ValueError(f"code {code} is out of range")
        return float(self.resistance[code] * blend_drift(self.share, self.rhigh, self.rppd, temp))

    def core_current(self, code, temp, supply=REFERENCE_SUPPLY, shift_n=0.0):
        """The reference current I = Vgs1(I, T)/R_tap(code, T), with MN1's threshold moved by shift_n."""
        string = self.string(code)
        shift_n = checked_shift(shift_n, "NMOS")

        def gate(current):
            return gate_voltage(string["gate"], string["line"], current, temp, supply, shift_n)
        return solve_loop(gate, self.tap_resistance(code, temp), high=4 * string["range"][1])

    def chain_ratio(self, code, current, temp, supply):
        values = [ratio(coefficients, current, temp) for coefficients in self.string(code)["ratio"]]
        return quadratic_through(self.supplies, values, supply)

    def current(self, code, temp, supply=REFERENCE_SUPPLY, column=COLUMN, shift_n=0.0, shift_p=0.0):
        """Mean sink current: the reference through the mirror, filter and sink, with the column's conductance.

        shift_n and shift_p (V) move the NMOS threshold and the PMOS threshold's magnitude from those of
        the corner that the parameters were fitted at. Only shift_n enters, through Vgs1.
        """
        checked_shift(shift_p, "PMOS")
        core = self.core_current(code, temp, supply, shift_n)
        return core * self.chain_ratio(code, core, temp, supply) * (1 + self.column * (column - COLUMN))

    def in_range(self, code, temp, supply=REFERENCE_SUPPLY, shift_n=0.0):
        """Whether the core current lies inside the currents that the gate fit of its string saw."""
        low, high = self.string(code)["range"]
        return bool(low <= self.core_current(code, temp, supply, shift_n) <= high)

    def step(self, temp=REFERENCE_TEMP, supply=REFERENCE_SUPPLY, first=0, last=CODES - 1):
        """Mean current ratio of one code step from first to last, (I63/I0)^(1/63) over the whole range."""
        if not 0 <= first < last < CODES:
            raise ValueError(f"codes {first} to {last} hold no step")
        return (self.current(last, temp, supply) / self.current(first, temp, supply)) ** (1 / (last - first))

    def fitted_span(self, temp=REFERENCE_TEMP, supply=REFERENCE_SUPPLY):
        """First and last code of the run of codes around the reset code whose core currents lie inside the fits."""
        inside = [self.in_range(code, temp, supply) for code in range(CODES)]
        if not inside[RESET_CODE]:
            raise ValueError(f"the core current at the reset code, {temp:g} C and {supply:g} V, lies outside the fit")
        first = last = RESET_CODE
        while first > 0 and inside[first - 1]:
            first -= 1
        while last < CODES - 1 and inside[last + 1]:
            last += 1
        return first, last

    def dose_shift_pct(self, shift_n, shift_p, code=RESET_CODE, temp=REFERENCE_TEMP, supply=REFERENCE_SUPPLY):
        """Change of the current from the corner without its threshold shifts to the corner with them, in percent.

        The parameters are fitted with the shifts in place, so the corner without them is reached by
        the opposite shifts.
        """
        bare = self.current(code, temp, supply, shift_n=-shift_n, shift_p=-shift_p)
        return (self.current(code, temp, supply) / bare - 1) * 100

    # NOISE

    def _noise_term(self, part, key, code, temp):
        grid = np.asarray(self.noise[part][key], dtype=float)
        if grid.shape != (3, 3):
            raise ValueError(f"noise {part} {key} needs three temperatures by three codes")
        logarithmic = key in ("white", "flicker", "gain", "corner")
        rows = [quadratic_through(self.noise_codes, np.log(row) if logarithmic else row, code) for row in grid]
        value = quadratic_through(self.noise_temps, rows, temp)
        return math.exp(value) if logarithmic else value

    def noise_terms(self, code, temp):
        core = {key: self._noise_term("core", key, code, temp) for key in ("white", "flicker", "exponent")}
        chain = {key: self._noise_term("chain", key, code, temp) for key in ("white", "flicker", "exponent")}
        transfer = {key: self._noise_term("transfer", key, code, temp) for key in ("gain", "corner")}
        return core, chain, transfer

    def noise_density(self, code, temp, frequency):
        """Current noise density of one sink, A^2/Hz."""
        core, chain, transfer = self.noise_terms(code, temp)
        frequency = np.asarray(frequency, dtype=float)
        through = transfer["gain"] ** 2 / (1 + (frequency / transfer["corner"]) ** 2)
        return through * spectrum(core["white"], core["flicker"], core["exponent"], frequency) + \
            spectrum(chain["white"], chain["flicker"], chain["exponent"], frequency)

    def noise_pct(self, code, temp, supply=REFERENCE_SUPPLY, band=BAND):
        """rms noise of one sink over band, in percent of its current."""
        core, chain, transfer = self.noise_terms(code, temp)
        power = filtered_band_power(core["white"], core["flicker"], core["exponent"], transfer["gain"],
                                    transfer["corner"], band)
        power += band_power(chain["white"], chain["flicker"], chain["exponent"], band)
        return math.sqrt(power) / self.current(code, temp, supply) * 100
