`timescale 1ns/1ps

// Trim register whose pins come out in reverse order.
module trim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [4:0] code_in,
  output logic [4:0] trim
);

  logic [4:0] code;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    code <= 5'd16;
    else if (load) code <= code_in;

  assign trim = {code[0], code[1], code[2], code[3], ~code[4]};

endmodule
