module reset_filter_case (clk,
    rst_n,
    q);
 input clk;
 input rst_n;
 output q;
 wire delayed0, delayed1, delayed2, delayed3, delayed4, delayed5, delayed6, delayed7, delayed8, delayed9;
 wire \copy0/rst_local ;
 wire one;

 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay0  (.A(rst_n),
    .X(delayed0));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay1  (.A(delayed0),
    .X(delayed1));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay2  (.A(delayed1),
    .X(delayed2));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay3  (.A(delayed2),
    .X(delayed3));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay4  (.A(delayed3),
    .X(delayed4));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay5  (.A(delayed4),
    .X(delayed5));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay6  (.A(delayed5),
    .X(delayed6));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay7  (.A(delayed6),
    .X(delayed7));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay8  (.A(delayed7),
    .X(delayed8));
 sg13g2_dlygate4sd3_1 \copy0/reset_filter/delay9  (.A(delayed8),
    .X(delayed9));
 sg13g2_or2_1 \copy0/reset_filter/gate  (.A(rst_n),
    .B(delayed9),
    .X(\copy0/rst_local ));
 sg13g2_tiehi tie (.L_HI(one));
 sg13g2_dfrbpq_1 \copy0/state  (.RESET_B(\copy0/rst_local ),
    .D(one),
    .Q(q),
    .CLK(clk));
endmodule
