* Corner header for the dVBE tests
.temp 27
.param vdd=1.8
