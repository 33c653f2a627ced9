Drive current per um of the four device kinds against gate drive
* The runner writes corner.spice: .lib, .temp and the parameter vdd.
.include corner.spice

* x is the gate drive |Vgs|; every drain sits vdd away from its source
Vx x 0 0

* logic pfet_01v8_hvt and buffer pfet_01v8: source and body at vdd, gate at vdd - x
Blow gate_low 0 v = vdd - v(x)
Vlogic_p logic_p 0 {vdd}
Xlogic_p 0 gate_low logic_p logic_p sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Vbuffer_p buffer_p 0 {vdd}
Xbuffer_p 0 gate_low buffer_p buffer_p sky130_fd_pr__pfet_01v8 w=1 l=0.15

* nfet_01v8, the same device in the logic stage and the buffers
Vn n_drain 0 {vdd}
Xn n_drain x 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

.csparam supply={vdd}

.control
set num_threads=1
dc Vx 0 $&supply 1m
let logic_pfet = -1e6 * i(Vlogic_p)
let buffer_pfet = -1e6 * i(Vbuffer_p)
let nfet = -1e6 * i(Vn)
set wr_singlescale
set wr_vecnames
wrdata curves.txt logic_pfet buffer_pfet nfet
quit 0
.endc
.end
