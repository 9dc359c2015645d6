`timescale 1ns/1ps

// Trim register whose pins come out in reverse order.
module trim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [5:0] code_in,
  output logic [5:0] trim
);

  logic [5:0] code;
  logic [5:0] pins;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)    code <= 6'd28;
    else if (load) code <= code_in;

  assign pins = code ^ 6'b011100;
  assign trim = {pins[0], pins[1], pins[2], pins[3], pins[4], pins[5]};

endmodule
