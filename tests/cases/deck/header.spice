* Header as signoff writes it
.temp 27
.param vdd=1.0
