// seq_dff_1
`timescale 1ns/10ps
`celldefine
module seq_dff_1 (D, CK, RST_N, Q);

	input D, CK, RST_N;
	output reg Q;

	// clear while RST_N is low
	always @(posedge CK or negedge RST_N)
		if (!RST_N)
			Q <= 1'b0;
		else
			Q <= D;

endmodule
`endcelldefine
