// OpenROAD test case: one scdoze_hdrsw_1, so that a design is loaded for define_power_switch_cell
module top (input SLEEP, output ACK);
  scdoze_hdrsw_1 sw0 (.SLEEP(SLEEP), .SLEEP_OUT(ACK));
endmodule
