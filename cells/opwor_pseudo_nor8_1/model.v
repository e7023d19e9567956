// opwor_pseudo_nor8_1
`timescale 1ns/10ps
`celldefine
module opwor_pseudo_nor8_1 (A0, A1, A2, A3, A4, A5, A6, A7, Y, PCLK, CK, RD, HCLR_N, RST_N, EN_N);

	input A0, A1, A2, A3, A4, A5, A6, A7;
	output Y;
	input PCLK, CK, RD, HCLR_N, RST_N, EN_N;

	// low while any input is high or the gate is disabled
	nor (Y, A0, A1, A2, A3, A4, A5, A6, A7, EN_N);

endmodule
`endcelldefine
