// ----------------------------------------------------------------------------
// pexdiv_tspc_div2_1.v: functional model of the TSPC divide-by-2
// ----------------------------------------------------------------------------
// The cell has no reset. The model starts in the state that signoff/pexdiv.toml
// names for power-up (internal node S high, so Q low), which is on the count
// cycle; silicon may start in either state.

`timescale 1ns/10ps
`celldefine
module pexdiv_tspc_div2_1 (CLK, Q);

	input  CLK;
	output Q;

	reg    state;

	// power-up state
	initial state = 1'b0;

	// toggle on every rising clock edge
	always @(posedge CLK)
		state <= ~state;

	buf (Q, state);

	// Path delays and clock limits: written by pexdiv/verilog.py
	// from the typical Liberty; regenerate, do not edit
	specify
		(CLK => Q) = (0.135, 0.186);
		$width(posedge CLK, 0.083);
		$width(negedge CLK, 0.083);
		$period(posedge CLK, 0.948);
	endspecify

endmodule
`endcelldefine
