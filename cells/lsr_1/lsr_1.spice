* lsr_1: level restorer, inner swing in, full swing out
*
* Written by hand, never extracted from the layout.
* A arrives with the inner swing, Vs2 to Vd2. The input inverter runs between
* Vd1 and Vs1 with the logic stage's sizes of fa_qr_1 (0.75 um hvt PMOS,
* 0.42 um NMOS), so both of its devices are partly on at either level and its
* output an already swings the full Vs1 to Vd1. The second inverter sees a
* full-swing input and drives Y.
*
* node  swing      role
* A     Vs2..Vd2   input
* an    Vs1..Vd1   restored, inverted
* Y     Vs1..Vd1   output
*
* Vd2 and Vs2 only pass through on their straps, and the buffer well is empty.

.subckt lsr_1 A Y Vd1 Vs1 Vd2 Vs2

* input inverter, reduced-swing gate
XMN1 an A Vs1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 an A Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15

* output inverter
XMN2 Vs1 an Y Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 Vd1 an Y Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15

.ends
