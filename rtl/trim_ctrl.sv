`timescale 1ns/1ps

// Trim code register in three copies that vote and rewrite themselves at every clock.
package trim_pkg;
  localparam int WIDTH = 6;
  localparam int RESET_CODE = 28;  // every pin low
endpackage

module trim_ctrl (
  input  logic                      clk,
  input  logic                      rst_n,
  input  logic                      load,
  input  logic [trim_pkg::WIDTH-1:0] code_in,
  output logic [trim_pkg::WIDTH-1:0] trim
);

  logic [trim_pkg::WIDTH-1:0] stored0, stored1, stored2;

  // COPIES
  // Each copy holds its own reset filter, input buffers, load samples, load multiplexer and
  // voter, and is kept whole through synthesis, so that no gate is shared between two copies.
  trim_copy copy0 (.clk, .rst_n, .load, .code_in, .peer_a(stored1), .peer_b(stored2), .state(stored0));
  trim_copy copy1 (.clk, .rst_n, .load, .code_in, .peer_a(stored2), .peer_b(stored0), .state(stored1));
  trim_copy copy2 (.clk, .rst_n, .load, .code_in, .peer_a(stored0), .peer_b(stored1), .state(stored2));

  // PIN VOTER
  trim_voter pin_voter (.a(stored0), .b(stored1), .c(stored2), .y(trim));

endmodule

(* keep_hierarchy *)
module trim_copy (
  input  logic                       clk,
  input  logic                       rst_n,
  input  logic                       load,
  input  logic [trim_pkg::WIDTH-1:0] code_in,
  input  logic [trim_pkg::WIDTH-1:0] peer_a,
  input  logic [trim_pkg::WIDTH-1:0] peer_b,
  output logic [trim_pkg::WIDTH-1:0] state
);

  localparam int TOP = trim_pkg::WIDTH - 1;
  localparam logic [TOP:0] PIN_INVERT = trim_pkg::RESET_CODE;  // pins inverted where the reset code has a one

  logic rst_local, load_local;
  logic load_sampled, take;
  logic [TOP:0] code_local, code_sampled, vote;

  // RESET FILTER AND INPUT BUFFERS
  // Without cells of its own in each copy, the flow's fanout repair would build one tree on
  // rst_n, load or code_in for all three copies, and a strike on it would reach every copy at
  // once. Simulation of the RTL alone needs no cell library and has no filter delay.
`ifdef SYNTHESIS
  trim_reset_filter reset_filter (.rst_n, .rst_filtered(rst_local));
  (* keep *) sg13g2_buf_1 load_buffer (.A(load), .X(load_local));
  (* keep *) sg13g2_buf_1 code_buffer0 (.A(code_in[0]), .X(code_local[0]));
  (* keep *) sg13g2_buf_1 code_buffer1 (.A(code_in[1]), .X(code_local[1]));
  (* keep *) sg13g2_buf_1 code_buffer2 (.A(code_in[2]), .X(code_local[2]));
  (* keep *) sg13g2_buf_1 code_buffer3 (.A(code_in[3]), .X(code_local[3]));
  (* keep *) sg13g2_buf_1 code_buffer4 (.A(code_in[4]), .X(code_local[4]));
  (* keep *) sg13g2_buf_1 code_buffer5 (.A(code_in[5]), .X(code_local[5]));
`else
  assign rst_local = rst_n;
  assign load_local = load;
  assign code_local = code_in;
`endif

  trim_voter voter (.a(state), .b(peer_a), .c(peer_b), .y(vote));

  // LOAD SAMPLES
  // load and code_in are sampled half a clock ahead of the rising edge, so that a pin transient
  // shorter than half a clock can't be in both samples of a load.
  always_ff @(negedge clk or negedge rst_local)
    if (!rst_local) begin
      load_sampled <= 1'b0;
      code_sampled <= '0;
    end else begin
      load_sampled <= load_local;
      code_sampled <= code_local;
    end

  // The code stored is the earlier sample, so a transient at the rising edge can only hold a load off.
  assign take = load_local && load_sampled && code_local == code_sampled;

  // REGISTER
  // The copy holds the pin polarity, the code with the reset code's ones inverted, so reset
  // clears every register and gives the reset code, which is also the all-low state that the
  // level shifters take without vddd.
  always_ff @(posedge clk or negedge rst_local)
    if (!rst_local) state <= '0;
    else            state <= take ? code_sampled ^ PIN_INVERT : vote;

endmodule

`ifdef SYNTHESIS
// A low pulse on rst_n resets the copy only once it outlasts the delay chain, about 2.5 ns at the
// fast corner.
(* keep_hierarchy *)
module trim_reset_filter (
  input  logic rst_n,
  output logic rst_filtered
);

  logic [9:0] delayed;

  // The cells are named one by one, since Icarus can't annotate the names that a generate loop
  // or an array of instances gives them.
  (* keep *) sg13g2_dlygate4sd3_1 delay0 (.A(rst_n), .X(delayed[0]));
  (* keep *) sg13g2_dlygate4sd3_1 delay1 (.A(delayed[0]), .X(delayed[1]));
  (* keep *) sg13g2_dlygate4sd3_1 delay2 (.A(delayed[1]), .X(delayed[2]));
  (* keep *) sg13g2_dlygate4sd3_1 delay3 (.A(delayed[2]), .X(delayed[3]));
  (* keep *) sg13g2_dlygate4sd3_1 delay4 (.A(delayed[3]), .X(delayed[4]));
  (* keep *) sg13g2_dlygate4sd3_1 delay5 (.A(delayed[4]), .X(delayed[5]));
  (* keep *) sg13g2_dlygate4sd3_1 delay6 (.A(delayed[5]), .X(delayed[6]));
  (* keep *) sg13g2_dlygate4sd3_1 delay7 (.A(delayed[6]), .X(delayed[7]));
  (* keep *) sg13g2_dlygate4sd3_1 delay8 (.A(delayed[7]), .X(delayed[8]));
  (* keep *) sg13g2_dlygate4sd3_1 delay9 (.A(delayed[8]), .X(delayed[9]));
  (* keep *) sg13g2_or2_1 gate (.A(rst_n), .B(delayed[9]), .X(rst_filtered));

endmodule
`endif

(* keep_hierarchy *)
module trim_voter (
  input  logic [trim_pkg::WIDTH-1:0] a,
  input  logic [trim_pkg::WIDTH-1:0] b,
  input  logic [trim_pkg::WIDTH-1:0] c,
  output wire  [trim_pkg::WIDTH-1:0] y
);

  assign y = (a & b) | (b & c) | (a & c);

endmodule
