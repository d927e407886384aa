// Rising-edge D flip-flop with Q only, the dual change-sensing flip-flop of scdoze.

`timescale 1ns/10ps

primitive scdoze_dcsff_1_state (q, v, clk, d);
	output q;
	reg q;
	input v, clk, d;

	table
	//	v	clk	d	: q	: q+
		*	?	?	: ?	: x;
		?	(01)	0	: ?	: 0;
		?	(01)	1	: ?	: 1;
		?	(0x)	0	: 0	: -;
		?	(0x)	1	: 1	: -;
		?	(x1)	0	: 0	: -;
		?	(x1)	1	: 1	: -;
		?	(?0)	?	: ?	: -;
		?	(1x)	?	: ?	: -;
		?	?	*	: ?	: -;
	endtable
endprimitive

`celldefine
module scdoze_dcsff_1 (Q, CLK, D);

	output Q;
	input CLK, D;
	reg notifier;

	// FUNCTION
	wire int_fwire_IQ;

	scdoze_dcsff_1_state (int_fwire_IQ, notifier, CLK, D);
	buf (Q, int_fwire_IQ);

endmodule
`endcelldefine
