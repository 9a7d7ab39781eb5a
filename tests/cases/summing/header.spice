* ideal elements only
.param vdd=1.8
