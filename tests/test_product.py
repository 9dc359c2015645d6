import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import deck  # noqa: E402
import measure  # noqa: E402
import product  # noqa: E402

CASES = Path(__file__).parent / "cases"
WHERE = {"header": Path("header.spice"), "netlist": CASES / "core.spice", "vdd": 3.0, "vddd": 1.08, "temp": -40.0}


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def pwl_points(line):
    numbers = [float(word) for word in re.search(r"pwl\(([^)]*)\)", line).group(1).split()]
    return list(zip(numbers[::2], numbers[1::2]))


def source(lines, name):
    found = [line for line in lines if line.startswith(f"vhost_{name} ")]
    assert len(found) == 1
    return found[0]


def high_spans(points, level):
    """(start, end) of every span where a PWL is above half of level, from the mid-points of its edges."""
    spans, start = [], None
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 > level / 2) == (v1 > level / 2):
            continue
        middle = t0 + (t1 - t0) * (level / 2 - v0) / (v1 - v0)
        if v1 > level / 2:
            start = middle
        else:
            spans.append((start, middle))
            start = None
    if start is not None:
        spans.append((start, float("inf")))
    return spans


def clock_edges(line):
    delay, rise, fall, width, period = [float(word) for word in re.search(r"pulse\(([^)]*)\)", line).group(1).split()[2:7]]
    assert rise == fall == product.EDGE
    assert width + rise == pytest.approx(period / 2)
    return [delay + rise / 2 + period * order for order in range(int(product.STOP / period) + 1)]


# PRODUCTION TEST

def test_production_test_runs_at_27c_and_3v3_at_the_reset_code(monkeypatch, tmp_path):
    seen = {}

    def schedule(where, folder, name, steps, keys, title, temp=None):
        seen.update(where=where, steps=steps, temp=temp)
        return {"reset": [9.8e-6] * 4 + [10.0e-6] * 4}

    monkeypatch.setattr(product.trim, "run_schedule", schedule)
    assert product.reset_current(WHERE, tmp_path) == pytest.approx(9.9e-6)
    assert (seen["where"]["vdd"], seen["where"]["vddd"], seen["steps"], seen["temp"]) == (3.3, 1.08, [(28, 3.3)], 27)
    assert WHERE["vdd"] == 3.0


# HOST SEQUENCE

def test_load_covers_two_rising_edges_and_the_falling_edge_before_them():
    lines = product.host_sources(21, 1.08)
    edges = clock_edges(source(lines, "clk"))
    (start, end), = high_spans(pwl_points(source(lines, "load")), 1.08)
    inside = [edge for edge in edges if start < edge < end]
    assert inside == [pytest.approx(product.LOAD_EDGE), pytest.approx(product.LOAD_EDGE + product.CLOCK_PERIOD)]
    assert start < product.LOAD_EDGE - 0.5 * product.CLOCK_PERIOD
    falling = [edge + product.CLOCK_PERIOD / 2 for edge in edges]
    assert min(abs(edge - time) for edge in edges + falling for time in (start, end)) > 0.1 * product.CLOCK_PERIOD


def test_reset_held_through_the_ramp_and_released_before_the_load():
    lines = product.host_sources(21, 1.08)
    (release, end), = high_spans(pwl_points(source(lines, "rst_n")), 1.08)
    ramp_end = deck.ramp_points(3.0)[-1][0]
    assert ramp_end < release < product.LOAD_EDGE - product.CLOCK_PERIOD and end == float("inf")


@pytest.mark.parametrize("code", [21, 10])
def test_code_inputs_take_the_code_before_load_and_hold_it(code):
    lines = product.host_sources(code, 1.08)
    (load_start, _), = high_spans(pwl_points(source(lines, "load")), 1.08)
    for bit in range(product.PINS):
        spans = high_spans(pwl_points(source(lines, f"code_in{bit}")), 1.08)
        if (code >> bit) & 1:
            (start, end), = spans
            assert start < load_start and end == float("inf")
        else:
            assert spans == []


def test_average_window_starts_40_us_after_the_load():
    text = "\n".join(product.control())
    windows = re.findall(r"from=(\S+) to=(\S+)", text)
    assert len(windows) == deck.SINKS + product.PINS
    for start, end in windows:
        assert float(start) - product.LOAD_EDGE >= 40e-6
        assert float(end) - float(start) == pytest.approx(2e-6)
        assert float(end) == pytest.approx(float(re.search(r"tran \S+ (\S+)", text).group(1)))


# DECK

def test_register_vectors_follow_the_module_ports():
    lines = product.logic_lines("trim_ctrl.vvp", 1.08)
    register = next(line for line in lines if line.startswith("atrim "))
    assert register == ("atrim [clk rst_n load code_in5 code_in4 code_in3 code_in2 code_in1 code_in0] "
                        "[trim_d5 trim_d4 trim_d3 trim_d2 trim_d1 trim_d0] trim_register")
    assert '.model trim_register d_cosim simulation="ivlng" sim_args=["trim_ctrl.vvp"]' in lines


def test_pins_driven_at_vddd_through_1k():
    text = product.trimmed_deck(WHERE, 21, "trim_ctrl.vvp")
    lines = text.split("\n")
    model = next(line for line in lines if line.startswith(".model pin_out"))
    assert "out_low=0 out_high=1.08 " in model and "t_rise=2e-09 t_fall=2e-09" in model
    for pin in range(product.PINS):
        index = lines.index(f"apin{pin} [trim_d{pin}] [pin{pin}] pin_out")
        assert lines[index + 1] == f"rtrim{pin} pin{pin} trim{pin} 1k"


def test_supplies_ramp_together_from_zero_without_seeds():
    lines = product.trimmed_deck(WHERE, 21, "trim_ctrl.vvp").split("\n")
    supply = next(line for line in lines if line.startswith("vsupply "))
    logic = next(line for line in lines if line.startswith("vlogic "))
    assert pwl_points(supply) == [(0, 0), (1e-6, 0), (6e-6, 3.0)]
    assert pwl_points(logic) == [(0, 0), (1e-6, 0), (6e-6, 1.08)]
    assert not any(line.startswith(".nodeset") for line in lines)


# TRIM PINS

@pytest.mark.parametrize("code", [0, 15, 16, 21, 28, 31, 32, 63])
def test_read_code_inverts_pin_levels(code):
    assert product.read_code(deck.pin_levels(code, 1.2), 1.2) == code


def test_read_code_known_answer():
    assert product.read_code([1.2, 0, 0, 1.2, 0, 0], 1.2) == 21
    assert product.read_code([0, 0, 0, 0, 0, 0], 1.2) == 28
    assert product.read_code([0, 0, 1.2, 1.2, 1.2, 0], 1.2) == 0


@pytest.mark.parametrize("volts", [0.2, 0.6, 1.0])
def test_pin_between_levels_fails(volts):
    with pytest.raises(deck.BenchError, match="trim2"):
        product.read_code([1.2, 0, volts, 1.2, 0, 0], 1.2)


def test_wrong_pins_fail_in_both_directions():
    product.check_pins([1.2, 0, 0, 1.2, 0, 0], 21, 1.2)
    with pytest.raises(deck.BenchError):
        product.check_pins([1.2, 0, 0, 1.2, 0, 0], 20, 1.2)
    with pytest.raises(deck.BenchError):
        product.check_pins([0, 0, 0, 1.2, 0, 0], 21, 1.2)
    with pytest.raises(deck.BenchError):
        product.check_pins([1.2, 0, 0, 1.2, 0, 1.2], 21, 1.2)


# TRIMMED RUN LOG

GOOD_PINS = "pins trimmed 1.08 0 0 1.08 0 0"


def trimmed_log(sinks, pins=GOOD_PINS):
    return f"noise\nsinks trimmed {' '.join(f'{value:g}' for value in sinks)}\n{pins}\n"


def test_read_trimmed_known_answer():
    sinks = product.read_trimmed(trimmed_log([10.2e-6] + [9.8e-6] * 7), 21, 1.08)
    assert [product.error_pct(value) for value in sinks[:2]] == [pytest.approx(2.0), pytest.approx(-2.0)]


@pytest.mark.parametrize("log", [
    "",
    trimmed_log([10e-6] * 8, pins=""),
    trimmed_log([10e-6] * 7),
    trimmed_log([10e-6] * 8).replace("1.08 0 0 1.08", "1.08 nan 0 1.08"),
    trimmed_log([10e-6] * 8).replace("sinks trimmed 1e-05", "sinks trimmed x"),
    trimmed_log([10e-6] * 8, pins="pins trimmed 1.08 0 1.08 1.08 0 0"),
    trimmed_log([0.5e-6] * 8),
])
def test_missing_garbled_or_wrong_trimmed_run_fails(log):
    with pytest.raises(deck.BenchError):
        product.read_trimmed(log, 21, 1.08)


# REGISTER IN NGSPICE

def register_deck(vvp, code, vddd=1.2):
    lines = ["register test", *product.host_sources(code, vddd), *product.logic_lines(vvp, vddd)]
    for pin, driver in enumerate(product.pin_drivers()):
        lines += [driver, f"rtrim{pin} pin{pin} trim{pin} 1k", f"cload{pin} trim{pin} 0 1p"]
    lines += [".control", *[line for line in product.control() if not line.startswith("save")], ".endc", ".end"]
    return "\n".join(line for line in lines if "xcols" not in line and "sinks trimmed" not in line) + "\n"


def run_register(tmp_path, rtl, code):
    vvp = product.compile_register(tmp_path, rtl)
    return deck.run(register_deck(vvp.name, code), tmp_path, "register", 60, product.COSIM_FAILURE)


needs_tools = pytest.mark.skipif(not (shutil.which("ngspice") and shutil.which("iverilog")),
                                 reason="ngspice or iverilog is not installed")


@needs_tools
@pytest.mark.parametrize("code", [21, 10])
def test_register_loads_the_code_onto_the_pins(tmp_path, code):
    pins = measure.read_records(run_register(tmp_path, product.RTL, code), "pins", product.PINS)["trimmed"]
    product.check_pins(pins, code, 1.2)


@needs_tools
def test_register_with_reversed_pins_fails(tmp_path):
    pins = measure.read_records(run_register(tmp_path, CASES / "reversed_register.sv", 21), "pins", product.PINS)["trimmed"]
    with pytest.raises(deck.BenchError):
        product.check_pins(pins, 21, 1.2)


@needs_tools
def test_missing_or_garbled_register_fails(tmp_path):
    with pytest.raises(deck.BenchError, match="missing"):
        product.compile_register(tmp_path, CASES / "no_register.sv")
    with pytest.raises(deck.BenchError, match="iverilog failed"):
        product.compile_register(tmp_path, CASES / "garbled_register.sv")


@needs_tools
def test_register_that_cannot_start_fails(tmp_path):
    with pytest.raises(deck.BenchError):
        deck.run(register_deck("no_register.vvp", 21), tmp_path, "register", 5, product.COSIM_FAILURE)


def test_ngspice_error_fails(tmp_path):
    if not shutil.which("ngspice"):
        pytest.skip("ngspice is not installed")
    with pytest.raises(deck.BenchError):
        deck.run("broken\nr1 a 0 1k\n.control\ntran 1n 10n\nmeas tran x avg v(b)\n.endc\n.end\n", tmp_path, "broken")


def test_pick_rejects_codes_out_of_range(tmp_path):
    (tmp_path / "trim_routine.py").write_text(
        "import collections\nPick = collections.namedtuple('Pick', 'code clamped')\n"
        "def pick_code(current):\n    return Pick(64 if current > 5e-6 else 63, '')\n")
    pick_code = product.production_routine(tmp_path)
    assert product.pick(pick_code, 1e-6).code == 63
    with pytest.raises(deck.BenchError):
        product.pick(pick_code, 10e-6)


def test_missing_or_garbled_routine_fails(tmp_path):
    with pytest.raises(deck.BenchError, match="production routine"):
        product.production_routine(tmp_path)
    (tmp_path / "trim_routine.py").write_text("def pick_code(current):\n    return (\n")
    with pytest.raises(deck.BenchError, match="production routine"):
        product.production_routine(tmp_path)
