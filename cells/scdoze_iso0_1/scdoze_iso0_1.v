// Isolation clamp to 0 on the always-on supply, X = A & !ISO.

`timescale 1ns/10ps

`celldefine
module scdoze_iso0_1 (X, A, ISO);

	output X;
	input A, ISO;

	// FUNCTION
	wire int_fwire_isob;

	not (int_fwire_isob, ISO);
	and (X, A, int_fwire_isob);

endmodule
`endcelldefine
