import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import deck  # noqa: E402
import measure  # noqa: E402
import strike  # noqa: E402
import trim  # noqa: E402


# TRIM PINS

def test_reset_code_has_every_pin_low():
    assert trim.pin_levels(28, 1.2) == [0] * 6


@pytest.mark.parametrize("code, levels", [(0, [0, 0, 1.2, 1.2, 1.2, 0]), (63, [1.2, 1.2, 0, 0, 0, 1.2]),
                                          (1, [1.2, 0, 1.2, 1.2, 1.2, 0]), (29, [1.2, 0, 0, 0, 0, 0]),
                                          (32, [0, 0, 1.2, 1.2, 1.2, 1.2]), (16, [0, 0, 1.2, 1.2, 0, 0])])
def test_pin_levels_known_answer(code, levels):
    assert trim.pin_levels(code, 1.2) == levels


@pytest.mark.parametrize("code", [-1, 64])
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

WHERE = {"header": Path("header.spice"), "netlist": Path(__file__).parent / "cases" / "core.spice",
         "vdd": 3.3, "vddd": 1.2, "temp": 27.0}


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def test_disabled_copy_holds_c_to_vss_and_d_to_vdd():
    text = strike.circuit_frame("title", WHERE, ("xdut.xcore.xsnacc.c", "xdut.xcore.xsnacc.d"))
    assert "vdisable_c xdut.xcore.xsnacc.c 0 0" in text.split("\n")
    assert "vdisable_d xdut.xcore.xsnacc.d vdd 0" in text.split("\n")
    assert "vdisable" not in strike.circuit_frame("title", WHERE, None)


@pytest.mark.parametrize("nets, expected", [({"xdut.xcore.xsnacc.c", "xdut.xcore.xsnacc.d"}, "xdut.xcore.xsnacc.c"),
                                            ({"xdut.xcore.xsnacc_c", "xdut.xcore.xsnacc_d"}, "xdut.xcore.xsnacc_c")])
def test_inner_net_on_the_schematic_and_extracted(nets, expected):
    assert deck.inner_net(nets, "xdut.xcore.xsnacc", "c") == expected


def test_inner_net_missing_fails():
    with pytest.raises(deck.BenchError):
        deck.inner_net({"xdut.pb"}, "xdut.xcore.xsnacc", "c")
