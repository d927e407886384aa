* Retention bench case: ideal cells, with a kit flop whose slave nets are not net5 and net2
.include retention_ideal.spice
.include retention_kit_renamed_cell.spice
