* tt, as the rails bench writes it
.lib /nowhere/sky130.lib.spice tt
.temp 25
.param vdd=1.8
.param vs2=0.25 vd2=1.55
