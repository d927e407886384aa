module flop (Q, CLK, D);
	output Q;
	input CLK, D;
	specify
	endspecify
endmodule
