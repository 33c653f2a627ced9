* fa_qr_1 with parametrised widths, CIN's device nearest the output in each series stack

.subckt fa_qr_1 A B CIN COUT SUM Vd1 Vs1 Vd2 Vs2

* carry pull-down
XMN1 n2 B Vs1 Vs1 sky130_fd_pr__nfet_01v8 w={wn} m={mn} l=0.15
XMN2 Vs1 A n2 Vs1 sky130_fd_pr__nfet_01v8 w={wn} m={mn} l=0.15
XMN3 n2 CIN cob Vs1 sky130_fd_pr__nfet_01v8 w={wn} m={mn} l=0.15
XMN4 cob B n1 Vs1 sky130_fd_pr__nfet_01v8 w={wn} m={mn} l=0.15
XMN5 n1 A Vs1 Vs1 sky130_fd_pr__nfet_01v8 w={wn} m={mn} l=0.15

* sum pull-down
XMN6 Vs1 A m1 Vs1 sky130_fd_pr__nfet_01v8 w={wn} m={mn} l=0.15
XMN7 m1 B m2 Vs1 sky130_fd_pr__nfet_01v8 w={wn} m={mn} l=0.15
XMN8 m2 CIN sb Vs1 sky130_fd_pr__nfet_01v8 w={wn} m={mn} l=0.15
XMN9 sb cob m3 Vs1 sky130_fd_pr__nfet_01v8 w={wn} m={mn} l=0.15
XMN10 m3 A Vs1 Vs1 sky130_fd_pr__nfet_01v8 w={wn} m={mn} l=0.15
XMN11 Vs1 B m3 Vs1 sky130_fd_pr__nfet_01v8 w={wn} m={mn} l=0.15
XMN12 m3 CIN Vs1 Vs1 sky130_fd_pr__nfet_01v8 w={wn} m={mn} l=0.15

* carry pull-up
XMP1 p2 B Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w={wp} m={mp} l=0.15
XMP2 Vd1 A p2 Vd1 sky130_fd_pr__pfet_01v8_hvt w={wp} m={mp} l=0.15
XMP3 p2 CIN cob Vd1 sky130_fd_pr__pfet_01v8_hvt w={wp} m={mp} l=0.15
XMP4 cob B p1 Vd1 sky130_fd_pr__pfet_01v8_hvt w={wp} m={mp} l=0.15
XMP5 p1 A Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w={wp} m={mp} l=0.15

* sum pull-up
XMP6 Vd1 A q1 Vd1 sky130_fd_pr__pfet_01v8_hvt w={wp} m={mp} l=0.15
XMP7 q1 B q2 Vd1 sky130_fd_pr__pfet_01v8_hvt w={wp} m={mp} l=0.15
XMP8 q2 CIN sb Vd1 sky130_fd_pr__pfet_01v8_hvt w={wp} m={mp} l=0.15
XMP9 sb cob q3 Vd1 sky130_fd_pr__pfet_01v8_hvt w={wp} m={mp} l=0.15
XMP10 q3 A Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w={wp} m={mp} l=0.15
XMP11 Vd1 B q3 Vd1 sky130_fd_pr__pfet_01v8_hvt w={wp} m={mp} l=0.15
XMP12 q3 CIN Vd1 Vd1 sky130_fd_pr__pfet_01v8_hvt w={wp} m={mp} l=0.15

* output buffers on the inner rails
XMN13 COUT cob Vs2 Vs1 sky130_fd_pr__nfet_01v8 w={wbn} l=0.15
XMN14 Vs2 sb SUM Vs1 sky130_fd_pr__nfet_01v8 w={wbn} l=0.15
XMP13 COUT cob Vd2 Vd2 sky130_fd_pr__pfet_01v8 w={wbp} l=0.15
XMP14 Vd2 sb SUM Vd2 sky130_fd_pr__pfet_01v8 w={wbp} l=0.15

.ends
