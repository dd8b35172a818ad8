// Cadmux 7-track cells, hand-written functional models
`timescale 1ns/1ps

`celldefine
module INV_X1 (A, Y);
	input A;
	output Y;

	not (Y, A);
endmodule
`endcelldefine

`celldefine
module EINV_X1 (A, EN_N, Y);
	input A, EN_N;
	output Y;

	notif0 (Y, A, EN_N);
endmodule
`endcelldefine

`celldefine
module MUX2_X1 (A0, A1, S, Y);
	input A0, A1, S;
	output Y;

	assign Y = S ? A1 : A0;
endmodule
`endcelldefine

// Two latches stand in for one process on both edges of CLK, which Yosys
// refuses. As in the schematic, the lower latch is open while CLK = 0 and
// drives Q while CLK = 1, and the upper latch the other way round.
`celldefine
module DETFF_X1 (D, CLK, Q);
	input D, CLK;
	output Q;
	reg lower, upper;

	always @(CLK or D)
		if (CLK == 1'b0)
			lower <= D;

	always @(CLK or D)
		if (CLK == 1'b1)
			upper <= D;

	assign Q = CLK ? lower : upper;
endmodule
`endcelldefine

// Physical cells with no logic, so that netlists with them simulate
`celldefine
module TAP ();
endmodule
`endcelldefine

`celldefine
module FILL1 ();
endmodule
`endcelldefine

`celldefine
module FILL2 ();
endmodule
`endcelldefine
