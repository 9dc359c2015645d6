import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

LAYOUT = Path(__file__).resolve().parents[1] / "layout"
sys.path.insert(0, str(LAYOUT))
import rules  # noqa: E402

# A tie and a short Metal1 line far from every test shape, so that each layout has both layers.
BASE = [(rules.ACTIV, (-200, -200, -199, -199)), (rules.PSD, (-200, -200, -199, -199)),
        (rules.METAL1, (-200, -190, -199.8, -189))]


def write(folder, boxes, top="bias_core", name="test.gds"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in BASE + boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / name
    layout.write(str(path))
    return path


def figures(folder, boxes):
    return rules.check(write(folder, boxes), "bias_core")


def tie(x1=0, y1=0, x2=1, y2=1):
    return [(rules.ACTIV, (x1, y1, x2, y2)), (rules.PSD, (x1, y1, x2, y2))]


def nplus(x1, y1, x2, y2):
    return [(rules.ACTIV, (x1, y1, x2, y2))]


# LU.B

@pytest.mark.parametrize("far_edge, expected", [(19, 0), (21, 1)])
def test_lub_far_edge(tmp_path, far_edge, expected):
    result = figures(tmp_path, tie() + nplus(3, 0, 1 + far_edge, 1))
    assert result["nplus_areas"] == 1
    assert result["lub_violations"] == expected
    assert result["lub_beyond_um2"] == pytest.approx(max(0, far_edge - 20))


def test_lub_counts_each_area_beyond_reach(tmp_path):
    boxes = tie() + nplus(3, 0, 10, 1) + nplus(12, 0, 25, 1) + nplus(27, 0, 40, 1)
    assert figures(tmp_path, boxes)["lub_violations"] == 2


def test_lub_ignores_nplus_in_nwell(tmp_path):
    boxes = tie() + nplus(3, 0, 40, 1) + [(rules.NWELL, (2, -1, 41, 2))]
    result = figures(tmp_path, boxes)
    assert result["nplus_areas"] == 0 and result["lub_violations"] == 0


def test_lub_pplus_in_nwell_is_no_tie(tmp_path):
    boxes = tie() + [(rules.NWELL, (-1, -1, 2, 2))] + nplus(3, 0, 10, 1)
    result = figures(tmp_path, boxes)
    assert result["ptap_areas"] == 1  # the base tie alone
    assert result["lub_violations"] == 1


def test_lub_pplus_is_not_nplus(tmp_path):
    assert figures(tmp_path, tie() + tie(3, 0, 40, 1))["lub_violations"] == 0


# WIDE-METAL SPACING

def line_pair(layer, width, gap, run=5.0, other_width=0.2):
    return [(layer, (0, 0, width, 5)), (layer, (width + gap, 0, width + gap + other_width, run))]


@pytest.mark.parametrize("gap, expected", [(0.23, 1), (0.25, 0)])
def test_metal2_beside_wide_line(tmp_path, gap, expected):
    result = figures(tmp_path, line_pair(rules.METAL2, 0.4, gap))
    assert result["m2_e_violations"] == expected
    assert result["metal_space_violations"] == expected


def test_metal2_narrow_line_is_not_wide(tmp_path):
    assert figures(tmp_path, line_pair(rules.METAL2, 0.38, 0.23))["m2_e_violations"] == 0


@pytest.mark.parametrize("gap, expected", [(0.21, 1), (0.23, 0)])
def test_metal1_beside_wide_line(tmp_path, gap, expected):
    assert figures(tmp_path, line_pair(rules.METAL1, 0.4, gap))["m1_e_violations"] == expected


@pytest.mark.parametrize("run, expected", [(0.9, 0), (1.1, 1)])
def test_parallel_run(tmp_path, run, expected):
    assert figures(tmp_path, line_pair(rules.METAL4, 0.4, 0.23, run=run))["m4_e_violations"] == expected


def test_gap_between_two_wide_lines_counts_once(tmp_path):
    result = figures(tmp_path, line_pair(rules.METAL5, 0.4, 0.23, other_width=0.4))
    assert result["m5_e_violations"] == 1


def test_wide_line_with_narrow_branches_is_clean(tmp_path):
    boxes = [(rules.METAL2, (0, 0, 0.4, 5)), (rules.METAL2, (0.1, 5, 0.3, 10)),
             (rules.METAL2, (0.4, 2, 3, 2.2))]
    assert figures(tmp_path, boxes)["metal_space_violations"] == 0


def test_notch_in_a_wide_line(tmp_path):
    boxes = [(rules.METAL2, (0, 0, 0.4, 5)), (rules.METAL2, (0.4, 0, 0.63, 0.4)),
             (rules.METAL2, (0.63, 0, 1.03, 5))]
    assert figures(tmp_path, boxes)["m2_e_violations"] == 1


@pytest.mark.parametrize("gap, expected", [(0.59, 1), (0.61, 0)])
def test_ten_micron_line(tmp_path, gap, expected):
    boxes = [(rules.METAL3, (0, 0, 11, 11)), (rules.METAL3, (11 + gap, 0, 11.5 + gap, 11))]
    result = figures(tmp_path, boxes)
    assert result["m3_f_violations"] == expected
    assert result["m3_e_violations"] == 0


def test_ten_micron_rule_needs_a_long_run(tmp_path):
    boxes = [(rules.METAL3, (0, 0, 11, 11)), (rules.METAL3, (11.5, 0, 12, 9))]
    assert figures(tmp_path, boxes)["m3_f_violations"] == 0


@pytest.mark.parametrize("gap, expected", [(4.9, 1), (5.1, 0)])
def test_topmetal2(tmp_path, gap, expected):
    boxes = [(rules.TOPMETAL2, (0, 0, 6, 60)), (rules.TOPMETAL2, (6 + gap, 0, 9 + gap, 60))]
    result = figures(tmp_path, boxes)
    assert result["tm2_br_violations"] == expected
    assert result["metal_space_violations"] == expected


def test_topmetal2_inductor_is_not_wide(tmp_path):
    boxes = [(rules.TOPMETAL2, (0, 0, 6, 60)), (rules.TOPMETAL2, (10.9, 0, 13.9, 60)),
             (rules.IND, (-1, -1, 7, 61))]
    assert figures(tmp_path, boxes)["tm2_br_violations"] == 0


# COMMAND LINE

def run(*args):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_NETLIST"}
    return subprocess.run([sys.executable, str(LAYOUT / "rules.py"), *map(str, args)],
                          capture_output=True, text=True, timeout=60, env=environment)


def test_command_prints_figures(tmp_path):
    path = write(tmp_path, tie() + nplus(3, 0, 22, 1) + line_pair(rules.METAL2, 0.4, 0.23))
    result = run(path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed["lub_violations"] == "1"
    assert printed["metal_space_violations"] == "1"


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode != 0 and "=" not in result.stdout


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"garbled " * 64)
    result = run(path)
    assert result.returncode != 0 and "=" not in result.stdout


def test_truncated_gds_fails(tmp_path):
    path = write(tmp_path, line_pair(rules.METAL2, 0.4, 0.23))
    path.write_bytes(path.read_bytes()[:150])
    result = run(path)
    assert result.returncode != 0 and "=" not in result.stdout


def test_missing_top_cell_fails(tmp_path):
    result = run(write(tmp_path, [], top="other"))
    assert result.returncode != 0 and "=" not in result.stdout


def test_foreign_layer_map_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("bias_core")
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "foreign.gds"))
    result = run(tmp_path / "foreign.gds")
    assert result.returncode != 0 and "=" not in result.stdout


def test_netlist_must_define_the_top_cell(tmp_path):
    path = write(tmp_path, [])
    good = tmp_path / "good.spice"
    good.write_text("* cells\n.SUBCKT bias_core vdd vss pb\n.ends\n")
    other = tmp_path / "other.spice"
    other.write_text("* cells\n.subckt bias_core_bare vdd vss pb\n.ends\n")
    assert run(path, "--netlist", good).returncode == 0
    for netlist in (other, tmp_path / "none.spice"):
        result = run(path, "--netlist", netlist)
        assert result.returncode != 0 and "=" not in result.stdout
