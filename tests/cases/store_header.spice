* corner header for the deck store's tests
.temp 27
.param vdd=1.8
