`timescale 1ns/1ps

// Trim code register in three copies that vote and rewrite themselves at every clock.
package trim_pkg;
  localparam int WIDTH = 5;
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
  // Each copy holds its own load multiplexer, voter and buffers of rst_n and load, and is kept
  // whole through synthesis, so that no gate is shared between two copies.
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

  logic rst_local, load_local;
  logic [TOP:0] vote;

  // BUFFERS
  // Without a buffer of its own in each copy, the flow's fanout repair would build one tree on
  // rst_n or load for all three copies, and a strike on it would reach every copy at once.
  // Simulation of the RTL alone needs no cell library.
`ifdef SYNTHESIS
  (* keep *) sg13g2_buf_1 rst_buffer (.A(rst_n), .X(rst_local));
  (* keep *) sg13g2_buf_1 load_buffer (.A(load), .X(load_local));
`else
  assign rst_local = rst_n;
  assign load_local = load;
`endif

  trim_voter voter (.a(state), .b(peer_a), .c(peer_b), .y(vote));

  // REGISTER
  // The copy holds the pin polarity with the top bit inverted, so reset clears every register
  // and the reset code (16 at five bits) is the all-low state that the level shifters also take
  // without vddd.
  always_ff @(posedge clk or negedge rst_local)
    if (!rst_local) state <= '0;
    else            state <= load_local ? {~code_in[TOP], code_in[TOP-1:0]} : vote;

endmodule

(* keep_hierarchy *)
module trim_voter (
  input  logic [trim_pkg::WIDTH-1:0] a,
  input  logic [trim_pkg::WIDTH-1:0] b,
  input  logic [trim_pkg::WIDTH-1:0] c,
  output wire  [trim_pkg::WIDTH-1:0] y
);

  assign y = (a & b) | (b & c) | (a & c);

endmodule
