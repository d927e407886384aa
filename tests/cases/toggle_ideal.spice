* Toggle bench cases: ideal elements only, no device models
.temp 25
