// ----------------------------------------------------------------------------
// case_div2_1.v: model without a specify block for test_verilog.py
// ----------------------------------------------------------------------------

`timescale 1ns/10ps
`celldefine
module case_div2_1 (CLK, Q);

	input  CLK;
	output Q;

	reg    state;

	initial state = 1'b0;

	always @(posedge CLK)
		state <= ~state;

	buf (Q, state);

endmodule
`endcelldefine
