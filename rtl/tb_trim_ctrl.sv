`timescale 1ns/1ps

// Random loads, resets and single upsets on trim_ctrl, checked against a model of the register.
module tb_trim_ctrl;

  localparam int CYCLES = 3000;
  localparam int SEED = 731;
  localparam int MAX_REPORTS = 20;
  localparam int BITS = 6;
  localparam logic [5:0] RESET_CODE = 6'd28;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic load = 1'b0;
  logic [5:0] code_in = 6'd0;
  logic [5:0] trim;

  trim_ctrl dut (.clk, .rst_n, .load, .code_in, .trim);

  always #10 clk = ~clk;  // 50 MHz

  // MODEL
  // code is the register seen at the pins. The expected copies follow an ideal vote, and
  // voter_flip marks a copy whose voter is held wrong across the coming edge.
  logic [5:0] code;
  logic [5:0] expected [3];
  logic [5:0] voter_flip [3];

  function automatic logic [5:0] pins(input logic [5:0] value);
    return value ^ RESET_CODE;
  endfunction

  function automatic logic [5:0] majority(input logic [5:0] a, b, c);
    return (a & b) | (b & c) | (a & c);
  endfunction

  // A load is taken at a rising edge when load and code_in also held at the falling edge before it.
  logic load_before = 1'b0;
  logic [5:0] code_before = 6'd0;

  always @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      load_before <= 1'b0;
      code_before <= 6'd0;
    end else begin
      load_before <= load;
      code_before <= code_in;
    end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= RESET_CODE;
      for (int k = 0; k < 3; k++) expected[k] <= pins(RESET_CODE);
    end else if (load && load_before && code_in == code_before) begin
      code <= code_before;
      for (int k = 0; k < 3; k++) expected[k] <= pins(code_before);
    end else begin
      for (int k = 0; k < 3; k++)
        expected[k] <= majority(expected[0], expected[1], expected[2]) ^ voter_flip[k];
    end

  // BINDINGS
  // The copies and voters are reached through tasks, written from the routed netlist's names
  // for a netlist run.
  logic [5:0] upset_value;
  logic [5:0] glitch_mask;
  logic flip_level;
  wire [5:0] forced_vote;

`ifdef NETLIST
  `include "trim_nets_routed.svh"
`else
  `include "trim_nets_rtl.svh"
`endif

  // CHECKS
  int checks = 0;
  int failures = 0;

  task automatic fail(input string what, input logic [5:0] seen, input logic [5:0] wanted);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("FAIL at %0t ns: %s is %b, expected %b", $time, what, seen, wanted);
  endtask

  task automatic check_pins(input string when, input logic [5:0] glitch = 6'd0);
    checks++;
    if (trim !== (pins(code) ^ glitch)) fail({"trim ", when}, trim, pins(code) ^ glitch);
  endtask

  task automatic check_copies(input string when);
    logic [5:0] stored [3];
    stored[0] = seen0;
    stored[1] = seen1;
    stored[2] = seen2;
    for (int k = 0; k < 3; k++) begin
      checks++;
      if (stored[k] !== expected[k]) fail($sformatf("copy%0d %s", k, when), stored[k], expected[k]);
    end
  endtask

  // UPSETS
  // The RTL copies are variables, so a force released at once stays until the next edge, as a
  // flipped cell would. In the netlist a copy is the flip-flop's output net, and the force is
  // held across the edge and released after it.
  // Icarus evaluates a force's expression once, so the force names a net that follows the copies
  assign forced_vote = majority(seen0, seen1, seen2) ^ glitch_mask;

  function automatic logic [5:0] copy_value(input int k);
    case (k)
      0: return seen0;
      1: return seen1;
      default: return seen2;
    endcase
  endfunction

  task automatic upset_copy(input int k, input logic [5:0] mask);
    upset_value = copy_value(k) ^ mask;
    force_copy(k);
`ifndef NETLIST
    release_copy(k);
`endif
    expected[k] = expected[k] ^ mask;
  endtask

  // COVERAGE
  int copy_hits [3][BITS];
  int voter_hits [4][BITS];
  int resets = 0;
  int loads = 0;

  // STIMULUS
  int seed = SEED;
  int pick, k, bit_index;
  int load_left = 0;
  logic [5:0] mask;
  logic quiet = 1'b0;

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  initial begin
    for (int j = 0; j < 3; j++) voter_flip[j] = 6'd0;
    glitch_mask = 6'd0;

    // reset with every register unknown
    #3 rst_n = 1'b0;
    #4 check_pins("in reset");
    check_copies("in reset");
    @(negedge clk) rst_n = 1'b1;

    repeat (CYCLES) begin
      @(negedge clk);
      check_pins("at mid-cycle");
      check_copies("at mid-cycle");

      // The host holds load and code_in for two clocks. Between loads code_in wanders, and a
      // load of one clock is drawn now and then, which must not be taken.
      #1;
      if (load_left > 0) begin
        load_left--;
      end else if (draw(100) < 20) begin
        load = 1'b1;
        code_in = draw(64);
        load_left = draw(100) < 85 ? 1 : 0;
        loads++;
      end else begin
        load = 1'b0;
        code_in = draw(64);
      end
      pick = draw(100);
      if (quiet) pick = 99;
      quiet = 1'b0;
      k = draw(3);
      bit_index = draw(BITS);
      mask = 6'd1 << bit_index;

      if (pick < 4) begin
        // asynchronous reset between edges
        #2 rst_n = 1'b0;
        #1 check_pins("after reset");
        check_copies("after reset");
        #2 rst_n = 1'b1;
        resets++;

      end else if (pick < 30) begin
        // one copy flipped between edges
        #(1 + draw(8));
        upset_copy(k, mask);
        #0.5 check_pins("with a copy upset");
        check_copies("with a copy upset");
        @(posedge clk);
        #1 release_copy(k);
        #1 check_pins("after a copy upset");
        check_copies("after a copy upset");
        copy_hits[k][bit_index]++;

      end else if (pick < 60) begin
        // one copy voter held wrong across the edge
        #7 glitch_mask = mask;
        voter_flip[k] = mask;
        force_voter(k);
        #1 check_pins("with a copy voter upset");
        @(posedge clk);
        #1 check_pins("after the edge with a copy voter upset");
        #2 release_voter(k);
        glitch_mask = 6'd0;
        voter_flip[k] = 6'd0;
        #1 check_pins("after a copy voter upset");
        check_copies("after a copy voter upset");
        voter_hits[k][bit_index]++;

        // The wrong copy stays until the next edge, and an upset before then would be a double fault.
        quiet = 1'b1;

      end else if (pick < 80) begin
        // output voter glitch across the edge, seen at the pins while it lasts
        #7 glitch_mask = mask;
        force_voter(3);
        #1 check_pins("during an output voter glitch", mask);
        @(posedge clk);
        #1 check_pins("after the edge in an output voter glitch", mask);
        #2 release_voter(3);
        glitch_mask = 6'd0;
        #1 check_pins("after an output voter glitch");
        check_copies("after an output voter glitch");
        voter_hits[3][bit_index]++;
      end
    end

    @(negedge clk);
    check_pins("at the end");
    check_copies("at the end");

    // every bit of every copy and voter must have been hit
    for (int j = 0; j < 3; j++)
      for (int b = 0; b < BITS; b++) begin
        checks++;
        if (copy_hits[j][b] == 0) begin
          failures++;
          $display("FAIL: copy%0d bit %0d was never upset", j, b);
        end
      end
    for (int j = 0; j < 4; j++)
      for (int b = 0; b < BITS; b++) begin
        checks++;
        if (voter_hits[j][b] == 0) begin
          failures++;
          $display("FAIL: voter %0d bit %0d was never upset", j, b);
        end
      end

    $display("cycles = %0d", CYCLES);
    $display("loads = %0d", loads);
    $display("resets = %0d", resets);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
