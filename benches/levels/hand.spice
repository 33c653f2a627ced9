Hand check of a ratioed level: lsr_1's node an with A at vd2
* The caller writes corner.spice (.lib, .temp and the parameters vdd, vs2 and
* vd2) and copies lsr_1.spice beside this deck.
*
* With A at vd2 the input inverter's 0.42 um nfet_01v8 is on with Vgs = vd2
* and its 0.75 um pfet_01v8_hvt is partly on with |Vgs| = vdd - vd2. an sits
* just above Vs1, where the pfet sees |Vds| of about vdd and the nfet works as
* a resistor, so by hand
*     v(an) = Ip(|Vgs| = vdd - vd2, |Vds| = vdd) / gn
*     gn    = In(Vgs = vd2, Vds = 1 mV) / 1 mV
* from one operating point of each device alone.
.include corner.spice
.include lsr_1.spice
.csparam small=1m

* the nfet alone: Vgs = vd2, Vds = 1 mV
Vng ng 0 {vd2}
Vnd nd 0 1m
XMN nd ng 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* the pfet alone: source at vdd, gate at vd2, drain at 0
Vps ps 0 {vdd}
Vpg pg 0 {vd2}
Vpd pd 0 0
XMP pd pg ps ps sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15

* the cell itself, for the simulated level
Vd1 vd1 0 {vdd}
Vs1 vs1 0 0
Vd2 vd2 0 {vd2}
Vs2 vs2 0 {vs2}
VA a 0 {vd2}
Xdut a y vd1 vs1 vd2 vs2 lsr_1

.control
op
* the nfet's drain current leaves Vnd, the pfet's enters Vpd
let nfet_ua = -i(vnd) * 1e6
let pfet_na = i(vpd) * 1e9
let nfet_gn_us = nfet_ua / small
let hand_an_uv = pfet_na / nfet_gn_us * 1e3
let sim_an_uv = v(xdut.an) * 1e6
let hand_over_sim = hand_an_uv / sim_an_uv
print nfet_ua pfet_na nfet_gn_us hand_an_uv sim_an_uv hand_over_sim
.endc
.end
