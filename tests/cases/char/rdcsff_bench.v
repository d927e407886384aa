// Save, restore and the x cases of scdoze_rdcsff_1, for the specify tests.

`timescale 1ns/10ps

module rdcsff_bench;

	reg CLK = 0, D = 0, SAVE = 0, RESTORE = 0;
	wire Q;

	scdoze_rdcsff_1 dut (.Q(Q), .CLK(CLK), .D(D), .RESTORE(RESTORE), .SAVE(SAVE));

	task clock_in(input value);
		begin
			D = value;
			#10 CLK = 1;
			#10 CLK = 0;
			#10;
		end
	endtask

	task pulse_save;
		begin
			SAVE = 1;
			#10 SAVE = 0;
			#10;
		end
	endtask

	task pulse_restore;
		begin
			RESTORE = 1;
			#10 RESTORE = 0;
			#10;
		end
	endtask

	initial begin
		clock_in(1);
		$write("%b", Q);
		pulse_save;
		$write("%b", Q);
		clock_in(0);
		$write("%b", Q);
		pulse_restore;
		$write("%b", Q);
		clock_in(0);
		pulse_save;
		clock_in(1);
		pulse_restore;
		$write("%b", Q);
		SAVE = 1;
		RESTORE = 1;
		#10 $write("%b", Q);
		SAVE = 0;
		RESTORE = 0;
		clock_in(1);
		pulse_save;
		CLK = 1;
		#10 RESTORE = 1;
		#10 $write("%b\n", Q);
		$finish;
	end

endmodule
