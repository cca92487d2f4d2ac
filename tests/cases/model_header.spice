* corner header for a test
.temp 125
.param vdd=1.71
