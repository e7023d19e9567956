// Domino OR bench: Y follows A0 and PCLK by the specify delays
`timescale 1ns/1ps
module domino_bench;

	reg A0 = 1'b0;
	reg PCLK = 1'b0;
	wire Y;
	realtime start;

	opwor_domino_or8_1 dut (.A0(A0), .A1(1'b0), .A2(1'b0), .A3(1'b0), .A4(1'b0), .A5(1'b0), .A6(1'b0),
		.A7(1'b0), .Y(Y), .PCLK(PCLK), .CK(1'b0), .RD(1'b0), .HCLR_N(1'b1), .RST_N(1'b1), .EN_N(1'b1));

	// evaluate, then precharge
	initial begin
		#5 PCLK = 1'b1;
		#5 A0 = 1'b1;
		start = $realtime;
		@(posedge Y) $display("A0 to Y rise %.3f ns", $realtime - start);
		#5 PCLK = 1'b0;
		start = $realtime;
		@(negedge Y) $display("PCLK to Y fall %.3f ns", $realtime - start);
		$finish;
	end

	// stop a bench that never sees Y move
	initial #100 begin
		$display("timeout");
		$finish;
	end

endmodule
