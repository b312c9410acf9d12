* ideal loop cases need no models
.temp 27
.param vdd=2.0
