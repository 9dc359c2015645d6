module sg13g2_buf_1 (X, A);
	output X;
	input A;
	buf (X, A);
endmodule

module sg13g2_buf_4 (X, A);
	output X;
	input A;
	buf (X, A);
endmodule

module sg13g2_inv_1 (Y, A);
	output Y;
	input A;
	not (Y, A);
endmodule

module sg13g2_nand2_1 (Y, A, B);
	output Y;
	input A, B;
	nand (Y, A, B);
endmodule

module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
	output Q;
	input CLK, D, RESET_B;
endmodule

module sg13g2_fill_1 ();
endmodule
