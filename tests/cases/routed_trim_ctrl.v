module trim_ctrl (clk,
    load,
    rst_n,
    code_in,
    trim);
 input clk;
 input load;
 input rst_n;
 input [4:0] code_in;
 output [4:0] trim;

 wire \stored0[0] ;
 wire \stored0[1] ;
 wire \stored0[2] ;
 wire \stored0[3] ;
 wire \stored0[4] ;
 wire \stored1[0] ;
 wire \stored1[1] ;
 wire \stored1[2] ;
 wire \stored1[3] ;
 wire \stored1[4] ;
 wire \stored2[0] ;
 wire \stored2[1] ;
 wire \stored2[2] ;
 wire \stored2[3] ;
 wire \stored2[4] ;
 wire \copy0/_00_ ;
 wire \copy0/_01_ ;
 wire \copy0/_02_ ;
 wire \copy0/_03_ ;
 wire \copy0/_04_ ;
 wire \copy0/_05_ ;
 wire \copy0/load_local ;
 wire \copy0/rst_local ;
 wire \copy0/vote[0] ;
 wire \copy0/vote[1] ;
 wire \copy0/vote[2] ;
 wire \copy0/vote[3] ;
 wire \copy0/vote[4] ;
 wire \copy0/voter/_00_ ;
 wire \copy0/voter/_01_ ;
 wire \copy0/voter/_02_ ;
 wire \copy0/voter/_03_ ;
 wire \copy0/voter/_04_ ;
 wire \copy0/voter/_05_ ;
 wire \copy0/voter/_06_ ;
 wire \copy0/voter/_07_ ;
 wire \copy0/voter/_08_ ;
 wire \copy0/voter/_09_ ;
 wire \copy1/_00_ ;
 wire \copy1/_01_ ;
 wire \copy1/_02_ ;
 wire \copy1/_03_ ;
 wire \copy1/_04_ ;
 wire \copy1/_05_ ;
 wire \copy1/load_local ;
 wire \copy1/rst_local ;
 wire \copy1/vote[0] ;
 wire \copy1/vote[1] ;
 wire \copy1/vote[2] ;
 wire \copy1/vote[3] ;
 wire \copy1/vote[4] ;
 wire \copy1/voter/_00_ ;
 wire \copy1/voter/_01_ ;
 wire \copy1/voter/_02_ ;
 wire \copy1/voter/_03_ ;
 wire \copy1/voter/_04_ ;
 wire \copy1/voter/_05_ ;
 wire \copy1/voter/_06_ ;
 wire \copy1/voter/_07_ ;
 wire \copy1/voter/_08_ ;
 wire \copy1/voter/_09_ ;
 wire \copy2/_00_ ;
 wire \copy2/_01_ ;
 wire \copy2/_02_ ;
 wire \copy2/_03_ ;
 wire \copy2/_04_ ;
 wire \copy2/_05_ ;
 wire \copy2/load_local ;
 wire \copy2/rst_local ;
 wire \copy2/vote[0] ;
 wire \copy2/vote[1] ;
 wire \copy2/vote[2] ;
 wire \copy2/vote[3] ;
 wire \copy2/vote[4] ;
 wire \copy2/voter/_00_ ;
 wire \copy2/voter/_01_ ;
 wire \copy2/voter/_02_ ;
 wire \copy2/voter/_03_ ;
 wire \copy2/voter/_04_ ;
 wire \copy2/voter/_05_ ;
 wire \copy2/voter/_06_ ;
 wire \copy2/voter/_07_ ;
 wire \copy2/voter/_08_ ;
 wire \copy2/voter/_09_ ;
 wire \pin_voter/_00_ ;
 wire \pin_voter/_01_ ;
 wire \pin_voter/_02_ ;
 wire \pin_voter/_03_ ;
 wire \pin_voter/_04_ ;
 wire \pin_voter/_05_ ;
 wire \pin_voter/_06_ ;
 wire \pin_voter/_07_ ;
 wire \pin_voter/_08_ ;
 wire \pin_voter/_09_ ;
 wire clknet_0_clk;
 wire clknet_2_0__leaf_clk;
 wire clknet_2_1__leaf_clk;
 wire clknet_2_2__leaf_clk;
 wire clknet_2_3__leaf_clk;

 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_buf_4 clkbuf_2_0__f_clk (.X(clknet_2_0__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_2_1__f_clk (.X(clknet_2_1__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_2_2__f_clk (.X(clknet_2_2__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_2_3__f_clk (.X(clknet_2_3__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_2_3__leaf_clk));
 sg13g2_mux2_1 \copy0/_06_  (.A0(\copy0/vote[2] ),
    .A1(code_in[2]),
    .S(\copy0/load_local ),
    .X(\copy0/_02_ ));
 sg13g2_mux2_1 \copy0/_07_  (.A0(\copy0/vote[1] ),
    .A1(code_in[1]),
    .S(\copy0/load_local ),
    .X(\copy0/_01_ ));
 sg13g2_mux2_1 \copy0/_08_  (.A0(\copy0/vote[0] ),
    .A1(code_in[0]),
    .S(\copy0/load_local ),
    .X(\copy0/_00_ ));
 sg13g2_nor2_1 \copy0/_09_  (.A(\copy0/load_local ),
    .B(\copy0/vote[4] ),
    .Y(\copy0/_05_ ));
 sg13g2_a21oi_1 \copy0/_10_  (.A1(\copy0/load_local ),
    .A2(code_in[4]),
    .Y(\copy0/_04_ ),
    .B1(\copy0/_05_ ));
 sg13g2_mux2_1 \copy0/_11_  (.A0(\copy0/vote[3] ),
    .A1(code_in[3]),
    .S(\copy0/load_local ),
    .X(\copy0/_03_ ));
 sg13g2_buf_1 \copy0/load_buffer  (.A(load),
    .X(\copy0/load_local ));
 sg13g2_buf_1 \copy0/rst_buffer  (.A(rst_n),
    .X(\copy0/rst_local ));
 sg13g2_dfrbpq_1 \copy0/state[0]$_DFF_PN0_  (.RESET_B(\copy0/rst_local ),
    .D(\copy0/_00_ ),
    .Q(\stored0[0] ),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 \copy0/state[1]$_DFF_PN0_  (.RESET_B(\copy0/rst_local ),
    .D(\copy0/_01_ ),
    .Q(\stored0[1] ),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 \copy0/state[2]$_DFF_PN0_  (.RESET_B(\copy0/rst_local ),
    .D(\copy0/_02_ ),
    .Q(\stored0[2] ),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 \copy0/state[3]$_DFF_PN0_  (.RESET_B(\copy0/rst_local ),
    .D(\copy0/_03_ ),
    .Q(\stored0[3] ),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 \copy0/state[4]$_DFF_PN0_  (.RESET_B(\copy0/rst_local ),
    .D(\copy0/_04_ ),
    .Q(\stored0[4] ),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_nor2_1 \copy0/voter/_10_  (.A(\stored1[3] ),
    .B(\stored2[3] ),
    .Y(\copy0/voter/_00_ ));
 sg13g2_a21oi_2 \copy0/voter/_11_  (.B1(\stored0[3] ),
    .Y(\copy0/voter/_01_ ),
    .A2(\stored2[3] ),
    .A1(\stored1[3] ));
 sg13g2_nor2_1 \copy0/voter/_12_  (.A(\copy0/voter/_00_ ),
    .B(\copy0/voter/_01_ ),
    .Y(\copy0/vote[3] ));
 sg13g2_nor2_1 \copy0/voter/_13_  (.A(\stored1[2] ),
    .B(\stored2[2] ),
    .Y(\copy0/voter/_02_ ));
 sg13g2_a21oi_2 \copy0/voter/_14_  (.B1(\stored0[2] ),
    .Y(\copy0/voter/_03_ ),
    .A2(\stored2[2] ),
    .A1(\stored1[2] ));
 sg13g2_nor2_1 \copy0/voter/_15_  (.A(\copy0/voter/_02_ ),
    .B(\copy0/voter/_03_ ),
    .Y(\copy0/vote[2] ));
 sg13g2_nor2_1 \copy0/voter/_16_  (.A(\stored1[1] ),
    .B(\stored2[1] ),
    .Y(\copy0/voter/_04_ ));
 sg13g2_a21oi_2 \copy0/voter/_17_  (.B1(\stored0[1] ),
    .Y(\copy0/voter/_05_ ),
    .A2(\stored2[1] ),
    .A1(\stored1[1] ));
 sg13g2_nor2_1 \copy0/voter/_18_  (.A(\copy0/voter/_04_ ),
    .B(\copy0/voter/_05_ ),
    .Y(\copy0/vote[1] ));
 sg13g2_nor2_1 \copy0/voter/_19_  (.A(\stored1[0] ),
    .B(\stored2[0] ),
    .Y(\copy0/voter/_06_ ));
 sg13g2_a21oi_2 \copy0/voter/_20_  (.B1(\stored0[0] ),
    .Y(\copy0/voter/_07_ ),
    .A2(\stored2[0] ),
    .A1(\stored1[0] ));
 sg13g2_nor2_1 \copy0/voter/_21_  (.A(\copy0/voter/_06_ ),
    .B(\copy0/voter/_07_ ),
    .Y(\copy0/vote[0] ));
 sg13g2_nor2_1 \copy0/voter/_22_  (.A(\stored2[4] ),
    .B(\stored1[4] ),
    .Y(\copy0/voter/_08_ ));
 sg13g2_a21oi_2 \copy0/voter/_23_  (.B1(\stored0[4] ),
    .Y(\copy0/voter/_09_ ),
    .A2(\stored1[4] ),
    .A1(\stored2[4] ));
 sg13g2_nor2_1 \copy0/voter/_24_  (.A(\copy0/voter/_08_ ),
    .B(\copy0/voter/_09_ ),
    .Y(\copy0/vote[4] ));
 sg13g2_mux2_1 \copy1/_06_  (.A0(\copy1/vote[2] ),
    .A1(code_in[2]),
    .S(\copy1/load_local ),
    .X(\copy1/_02_ ));
 sg13g2_mux2_1 \copy1/_07_  (.A0(\copy1/vote[1] ),
    .A1(code_in[1]),
    .S(\copy1/load_local ),
    .X(\copy1/_01_ ));
 sg13g2_mux2_1 \copy1/_08_  (.A0(\copy1/vote[0] ),
    .A1(code_in[0]),
    .S(\copy1/load_local ),
    .X(\copy1/_00_ ));
 sg13g2_nor2_1 \copy1/_09_  (.A(\copy1/load_local ),
    .B(\copy1/vote[4] ),
    .Y(\copy1/_05_ ));
 sg13g2_a21oi_1 \copy1/_10_  (.A1(\copy1/load_local ),
    .A2(code_in[4]),
    .Y(\copy1/_04_ ),
    .B1(\copy1/_05_ ));
 sg13g2_mux2_1 \copy1/_11_  (.A0(\copy1/vote[3] ),
    .A1(code_in[3]),
    .S(\copy1/load_local ),
    .X(\copy1/_03_ ));
 sg13g2_buf_1 \copy1/load_buffer  (.A(load),
    .X(\copy1/load_local ));
 sg13g2_buf_1 \copy1/rst_buffer  (.A(rst_n),
    .X(\copy1/rst_local ));
 sg13g2_dfrbpq_1 \copy1/state[0]$_DFF_PN0_  (.RESET_B(\copy1/rst_local ),
    .D(\copy1/_00_ ),
    .Q(\stored1[0] ),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 \copy1/state[1]$_DFF_PN0_  (.RESET_B(\copy1/rst_local ),
    .D(\copy1/_01_ ),
    .Q(\stored1[1] ),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 \copy1/state[2]$_DFF_PN0_  (.RESET_B(\copy1/rst_local ),
    .D(\copy1/_02_ ),
    .Q(\stored1[2] ),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 \copy1/state[3]$_DFF_PN0_  (.RESET_B(\copy1/rst_local ),
    .D(\copy1/_03_ ),
    .Q(\stored1[3] ),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 \copy1/state[4]$_DFF_PN0_  (.RESET_B(\copy1/rst_local ),
    .D(\copy1/_04_ ),
    .Q(\stored1[4] ),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_nor2_1 \copy1/voter/_10_  (.A(\stored2[3] ),
    .B(\stored0[3] ),
    .Y(\copy1/voter/_00_ ));
 sg13g2_a21oi_2 \copy1/voter/_11_  (.B1(\stored1[3] ),
    .Y(\copy1/voter/_01_ ),
    .A2(\stored0[3] ),
    .A1(\stored2[3] ));
 sg13g2_nor2_1 \copy1/voter/_12_  (.A(\copy1/voter/_00_ ),
    .B(\copy1/voter/_01_ ),
    .Y(\copy1/vote[3] ));
 sg13g2_nor2_1 \copy1/voter/_13_  (.A(\stored2[2] ),
    .B(\stored0[2] ),
    .Y(\copy1/voter/_02_ ));
 sg13g2_a21oi_2 \copy1/voter/_14_  (.B1(\stored1[2] ),
    .Y(\copy1/voter/_03_ ),
    .A2(\stored0[2] ),
    .A1(\stored2[2] ));
 sg13g2_nor2_1 \copy1/voter/_15_  (.A(\copy1/voter/_02_ ),
    .B(\copy1/voter/_03_ ),
    .Y(\copy1/vote[2] ));
 sg13g2_nor2_1 \copy1/voter/_16_  (.A(\stored2[1] ),
    .B(\stored0[1] ),
    .Y(\copy1/voter/_04_ ));
 sg13g2_a21oi_2 \copy1/voter/_17_  (.B1(\stored1[1] ),
    .Y(\copy1/voter/_05_ ),
    .A2(\stored0[1] ),
    .A1(\stored2[1] ));
 sg13g2_nor2_1 \copy1/voter/_18_  (.A(\copy1/voter/_04_ ),
    .B(\copy1/voter/_05_ ),
    .Y(\copy1/vote[1] ));
 sg13g2_nor2_1 \copy1/voter/_19_  (.A(\stored2[0] ),
    .B(\stored0[0] ),
    .Y(\copy1/voter/_06_ ));
 sg13g2_a21oi_2 \copy1/voter/_20_  (.B1(\stored1[0] ),
    .Y(\copy1/voter/_07_ ),
    .A2(\stored0[0] ),
    .A1(\stored2[0] ));
 sg13g2_nor2_1 \copy1/voter/_21_  (.A(\copy1/voter/_06_ ),
    .B(\copy1/voter/_07_ ),
    .Y(\copy1/vote[0] ));
 sg13g2_nor2_1 \copy1/voter/_22_  (.A(\stored0[4] ),
    .B(\stored2[4] ),
    .Y(\copy1/voter/_08_ ));
 sg13g2_a21oi_2 \copy1/voter/_23_  (.B1(\stored1[4] ),
    .Y(\copy1/voter/_09_ ),
    .A2(\stored2[4] ),
    .A1(\stored0[4] ));
 sg13g2_nor2_1 \copy1/voter/_24_  (.A(\copy1/voter/_08_ ),
    .B(\copy1/voter/_09_ ),
    .Y(\copy1/vote[4] ));
 sg13g2_mux2_1 \copy2/_06_  (.A0(\copy2/vote[2] ),
    .A1(code_in[2]),
    .S(\copy2/load_local ),
    .X(\copy2/_02_ ));
 sg13g2_mux2_1 \copy2/_07_  (.A0(\copy2/vote[1] ),
    .A1(code_in[1]),
    .S(\copy2/load_local ),
    .X(\copy2/_01_ ));
 sg13g2_mux2_1 \copy2/_08_  (.A0(\copy2/vote[0] ),
    .A1(code_in[0]),
    .S(\copy2/load_local ),
    .X(\copy2/_00_ ));
 sg13g2_nor2_1 \copy2/_09_  (.A(\copy2/load_local ),
    .B(\copy2/vote[4] ),
    .Y(\copy2/_05_ ));
 sg13g2_a21oi_1 \copy2/_10_  (.A1(\copy2/load_local ),
    .A2(code_in[4]),
    .Y(\copy2/_04_ ),
    .B1(\copy2/_05_ ));
 sg13g2_mux2_1 \copy2/_11_  (.A0(\copy2/vote[3] ),
    .A1(code_in[3]),
    .S(\copy2/load_local ),
    .X(\copy2/_03_ ));
 sg13g2_buf_1 \copy2/load_buffer  (.A(load),
    .X(\copy2/load_local ));
 sg13g2_buf_1 \copy2/rst_buffer  (.A(rst_n),
    .X(\copy2/rst_local ));
 sg13g2_dfrbpq_1 \copy2/state[0]$_DFF_PN0_  (.RESET_B(\copy2/rst_local ),
    .D(\copy2/_00_ ),
    .Q(\stored2[0] ),
    .CLK(clknet_2_0__leaf_clk));
 sg13g2_dfrbpq_1 \copy2/state[1]$_DFF_PN0_  (.RESET_B(\copy2/rst_local ),
    .D(\copy2/_01_ ),
    .Q(\stored2[1] ),
    .CLK(clknet_2_3__leaf_clk));
 sg13g2_dfrbpq_1 \copy2/state[2]$_DFF_PN0_  (.RESET_B(\copy2/rst_local ),
    .D(\copy2/_02_ ),
    .Q(\stored2[2] ),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_dfrbpq_1 \copy2/state[3]$_DFF_PN0_  (.RESET_B(\copy2/rst_local ),
    .D(\copy2/_03_ ),
    .Q(\stored2[3] ),
    .CLK(clknet_2_2__leaf_clk));
 sg13g2_dfrbpq_1 \copy2/state[4]$_DFF_PN0_  (.RESET_B(\copy2/rst_local ),
    .D(\copy2/_04_ ),
    .Q(\stored2[4] ),
    .CLK(clknet_2_1__leaf_clk));
 sg13g2_nor2_1 \copy2/voter/_10_  (.A(\stored0[3] ),
    .B(\stored1[3] ),
    .Y(\copy2/voter/_00_ ));
 sg13g2_a21oi_2 \copy2/voter/_11_  (.B1(\stored2[3] ),
    .Y(\copy2/voter/_01_ ),
    .A2(\stored1[3] ),
    .A1(\stored0[3] ));
 sg13g2_nor2_1 \copy2/voter/_12_  (.A(\copy2/voter/_00_ ),
    .B(\copy2/voter/_01_ ),
    .Y(\copy2/vote[3] ));
 sg13g2_nor2_1 \copy2/voter/_13_  (.A(\stored0[2] ),
    .B(\stored1[2] ),
    .Y(\copy2/voter/_02_ ));
 sg13g2_a21oi_2 \copy2/voter/_14_  (.B1(\stored2[2] ),
    .Y(\copy2/voter/_03_ ),
    .A2(\stored1[2] ),
    .A1(\stored0[2] ));
 sg13g2_nor2_1 \copy2/voter/_15_  (.A(\copy2/voter/_02_ ),
    .B(\copy2/voter/_03_ ),
    .Y(\copy2/vote[2] ));
 sg13g2_nor2_1 \copy2/voter/_16_  (.A(\stored0[1] ),
    .B(\stored1[1] ),
    .Y(\copy2/voter/_04_ ));
 sg13g2_a21oi_2 \copy2/voter/_17_  (.B1(\stored2[1] ),
    .Y(\copy2/voter/_05_ ),
    .A2(\stored1[1] ),
    .A1(\stored0[1] ));
 sg13g2_nor2_1 \copy2/voter/_18_  (.A(\copy2/voter/_04_ ),
    .B(\copy2/voter/_05_ ),
    .Y(\copy2/vote[1] ));
 sg13g2_nor2_1 \copy2/voter/_19_  (.A(\stored0[0] ),
    .B(\stored1[0] ),
    .Y(\copy2/voter/_06_ ));
 sg13g2_a21oi_2 \copy2/voter/_20_  (.B1(\stored2[0] ),
    .Y(\copy2/voter/_07_ ),
    .A2(\stored1[0] ),
    .A1(\stored0[0] ));
 sg13g2_nor2_1 \copy2/voter/_21_  (.A(\copy2/voter/_06_ ),
    .B(\copy2/voter/_07_ ),
    .Y(\copy2/vote[0] ));
 sg13g2_nor2_1 \copy2/voter/_22_  (.A(\stored1[4] ),
    .B(\stored0[4] ),
    .Y(\copy2/voter/_08_ ));
 sg13g2_a21oi_2 \copy2/voter/_23_  (.B1(\stored2[4] ),
    .Y(\copy2/voter/_09_ ),
    .A2(\stored0[4] ),
    .A1(\stored1[4] ));
 sg13g2_nor2_1 \copy2/voter/_24_  (.A(\copy2/voter/_08_ ),
    .B(\copy2/voter/_09_ ),
    .Y(\copy2/vote[4] ));
 sg13g2_nor2_1 \pin_voter/_10_  (.A(\stored1[3] ),
    .B(\stored2[3] ),
    .Y(\pin_voter/_00_ ));
 sg13g2_a21oi_2 \pin_voter/_11_  (.B1(\stored0[3] ),
    .Y(\pin_voter/_01_ ),
    .A2(\stored2[3] ),
    .A1(\stored1[3] ));
 sg13g2_nor2_1 \pin_voter/_12_  (.A(\pin_voter/_00_ ),
    .B(\pin_voter/_01_ ),
    .Y(trim[3]));
 sg13g2_nor2_1 \pin_voter/_13_  (.A(\stored1[2] ),
    .B(\stored2[2] ),
    .Y(\pin_voter/_02_ ));
 sg13g2_a21oi_2 \pin_voter/_14_  (.B1(\stored0[2] ),
    .Y(\pin_voter/_03_ ),
    .A2(\stored2[2] ),
    .A1(\stored1[2] ));
 sg13g2_nor2_1 \pin_voter/_15_  (.A(\pin_voter/_02_ ),
    .B(\pin_voter/_03_ ),
    .Y(trim[2]));
 sg13g2_nor2_1 \pin_voter/_16_  (.A(\stored1[1] ),
    .B(\stored2[1] ),
    .Y(\pin_voter/_04_ ));
 sg13g2_a21oi_2 \pin_voter/_17_  (.B1(\stored0[1] ),
    .Y(\pin_voter/_05_ ),
    .A2(\stored2[1] ),
    .A1(\stored1[1] ));
 sg13g2_nor2_1 \pin_voter/_18_  (.A(\pin_voter/_04_ ),
    .B(\pin_voter/_05_ ),
    .Y(trim[1]));
 sg13g2_nor2_1 \pin_voter/_19_  (.A(\stored1[0] ),
    .B(\stored2[0] ),
    .Y(\pin_voter/_06_ ));
 sg13g2_a21oi_2 \pin_voter/_20_  (.B1(\stored0[0] ),
    .Y(\pin_voter/_07_ ),
    .A2(\stored2[0] ),
    .A1(\stored1[0] ));
 sg13g2_nor2_1 \pin_voter/_21_  (.A(\pin_voter/_06_ ),
    .B(\pin_voter/_07_ ),
    .Y(trim[0]));
 sg13g2_nor2_1 \pin_voter/_22_  (.A(\stored2[4] ),
    .B(\stored1[4] ),
    .Y(\pin_voter/_08_ ));
 sg13g2_a21oi_2 \pin_voter/_23_  (.B1(\stored0[4] ),
    .Y(\pin_voter/_09_ ),
    .A2(\stored1[4] ),
    .A1(\stored2[4] ));
 sg13g2_nor2_1 \pin_voter/_24_  (.A(\pin_voter/_08_ ),
    .B(\pin_voter/_09_ ),
    .Y(trim[4]));
endmodule
