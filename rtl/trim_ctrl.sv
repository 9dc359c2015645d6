`timescale 1ns/1ps

// Trim code register in three copies that vote and rewrite themselves at every clock.
module trim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [4:0] code_in,
  output logic [4:0] trim
);

  // Copies hold the pin polarity (bit 4 inverted), so reset clears every register and
  // code 16 is the all-low state that the level shifters also take without vddd.
  (* keep *) logic [4:0] copy0;
  (* keep *) logic [4:0] copy1;
  (* keep *) logic [4:0] copy2;
  logic [4:0] vote0, vote1, vote2;
  logic [4:0] loaded;

  assign loaded = {~code_in[4], code_in[3:0]};

  // VOTERS
  // Synthesis would merge four voters with the same inputs into one, and one glitch would then
  // rewrite every copy. Each voter is kept as an instance of its own.
  (* keep *) trim_voter voter0 (.a(copy0), .b(copy1), .c(copy2), .y(vote0));
  (* keep *) trim_voter voter1 (.a(copy0), .b(copy1), .c(copy2), .y(vote1));
  (* keep *) trim_voter voter2 (.a(copy0), .b(copy1), .c(copy2), .y(vote2));
  (* keep *) trim_voter pin_voter (.a(copy0), .b(copy1), .c(copy2), .y(trim));

  // COPIES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) copy0 <= '0;
    else        copy0 <= load ? loaded : vote0;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) copy1 <= '0;
    else        copy1 <= load ? loaded : vote1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) copy2 <= '0;
    else        copy2 <= load ? loaded : vote2;

endmodule

(* keep_hierarchy *)
module trim_voter (
  input  logic [4:0] a,
  input  logic [4:0] b,
  input  logic [4:0] c,
  output wire  [4:0] y
);

  assign y = (a & b) | (b & c) | (a & c);

endmodule
