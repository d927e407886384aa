* Retention bench case: the slave waking at 1 as the schematic's does, with a RESTORE that writes both values
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param wake_one=1
