* Corner header for the trim search tests
.temp 27
.param vdd=1.8
.param trim=0
