module trim_ctrl(clk, rst_n, load, code_in, trim);
  input clk;
  input rst_n;
  input load;
  input [4:0] code_in;
  output [4:0] trim;
  sg13g2_dfrbpq_1 \copy0[0]$_DFF_PN0_  (.CLK(clk), .D(_00_), .Q(\copy0[0] ), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 \copy0[1]$_DFF_PN0_  (.CLK(clk), .D(_01_), .Q(\copy0[1] ), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 \copy0[2]$_DFF_PN0_  (.CLK(clk), .D(_02_), .Q(\copy0[2] ), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 \copy0[3]$_DFF_PN0_  (.CLK(clk), .D(_03_), .Q(\copy0[3] ), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 \copy0[4]$_DFF_PN0_  (.CLK(clk), .D(_04_), .Q(\copy0[4] ), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 \copy1[0]$_DFF_PN0_  (.CLK(clk), .D(_10_), .Q(\copy1[0] ), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 \copy1[1]$_DFF_PN0_  (.CLK(clk), .D(_11_), .Q(\copy1[1] ), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 \copy1[2]$_DFF_PN0_  (.CLK(clk), .D(_12_), .Q(\copy1[2] ), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 \copy1[3]$_DFF_PN0_  (.CLK(clk), .D(_13_), .Q(\copy1[3] ), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 \copy1[4]$_DFF_PN0_  (.CLK(clk), .D(_14_), .Q(\copy1[4] ), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 \copy2[0]$_DFF_PN0_  (.CLK(clk), .D(_20_), .Q(\copy2[0] ), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 \copy2[1]$_DFF_PN0_  (.CLK(clk), .D(_21_), .Q(\copy2[1] ), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 \copy2[2]$_DFF_PN0_  (.CLK(clk), .D(_22_), .Q(\copy2[2] ), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 \copy2[3]$_DFF_PN0_  (.CLK(clk), .D(_23_), .Q(\copy2[3] ), .RESET_B(rst_n));
  sg13g2_dfrbpq_1 \copy2[4]$_DFF_PN0_  (.CLK(clk), .D(_24_), .Q(\copy2[4] ), .RESET_B(rst_n));
  (* keep = 32'b00000000000000000000000000000001 *)
  trim_voter pin_voter (
    .a({ \copy0[4] , \copy0[3] , \copy0[2] , \copy0[1] , \copy0[0]  }),
    .b({ \copy1[4] , \copy1[3] , \copy1[2] , \copy1[1] , \copy1[0]  }),
    .c({ \copy2[4] , \copy2[3] , \copy2[2] , \copy2[1] , \copy2[0]  }),
    .y(trim)
  );
  (* keep = 32'b00000000000000000000000000000001 *)
  trim_voter voter0 (
    .a({ \copy0[4] , \copy0[3] , \copy0[2] , \copy0[1] , \copy0[0]  }),
    .b({ \copy1[4] , \copy1[3] , \copy1[2] , \copy1[1] , \copy1[0]  }),
    .c({ \copy2[4] , \copy2[3] , \copy2[2] , \copy2[1] , \copy2[0]  }),
    .y({ \vote0[4] , \vote0[3] , \vote0[2] , \vote0[1] , \vote0[0]  })
  );
endmodule

(* keep_hierarchy =  1  *)
module trim_voter(a, b, c, y);
  input [4:0] a;
  wire [4:0] a;
  input [4:0] b;
  wire [4:0] b;
  input [4:0] c;
  wire [4:0] c;
  output [4:0] y;
  wire [4:0] y;
  sg13g2_a21oi_2 _0_ (.A1(a[0]), .A2(b[0]), .B1(n0), .Y(m0));
  sg13g2_nor2_1 _5_ (.A(m0), .B(p0), .Y(y[0]));
  sg13g2_a21oi_2 _1_ (.A1(a[1]), .A2(b[1]), .B1(n1), .Y(m1));
  sg13g2_nor2_1 _6_ (.A(m1), .B(p1), .Y(y[1]));
  sg13g2_a21oi_2 _2_ (.A1(a[2]), .A2(b[2]), .B1(n2), .Y(m2));
  sg13g2_nor2_1 _7_ (.A(m2), .B(p2), .Y(y[2]));
  sg13g2_a21oi_2 _3_ (.A1(a[3]), .A2(b[3]), .B1(n3), .Y(m3));
  sg13g2_nor2_1 _8_ (.A(m3), .B(p3), .Y(y[3]));
  sg13g2_a21oi_2 _4_ (.A1(a[4]), .A2(b[4]), .B1(n4), .Y(m4));
  sg13g2_nor2_1 _9_ (.A(m4), .B(p4), .Y(y[4]));
endmodule
