import importlib.util
import re
import shutil
import subprocess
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
    assert bench.flip_counts("nets = 4\nflips = 80\nlasting_flips = 3\n", "flips") == (80, 3)


@pytest.mark.parametrize("log", [
    "nets = 4\nflips = 79\nlasting_flips = 0\n",   # a flip short
    "nets = 4\nflips = 40\nlasting_flips = 0\n",   # rising edges alone
    "nets = 0\nflips = 0\nlasting_flips = 0\n",
    "nets = 4\nflips = 80\n",
    "nets = 4\nflips = 80\nlasting_flips = many\n",
])
def test_flips_that_prove_nothing_fail(log):
    with pytest.raises(bench.BenchError):
        bench.flip_counts(log, "flips")


# BINDINGS TO THE ROUTED NETLIST

CASES = Path(__file__).parent / "cases"
ROUTED = CASES / "routed_trim_ctrl.v"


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


def six_bit_register():
    """A routed register of six bits in three copies, one cell for each register and vote bit."""
    lines = ["module trim_ctrl (clk, rst_n, load, code_in, trim);", " input clk;", " input rst_n;", " input load;",
             " input [5:0] code_in;", " output [5:0] trim;"]
    for k in range(3):
        lines.append(f" wire \\copy{k}/rst_local ;")
        lines += [f" wire \\{name} ;" for bit in range(6) for name in (f"stored{k}[{bit}]", f"copy{k}/vote[{bit}]")]
    for k in range(3):
        lines.append(f" sg13g2_or2_1 \\copy{k}/reset_filter/gate  (.A(rst_n), .B(rst_n), .X(\\copy{k}/rst_local ));")
        for bit in range(6):
            lines.append(f" sg13g2_dfrbpq_1 \\copy{k}/state[{bit}]$_DFF_PN0_  (.D(\\copy{k}/vote[{bit}] ), .CLK(clk), "
                         f".RESET_B(\\copy{k}/rst_local ), .Q(\\stored{k}[{bit}] ));")
            lines.append(f" sg13g2_a21o_1 \\copy{k}/voter/_{bit}_  (.A1(\\stored{k}[{bit}] ), .A2(code_in[{bit}]), "
                         f".B1(load), .X(\\copy{k}/vote[{bit}] ));")
    lines += [f" sg13g2_buf_1 \\pin_voter/_{bit}_  (.A(\\stored0[{bit}] ), .X(trim[{bit}]));" for bit in range(6)]
    return bench.flow_run.checks.Netlist("\n".join(lines + ["endmodule"]))


def test_bindings_of_six_bits():
    netlist = six_bit_register()
    text = bench.bindings(netlist, 6)
    assert f"localparam int NETS = {len(netlist.nets) - (3 + 6)};" in text
    assert "wire [5:0] seen1 = {dut.\\stored1[5] , dut.\\stored1[4] , " in text
    assert "force dut.\\copy2/vote[5]  = forced_bit5;" in text
    assert "force dut.\\stored0[5]  = upset_bit5;" in text
    assert "flip_port = dut.trim; flip_port[5] = flip_level; force dut.trim = flip_port;" in text
    assert "force dut.code_in" not in text
    with pytest.raises(ValueError):
        bench.bindings(netlist, 5)


# PIN POLARITY OF THE RTL

PINS_BENCH = """\
`timescale 1ns/1ps
module tb_pins;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic load = 1'b0;
  logic [5:0] code_in = 6'd0;
  wire [5:0] trim;
  trim_ctrl dut (.clk, .rst_n, .load, .code_in, .trim);
  always #10 clk = ~clk;
  initial begin
    #15 $display("reset %b", trim);
    rst_n = 1'b1;
    for (int code = 0; code < 64; code++) begin
      @(posedge clk) #4 code_in = code;
      load = 1'b1;
      repeat (2) @(posedge clk);
      #4 load = 1'b0;
      $display("code %0d %b", code, trim);
    end
    $finish;
  end
endmodule
"""


def test_pins_carry_the_code_with_the_reset_code_inverted(tmp_path):
    (tmp_path / "tb.sv").write_text(PINS_BENCH)
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", image, "-s", "tb_pins", tmp_path / "tb.sv", bench.DESIGN],
                   check=True, capture_output=True)
    log = subprocess.run(["vvp", "-n", image], check=True, capture_output=True, text=True).stdout
    assert re.search(r"^reset (\S+)$", log, re.MULTILINE)[1] == "000000"
    pins = {int(code): value for code, value in re.findall(r"^code (\d+) (\S+)$", log, re.MULTILINE)}
    assert (pins[28], pins[0], pins[63], pins[35]) == ("000000", "011100", "100011", "111111")
    assert pins == {code: f"{code ^ 0b011100:06b}" for code in range(64)}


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


# DELAYS

SDF_CELL = """\
  (INSTANCE copy0\\/_32_)
  (DELAY
   (ABSOLUTE
    (IOPATH A0 X (0.060::0.060) (0.071::0.071))
    (COND A0 == 1'b1 & A1 == 1'b0
     (IOPATH S X (0.132::0.132) (0.119::0.121)))
    (COND (A == 1'b0)
     (IOPATH B Y (0.1::0.1) (0.1::0.1)))
"""


def test_readable_sdf_puts_bare_conditions_in_parentheses():
    text = bench.readable_sdf(SDF_CELL, wired())
    assert "(COND (A0 == 1'b1 && A1 == 1'b0)\n     (IOPATH S X" in text
    assert "(COND (A == 1'b0)\n" in text and "((A" not in text
    assert text.replace("(COND (A0 == 1'b1 && A1 == 1'b0)", "(COND A0 == 1'b1 & A1 == 1'b0") == SDF_CELL


def test_sdf_complaints_fail():
    bench.annotated("cases = 3\nSDF WARNING: x.sdf:9: TIMINGCHECK not supported.\n", "run")
    for line in ("SDF ERROR: x.sdf:18: Could not find intermodpath!", "ERROR: NULL handle passed to vpi_scan.",
                 "SDF WARNING: x.sdf:1: something"):
        with pytest.raises(bench.BenchError):
            bench.annotated(f"cases = 3\n{line}\n", "run")


SDF_WIRES = """\
    (INTERCONNECT rst_n copy0\\/reset_filter\\/delay0.A (0.060::0.060) (0.052::0.052))
    (INTERCONNECT code_in[0] copy0\\/code_buffer0.A (0.042::0.042) (0.036::0.036))
    (INTERCONNECT code_in[0] copy1\\/code_buffer0.A (0.040::0.041) (0.030::0.030))
 (CELL
  (CELLTYPE "sg13g2_buf_1")
  (INSTANCE copy0\\/code_buffer0)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.068::0.068) (0.063::0.063))
 (CELL
  (CELLTYPE "sg13g2_buf_1")
  (INSTANCE copy1\\/code_buffer0)
  (DELAY
   (ABSOLUTE
    (IOPATH A X (0.070::0.072) (0.060::0.061))
"""


WIRED = """\
module trim_ctrl (rst_n, code_in, trim);
 input rst_n;
 input [1:0] code_in;
 output [1:0] trim;
 wire a, b;
 sg13g2_dlygate4sd3_1 \\copy0/reset_filter/delay0  (.A(rst_n), .X(a));
 sg13g2_buf_1 \\copy0/code_buffer0  (.A(code_in[0]), .X(b));
 sg13g2_buf_1 \\copy1/code_buffer0  (.A(code_in[0]), .X(trim[0]));
 sg13g2_buf_1 \\copy1/code_buffer1  (.A(code_in[1]), .X(trim[1]));
 sg13g2_nand2_1 \\pin_voter/_12_  (.A(a), .B(b), .Y(trim[1]));
endmodule
"""


def wired():
    return bench.flow_run.checks.Netlist(WIRED)


def test_readable_sdf_moves_port_bit_wires_into_the_paths_that_they_feed():
    text = bench.readable_sdf(SDF_WIRES, wired())
    assert "INTERCONNECT code_in" not in text
    assert "(INTERCONNECT rst_n copy0\\/reset_filter\\/delay0.A (0.060::0.060) (0.052::0.052))" in text
    assert "(IOPATH A X (0.110::0.110) (0.105::0.105))" in text
    assert "(IOPATH A X (0.111::0.113) (0.101::0.102))" in text


def test_readable_sdf_moves_a_port_bit_wire_into_every_path_of_its_pin():
    gate = SDF_WIRES.replace('"sg13g2_buf_1")\n  (INSTANCE copy1\\/code_buffer0)', '"sg13g2_mux2_1")\n  (INSTANCE copy1\\/code_buffer0)')
    gate = gate.replace("    (IOPATH A X (0.070::0.072) (0.060::0.061))\n",
                        "    (COND A == 1'b1 & B == 1'b0\n     (IOPATH A X (0.070::0.072) (0.060::0.061)))\n"
                        "    (IOPATH A X (0.080::0.080) (0.070::0.070))\n    (IOPATH B X (0.1::0.1) (0.1::0.1))\n")
    text = bench.readable_sdf(gate, wired())
    assert "(COND (A == 1'b1 && B == 1'b0)\n     (IOPATH A X (0.111::0.113) (0.101::0.102)))" in text
    assert "(IOPATH A X (0.121::0.121) (0.111::0.111))" in text
    assert "(IOPATH B X (0.1::0.1) (0.1::0.1))" in text


def test_readable_sdf_leaves_out_a_port_bit_wire_into_a_pin_without_paths():
    text = bench.readable_sdf(SDF_WIRES.replace("code_in[0] copy1\\/code_buffer0.A", "code_in[0] copy1\\/code_buffer0.D"),
                              wired())
    assert "INTERCONNECT code_in" not in text
    assert "(IOPATH A X (0.070::0.072) (0.060::0.061))" in text


def test_readable_sdf_moves_a_wire_from_a_cell_onto_a_port_bit():
    wires = SDF_WIRES.replace(
        "    (INTERCONNECT rst_n",
        "    (INTERCONNECT pin_voter\\/_12_.Y copy1\\/code_buffer0.A (0.004::0.004) (0.003::0.003))\n"
        "    (INTERCONNECT pin_voter\\/_12_.Y trim[1] (0.004::0.004) (0.004::0.004))\n    (INTERCONNECT rst_n")
    text = bench.readable_sdf(wires, wired())
    assert "(IOPATH A X (0.115::0.117) (0.105::0.106))" in text
    assert "(INTERCONNECT pin_voter\\/_12_.Y trim[1] (0.004::0.004) (0.004::0.004))" in text
    assert "copy1\\/code_buffer0.A" not in text


def test_readable_sdf_with_a_missing_cell_fails():
    with pytest.raises(bench.BenchError, match="copy1"):
        bench.readable_sdf(SDF_WIRES.replace("(INSTANCE copy1\\/code_buffer0)", "(INSTANCE other)"), wired())


# RESET FILTER WITH AND WITHOUT DELAYS
# One filter and one register of copy 0, with the delays that the timing run wrote for them at the
# fast corner. A 1 ns low pulse on rst_n resets the register in a zero-delay simulation and not
# with the delays annotated.

FILTER_BENCH = """\
`timescale 1ns/1ps
module tb_filter;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  wire q;
  reset_filter_case dut (.clk, .rst_n, .q);
`ifdef SDF
  initial $sdf_annotate(`SDF, dut);
`endif
  always #10 clk = ~clk;
  initial begin
    #25 rst_n = 1'b1;
    #20 if (q !== 1'b1) $display("not set");
    rst_n = 1'b0;
    #1 rst_n = 1'b1;
    #2 $display("after_pulse = %b", q);
    $finish;
  end
endmodule
"""


def filter_run(tmp_path, delays):
    if shutil.which("iverilog") is None or not bench.CELL_MODELS.is_file():
        pytest.skip("no Icarus or no kit cell models")
    models = tmp_path / "cells.v"
    models.write_text(bench.strip_edge_ifnone(bench.CELL_MODELS.read_text()))
    (tmp_path / "tb.sv").write_text(FILTER_BENCH)
    options = []
    if delays:
        sdf = tmp_path / "case.sdf"
        sdf.write_text(bench.readable_sdf((CASES / "reset_filter_fast.sdf").read_text(),
                                          bench.flow_run.checks.Netlist((CASES / "reset_filter.v").read_text())))
        timing, defines = bench.timed(sdf)
        options = [*timing, *(f"-D{define}" for define in defines)]
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", *options, "-o", image, "-s", "tb_filter", tmp_path / "tb.sv",
                    CASES / "reset_filter.v", bench.CELL_PRIMITIVES, models], check=True, capture_output=True)
    result = subprocess.run(["vvp", "-n", image], check=True, capture_output=True, text=True)
    bench.annotated(result.stdout + result.stderr, "filter case")
    assert "not set" not in result.stdout
    return re.search(r"^after_pulse = (\S+)$", result.stdout, re.MULTILINE)[1]


def test_one_reset_pulse_resets_without_the_delays(tmp_path):
    assert filter_run(tmp_path, delays=False) == "0"


def test_one_reset_pulse_is_filtered_with_the_delays(tmp_path):
    assert filter_run(tmp_path, delays=True) == "1"


def test_reset_widths_known_answer():
    log = "reset_ignored_ns = 2.50\nreset_taken_ns = 2.75\nreset_unsettled = 0\n"
    assert bench.reset_widths(log, "run") == (2.5, 2.75)
    assert bench.reset_widths(log.replace("2.50", "0.00"), "run") == (0, 2.75)


@pytest.mark.parametrize("old, new", [("reset_unsettled = 0", "reset_unsettled = 1"), ("2.75", "1000.00"),
                                      ("2.50", "3.00"), ("reset_taken_ns = 2.75\n", "")])
def test_reset_widths_that_prove_nothing_fail(old, new):
    log = "reset_ignored_ns = 2.50\nreset_taken_ns = 2.75\nreset_unsettled = 0\n"
    with pytest.raises(bench.BenchError):
        bench.reset_widths(log.replace(old, new), "run")
