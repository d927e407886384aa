* Retention bench case: 149.5 pA from VDDAO in deep standby against 500 pA, a ratio of 0.299
.include retention_ideal.spice
.include retention_ideal_kit.spice
.param ao_one=149.5p ao_zero=149.5p
