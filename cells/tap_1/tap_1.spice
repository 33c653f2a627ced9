* tap_1: well and substrate tie, one site wide
*
* Written by hand. It holds no devices: an n-tap ties the logic well to Vd1,
* an n-tap ties the buffer well to Vd2 and a p-tap ties the substrate to Vs1.
* Vs2 only passes through on its strap.

.subckt tap_1 Vd1 Vs1 Vd2 Vs2
.ends
