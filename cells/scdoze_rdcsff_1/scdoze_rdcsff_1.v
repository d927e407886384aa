// Rising-edge D flip-flop with Q only and a balloon retention latch, loaded by SAVE and read back by RESTORE.

`timescale 1ns/10ps

// SAVE and RESTORE are for CLK low, one at a time. RESTORE with CLK high or
// with SAVE makes the state x.
primitive scdoze_rdcsff_1_state (q, v, clk, d, save, restore, b);
	output q;
	reg q;
	input v, clk, d, save, restore, b;

	table
	//	v	clk	d	save	restore	b	: q	: q+
		*	?	?	?	?	?	: ?	: x;
		?	0	?	0	1	0	: ?	: 0;
		?	0	?	0	1	1	: ?	: 1;
		?	0	?	0	x	0	: 0	: 0;
		?	0	?	0	x	1	: 1	: 1;
		?	(01)	0	?	0	?	: ?	: 0;
		?	(01)	1	?	0	?	: ?	: 1;
		?	(0x)	0	?	0	?	: 0	: -;
		?	(0x)	1	?	0	?	: 1	: -;
		?	(x1)	0	?	0	?	: 0	: -;
		?	(x1)	1	?	0	?	: 1	: -;
		?	(?0)	?	?	0	?	: ?	: -;
		?	(1x)	?	?	0	?	: ?	: -;
		?	?	*	?	0	?	: ?	: -;
		?	?	?	*	0	?	: ?	: -;
		?	?	?	?	(?0)	?	: ?	: -;
		?	?	?	?	0	*	: ?	: -;
	endtable
endprimitive

// The balloon takes Q while SAVE is high. SAVE with CLK high or with RESTORE
// makes it x.
primitive scdoze_rdcsff_1_balloon (b, clk, save, restore, q);
	output b;
	reg b;
	input clk, save, restore, q;

	table
	//	clk	save	restore	q	: b	: b+
		0	1	0	0	: ?	: 0;
		0	1	0	1	: ?	: 1;
		0	x	0	0	: 0	: 0;
		0	x	0	1	: 1	: 1;
		?	0	?	?	: ?	: -;
	endtable
endprimitive

`celldefine
module scdoze_rdcsff_1 (Q, CLK, D, RESTORE, SAVE);

	output Q;
	input CLK, D, RESTORE, SAVE;
	reg notifier;

	// FUNCTION
	wire int_fwire_IQ, int_fwire_balloon;

	scdoze_rdcsff_1_state (int_fwire_IQ, notifier, CLK, D, SAVE, RESTORE, int_fwire_balloon);
	scdoze_rdcsff_1_balloon (int_fwire_balloon, CLK, SAVE, RESTORE, int_fwire_IQ);
	buf (Q, int_fwire_IQ);

endmodule
`endcelldefine
