* Retention bench case: a balloon that SAVE always writes to 1, so the 0 is lost
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param kept=0 stuck=1
