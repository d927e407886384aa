* Retention bench case: a balloon node with 100 kohm to VSS, which loses the value that the standby copy starts with
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param b_leak=1e5
