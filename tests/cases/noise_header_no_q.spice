* header of a noise test without the coil's Q
.temp 27
.param vdd=1.2
.include "noise_coil.spice"
