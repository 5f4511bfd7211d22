* no kit models
.temp 125
.param vdd=1.8
