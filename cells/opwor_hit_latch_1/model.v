// opwor_hit_latch_1
`timescale 1ns/10ps
`celldefine
module opwor_hit_latch_1 (HIT, Q, PCLK, CK, RD, HCLR_N, RST_N, EN_N);

	input HIT;
	output Q;
	input PCLK, CK, RD, HCLR_N, RST_N, EN_N;
	reg Q;

	// set by HIT, cleared while HCLR_N is low; the clear wins
	always @(HIT or HCLR_N)
		if (!HCLR_N)
			Q = 1'b0;
		else if (HIT)
			Q = 1'b1;

endmodule
`endcelldefine
