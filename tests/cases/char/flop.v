// A flop for the specify tests.

`timescale 1ns/10ps

`celldefine
module flop (Q, CLK, D);

	output Q;
	input CLK, D;
	reg notifier;

endmodule
`endcelldefine
