import importlib.util
import json
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

FLOW = Path(__file__).resolve().parents[1] / "flow"

# Loaded under names of their own, since crossings/ has a run.py too
SPEC = importlib.util.spec_from_file_location("flow_run", FLOW / "run.py")
run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(run)
checks = run.checks

CASES = Path(__file__).parent / "cases"


# TIMING FIGURES

def test_derate_known_answer():
    assert checks.derate_pct((1.05, 1.0), (0.95, 1.0)) == pytest.approx(5)
    assert checks.derate_pct((2.2, 2.0), (1.8, 2.0)) == pytest.approx(10)


def test_derate_takes_the_smaller_share_in_both_orders():
    assert checks.derate_pct((1.05, 1.0), (0.9, 1.0)) == pytest.approx(5)
    assert checks.derate_pct((1.1, 1.0), (0.95, 1.0)) == pytest.approx(5)


def test_derate_removed_reads_zero():
    assert checks.derate_pct((1.0, 1.0), (0.95, 1.0)) == 0
    assert checks.derate_pct((1.05, 1.0), (1.0, 1.0)) == 0


@pytest.mark.parametrize("late, early", [((1.05, 0.0), (0.95, 1.0)), ((1.05, 1.0), (0.95, -1.0)),
                                         ((float("nan"), 1.0), (0.95, 1.0)), ((1.05, 1.0), (0.0, 1.0))])
def test_derate_garbled_arrivals_fail(late, early):
    with pytest.raises(ValueError):
        checks.derate_pct(late, early)


# VOTERS

def test_voters_kept():
    assert checks.count_voters((CASES / "voters_kept.v").read_text()) == (20, 15)


def test_voters_kept_inside_copies():
    assert checks.count_voters((CASES / "voters_in_copies.v").read_text()) == (20, 15)


def test_voters_merged_count_short():
    assert checks.count_voters((CASES / "voters_merged.v").read_text()) == (10, 15)


def test_counts_wanted_follow_the_register_width():
    width = int(re.search(r"localparam int WIDTH = (\d+);", (FLOW.parent / "rtl" / "trim_ctrl.sv").read_text())[1])
    assert width == 6
    assert run.VOTED_BITS == 4 * width
    assert run.REGISTERS == 3 * (2 * width + 1)


def test_voters_flattened_fail():
    with pytest.raises(ValueError, match="flattened"):
        checks.count_voters((CASES / "voters_flattened.v").read_text())


def test_voter_without_gates_fails():
    netlist = (CASES / "voters_kept.v").read_text()
    bare = netlist[:netlist.index("  sg13g2_a21oi_2 _0_")] + "  assign y = a;\nendmodule\n"
    with pytest.raises(ValueError, match="gates"):
        checks.count_voters(bare)


# VIOLATIONS

def test_route_violations_take_the_larger_count_in_both_orders():
    report = (CASES / "route_drc.rpt").read_text()
    assert checks.route_violations(0, report) == 3
    assert checks.route_violations(5, report) == 5
    assert checks.route_violations(0, "") == 0


def test_kit_drc_splits_density_rules():
    assert checks.count_klayout_drc((CASES / "kit_drc.lyrdb").read_text()) == (2, 3)


def test_kit_drc_counts_a_pad_rule_that_speaks_of_chip_area():
    lyrdb = (CASES / "kit_drc.lyrdb").read_text()
    pad = lyrdb.replace("<name>M1.b</name>", "<name>Pad.d1R</name>").replace(
        "Min. Metal1 space or notch = 0.18", "Min. pad to chip area edge = 50.00").replace("'M1.b'", "'Pad.d1R'")
    assert checks.count_klayout_drc(pad) == (2, 3)


def test_kit_drc_density_rules_are_the_thirteen():
    assert len(checks.DENSITY_RULES) == 13
    assert {"M1.j/k", "M5Fil.h/k", "AFil.g2/g3", "GFil.g"} <= checks.DENSITY_RULES
    assert "Pad.d1R" not in checks.DENSITY_RULES


def test_kit_drc_unknown_rule_fails():
    lyrdb = (CASES / "kit_drc.lyrdb").read_text().replace("<category>'M1.b'</category>",
                                                          "<category>'M9.z'</category>", 1)
    with pytest.raises(ValueError):
        checks.count_klayout_drc(lyrdb)


def test_kit_drc_garbled_fails():
    with pytest.raises(ElementTree.ParseError):
        checks.count_klayout_drc((CASES / "kit_drc.lyrdb").read_text()[:400])


def test_metrics_missing_or_not_numbers(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 4, "other": True}))
    assert checks.read_metrics(path, ["detailedroute__route__drc_errors"]) == {"detailedroute__route__drc_errors": 4}
    for key in ("other", "missing"):
        with pytest.raises(ValueError):
            checks.read_metrics(path, [key])


def test_violations_known_answer():
    assert checks.violations(1, 2, 3, {"slow": 4, "fast": 5}) == 15
    assert checks.violations(0, 0, 0, {"slow": 0, "fast": 0}) == 0


def test_violations_in_both_orders():
    assert checks.violations(7, 0, 0, {"slow": 0, "fast": 2}) == checks.violations(0, 0, 2, {"slow": 7, "fast": 0}) == 9


@pytest.mark.parametrize("counts", [(-1, 0, 0, {"slow": 0}), (0, 0.5, 0, {"slow": 0}), (0, 0, 0, {}),
                                    (0, 0, None, {"slow": 0}), (0, 0, 0, {"slow": True})])
def test_violations_garbled_fail(counts):
    with pytest.raises(ValueError):
        checks.violations(*counts)


# COPIES SHARE NOTHING

def pins():
    return checks.cell_pins((CASES / "cell_models.v").read_text())


def netlist(name):
    return checks.Netlist((CASES / name).read_text())


def test_netlist_reads_ports_nets_and_cells():
    parsed = netlist("copies_own_buffers.v")
    assert parsed.ports["code_in"] == ("input", ["code_in[0]", "code_in[1]"])
    assert "copy1/rst_local" in parsed.nets and "trim[1]" in parsed.nets
    assert len(parsed.instances) == 12
    cell, name, connections = parsed.instances[5]
    assert (cell, name) == ("sg13g2_dfrbpq_1", "copy0/state[0]$_DFF_PN0_")
    assert connections == {"Q": "stored0[0]", "CLK": "clknet_0_clk", "D": "code_in[0]", "RESET_B": "copy0/rst_local"}


def test_per_copy_buffers_and_clock_tree_pass():
    assert checks.shared_cells(netlist("copies_own_buffers.v"), pins()) == []


def test_shared_buffer_caught_through_buffers():
    shared = checks.shared_cells(netlist("copies_shared_buffer.v"), pins())
    assert shared == [("input1", "sg13g2_buf_1", ["copy0", "copy1", "copy2"]),
                      ("rebuffer2", "sg13g2_buf_1", ["copy1", "copy2"])]


def test_buffer_off_the_clock_is_not_excepted():
    text = (CASES / "copies_own_buffers.v").read_text().replace(".A(clk));", ".A(rst_n));")
    shared = checks.shared_cells(checks.Netlist(text), pins())
    assert [name for name, _, _ in shared] == ["clkbuf_0_clk", "clkbuf_1_leaf"]


def test_missing_copy_fails():
    text = (CASES / "copies_own_buffers.v").read_text().replace("\\copy2/", "\\spare2/")
    with pytest.raises(ValueError, match="copy"):
        checks.shared_cells(checks.Netlist(text), pins())


@pytest.mark.parametrize("cut", [200, 900, -20])
def test_garbled_netlist_fails(cut):
    text = (CASES / "copies_own_buffers.v").read_text()[:cut]
    with pytest.raises(ValueError):
        checks.shared_cells(checks.Netlist(text), pins())


@pytest.mark.parametrize("old, new", [(".A(net1));", ".A(net9));"), ("sg13g2_nand2_1", "sg13g2_nand9_1"),
                                      (".Y(net1),", ".Z(net1),"), ("(.Y(net1),\n    .A", "(net1,\n    .A")])
def test_unknown_net_cell_pin_or_positional_connection_fails(old, new):
    text = (CASES / "copies_own_buffers.v").read_text()
    assert old in text
    with pytest.raises(ValueError):
        checks.shared_cells(checks.Netlist(text.replace(old, new, 1)), pins())


def test_shared_gate_behind_per_copy_gates_outside_the_copies_caught():
    shared = checks.shared_cells(netlist("copies_shared_gate.v"), pins())
    assert shared == [("_3_", "sg13g2_nand2_1", ["copy0", "copy1"])]


def test_routed_register_shares_nothing():
    models = run.CELL_MODELS
    if not models.is_file():
        pytest.skip("no kit cell models")
    routed = checks.Netlist((CASES / "routed_trim_ctrl.v").read_text())
    assert checks.shared_cells(routed, checks.cell_pins(models.read_text())) == []


# SHARING BY CONNECTIVITY

def kit_pins():
    if not run.CELL_MODELS.is_file():
        pytest.skip("no kit cell models")
    return checks.cell_pins(run.CELL_MODELS.read_text())


def routed_text():
    return (CASES / "routed_trim_ctrl.v").read_text()


def test_load_buffer_of_copy_0_driving_every_copy_caught():
    text = routed_text()
    for k in (1, 2):
        text = re.sub(rf"\.(S|A|A1|B)\(\\copy{k}/load_local \)", rf".\1(\\copy0/load_local )", text)
    assert text.count("(\\copy1/load_local )") == text.count("(\\copy2/load_local )") == 1
    shared = checks.shared_cells(checks.Netlist(text), kit_pins())
    assert ("copy0/load_buffer", "sg13g2_buf_1", ["copy0", "copy1", "copy2"]) in shared


def test_diode_on_rst_n_caught():
    text = routed_text().replace("endmodule", " sg13g2_antennanp ANTENNA_1 (.A(rst_n));\nendmodule")
    shared = checks.shared_cells(checks.Netlist(text), kit_pins())
    assert shared == [("ANTENNA_1", "sg13g2_antennanp", ["copy0", "copy1", "copy2"])]


def test_diode_inside_one_copy_passes():
    text = routed_text().replace("endmodule", " sg13g2_antennanp ANTENNA_1 (.A(\\copy1/rst_local ));\nendmodule")
    assert checks.shared_cells(checks.Netlist(text), kit_pins()) == []


def test_cell_named_in_one_copy_belongs_where_its_fan_out_goes():
    text = routed_text()
    text = re.sub(r"\.(S|A|A1|B)\(\\copy2/load_local \)", r".\1(\\copy0/load_local )", text)
    members = checks.Copies(checks.Netlist(text), kit_pins()).members()
    assert "copy0/load_buffer" not in members
    assert members["copy1/load_buffer"] == "copy1"


# RESET FILTER CELLS

SYNTHESISED = """\
module trim_reset_filter(rst_n, rst_filtered);
  input rst_n;
  output rst_filtered;
  wire [2:0] delayed;
  sg13g2_dlygate4sd3_1 \\delay[0] (.A(rst_n), .X(delayed[1]));
  sg13g2_dlygate4sd3_1 \\delay[1] (.A(delayed[1]), .X(delayed[2]));
  sg13g2_or2_1 gate (.A(rst_n), .B(delayed[2]), .X(rst_filtered));
endmodule

module trim_copy(rst_n, state);
  input rst_n;
  output state;
  trim_reset_filter reset_filter (.rst_n(rst_n), .rst_filtered(state));
endmodule

module trim_ctrl(rst_n, trim);
  input rst_n;
  output [1:0] trim;
  trim_copy copy0 (.rst_n(rst_n), .state(trim[0]));
  trim_copy copy1 (.rst_n(rst_n), .state(trim[1]));
endmodule
"""


def routed_filters(removed=(), renamed=()):
    lines = ["module trim_ctrl (rst_n);", " input rst_n;", " wire a;"]
    for k in range(2):
        for name, cell in (("delay[0]", "sg13g2_dlygate4sd3_1"), ("delay[1]", "sg13g2_dlygate4sd3_1"),
                           ("gate", "sg13g2_or2_1")):
            full = f"copy{k}/reset_filter/{name}"
            if full in removed:
                continue
            if full in renamed:
                cell = "sg13g2_buf_1"
            lines.append(f" {cell} \\{full}  (.A(a));")
    lines.append("endmodule")
    return checks.Netlist("\n".join(lines))


def test_filter_cells_all_kept():
    assert checks.filter_cells(SYNTHESISED, routed_filters()) == (6, 6)


def test_filter_cell_removed_or_swapped_counts_short():
    assert checks.filter_cells(SYNTHESISED, routed_filters(removed=["copy1/reset_filter/delay[1]"])) == (6, 5)
    assert checks.filter_cells(SYNTHESISED, routed_filters(renamed=["copy0/reset_filter/delay[0]"])) == (6, 5)


def test_filter_module_missing_fails():
    with pytest.raises(ValueError, match="trim_reset_filter"):
        checks.filter_cells(SYNTHESISED.replace("trim_reset_filter", "other_filter"), routed_filters())


# SPACING OF THE COPIES

def outline_text(cells):
    lines = [f"cell {name} sg13g2_buf_1 {x0} {y0} {x1} {y1} PLACED" for name, (x0, y0, x1, y1) in cells.items()]
    return "\n".join(lines + [f"cells_listed = {len(cells)}"])


def test_copy_spacing_known_answer_in_both_orders():
    outlines = {"a": (0.0, 0.0, 1.0, 3.78), "b": (5.0, 7.78, 6.0, 11.56), "c": (1.5, 0.0, 2.0, 3.78)}
    for members in ({"a": "copy0", "b": "copy1", "c": "copy0"}, {"a": "copy1", "b": "copy0", "c": "copy1"}):
        distance, first, second = checks.copy_spacing(members, outlines)
        assert distance == pytest.approx(5.0)
        assert {first, second} == {"b", "c"}


def test_copy_spacing_abutting_cells_read_zero():
    outlines = {"a": (0.0, 0.0, 2.0, 3.78), "b": (2.0, 0.0, 4.0, 3.78)}
    assert checks.copy_spacing({"a": "copy0", "b": "copy2"}, outlines)[0] == 0


def test_copy_spacing_without_an_outline_or_a_second_copy_fails():
    outlines = {"a": (0.0, 0.0, 2.0, 3.78)}
    with pytest.raises(ValueError, match="outline"):
        checks.copy_spacing({"a": "copy0", "b": "copy1"}, outlines)
    with pytest.raises(ValueError, match="two copies"):
        checks.copy_spacing({"a": "copy0"}, outlines)


def test_outlines_read_with_escaped_names():
    text = outline_text({"\\copy0/state[1]$_DFF_PN0_": (1.0, 2.0, 3.0, 5.78)})
    assert checks.read_outlines(text) == {"copy0/state[1]$_DFF_PN0_": (1.0, 2.0, 3.0, 5.78)}


@pytest.mark.parametrize("old, new", [("PLACED", "UNPLACED"), ("cells_listed = 1", "cells_listed = 2"),
                                      ("3.0 5.78", "0.5 5.78"), ("sg13g2_buf_1 ", ""),
                                      ("cells_listed = 1", "")])
def test_outlines_garbled_fail(old, new):
    text = outline_text({"a": (1.0, 2.0, 3.0, 5.78)})
    assert old in text
    with pytest.raises(ValueError):
        checks.read_outlines(text.replace(old, new))


def filtered_text():
    return (CASES / "routed_filtered_trim_ctrl.v").read_text()


def test_routed_register_with_filters_shares_nothing():
    copies = checks.Copies(checks.Netlist(filtered_text()), kit_pins())
    assert copies.shared() == []
    members = copies.members()
    for k in range(3):
        assert members[f"copy{k}/reset_filter/delay0"] == members[f"copy{k}/reset_filter/gate"] == f"copy{k}"


def test_diode_on_rst_n_of_the_filtered_register_caught():
    text = filtered_text().replace("endmodule", " sg13g2_antennanp ANTENNA_2 (.A(rst_n));\nendmodule")
    shared = checks.shared_cells(checks.Netlist(text), kit_pins())
    assert shared == [("ANTENNA_2", "sg13g2_antennanp", ["copy0", "copy1", "copy2"])]


def test_one_filter_feeding_every_copy_caught():
    text = filtered_text()
    for k in (1, 2):
        text = text.replace(f".X(\\copy{k}/rst_local )", f".X(\\copy{k}/unused_reset )")
        text = text.replace(f"wire \\copy{k}/rst_local ;", f"wire \\copy{k}/rst_local ;\n wire \\copy{k}/unused_reset ;")
        text = re.sub(rf"\((\\copy{k}/rst_local )\)", r"(\\copy0/rst_local )", text)
    shared = checks.shared_cells(checks.Netlist(text), kit_pins())
    assert ("copy0/reset_filter/gate", "sg13g2_or2_1", ["copy0", "copy1", "copy2"]) in shared
