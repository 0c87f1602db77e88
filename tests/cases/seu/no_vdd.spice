* tt header whose core supply is commented out, with a parameter for another rail
.temp 25
* .param vdd=1.2
.param vdd_io=3.3
