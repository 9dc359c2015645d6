`timescale 1ns/1ps

// Forces each net of the routed register high and then low across each clock edge, one at a time.
module tb_trim_flips;

  localparam int MAX_REPORTS = 20;
  localparam int CODES = 5;
  localparam logic [5:0] RESET_CODE = 6'd28;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic load = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic [5:0] trim;

  trim_ctrl dut (.clk, .rst_n, .load, .code_in, .trim);

  always #10 clk = ~clk;

  logic [5:0] upset_value = 6'd0;
  logic flip_level = 1'b0;
  wire [5:0] forced_vote = 6'd0;

  `include "trim_nets_routed.svh"

  function automatic logic [5:0] code_at(input int c);
    case (c)
      0: return RESET_CODE;
      1: return 6'd0;
      2: return 6'd63;
      3: return 6'd21;
      default: return 6'd42;
    endcase
  endfunction

  function automatic logic [5:0] pins(input logic [5:0] value);
    return value ^ RESET_CODE;
  endfunction

  // CHECKS
  int flips = 0;
  int lasting_flips = 0;
  logic [5:0] wanted;
  logic wrong;

  task automatic report(input string what, input int n, input logic level);
    lasting_flips++;
    if (lasting_flips <= MAX_REPORTS)
      $display("LASTING at %0t ns: %s with %s held at %b: trim is %b, copies %b %b %b, expected %b",
               $time, what, net_name(n), level, trim, seen0, seen1, seen2, wanted);
  endtask

  // FLIPS
  // The code is loaded afresh before each flip as the host does it, with load and code_in held
  // for two clocks, and code_in then takes the complement, so that a stray load is seen. The
  // force starts 5 ns before a rising edge, or before a falling edge where load and code_in are
  // sampled, and ends 5 ns after it. The pins are read one, two and three clocks after the
  // release, and the copies too at the third.
  initial begin
    #3 rst_n = 1'b0;
    @(negedge clk) rst_n = 1'b1;

    for (int c = 0; c < CODES; c++)
      for (int n = 0; n < NETS; n++)
        for (int falling = 0; falling < 2; falling++)
          for (int level = 1; level >= 0; level--) begin
            wanted = pins(code_at(c));
            @(negedge clk);
            #1 load = 1'b1;
            code_in = code_at(c);
            repeat (2) @(negedge clk);
            #1 load = 1'b0;
            code_in = ~code_at(c);
            if (trim !== wanted || seen0 !== wanted || seen1 !== wanted || seen2 !== wanted)
              report("code not loaded before the flip", n, level[0]);

            if (!falling) begin
              #4 flip_level = level[0];
              flip_net(n);
              @(posedge clk);
            end else begin
              @(posedge clk);
              #5 flip_level = level[0];
              flip_net(n);
              @(negedge clk);
            end
            #5 unflip_net(n);
            flips++;

            wrong = 1'b0;
            repeat (3) begin
              #20 if (trim !== wanted) wrong = 1'b1;
            end
            if (seen0 !== wanted || seen1 !== wanted || seen2 !== wanted) wrong = 1'b1;
            if (wrong) report(falling ? "flip across a falling edge" : "flip across a rising edge", n, level[0]);
          end

    $display("nets = %0d", NETS);
    $display("flips = %0d", flips);
    $display("lasting_flips = %0d", lasting_flips);
    $finish;
  end

endmodule
