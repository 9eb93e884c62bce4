* tt
.param MC_MM_SWITCH=0
.include /nokit/models_fet.spice
.lib /nokit/sky130.lib.spice tt
.option seed=1
.temp 27
.param vdd=1.8
.param vddq=0.6
