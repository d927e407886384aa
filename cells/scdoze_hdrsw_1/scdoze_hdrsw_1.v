// PMOS header switch from VDDAO to VDD. SLEEP at 1 turns it off; SLEEP_OUT
// repeats SLEEP for the next switch of the chain. The supplies are not
// modelled here; the Liberty's switch_function, SLEEP, is the condition
// under which the switch cuts VDD.

`timescale 1ns/10ps

`celldefine
module scdoze_hdrsw_1 (SLEEP_OUT, SLEEP);

	output SLEEP_OUT;
	input SLEEP;

	// FUNCTION
	buf (SLEEP_OUT, SLEEP);

endmodule
`endcelldefine
