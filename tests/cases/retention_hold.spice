* Retention bench case: ideal cells that hold both values, with the slave at 0 V while VDD is off and 100 pA of standby against 500 pA
.include retention_ideal.spice
.include retention_ideal_kit.spice
