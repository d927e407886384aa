* Retention bench case: a balloon that SAVE always writes to 0, so the 1 is lost
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param kept=0 stuck=0
