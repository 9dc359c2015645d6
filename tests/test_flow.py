import importlib.util
import json
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

# Loaded under a name of its own, since crossings/ has a run.py too
SPEC = importlib.util.spec_from_file_location("flow_run", Path(__file__).resolve().parents[1] / "flow" / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)

CASES = Path(__file__).parent / "cases"


# TIMING FIGURES

def test_derate_known_answer():
    assert run.derate_pct((1.05, 1.0), (0.95, 1.0)) == pytest.approx(5)
    assert run.derate_pct((2.2, 2.0), (1.8, 2.0)) == pytest.approx(10)


def test_derate_takes_the_smaller_share_in_both_orders():
    assert run.derate_pct((1.05, 1.0), (0.9, 1.0)) == pytest.approx(5)
    assert run.derate_pct((1.1, 1.0), (0.95, 1.0)) == pytest.approx(5)


def test_derate_removed_reads_zero():
    assert run.derate_pct((1.0, 1.0), (0.95, 1.0)) == 0
    assert run.derate_pct((1.05, 1.0), (1.0, 1.0)) == 0


@pytest.mark.parametrize("late, early", [((1.05, 0.0), (0.95, 1.0)), ((1.05, 1.0), (0.95, -1.0)),
                                         ((float("nan"), 1.0), (0.95, 1.0)), ((1.05, 1.0), (0.0, 1.0))])
def test_derate_garbled_arrivals_fail(late, early):
    with pytest.raises(ValueError):
        run.derate_pct(late, early)


# VOTERS

def test_voters_kept():
    assert run.count_voters((CASES / "voters_kept.v").read_text()) == (20, 15)


def test_voters_kept_inside_copies():
    assert run.count_voters((CASES / "voters_in_copies.v").read_text()) == (20, 15)


def test_voters_merged_count_short():
    assert run.count_voters((CASES / "voters_merged.v").read_text()) == (10, 15)


def test_voters_flattened_fail():
    with pytest.raises(ValueError, match="flattened"):
        run.count_voters((CASES / "voters_flattened.v").read_text())


def test_voter_without_gates_fails():
    netlist = (CASES / "voters_kept.v").read_text()
    bare = netlist[:netlist.index("  sg13g2_a21oi_2 _0_")] + "  assign y = a;\nendmodule\n"
    with pytest.raises(ValueError, match="gates"):
        run.count_voters(bare)


# VIOLATIONS

def test_route_violations_take_the_larger_count_in_both_orders():
    report = (CASES / "route_drc.rpt").read_text()
    assert run.route_violations(0, report) == 3
    assert run.route_violations(5, report) == 5
    assert run.route_violations(0, "") == 0


def test_kit_drc_splits_density_rules():
    assert run.count_klayout_drc((CASES / "kit_drc.lyrdb").read_text()) == (2, 3)


def test_kit_drc_counts_a_pad_rule_that_speaks_of_chip_area():
    lyrdb = (CASES / "kit_drc.lyrdb").read_text()
    pad = lyrdb.replace("<name>M1.b</name>", "<name>Pad.d1R</name>").replace(
        "Min. Metal1 space or notch = 0.18", "Min. pad to chip area edge = 50.00").replace("'M1.b'", "'Pad.d1R'")
    assert run.count_klayout_drc(pad) == (2, 3)


def test_kit_drc_density_rules_are_the_thirteen():
    assert len(run.DENSITY_RULES) == 13
    assert {"M1.j/k", "M5Fil.h/k", "AFil.g2/g3", "GFil.g"} <= run.DENSITY_RULES
    assert "Pad.d1R" not in run.DENSITY_RULES


def test_kit_drc_unknown_rule_fails():
    lyrdb = (CASES / "kit_drc.lyrdb").read_text().replace("<category>'M1.b'</category>",
                                                          "<category>'M9.z'</category>", 1)
    with pytest.raises(ValueError):
        run.count_klayout_drc(lyrdb)


def test_kit_drc_garbled_fails():
    with pytest.raises(ElementTree.ParseError):
        run.count_klayout_drc((CASES / "kit_drc.lyrdb").read_text()[:400])


def test_metrics_missing_or_not_numbers(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 4, "other": True}))
    assert run.read_metrics(path, ["detailedroute__route__drc_errors"]) == {"detailedroute__route__drc_errors": 4}
    for key in ("other", "missing"):
        with pytest.raises(ValueError):
            run.read_metrics(path, [key])


def test_violations_known_answer():
    assert run.violations(1, 2, 3, {"slow": 4, "fast": 5}) == 15
    assert run.violations(0, 0, 0, {"slow": 0, "fast": 0}) == 0


def test_violations_in_both_orders():
    assert run.violations(7, 0, 0, {"slow": 0, "fast": 2}) == run.violations(0, 0, 2, {"slow": 7, "fast": 0}) == 9


@pytest.mark.parametrize("counts", [(-1, 0, 0, {"slow": 0}), (0, 0.5, 0, {"slow": 0}), (0, 0, 0, {}),
                                    (0, 0, None, {"slow": 0}), (0, 0, 0, {"slow": True})])
def test_violations_garbled_fail(counts):
    with pytest.raises(ValueError):
        run.violations(*counts)


# COPIES SHARE NOTHING

def pins():
    return run.cell_pins((CASES / "cell_models.v").read_text())


def netlist(name):
    return run.Netlist((CASES / name).read_text())


def test_netlist_reads_ports_nets_and_cells():
    parsed = netlist("copies_own_buffers.v")
    assert parsed.ports["code_in"] == ("input", ["code_in[0]", "code_in[1]"])
    assert "copy1/rst_local" in parsed.nets and "trim[1]" in parsed.nets
    assert len(parsed.instances) == 12
    cell, name, connections = parsed.instances[5]
    assert (cell, name) == ("sg13g2_dfrbpq_1", "copy0/state[0]$_DFF_PN0_")
    assert connections == {"Q": "stored0[0]", "CLK": "clknet_0_clk", "D": "code_in[0]", "RESET_B": "copy0/rst_local"}


def test_per_copy_buffers_and_clock_tree_pass():
    assert run.shared_cells(netlist("copies_own_buffers.v"), pins()) == []


def test_shared_buffer_caught_through_buffers():
    shared = run.shared_cells(netlist("copies_shared_buffer.v"), pins())
    assert shared == [("input1", "sg13g2_buf_1", ["copy0", "copy1", "copy2"]),
                      ("rebuffer2", "sg13g2_buf_1", ["copy1", "copy2"])]


def test_buffer_off_the_clock_is_not_excepted():
    text = (CASES / "copies_own_buffers.v").read_text().replace(".A(clk));", ".A(rst_n));")
    shared = run.shared_cells(run.Netlist(text), pins())
    assert [name for name, _, _ in shared] == ["clkbuf_0_clk", "clkbuf_1_leaf"]


def test_missing_copy_fails():
    text = (CASES / "copies_own_buffers.v").read_text().replace("\\copy2/", "\\spare2/")
    with pytest.raises(ValueError, match="copies"):
        run.shared_cells(run.Netlist(text), pins())


@pytest.mark.parametrize("cut", [200, 900, -20])
def test_garbled_netlist_fails(cut):
    text = (CASES / "copies_own_buffers.v").read_text()[:cut]
    with pytest.raises(ValueError):
        run.shared_cells(run.Netlist(text), pins())


@pytest.mark.parametrize("old, new", [(".A(net1));", ".A(net9));"), ("sg13g2_nand2_1", "sg13g2_nand9_1"),
                                      (".Y(net1),", ".Z(net1),"), ("(.Y(net1),\n    .A", "(net1,\n    .A")])
def test_unknown_net_cell_pin_or_positional_connection_fails(old, new):
    text = (CASES / "copies_own_buffers.v").read_text()
    assert old in text
    with pytest.raises(ValueError):
        run.shared_cells(run.Netlist(text.replace(old, new, 1)), pins())


def test_shared_gate_behind_per_copy_gates_outside_the_copies_caught():
    shared = run.shared_cells(netlist("copies_shared_gate.v"), pins())
    assert shared == [("_3_", "sg13g2_nand2_1", ["copy0", "copy1"])]


def test_routed_register_shares_nothing():
    models = run.CELL_MODELS
    if not models.is_file():
        pytest.skip("no kit cell models")
    routed = run.Netlist((CASES / "routed_trim_ctrl.v").read_text())
    assert run.shared_cells(routed, run.cell_pins(models.read_text())) == []
