`timescale 1ns/1ps

// Counts unknown trim pins once reset has reached registers that start unknown.
module tb_trim_reset;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic load = 1'b0;
  logic [5:0] code_in = 6'bx;
  logic [5:0] trim;

  trim_ctrl dut (.clk, .rst_n, .load, .code_in, .trim);

  always #10 clk = ~clk;

  logic [5:0] upset_value;
  logic flip_level;
  wire [5:0] forced_vote = 6'd0;

`ifdef NETLIST
  `include "trim_nets_routed.svh"
`else
  `include "trim_nets_rtl.svh"
`endif

  int samples = 0;
  int unknowns = 0;
  int setup_errors = 0;

  task automatic sample();
    for (int i = 0; i < 6; i++) begin
      samples++;
      if (trim[i] !== 1'b0 && trim[i] !== 1'b1) begin
        unknowns++;
        $display("UNKNOWN at %0t ns: trim[%0d] is %b", $time, i, trim[i]);
      end
    end
  endtask

  initial begin
    // the registers must start unknown, or the test proves nothing
    #5;
    if (seen0 !== 6'bx || seen1 !== 6'bx || seen2 !== 6'bx || trim !== 6'bx) begin
      setup_errors++;
      $display("ERROR: registers are known before reset (trim %b)", trim);
    end

    // reset with the clock running and code_in unknown
    rst_n = 1'b0;
    #1 sample();
    repeat (3) @(negedge clk) sample();
    #5 rst_n = 1'b1;

    // load held low, so the unknown code must never get in
    repeat (8) begin
      @(posedge clk) #1 sample();
      @(negedge clk) sample();
    end

    $display("samples = %0d", samples);
    $display("unknowns = %0d", unknowns);
    $display("setup_errors = %0d", setup_errors);
    $finish;
  end

endmodule
