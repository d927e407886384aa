* Retention bench case: a RESTORE that writes only a 0, with the slave waking at 1 as the schematic's does, so the 1 is lost
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param restore_one=0 wake_one=1
