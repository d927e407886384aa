* Retention bench case: 150.5 pA from VDDAO in deep standby against 500 pA, a ratio of 0.301
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param ao_one=150.5p ao_zero=150.5p
