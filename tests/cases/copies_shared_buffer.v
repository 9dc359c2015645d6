module trim_ctrl (clk,
    rst_n,
    code_in,
    trim);
 input clk;
 input rst_n;
 input [1:0] code_in;
 output [1:0] trim;
 wire \copy0/rst_local ;
 wire \copy1/rst_local ;
 wire \copy2/rst_local ;
 wire \stored0[0] ;
 wire \stored1[0] ;
 wire \stored2[0] ;
 wire clknet_0_clk;
 wire clknet_1_leaf_clk;
 wire net1;
 wire net2;
 wire net3;

 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_inv_1 clkbuf_1_leaf (.Y(clknet_1_leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_1 input1 (.X(net2),
    .A(rst_n));
 sg13g2_buf_1 rebuffer2 (.X(net3),
    .A(net2));
 sg13g2_buf_1 \copy0/rst_buffer  (.X(\copy0/rst_local ),
    .A(net2));
 sg13g2_buf_1 \copy1/rst_buffer  (.X(\copy1/rst_local ),
    .A(net3));
 sg13g2_buf_1 \copy2/rst_buffer  (.X(\copy2/rst_local ),
    .A(net3));
 sg13g2_dfrbpq_1 \copy0/state[0]$_DFF_PN0_  (.Q(\stored0[0] ),
    .CLK(clknet_0_clk),
    .D(code_in[0]),
    .RESET_B(\copy0/rst_local ));
 sg13g2_dfrbpq_1 \copy1/state[0]$_DFF_PN0_  (.Q(\stored1[0] ),
    .CLK(clknet_1_leaf_clk),
    .D(code_in[0]),
    .RESET_B(\copy1/rst_local ));
 sg13g2_dfrbpq_1 \copy2/state[0]$_DFF_PN0_  (.Q(\stored2[0] ),
    .CLK(clknet_1_leaf_clk),
    .D(code_in[0]),
    .RESET_B(\copy2/rst_local ));
 sg13g2_nand2_1 \pin_voter/_1_  (.Y(net1),
    .A(\stored0[0] ),
    .B(\stored1[0] ));
 sg13g2_inv_1 \pin_voter/_2_  (.Y(trim[0]),
    .A(net1));
 sg13g2_buf_1 output1 (.X(trim[1]),
    .A(\stored2[0] ));
 sg13g2_fill_1 FILLER_0_1 ();
endmodule
