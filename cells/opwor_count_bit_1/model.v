// opwor_count_bit_1
`timescale 1ns/10ps
`celldefine
module opwor_count_bit_1 (T, SI, Q, TO, PCLK, CK, RD, HCLR_N, RST_N, EN_N);

	input T, SI;
	output Q, TO;
	input PCLK, CK, RD, HCLR_N, RST_N, EN_N;
	reg Q;

	// count, or shift while RD is high
	always @(posedge CK or negedge RST_N)
		if (!RST_N)
			Q <= 1'b0;
		else
			Q <= RD ? SI : Q ^ T;

	// carry to the next bit
	and (TO, T, Q);

endmodule
`endcelldefine
