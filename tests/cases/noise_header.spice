* header of a noise test
.temp 125
.param vdd=1.14
.param coil_q=10
.include "noise_coil.spice"
