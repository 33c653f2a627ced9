* fa_qr_1: mixed-swing full adder (QuadRail (3,2) counter)
*
* Written by hand from the circuit, never extracted from the layout.
* A, B and CIN arrive with the inner swing, Vs2 to Vd2. The mirror stage runs
* between Vd1 and Vs1 and restores: cob and sb swing the full Vs1 to Vd1.
* Each output buffer runs between Vd2 and Vs2, so COUT and SUM swing Vs2 to Vd2.
*
* node    swing      role
* A B CIN Vs2..Vd2   inputs, gates of the mirror stage
* cob     Vs1..Vd1   inverted carry, logic stage output
* sb      Vs1..Vd1   inverted sum, logic stage output
* n1 n2   Vs1..Vd1   carry pull-down stack (partly at Vs1 + Vt when off)
* m1 m2 m3 Vs1..Vd1  sum pull-down stack
* p1 p2   Vs1..Vd1   carry pull-up stack
* q1 q2 q3 Vs1..Vd1  sum pull-up stack
* COUT    Vs2..Vd2   buffered carry
* SUM     Vs2..Vd2   buffered sum

.subckt fa_qr_1 A B CIN COUT SUM Vd1 Vs1 Vd2 Vs2

* carry pull-down: cob low for A.B or CIN.(A+B)
XMN1 n2 B Vs1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN2 Vs1 A n2 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN3 n2 CIN cob Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 cob B n1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 n1 A Vs1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* sum pull-down: sb low for A.B.CIN or cob.(A+B+CIN)
XMN6 Vs1 A m1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN7 m1 B m2 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN8 m2 CIN sb Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN9 sb cob m3 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN10 m3 A Vs1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN11 Vs1 B m3 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN12 m3 CIN Vs1 Vs1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* carry pull-up, the mirror of the pull-down
XMP1 p2 B Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP2 Vd1 A p2 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP3 p2 CIN cob Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP4 cob B p1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP5 p1 A Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15

* sum pull-up
XMP6 Vd1 A q1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP7 q1 B q2 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP8 q2 CIN sb Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP9 sb cob q3 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP10 q3 A Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP11 Vd1 B q3 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15
XMP12 q3 CIN Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15

* output buffers between the inner rails; the PMOS sit in the Vd2 well
* Each buffer device is two fingers, 1.0 um of NMOS and 1.3 um of PMOS in all,
* the widths of the tt window search (doc/inner_rails.rst).
XMN13 Vs2 cob COUT Vs1 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN14 COUT cob Vs2 Vs1 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN15 Vs2 sb SUM Vs1 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMN16 SUM sb Vs2 Vs1 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
XMP13 Vd2 cob COUT Vd2 sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP14 COUT cob Vd2 Vd2 sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP15 Vd2 sb SUM Vd2 sky130_fd_pr__pfet_01v8 w=0.65 l=0.15
XMP16 SUM sb Vd2 Vd2 sky130_fd_pr__pfet_01v8 w=0.65 l=0.15

.ends
