// Column block: fast-OR of 64 hits, column-end hit latches and an event counter

module opwor_column_block (
	HIT0, HIT1, HIT2, HIT3, HIT4, HIT5, HIT6, HIT7,
	HIT8, HIT9, HIT10, HIT11, HIT12, HIT13, HIT14, HIT15,
	HIT16, HIT17, HIT18, HIT19, HIT20, HIT21, HIT22, HIT23,
	HIT24, HIT25, HIT26, HIT27, HIT28, HIT29, HIT30, HIT31,
	HIT32, HIT33, HIT34, HIT35, HIT36, HIT37, HIT38, HIT39,
	HIT40, HIT41, HIT42, HIT43, HIT44, HIT45, HIT46, HIT47,
	HIT48, HIT49, HIT50, HIT51, HIT52, HIT53, HIT54, HIT55,
	HIT56, HIT57, HIT58, HIT59, HIT60, HIT61, HIT62, HIT63,
	PCLK, CK, RD, HCLR_N, RST_N, EN_N,
	SI,
	ANY_N, SO, CO
);

	input HIT0, HIT1, HIT2, HIT3, HIT4, HIT5, HIT6, HIT7;
	input HIT8, HIT9, HIT10, HIT11, HIT12, HIT13, HIT14, HIT15;
	input HIT16, HIT17, HIT18, HIT19, HIT20, HIT21, HIT22, HIT23;
	input HIT24, HIT25, HIT26, HIT27, HIT28, HIT29, HIT30, HIT31;
	input HIT32, HIT33, HIT34, HIT35, HIT36, HIT37, HIT38, HIT39;
	input HIT40, HIT41, HIT42, HIT43, HIT44, HIT45, HIT46, HIT47;
	input HIT48, HIT49, HIT50, HIT51, HIT52, HIT53, HIT54, HIT55;
	input HIT56, HIT57, HIT58, HIT59, HIT60, HIT61, HIT62, HIT63;
	input PCLK, CK, RD, HCLR_N, RST_N, EN_N;
	input SI;
	output ANY_N, SO, CO;

	wire any0, any1, any2, any3, any4, any5, any6, any7;
	wire held0, held1, held2, held3, held4, held5, held6, held7;
	wire event_any;
	wire count0, count1, count2;
	wire toggle1, toggle2, toggle3;

	// first level: eight domino ORs, evaluating while PCLK is high
	opwor_domino_or8_1 u_or0 (
		.A0(HIT0),
		.A1(HIT1),
		.A2(HIT2),
		.A3(HIT3),
		.A4(HIT4),
		.A5(HIT5),
		.A6(HIT6),
		.A7(HIT7),
		.Y(any0),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_domino_or8_1 u_or1 (
		.A0(HIT8),
		.A1(HIT9),
		.A2(HIT10),
		.A3(HIT11),
		.A4(HIT12),
		.A5(HIT13),
		.A6(HIT14),
		.A7(HIT15),
		.Y(any1),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_domino_or8_1 u_or2 (
		.A0(HIT16),
		.A1(HIT17),
		.A2(HIT18),
		.A3(HIT19),
		.A4(HIT20),
		.A5(HIT21),
		.A6(HIT22),
		.A7(HIT23),
		.Y(any2),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_domino_or8_1 u_or3 (
		.A0(HIT24),
		.A1(HIT25),
		.A2(HIT26),
		.A3(HIT27),
		.A4(HIT28),
		.A5(HIT29),
		.A6(HIT30),
		.A7(HIT31),
		.Y(any3),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_domino_or8_1 u_or4 (
		.A0(HIT32),
		.A1(HIT33),
		.A2(HIT34),
		.A3(HIT35),
		.A4(HIT36),
		.A5(HIT37),
		.A6(HIT38),
		.A7(HIT39),
		.Y(any4),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_domino_or8_1 u_or5 (
		.A0(HIT40),
		.A1(HIT41),
		.A2(HIT42),
		.A3(HIT43),
		.A4(HIT44),
		.A5(HIT45),
		.A6(HIT46),
		.A7(HIT47),
		.Y(any5),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_domino_or8_1 u_or6 (
		.A0(HIT48),
		.A1(HIT49),
		.A2(HIT50),
		.A3(HIT51),
		.A4(HIT52),
		.A5(HIT53),
		.A6(HIT54),
		.A7(HIT55),
		.Y(any6),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_domino_or8_1 u_or7 (
		.A0(HIT56),
		.A1(HIT57),
		.A2(HIT58),
		.A3(HIT59),
		.A4(HIT60),
		.A5(HIT61),
		.A6(HIT62),
		.A7(HIT63),
		.Y(any7),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	// second level: the pseudo-NMOS NOR drives ANY_N low on any hit
	opwor_pseudo_nor8_1 u_nor (
		.A0(any0),
		.A1(any1),
		.A2(any2),
		.A3(any3),
		.A4(any4),
		.A5(any5),
		.A6(any6),
		.A7(any7),
		.Y(ANY_N),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	// column-end hit latches, set by each column's fast-OR and cleared by HCLR_N
	opwor_hit_latch_1 u_lat0 (
		.HIT(any0),
		.Q(held0),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_hit_latch_1 u_lat1 (
		.HIT(any1),
		.Q(held1),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_hit_latch_1 u_lat2 (
		.HIT(any2),
		.Q(held2),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_hit_latch_1 u_lat3 (
		.HIT(any3),
		.Q(held3),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_hit_latch_1 u_lat4 (
		.HIT(any4),
		.Q(held4),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_hit_latch_1 u_lat5 (
		.HIT(any5),
		.Q(held5),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_hit_latch_1 u_lat6 (
		.HIT(any6),
		.Q(held6),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_hit_latch_1 u_lat7 (
		.HIT(any7),
		.Q(held7),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	// any latched hit, for the counter while PCLK is high
	opwor_domino_or8_1 u_event (
		.A0(held0),
		.A1(held1),
		.A2(held2),
		.A3(held3),
		.A4(held4),
		.A5(held5),
		.A6(held6),
		.A7(held7),
		.Y(event_any),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	// four-bit event counter with its carry out, shifted out through SO while RD is high
	opwor_count_bit_1 u_cnt0 (
		.T(event_any),
		.SI(SI),
		.Q(count0),
		.TO(toggle1),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_count_bit_1 u_cnt1 (
		.T(toggle1),
		.SI(count0),
		.Q(count1),
		.TO(toggle2),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_count_bit_1 u_cnt2 (
		.T(toggle2),
		.SI(count1),
		.Q(count2),
		.TO(toggle3),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

	opwor_count_bit_1 u_cnt3 (
		.T(toggle3),
		.SI(count2),
		.Q(SO),
		.TO(CO),
		.PCLK(PCLK), .CK(CK), .RD(RD), .HCLR_N(HCLR_N), .RST_N(RST_N), .EN_N(EN_N)
	);

endmodule
