// opwor_count_bit_1
`timescale 1ns/10ps
`celldefine
module opwor_count_bit_1 (T, SI, Q, TO, PCLK, CK, RD, HCLR_N, RST_N, EN_N);

	input T, SI;
	output Q, TO;
	input PCLK, CK, RD, HCLR_N, RST_N, EN_N;

	// next state: shift SI while RD is high, toggle with T while RD is low
	reg Q;
	wire next = RD ? SI : (Q ^ T);

	always @(posedge CK or negedge RST_N)
		if (!RST_N)
			Q <= 1'b0;
		else
			Q <= next;

	and (TO, T, Q);

endmodule
`endcelldefine
