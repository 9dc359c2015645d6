`timescale 1ns/1ps

// Pin transients on the routed register, with the flow's delays, against the code that the host meant.
module tb_trim_glitches;

  localparam int MAX_REPORTS = 20;
  localparam int CODES = 4;
  localparam int PHASES = 4;
  localparam int WIDTHS = 3;
  localparam int LOAD_PLACES = 7;
  localparam int MASKS = 7;
  localparam int SWEEP_STEPS = 47;
  localparam logic [5:0] RESET_CODE = 6'd28;
  localparam logic [5:0] SWEEP_CODE = 6'd35;  // every pin high

  // CLOCK AND PINS
  // A spurious clock pulse is added to the host's clock, so that in the high phase it is a notch.
  logic clk_host = 1'b0;
  logic clk_glitch = 1'b0;
  wire clk = clk_host ^ clk_glitch;
  logic rst_n = 1'b0;
  logic load = 1'b0;
  logic [5:0] code_in = RESET_CODE;
  wire [5:0] trim;

  trim_ctrl dut (.clk, .rst_n, .load, .code_in, .trim);

  always #10 clk_host = ~clk_host;  // rising edges at 10 ns and every 20 ns after

  logic [5:0] upset_value = 6'd0;
  logic flip_level = 1'b0;
  wire [5:0] forced_vote = 6'd0;

  `include "trim_nets_routed.svh"

`ifdef SDF
  initial $sdf_annotate(`SDF, dut);
`endif

  function automatic logic [5:0] code_at(input int c);
    case (c)
      0: return 6'd21;
      1: return 6'd42;
      2: return 6'd0;
      default: return 6'd63;
    endcase
  endfunction

  function automatic logic [5:0] pins(input logic [5:0] value);
    return value ^ RESET_CODE;
  endfunction

  function automatic real width_at(input int w);
    case (w)
      0: return 0.3;
      1: return 1.0;
      default: return 2.0;
    endcase
  endfunction

  // Centre of a glitch after a rising edge: across it, in the high phase, across the falling
  // edge and in the low phase
  function automatic real phase_at(input int p);
    case (p)
      0: return 0.0;
      1: return 5.0;
      2: return 10.0;
      default: return 15.0;
    endcase
  endfunction

  function automatic logic [5:0] mask_at(input int m);
    return m < 6 ? 6'd1 << m : 6'b111111;
  endfunction

  // CHECKS
  int cases = 0;
  int unsettled = 0;
  real reset_ignored = 0.0;
  real reset_taken = 1000.0;
  int changes = 0;
  logic [5:0] meant = RESET_CODE;

  task automatic check(input string what);
    logic wrong;
    wrong = trim !== pins(meant) || seen0 !== pins(meant) || seen1 !== pins(meant) || seen2 !== pins(meant);
    if (wrong) begin
      changes++;
      if (changes <= MAX_REPORTS)
        $display("CHANGED at %0t ns after %s: trim %b, copies %b %b %b, meant %b",
                 $time, what, trim, seen0, seen1, seen2, pins(meant));
    end
  endtask

  // Three clocks after a glitch, at the middle of the low phase
  task automatic settle_and_check(input string what);
    repeat (3) @(posedge clk_host);
    #15 check(what);
  endtask

  // HOST
  // The host changes its pins 4 ns after a rising edge, holds load for two clocks, and keeps
  // code_in at the current code between loads.
  task automatic host_load(input logic [5:0] code);
    @(posedge clk_host);
    #4 code_in = code;
    load = 1'b1;
    repeat (2) @(posedge clk_host);
    #4 load = 1'b0;
    meant = code;
  endtask

  // The glitch is centred on a time after the next rising edge
  task automatic pin_glitch(input int kind, input real centre, input real width);
    @(posedge clk_host);
    #(20.0 + centre - width / 2);
    case (kind)
      0: begin rst_n = 1'b0; #(width) rst_n = 1'b1; end
      1: begin load = 1'b1; #(width) load = 1'b0; end
      default: begin clk_glitch = 1'b1; #(width) clk_glitch = 1'b0; end
    endcase
  endtask

  string kinds [3] = '{"rst_n low", "load high", "clk pulse"};

  initial begin
    int only_reset;
    only_reset = $test$plusargs("only_reset");

    // power-up reset, held two clocks
    repeat (2) @(posedge clk_host);
    #4 rst_n = 1'b1;
    cases++;
    settle_and_check("power-up reset");

    for (int c = 0; c < CODES; c++) begin
      host_load(code_at(c));
      cases++;
      settle_and_check($sformatf("a load of %0d", code_at(c)));

      // RESET, LOAD AND CLOCK PINS
      for (int kind = 0; kind < 3; kind++)
        for (int w = 0; w < WIDTHS; w++)
          for (int p = 0; p < PHASES; p++)
            for (int stray = 0; stray < (kind == 1 ? 2 : 1); stray++) begin
              if (only_reset && !(kind == 0 && w == 1 && p == 1)) continue;
              // a stray load with code_in at the current code, as the host keeps it, and at its complement
              code_in = stray ? ~meant : meant;
              pin_glitch(kind, phase_at(p), width_at(w));
              @(posedge clk_host) #4 code_in = meant;
              cases++;
              settle_and_check($sformatf("%s for %.1f ns at %.0f ns after an edge%s", kinds[kind], width_at(w),
                                         phase_at(p), stray ? " with code_in at the complement" : ""));
            end
      if (only_reset) continue;

      // CODE_IN ACROSS A LOAD
      // A new code is loaded with code_in flipped for 1 ns, centred from the falling edge before
      // the first load edge to the second load edge in steps of 5 ns.
      for (int place = 0; place < LOAD_PLACES; place++)
        for (int m = 0; m < MASKS; m++) begin
          logic [5:0] code;
          string flipped;
          code = meant ^ 6'((place + m) % 63 + 1);
          fork
            host_load(code);
            begin
              @(posedge clk_host);
              #(4.0 + 6.0 + 5.0 * place - 0.5) code_in = code ^ mask_at(m);
              #1.0 code_in = code;
            end
          join
          cases++;
          flipped = "5:0";
          if (m < 6) flipped = $sformatf("%0d", m);
          settle_and_check($sformatf("a load of %0d with code_in[%s] flipped for 1 ns at %0.1f ns after the first load edge",
                                     code, flipped, 5.0 * place - 10.0));
        end
      host_load(code_at(c));
    end

    // RESET PULSE WIDTHS
    // From a freshly loaded code, rst_n low for 0.5 to 12 ns in steps of 0.25 ns: the widest pulse
    // that leaves the code, and the narrowest that resets every copy.
    if (!only_reset) begin
      for (int step = 0; step < SWEEP_STEPS; step++) begin
        real width;
        width = 0.5 + 0.25 * step;
        host_load(SWEEP_CODE);
        pin_glitch(0, 5.0, width);
        repeat (3) @(posedge clk_host);
        #15;
        if (trim === pins(RESET_CODE) && seen0 === pins(RESET_CODE) && seen1 === pins(RESET_CODE)
            && seen2 === pins(RESET_CODE)) begin
          if (width < reset_taken) reset_taken = width;
        end else if (trim === pins(SWEEP_CODE) && seen0 === pins(SWEEP_CODE) && seen1 === pins(SWEEP_CODE)
                     && seen2 === pins(SWEEP_CODE)) begin
          if (width > reset_ignored) reset_ignored = width;
        end else begin
          unsettled++;
          $display("UNSETTLED after rst_n low for %.2f ns: trim %b, copies %b %b %b", width, trim, seen0, seen1, seen2);
        end
      end
      $display("reset_ignored_ns = %.2f", reset_ignored);
      $display("reset_taken_ns = %.2f", reset_taken);
      $display("reset_unsettled = %0d", unsettled);
    end

    $display("cases = %0d", cases);
    $display("pin_glitch_changes = %0d", changes);
    $finish;
  end

endmodule
