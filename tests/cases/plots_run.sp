* run at tt, 1.20 V, 27 C
.option seed=1
.temp 27
.param vdd=1.2
.param vref=0.3
.include cells.spice
.end
