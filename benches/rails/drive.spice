Drive currents of single devices at one pair of inner rails
* corner.spice holds the .lib line, .temp and the parameters vdd, vs2 and vd2.
* Each device is 1 um wide at L = 0.15 um with |Vds| = vdd, as in the rails bench.
.include corner.spice

Vsupply supply 0 {vdd}
Vlogic_pfet_gate glp 0 {vs2}
Vlogic_nfet_gate gln 0 {vd2}
Vbuffer_pfet_gate gbp 0 {vdd - vd2}
Vbuffer_nfet_gate gbn 0 {vdd - vs2}
Vlogic_pfet dlp 0 0
Vlogic_nfet dln 0 {vdd}
Vbuffer_pfet dbp 0 0
Vbuffer_nfet dbn 0 {vdd}
XLP dlp glp supply supply sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XLN dln gln 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XBP dbp gbp supply supply sky130_fd_pr__pfet_01v8 w=1 l=0.15
XBN dbn gbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

.control
op
let logic_pfet = 1e6 * i(vlogic_pfet)
let logic_nfet = -1e6 * i(vlogic_nfet)
let buffer_pfet = 1e6 * i(vbuffer_pfet)
let buffer_nfet = -1e6 * i(vbuffer_nfet)
echo "logic_pfet_ua = $&logic_pfet"
echo "logic_nfet_ua = $&logic_nfet"
echo "buffer_pfet_ua = $&buffer_pfet"
echo "buffer_nfet_ua = $&buffer_nfet"
quit
.endc
.end
