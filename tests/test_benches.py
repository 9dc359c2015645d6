import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import strike  # noqa: E402
import trim  # noqa: E402


# TRIM PINS

def test_reset_code_has_every_pin_low():
    assert trim.pin_levels(16, 1.2) == [0, 0, 0, 0, 0]


@pytest.mark.parametrize("code, levels", [(0, [0, 0, 0, 0, 1.2]), (31, [1.2, 1.2, 1.2, 1.2, 0]),
                                          (1, [1.2, 0, 0, 0, 1.2]), (17, [1.2, 0, 0, 0, 0]),
                                          (8, [0, 0, 0, 1.2, 1.2])])
def test_pin_levels_known_answer(code, levels):
    assert trim.pin_levels(code, 1.2) == levels


@pytest.mark.parametrize("code", [-1, 32])
def test_pin_levels_reject_codes_out_of_range(code):
    with pytest.raises(trim.BenchError):
        trim.pin_levels(code, 1.2)


def test_means_fail_below_1ua():
    assert trim.means({"0": [10e-6] * 8}, [0]) == [pytest.approx(10e-6)]
    with pytest.raises(trim.BenchError):
        trim.means({"0": [0.9e-6] * 8}, [0])
    with pytest.raises(trim.BenchError):
        trim.means({"0": [10e-6] * 8}, [0, 1])


# UNHARDENED COPY

def test_bare_core_has_no_snacc(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    cells = measure.read_netlists([strike.bare_levels(tmp_path)])
    ports, body = cells["bias_core_bare"]
    assert ports == ["vdd", "vss", "pb", "a", "ag", "x", "tap"]
    assert [line.split()[-1] for line in body] == ["bootstrap", "startup"]
    assert any(line.split()[-1] == "bias_core_bare" for line in cells["welmir_bare"][1])


def test_partner_table_is_symmetric():
    assert all(strike.PARTNERS[partner] == core for core, partner in strike.PARTNERS.items())
    assert strike.PARTNERS["xmp4"] == "xmp12a" and strike.PARTNERS["xmn8"] == "xmn7b"
