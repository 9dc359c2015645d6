import importlib.util
from pathlib import Path

import pytest

# Loaded under a name of its own, since model/ has a bench.py too
SPEC = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parents[1] / "rtl" / "bench.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


# FIGURES FROM THE SIMULATIONS

def test_read_figures_known_answer():
    log = "FAIL at 40 ns: trim is 00001, expected 00000\ncycles = 3000\nchecks = 24037\nfailures = 2\n"
    assert bench.read_figures(log, ("checks", "failures")) == {"checks": 24037, "failures": 2}


@pytest.mark.parametrize("log", [
    "checks = 10\n",                       # failures missing
    "checks = 10\nfailures = 0\nfailures = 3\n",
    "checks = 10\nfailures = x\n",
    "checks = 10\nfailures = -1\n",
    "checks = 10\nfailures = 1.5\n",
    "",
])
def test_read_figures_rejects_garbled(log):
    with pytest.raises(ValueError):
        bench.read_figures(log, ("checks", "failures"))


def test_bench_counts_in_both_orders():
    assert bench.bench_counts("failures = 7\nchecks = 90\n", "bench") == (90, 7)
    assert bench.bench_counts("checks = 7\nfailures = 90\n", "bench") == (7, 90)


@pytest.mark.parametrize("log", ["checks = 0\nfailures = 0\n", "failures = 0\n", "garbled"])
def test_bench_without_checks_fails(log):
    with pytest.raises(bench.BenchError):
        bench.bench_counts(log, "bench")


def test_reset_unknowns_known_answer():
    assert bench.reset_unknowns("samples = 100\nunknowns = 3\nsetup_errors = 0\n", "reset") == 3


@pytest.mark.parametrize("log", [
    "samples = 0\nunknowns = 0\nsetup_errors = 0\n",
    "samples = 100\nunknowns = 0\nsetup_errors = 1\n",
    "samples = 100\nsetup_errors = 0\n",
])
def test_reset_test_that_proves_nothing_fails(log):
    with pytest.raises(bench.BenchError):
        bench.reset_unknowns(log, "reset")


def test_flip_counts_known_answer():
    assert bench.flip_counts("nets = 4\nflips = 40\nlasting_flips = 3\n", "flips") == (40, 3)


@pytest.mark.parametrize("log", [
    "nets = 4\nflips = 39\nlasting_flips = 0\n",   # a flip short
    "nets = 0\nflips = 0\nlasting_flips = 0\n",
    "nets = 4\nflips = 40\n",
    "nets = 4\nflips = 40\nlasting_flips = many\n",
])
def test_flips_that_prove_nothing_fail(log):
    with pytest.raises(bench.BenchError):
        bench.flip_counts(log, "flips")


# BINDINGS TO THE ROUTED NETLIST

ROUTED = Path(__file__).parent / "cases" / "routed_trim_ctrl.v"


def test_references_of_escaped_names_and_port_bits():
    netlist = bench.flow_run.checks.Netlist(ROUTED.read_text())
    assert bench.reference(netlist, "copy0/vote[3]") == "dut.\\copy0/vote[3] "
    assert bench.reference(netlist, "trim[2]") == "dut.trim[2]"
    assert bench.reference(netlist, "clknet_0_clk") == "dut.clknet_0_clk"


def test_bindings_reach_copies_voters_and_every_net_but_the_inputs():
    netlist = bench.flow_run.checks.Netlist(ROUTED.read_text())
    text = bench.bindings(netlist, 5)
    inputs = 1 + 1 + 1 + 5
    assert f"localparam int NETS = {len(netlist.nets) - inputs};" in text
    assert "force dut.\\copy1/vote[3]  = forced_bit3;" in text
    assert "force dut.\\stored2[0]  = upset_bit0;" in text
    assert "force dut.trim = forced_vote;" in text
    assert "flip_port = dut.trim; flip_port[4] = flip_level; force dut.trim = flip_port;" in text
    assert "force dut.\\copy0/rst_local  = flip_level;" in text
    assert "force dut.rst_n" not in text and "force dut.code_in" not in text
    assert text.count("force dut.") == text.count("release dut.")


def test_bindings_without_a_copy_voter_fail():
    text = ROUTED.read_text().replace("\\copy2/vote[4] ", "\\copy2/spare[4] ")
    with pytest.raises(ValueError, match="vote"):
        bench.bindings(bench.flow_run.checks.Netlist(text), 5)


def test_bindings_with_the_wrong_width_fail():
    with pytest.raises(ValueError):
        bench.bindings(bench.flow_run.checks.Netlist(ROUTED.read_text()), 6)


# CELL MODELS

MODEL = """\
	specify
		if (B1 == 1'b0)
			(posedge A1 => (X : A1)) = (0.0,0.0);
		ifnone
			(posedge A1 => (X : A1)) = (0.0,0.0);
		ifnone (negedge A2 => (X : A2)) = (0.0,0.0);
		ifnone (A1 => X) = (0.0,0.0);
		(posedge CLK => (Q : D)) = (0.0,0.0);
	endspecify
"""


def test_strip_edge_ifnone_keeps_the_rest():
    stripped = bench.strip_edge_ifnone(MODEL)
    assert "ifnone\n" not in stripped and "(negedge A2" not in stripped
    assert "ifnone (A1 => X)" in stripped
    assert "if (B1 == 1'b0)\n\t\t\t(posedge A1 => (X : A1))" in stripped
    assert "(posedge CLK => (Q : D))" in stripped
    assert stripped.count(";") == MODEL.count(";") - 2


# TOOLS

def test_missing_tool_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(bench.shutil, "which", lambda tool: None if tool == "iverilog" else "/usr/bin/true")
    with pytest.raises(bench.BenchError, match="iverilog"):
        bench.main()
