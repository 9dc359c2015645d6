`timescale 1ns/1ps

module trim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [4:0] code_in,
  output logic [4:0] trim
)

  assign trim = code_in;

endmodule
