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
  sg13g2_nor2_1 _90_ (.A(x), .B(y), .Y(z));
endmodule

