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

def test_derate_from_the_constraints():
    assert run.read_derate_pct("set clk_period 20.0\nset derate 0.05\n") == 5
    assert run.read_derate_pct("set derate 0.1\n") == 10


@pytest.mark.parametrize("sdc", ["set clk_period 20.0\n", "set derate 0.05\nset derate 0.1\n",
                                 "set derate 5\n", "set derate -0.05\n", "set derate five\n"])
def test_derate_missing_or_garbled(sdc):
    with pytest.raises(ValueError):
        run.read_derate_pct(sdc)


def test_the_flow_constraints_carry_five_percent():
    assert run.read_derate_pct((run.FLOW / "constraint.sdc").read_text()) == 5


# VOTERS

def test_voters_kept():
    assert run.count_voters((CASES / "voters_kept.v").read_text()) == (20, 15)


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
