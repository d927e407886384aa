* Retention bench case: a RESTORE that writes only a 0, with the slave waking at 0, so the 1 is lost
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param restore_one=0
