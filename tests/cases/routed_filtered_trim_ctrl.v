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
 wire net14;
 wire \copy0/_06_ ;
 wire \copy0/_07_ ;
 wire \copy0/_08_ ;
 wire \copy0/_09_ ;
 wire \copy0/_10_ ;
 wire \copy0/_11_ ;
 wire \copy0/_12_ ;
 wire \copy0/_13_ ;
 wire \copy0/_14_ ;
 wire \copy0/_15_ ;
 wire \copy0/_16_ ;
 wire \copy0/_17_ ;
 wire \copy0/net7 ;
 wire \copy0/code_local[0] ;
 wire \copy0/code_local[1] ;
 wire \copy0/code_local[2] ;
 wire \copy0/code_local[3] ;
 wire \copy0/code_local[4] ;
 wire \copy0/code_sampled[0] ;
 wire \copy0/code_sampled[1] ;
 wire \copy0/code_sampled[2] ;
 wire \copy0/code_sampled[3] ;
 wire \copy0/code_sampled[4] ;
 wire \copy0/load_local ;
 wire \copy0/load_sampled ;
 wire \copy0/rst_local ;
 wire \copy0/vote[0] ;
 wire \copy0/vote[1] ;
 wire \copy0/vote[2] ;
 wire \copy0/vote[3] ;
 wire \copy0/vote[4] ;
 wire \copy0/reset_filter/delayed[0] ;
 wire \copy0/reset_filter/delayed[1] ;
 wire \copy0/reset_filter/delayed[2] ;
 wire \copy0/reset_filter/delayed[3] ;
 wire \copy0/reset_filter/delayed[4] ;
 wire \copy0/reset_filter/delayed[5] ;
 wire \copy0/reset_filter/delayed[6] ;
 wire \copy0/reset_filter/delayed[7] ;
 wire \copy0/reset_filter/delayed[8] ;
 wire \copy0/reset_filter/delayed[9] ;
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
 wire net20;
 wire \copy1/_06_ ;
 wire \copy1/_07_ ;
 wire \copy1/_08_ ;
 wire \copy1/_09_ ;
 wire \copy1/_10_ ;
 wire \copy1/_11_ ;
 wire \copy1/_12_ ;
 wire \copy1/_13_ ;
 wire \copy1/_14_ ;
 wire \copy1/_15_ ;
 wire \copy1/_16_ ;
 wire \copy1/_17_ ;
 wire \copy1/net6 ;
 wire \copy1/code_local[0] ;
 wire \copy1/code_local[1] ;
 wire \copy1/code_local[2] ;
 wire \copy1/code_local[3] ;
 wire \copy1/code_local[4] ;
 wire \copy1/code_sampled[0] ;
 wire \copy1/code_sampled[1] ;
 wire \copy1/code_sampled[2] ;
 wire \copy1/code_sampled[3] ;
 wire \copy1/code_sampled[4] ;
 wire \copy1/load_local ;
 wire \copy1/load_sampled ;
 wire \copy1/rst_local ;
 wire \copy1/vote[0] ;
 wire \copy1/vote[1] ;
 wire \copy1/vote[2] ;
 wire \copy1/vote[3] ;
 wire \copy1/vote[4] ;
 wire \copy1/reset_filter/delayed[0] ;
 wire \copy1/reset_filter/delayed[1] ;
 wire \copy1/reset_filter/delayed[2] ;
 wire \copy1/reset_filter/delayed[3] ;
 wire \copy1/reset_filter/delayed[4] ;
 wire \copy1/reset_filter/delayed[5] ;
 wire \copy1/reset_filter/delayed[6] ;
 wire \copy1/reset_filter/delayed[7] ;
 wire \copy1/reset_filter/delayed[8] ;
 wire \copy1/reset_filter/delayed[9] ;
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
 wire clknet_0_clk;
 wire \copy2/_06_ ;
 wire \copy2/_07_ ;
 wire \copy2/_08_ ;
 wire \copy2/_09_ ;
 wire \copy2/_10_ ;
 wire \copy2/_11_ ;
 wire \copy2/_12_ ;
 wire \copy2/_13_ ;
 wire \copy2/_14_ ;
 wire \copy2/_15_ ;
 wire \copy2/_16_ ;
 wire \copy2/_17_ ;
 wire \copy2/net5 ;
 wire \copy2/code_local[0] ;
 wire \copy2/code_local[1] ;
 wire \copy2/code_local[2] ;
 wire \copy2/code_local[3] ;
 wire \copy2/code_local[4] ;
 wire \copy2/code_sampled[0] ;
 wire \copy2/code_sampled[1] ;
 wire \copy2/code_sampled[2] ;
 wire \copy2/code_sampled[3] ;
 wire \copy2/code_sampled[4] ;
 wire \copy2/load_local ;
 wire \copy2/load_sampled ;
 wire \copy2/rst_local ;
 wire \copy2/vote[0] ;
 wire \copy2/vote[1] ;
 wire \copy2/vote[2] ;
 wire \copy2/vote[3] ;
 wire \copy2/vote[4] ;
 wire \copy2/reset_filter/delayed[0] ;
 wire \copy2/reset_filter/delayed[1] ;
 wire \copy2/reset_filter/delayed[2] ;
 wire \copy2/reset_filter/delayed[3] ;
 wire \copy2/reset_filter/delayed[4] ;
 wire \copy2/reset_filter/delayed[5] ;
 wire \copy2/reset_filter/delayed[6] ;
 wire \copy2/reset_filter/delayed[7] ;
 wire \copy2/reset_filter/delayed[8] ;
 wire \copy2/reset_filter/delayed[9] ;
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
 wire net8;
 wire net9;
 wire net10;
 wire net11;
 wire net12;
 wire net13;
 wire net15;
 wire net16;
 wire net17;
 wire net18;
 wire net19;
 wire net21;
 wire net22;
 wire net23;
 wire net24;
 wire net25;
 wire clknet_3_0__leaf_clk;
 wire clknet_3_1__leaf_clk;
 wire clknet_3_2__leaf_clk;
 wire clknet_3_3__leaf_clk;
 wire clknet_3_4__leaf_clk;
 wire clknet_3_5__leaf_clk;
 wire clknet_3_6__leaf_clk;
 wire clknet_3_7__leaf_clk;

 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_buf_4 clkbuf_3_0__f_clk (.X(clknet_3_0__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_1__f_clk (.X(clknet_3_1__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_2__f_clk (.X(clknet_3_2__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_3__f_clk (.X(clknet_3_3__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_4__f_clk (.X(clknet_3_4__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_5__f_clk (.X(clknet_3_5__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_6__f_clk (.X(clknet_3_6__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_3_7__f_clk (.X(clknet_3_7__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_3_1__leaf_clk));
 sg13g2_inv_1 clkload1 (.A(clknet_3_2__leaf_clk));
 sg13g2_inv_1 clkload2 (.A(clknet_3_3__leaf_clk));
 sg13g2_inv_1 clkload3 (.A(clknet_3_4__leaf_clk));
 sg13g2_inv_1 clkload4 (.A(clknet_3_5__leaf_clk));
 sg13g2_inv_1 clkload5 (.A(clknet_3_6__leaf_clk));
 sg13g2_inv_1 clkload6 (.A(clknet_3_7__leaf_clk));
 sg13g2_xnor2_1 \copy0/_19_  (.Y(\copy0/_06_ ),
    .A(\copy0/code_sampled[3] ),
    .B(\copy0/code_local[3] ));
 sg13g2_xnor2_1 \copy0/_20_  (.Y(\copy0/_07_ ),
    .A(\copy0/code_local[2] ),
    .B(\copy0/code_sampled[2] ));
 sg13g2_inv_1 \copy0/_21_  (.Y(\copy0/_08_ ),
    .A(\copy0/code_local[0] ));
 sg13g2_inv_1 \copy0/_22_  (.Y(\copy0/_09_ ),
    .A(\copy0/code_sampled[4] ));
 sg13g2_nor2b_1 \copy0/_23_  (.A(\copy0/code_local[1] ),
    .B_N(\copy0/code_sampled[1] ),
    .Y(\copy0/_10_ ));
 sg13g2_a221oi_1 \copy0/_24_  (.B2(\copy0/_09_ ),
    .C1(\copy0/_10_ ),
    .B1(\copy0/code_local[4] ),
    .A1(\copy0/_08_ ),
    .Y(\copy0/_11_ ),
    .A2(\copy0/code_sampled[0] ));
 sg13g2_nor2b_1 \copy0/_25_  (.A(\copy0/code_local[4] ),
    .B_N(\copy0/code_sampled[4] ),
    .Y(\copy0/_12_ ));
 sg13g2_nor2b_1 \copy0/_26_  (.A(\copy0/code_sampled[1] ),
    .B_N(\copy0/code_local[1] ),
    .Y(\copy0/_13_ ));
 sg13g2_nand2_2 \copy0/_27_  (.Y(\copy0/_14_ ),
    .A(\copy0/load_local ),
    .B(\copy0/load_sampled ));
 sg13g2_nor2b_1 \copy0/_28_  (.A(\copy0/code_sampled[0] ),
    .B_N(\copy0/code_local[0] ),
    .Y(\copy0/_15_ ));
 sg13g2_nor4_2 \copy0/_29_  (.A(\copy0/_12_ ),
    .B(\copy0/_13_ ),
    .C(\copy0/_14_ ),
    .Y(\copy0/_16_ ),
    .D(\copy0/_15_ ));
 sg13g2_nand4_1 \copy0/_30_  (.B(\copy0/_07_ ),
    .C(\copy0/_11_ ),
    .A(\copy0/_06_ ),
    .Y(\copy0/_17_ ),
    .D(\copy0/_16_ ));
 sg13g2_mux2_1 \copy0/_32_  (.A0(\copy0/code_sampled[3] ),
    .A1(\copy0/vote[3] ),
    .S(\copy0/_17_ ),
    .X(\copy0/_03_ ));
 sg13g2_mux2_1 \copy0/_33_  (.A0(\copy0/code_sampled[2] ),
    .A1(\copy0/vote[2] ),
    .S(\copy0/_17_ ),
    .X(\copy0/_02_ ));
 sg13g2_mux2_1 \copy0/_34_  (.A0(\copy0/code_sampled[1] ),
    .A1(\copy0/vote[1] ),
    .S(\copy0/_17_ ),
    .X(\copy0/_01_ ));
 sg13g2_mux2_1 \copy0/_35_  (.A0(\copy0/code_sampled[0] ),
    .A1(\copy0/vote[0] ),
    .S(\copy0/_17_ ),
    .X(\copy0/_00_ ));
 sg13g2_mux2_1 \copy0/_36_  (.A0(\copy0/_09_ ),
    .A1(\copy0/vote[4] ),
    .S(\copy0/_17_ ),
    .X(\copy0/_04_ ));
 sg13g2_inv_1 \copy0/_37__10  (.Y(net10),
    .A(clknet_3_0__leaf_clk));
 sg13g2_inv_1 \copy0/_37__11  (.Y(net11),
    .A(clknet_3_0__leaf_clk));
 sg13g2_inv_1 \copy0/_37__12  (.Y(net12),
    .A(clknet_3_0__leaf_clk));
 sg13g2_inv_1 \copy0/_37__13  (.Y(net13),
    .A(clknet_3_1__leaf_clk));
 sg13g2_inv_1 \copy0/_37__8  (.Y(net8),
    .A(clknet_3_0__leaf_clk));
 sg13g2_inv_1 \copy0/_37__9  (.Y(net9),
    .A(clknet_3_0__leaf_clk));
 sg13g2_buf_1 \copy0/code_buffer0  (.A(code_in[0]),
    .X(\copy0/code_local[0] ));
 sg13g2_buf_1 \copy0/code_buffer1  (.A(code_in[1]),
    .X(\copy0/code_local[1] ));
 sg13g2_buf_1 \copy0/code_buffer2  (.A(code_in[2]),
    .X(\copy0/code_local[2] ));
 sg13g2_buf_1 \copy0/code_buffer3  (.A(code_in[3]),
    .X(\copy0/code_local[3] ));
 sg13g2_buf_1 \copy0/code_buffer4  (.A(code_in[4]),
    .X(\copy0/code_local[4] ));
 sg13g2_dfrbpq_1 \copy0/code_sampled[0]$_DFF_NN0_  (.RESET_B(\copy0/net7 ),
    .D(\copy0/code_local[0] ),
    .Q(\copy0/code_sampled[0] ),
    .CLK(net13));
 sg13g2_dfrbpq_1 \copy0/code_sampled[1]$_DFF_NN0_  (.RESET_B(\copy0/net7 ),
    .D(\copy0/code_local[1] ),
    .Q(\copy0/code_sampled[1] ),
    .CLK(net12));
 sg13g2_dfrbpq_1 \copy0/code_sampled[2]$_DFF_NN0_  (.RESET_B(\copy0/net7 ),
    .D(\copy0/code_local[2] ),
    .Q(\copy0/code_sampled[2] ),
    .CLK(net11));
 sg13g2_dfrbpq_1 \copy0/code_sampled[3]$_DFF_NN0_  (.RESET_B(\copy0/net7 ),
    .D(\copy0/code_local[3] ),
    .Q(\copy0/code_sampled[3] ),
    .CLK(net10));
 sg13g2_dfrbpq_1 \copy0/code_sampled[4]$_DFF_NN0_  (.RESET_B(\copy0/net7 ),
    .D(\copy0/code_local[4] ),
    .Q(\copy0/code_sampled[4] ),
    .CLK(net9));
 sg13g2_buf_1 \copy0/load_buffer  (.A(load),
    .X(\copy0/load_local ));
 sg13g2_dfrbpq_1 \copy0/load_sampled$_DFF_NN0_  (.RESET_B(\copy0/net7 ),
    .D(\copy0/load_local ),
    .Q(\copy0/load_sampled ),
    .CLK(net8));
 sg13g2_buf_1 \copy0/place7  (.A(\copy0/rst_local ),
    .X(\copy0/net7 ));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay0  (.A(rst_n),
    .X(\copy0/reset_filter/delayed[0] ));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay1  (.A(\copy0/reset_filter/delayed[0] ),
    .X(\copy0/reset_filter/delayed[1] ));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay2  (.A(\copy0/reset_filter/delayed[1] ),
    .X(\copy0/reset_filter/delayed[2] ));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay3  (.A(\copy0/reset_filter/delayed[2] ),
    .X(\copy0/reset_filter/delayed[3] ));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay4  (.A(\copy0/reset_filter/delayed[3] ),
    .X(\copy0/reset_filter/delayed[4] ));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay5  (.A(\copy0/reset_filter/delayed[4] ),
    .X(\copy0/reset_filter/delayed[5] ));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay6  (.A(\copy0/reset_filter/delayed[5] ),
    .X(\copy0/reset_filter/delayed[6] ));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay7  (.A(\copy0/reset_filter/delayed[6] ),
    .X(\copy0/reset_filter/delayed[7] ));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay8  (.A(\copy0/reset_filter/delayed[7] ),
    .X(\copy0/reset_filter/delayed[8] ));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay9  (.A(\copy0/reset_filter/delayed[8] ),
    .X(\copy0/reset_filter/delayed[9] ));
 sg13g2_or2_1 \copy0/reset_filter/gate  (.X(\copy0/rst_local ),
    .B(\copy0/reset_filter/delayed[9] ),
    .A(rst_n));
 sg13g2_dfrbpq_1 \copy0/state[0]$_DFF_PN0_  (.RESET_B(\copy0/rst_local ),
    .D(\copy0/_00_ ),
    .Q(\stored0[0] ),
    .CLK(clknet_3_6__leaf_clk));
 sg13g2_dfrbpq_1 \copy0/state[1]$_DFF_PN0_  (.RESET_B(\copy0/rst_local ),
    .D(\copy0/_01_ ),
    .Q(\stored0[1] ),
    .CLK(clknet_3_6__leaf_clk));
 sg13g2_dfrbpq_1 \copy0/state[2]$_DFF_PN0_  (.RESET_B(\copy0/rst_local ),
    .D(\copy0/_02_ ),
    .Q(\stored0[2] ),
    .CLK(clknet_3_6__leaf_clk));
 sg13g2_dfrbpq_1 \copy0/state[3]$_DFF_PN0_  (.RESET_B(\copy0/rst_local ),
    .D(\copy0/_03_ ),
    .Q(\stored0[3] ),
    .CLK(clknet_3_7__leaf_clk));
 sg13g2_dfrbpq_1 \copy0/state[4]$_DFF_PN0_  (.RESET_B(\copy0/rst_local ),
    .D(\copy0/_04_ ),
    .Q(\stored0[4] ),
    .CLK(clknet_3_6__leaf_clk));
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
 sg13g2_xnor2_1 \copy1/_19_  (.Y(\copy1/_06_ ),
    .A(\copy1/code_sampled[3] ),
    .B(\copy1/code_local[3] ));
 sg13g2_xnor2_1 \copy1/_20_  (.Y(\copy1/_07_ ),
    .A(\copy1/code_local[2] ),
    .B(\copy1/code_sampled[2] ));
 sg13g2_inv_1 \copy1/_21_  (.Y(\copy1/_08_ ),
    .A(\copy1/code_local[0] ));
 sg13g2_inv_1 \copy1/_22_  (.Y(\copy1/_09_ ),
    .A(\copy1/code_sampled[4] ));
 sg13g2_nor2b_1 \copy1/_23_  (.A(\copy1/code_local[1] ),
    .B_N(\copy1/code_sampled[1] ),
    .Y(\copy1/_10_ ));
 sg13g2_a221oi_1 \copy1/_24_  (.B2(\copy1/_09_ ),
    .C1(\copy1/_10_ ),
    .B1(\copy1/code_local[4] ),
    .A1(\copy1/_08_ ),
    .Y(\copy1/_11_ ),
    .A2(\copy1/code_sampled[0] ));
 sg13g2_nor2b_1 \copy1/_25_  (.A(\copy1/code_local[4] ),
    .B_N(\copy1/code_sampled[4] ),
    .Y(\copy1/_12_ ));
 sg13g2_nor2b_1 \copy1/_26_  (.A(\copy1/code_sampled[1] ),
    .B_N(\copy1/code_local[1] ),
    .Y(\copy1/_13_ ));
 sg13g2_nand2_2 \copy1/_27_  (.Y(\copy1/_14_ ),
    .A(\copy1/load_local ),
    .B(\copy1/load_sampled ));
 sg13g2_nor2b_1 \copy1/_28_  (.A(\copy1/code_sampled[0] ),
    .B_N(\copy1/code_local[0] ),
    .Y(\copy1/_15_ ));
 sg13g2_nor4_2 \copy1/_29_  (.A(\copy1/_12_ ),
    .B(\copy1/_13_ ),
    .C(\copy1/_14_ ),
    .Y(\copy1/_16_ ),
    .D(\copy1/_15_ ));
 sg13g2_nand4_1 \copy1/_30_  (.B(\copy1/_07_ ),
    .C(\copy1/_11_ ),
    .A(\copy1/_06_ ),
    .Y(\copy1/_17_ ),
    .D(\copy1/_16_ ));
 sg13g2_mux2_1 \copy1/_32_  (.A0(\copy1/code_sampled[3] ),
    .A1(\copy1/vote[3] ),
    .S(\copy1/_17_ ),
    .X(\copy1/_03_ ));
 sg13g2_mux2_1 \copy1/_33_  (.A0(\copy1/code_sampled[2] ),
    .A1(\copy1/vote[2] ),
    .S(\copy1/_17_ ),
    .X(\copy1/_02_ ));
 sg13g2_mux2_1 \copy1/_34_  (.A0(\copy1/code_sampled[1] ),
    .A1(\copy1/vote[1] ),
    .S(\copy1/_17_ ),
    .X(\copy1/_01_ ));
 sg13g2_mux2_1 \copy1/_35_  (.A0(\copy1/code_sampled[0] ),
    .A1(\copy1/vote[0] ),
    .S(\copy1/_17_ ),
    .X(\copy1/_00_ ));
 sg13g2_mux2_1 \copy1/_36_  (.A0(\copy1/_09_ ),
    .A1(\copy1/vote[4] ),
    .S(\copy1/_17_ ),
    .X(\copy1/_04_ ));
 sg13g2_inv_1 \copy1/_37__14  (.Y(net14),
    .A(clknet_3_2__leaf_clk));
 sg13g2_inv_1 \copy1/_37__15  (.Y(net15),
    .A(clknet_3_2__leaf_clk));
 sg13g2_inv_1 \copy1/_37__16  (.Y(net16),
    .A(clknet_3_1__leaf_clk));
 sg13g2_inv_1 \copy1/_37__17  (.Y(net17),
    .A(clknet_3_1__leaf_clk));
 sg13g2_inv_1 \copy1/_37__18  (.Y(net18),
    .A(clknet_3_2__leaf_clk));
 sg13g2_inv_1 \copy1/_37__19  (.Y(net19),
    .A(clknet_3_2__leaf_clk));
 sg13g2_buf_1 \copy1/code_buffer0  (.A(code_in[0]),
    .X(\copy1/code_local[0] ));
 sg13g2_buf_1 \copy1/code_buffer1  (.A(code_in[1]),
    .X(\copy1/code_local[1] ));
 sg13g2_buf_1 \copy1/code_buffer2  (.A(code_in[2]),
    .X(\copy1/code_local[2] ));
 sg13g2_buf_1 \copy1/code_buffer3  (.A(code_in[3]),
    .X(\copy1/code_local[3] ));
 sg13g2_buf_1 \copy1/code_buffer4  (.A(code_in[4]),
    .X(\copy1/code_local[4] ));
 sg13g2_dfrbpq_1 \copy1/code_sampled[0]$_DFF_NN0_  (.RESET_B(\copy1/net6 ),
    .D(\copy1/code_local[0] ),
    .Q(\copy1/code_sampled[0] ),
    .CLK(net19));
 sg13g2_dfrbpq_1 \copy1/code_sampled[1]$_DFF_NN0_  (.RESET_B(\copy1/net6 ),
    .D(\copy1/code_local[1] ),
    .Q(\copy1/code_sampled[1] ),
    .CLK(net18));
 sg13g2_dfrbpq_1 \copy1/code_sampled[2]$_DFF_NN0_  (.RESET_B(\copy1/net6 ),
    .D(\copy1/code_local[2] ),
    .Q(\copy1/code_sampled[2] ),
    .CLK(net17));
 sg13g2_dfrbpq_1 \copy1/code_sampled[3]$_DFF_NN0_  (.RESET_B(\copy1/net6 ),
    .D(\copy1/code_local[3] ),
    .Q(\copy1/code_sampled[3] ),
    .CLK(net16));
 sg13g2_dfrbpq_1 \copy1/code_sampled[4]$_DFF_NN0_  (.RESET_B(\copy1/net6 ),
    .D(\copy1/code_local[4] ),
    .Q(\copy1/code_sampled[4] ),
    .CLK(net15));
 sg13g2_buf_1 \copy1/load_buffer  (.A(load),
    .X(\copy1/load_local ));
 sg13g2_dfrbpq_1 \copy1/load_sampled$_DFF_NN0_  (.RESET_B(\copy1/net6 ),
    .D(\copy1/load_local ),
    .Q(\copy1/load_sampled ),
    .CLK(net14));
 sg13g2_buf_1 \copy1/place6  (.A(\copy1/rst_local ),
    .X(\copy1/net6 ));
 sg13g2_dlygate4sd3_1 \copy1/reset_filter/delay0  (.A(rst_n),
    .X(\copy1/reset_filter/delayed[0] ));
 sg13g2_dlygate4sd3_1 \copy1/reset_filter/delay1  (.A(\copy1/reset_filter/delayed[0] ),
    .X(\copy1/reset_filter/delayed[1] ));
 sg13g2_dlygate4sd3_1 \copy1/reset_filter/delay2  (.A(\copy1/reset_filter/delayed[1] ),
    .X(\copy1/reset_filter/delayed[2] ));
 sg13g2_dlygate4sd3_1 \copy1/reset_filter/delay3  (.A(\copy1/reset_filter/delayed[2] ),
    .X(\copy1/reset_filter/delayed[3] ));
 sg13g2_dlygate4sd3_1 \copy1/reset_filter/delay4  (.A(\copy1/reset_filter/delayed[3] ),
    .X(\copy1/reset_filter/delayed[4] ));
 sg13g2_dlygate4sd3_1 \copy1/reset_filter/delay5  (.A(\copy1/reset_filter/delayed[4] ),
    .X(\copy1/reset_filter/delayed[5] ));
 sg13g2_dlygate4sd3_1 \copy1/reset_filter/delay6  (.A(\copy1/reset_filter/delayed[5] ),
    .X(\copy1/reset_filter/delayed[6] ));
 sg13g2_dlygate4sd3_1 \copy1/reset_filter/delay7  (.A(\copy1/reset_filter/delayed[6] ),
    .X(\copy1/reset_filter/delayed[7] ));
 sg13g2_dlygate4sd3_1 \copy1/reset_filter/delay8  (.A(\copy1/reset_filter/delayed[7] ),
    .X(\copy1/reset_filter/delayed[8] ));
 sg13g2_dlygate4sd3_1 \copy1/reset_filter/delay9  (.A(\copy1/reset_filter/delayed[8] ),
    .X(\copy1/reset_filter/delayed[9] ));
 sg13g2_or2_1 \copy1/reset_filter/gate  (.X(\copy1/rst_local ),
    .B(\copy1/reset_filter/delayed[9] ),
    .A(rst_n));
 sg13g2_dfrbpq_1 \copy1/state[0]$_DFF_PN0_  (.RESET_B(\copy1/rst_local ),
    .D(\copy1/_00_ ),
    .Q(\stored1[0] ),
    .CLK(clknet_3_3__leaf_clk));
 sg13g2_dfrbpq_1 \copy1/state[1]$_DFF_PN0_  (.RESET_B(\copy1/rst_local ),
    .D(\copy1/_01_ ),
    .Q(\stored1[1] ),
    .CLK(clknet_3_3__leaf_clk));
 sg13g2_dfrbpq_1 \copy1/state[2]$_DFF_PN0_  (.RESET_B(\copy1/rst_local ),
    .D(\copy1/_02_ ),
    .Q(\stored1[2] ),
    .CLK(clknet_3_3__leaf_clk));
 sg13g2_dfrbpq_1 \copy1/state[3]$_DFF_PN0_  (.RESET_B(\copy1/rst_local ),
    .D(\copy1/_03_ ),
    .Q(\stored1[3] ),
    .CLK(clknet_3_1__leaf_clk));
 sg13g2_dfrbpq_1 \copy1/state[4]$_DFF_PN0_  (.RESET_B(\copy1/rst_local ),
    .D(\copy1/_04_ ),
    .Q(\stored1[4] ),
    .CLK(clknet_3_3__leaf_clk));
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
 sg13g2_xnor2_1 \copy2/_19_  (.Y(\copy2/_06_ ),
    .A(\copy2/code_sampled[3] ),
    .B(\copy2/code_local[3] ));
 sg13g2_xnor2_1 \copy2/_20_  (.Y(\copy2/_07_ ),
    .A(\copy2/code_local[2] ),
    .B(\copy2/code_sampled[2] ));
 sg13g2_inv_1 \copy2/_21_  (.Y(\copy2/_08_ ),
    .A(\copy2/code_local[0] ));
 sg13g2_inv_1 \copy2/_22_  (.Y(\copy2/_09_ ),
    .A(\copy2/code_sampled[4] ));
 sg13g2_nor2b_1 \copy2/_23_  (.A(\copy2/code_local[1] ),
    .B_N(\copy2/code_sampled[1] ),
    .Y(\copy2/_10_ ));
 sg13g2_a221oi_1 \copy2/_24_  (.B2(\copy2/_09_ ),
    .C1(\copy2/_10_ ),
    .B1(\copy2/code_local[4] ),
    .A1(\copy2/_08_ ),
    .Y(\copy2/_11_ ),
    .A2(\copy2/code_sampled[0] ));
 sg13g2_nor2b_1 \copy2/_25_  (.A(\copy2/code_local[4] ),
    .B_N(\copy2/code_sampled[4] ),
    .Y(\copy2/_12_ ));
 sg13g2_nor2b_1 \copy2/_26_  (.A(\copy2/code_sampled[1] ),
    .B_N(\copy2/code_local[1] ),
    .Y(\copy2/_13_ ));
 sg13g2_nand2_2 \copy2/_27_  (.Y(\copy2/_14_ ),
    .A(\copy2/load_local ),
    .B(\copy2/load_sampled ));
 sg13g2_nor2b_1 \copy2/_28_  (.A(\copy2/code_sampled[0] ),
    .B_N(\copy2/code_local[0] ),
    .Y(\copy2/_15_ ));
 sg13g2_nor4_2 \copy2/_29_  (.A(\copy2/_12_ ),
    .B(\copy2/_13_ ),
    .C(\copy2/_14_ ),
    .Y(\copy2/_16_ ),
    .D(\copy2/_15_ ));
 sg13g2_nand4_1 \copy2/_30_  (.B(\copy2/_07_ ),
    .C(\copy2/_11_ ),
    .A(\copy2/_06_ ),
    .Y(\copy2/_17_ ),
    .D(\copy2/_16_ ));
 sg13g2_mux2_1 \copy2/_32_  (.A0(\copy2/code_sampled[3] ),
    .A1(\copy2/vote[3] ),
    .S(\copy2/_17_ ),
    .X(\copy2/_03_ ));
 sg13g2_mux2_1 \copy2/_33_  (.A0(\copy2/code_sampled[2] ),
    .A1(\copy2/vote[2] ),
    .S(\copy2/_17_ ),
    .X(\copy2/_02_ ));
 sg13g2_mux2_1 \copy2/_34_  (.A0(\copy2/code_sampled[1] ),
    .A1(\copy2/vote[1] ),
    .S(\copy2/_17_ ),
    .X(\copy2/_01_ ));
 sg13g2_mux2_1 \copy2/_35_  (.A0(\copy2/code_sampled[0] ),
    .A1(\copy2/vote[0] ),
    .S(\copy2/_17_ ),
    .X(\copy2/_00_ ));
 sg13g2_mux2_1 \copy2/_36_  (.A0(\copy2/_09_ ),
    .A1(\copy2/vote[4] ),
    .S(\copy2/_17_ ),
    .X(\copy2/_04_ ));
 sg13g2_inv_1 \copy2/_37__20  (.Y(net20),
    .A(clknet_3_5__leaf_clk));
 sg13g2_inv_1 \copy2/_37__21  (.Y(net21),
    .A(clknet_3_5__leaf_clk));
 sg13g2_inv_1 \copy2/_37__22  (.Y(net22),
    .A(clknet_3_4__leaf_clk));
 sg13g2_inv_1 \copy2/_37__23  (.Y(net23),
    .A(clknet_3_5__leaf_clk));
 sg13g2_inv_1 \copy2/_37__24  (.Y(net24),
    .A(clknet_3_5__leaf_clk));
 sg13g2_inv_1 \copy2/_37__25  (.Y(net25),
    .A(clknet_3_4__leaf_clk));
 sg13g2_buf_1 \copy2/code_buffer0  (.A(code_in[0]),
    .X(\copy2/code_local[0] ));
 sg13g2_buf_1 \copy2/code_buffer1  (.A(code_in[1]),
    .X(\copy2/code_local[1] ));
 sg13g2_buf_1 \copy2/code_buffer2  (.A(code_in[2]),
    .X(\copy2/code_local[2] ));
 sg13g2_buf_1 \copy2/code_buffer3  (.A(code_in[3]),
    .X(\copy2/code_local[3] ));
 sg13g2_buf_1 \copy2/code_buffer4  (.A(code_in[4]),
    .X(\copy2/code_local[4] ));
 sg13g2_dfrbpq_1 \copy2/code_sampled[0]$_DFF_NN0_  (.RESET_B(\copy2/net5 ),
    .D(\copy2/code_local[0] ),
    .Q(\copy2/code_sampled[0] ),
    .CLK(net25));
 sg13g2_dfrbpq_1 \copy2/code_sampled[1]$_DFF_NN0_  (.RESET_B(\copy2/net5 ),
    .D(\copy2/code_local[1] ),
    .Q(\copy2/code_sampled[1] ),
    .CLK(net24));
 sg13g2_dfrbpq_1 \copy2/code_sampled[2]$_DFF_NN0_  (.RESET_B(\copy2/net5 ),
    .D(\copy2/code_local[2] ),
    .Q(\copy2/code_sampled[2] ),
    .CLK(net23));
 sg13g2_dfrbpq_1 \copy2/code_sampled[3]$_DFF_NN0_  (.RESET_B(\copy2/net5 ),
    .D(\copy2/code_local[3] ),
    .Q(\copy2/code_sampled[3] ),
    .CLK(net22));
 sg13g2_dfrbpq_1 \copy2/code_sampled[4]$_DFF_NN0_  (.RESET_B(\copy2/net5 ),
    .D(\copy2/code_local[4] ),
    .Q(\copy2/code_sampled[4] ),
    .CLK(net21));
 sg13g2_buf_1 \copy2/load_buffer  (.A(load),
    .X(\copy2/load_local ));
 sg13g2_dfrbpq_1 \copy2/load_sampled$_DFF_NN0_  (.RESET_B(\copy2/net5 ),
    .D(\copy2/load_local ),
    .Q(\copy2/load_sampled ),
    .CLK(net20));
 sg13g2_buf_1 \copy2/place5  (.A(\copy2/rst_local ),
    .X(\copy2/net5 ));
 sg13g2_dlygate4sd3_1 \copy2/reset_filter/delay0  (.A(rst_n),
    .X(\copy2/reset_filter/delayed[0] ));
 sg13g2_dlygate4sd3_1 \copy2/reset_filter/delay1  (.A(\copy2/reset_filter/delayed[0] ),
    .X(\copy2/reset_filter/delayed[1] ));
 sg13g2_dlygate4sd3_1 \copy2/reset_filter/delay2  (.A(\copy2/reset_filter/delayed[1] ),
    .X(\copy2/reset_filter/delayed[2] ));
 sg13g2_dlygate4sd3_1 \copy2/reset_filter/delay3  (.A(\copy2/reset_filter/delayed[2] ),
    .X(\copy2/reset_filter/delayed[3] ));
 sg13g2_dlygate4sd3_1 \copy2/reset_filter/delay4  (.A(\copy2/reset_filter/delayed[3] ),
    .X(\copy2/reset_filter/delayed[4] ));
 sg13g2_dlygate4sd3_1 \copy2/reset_filter/delay5  (.A(\copy2/reset_filter/delayed[4] ),
    .X(\copy2/reset_filter/delayed[5] ));
 sg13g2_dlygate4sd3_1 \copy2/reset_filter/delay6  (.A(\copy2/reset_filter/delayed[5] ),
    .X(\copy2/reset_filter/delayed[6] ));
 sg13g2_dlygate4sd3_1 \copy2/reset_filter/delay7  (.A(\copy2/reset_filter/delayed[6] ),
    .X(\copy2/reset_filter/delayed[7] ));
 sg13g2_dlygate4sd3_1 \copy2/reset_filter/delay8  (.A(\copy2/reset_filter/delayed[7] ),
    .X(\copy2/reset_filter/delayed[8] ));
 sg13g2_dlygate4sd3_1 \copy2/reset_filter/delay9  (.A(\copy2/reset_filter/delayed[8] ),
    .X(\copy2/reset_filter/delayed[9] ));
 sg13g2_or2_1 \copy2/reset_filter/gate  (.X(\copy2/rst_local ),
    .B(\copy2/reset_filter/delayed[9] ),
    .A(rst_n));
 sg13g2_dfrbpq_1 \copy2/state[0]$_DFF_PN0_  (.RESET_B(\copy2/rst_local ),
    .D(\copy2/_00_ ),
    .Q(\stored2[0] ),
    .CLK(clknet_3_4__leaf_clk));
 sg13g2_dfrbpq_1 \copy2/state[1]$_DFF_PN0_  (.RESET_B(\copy2/rst_local ),
    .D(\copy2/_01_ ),
    .Q(\stored2[1] ),
    .CLK(clknet_3_4__leaf_clk));
 sg13g2_dfrbpq_1 \copy2/state[2]$_DFF_PN0_  (.RESET_B(\copy2/rst_local ),
    .D(\copy2/_02_ ),
    .Q(\stored2[2] ),
    .CLK(clknet_3_7__leaf_clk));
 sg13g2_dfrbpq_1 \copy2/state[3]$_DFF_PN0_  (.RESET_B(\copy2/rst_local ),
    .D(\copy2/_03_ ),
    .Q(\stored2[3] ),
    .CLK(clknet_3_7__leaf_clk));
 sg13g2_dfrbpq_1 \copy2/state[4]$_DFF_PN0_  (.RESET_B(\copy2/rst_local ),
    .D(\copy2/_04_ ),
    .Q(\stored2[4] ),
    .CLK(clknet_3_7__leaf_clk));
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
