Two arcs, the input capacitance of A and the static power of fa_qr_1, measured on their own
* The second deck beside the corner-delay bench (test.sh). The folder holds
* final.spice (models, .temp, vdd, vs2, vd2) and fa_qr_1.spice. One cell with
* 10 fF on each output and ideal rails; A rises at 10 ns and falls at 20 ns
* with B and CIN low, as in the first two steps of the bench's walk. Where
* the bench reads its arcs from a vector walk and interpolates crossings
* itself, this deck uses meas with trig and targ.
.include final.spice
.include fa_qr_1.spice
.option reltol=1e-4
.csparam low={vs2} high={vd2} supply={vdd}

Vd1 vd1 0 {vdd}
Vs1 vs1 0 0
Vd2 vd2 0 {vd2}
Vs2 vs2 0 {vs2}
VA a 0 dc {vs2} pwl(0 {vs2} 10n {vs2} 10.1n {vd2} 20n {vd2} 20.1n {vs2})
VB b 0 dc {vs2}
VCIN cin 0 dc {vs2}
Xdut a b cin cout sum vd1 vs1 vd2 vs2 fa_qr_1
Ccout cout 0 10f
Csum sum 0 10f

.control
set num_threads=1
let mid = (low + high) / 2
tran 10p 30n
meas tran rise_s trig v(a) val=$&mid rise=1 targ v(sum) val=$&mid rise=1
meas tran fall_s trig v(a) val=$&mid fall=1 targ v(sum) val=$&mid fall=1
meas tran qrise integ i(VA) from=10n to=20n
meas tran qfall integ i(VA) from=20n to=30n
let ps = rise_s * 1e12
echo a_rise_sum_rise_ps = $&ps
let ps = fall_s * 1e12
echo a_fall_sum_fall_ps = $&ps
let ff = 1e15 * (abs(qrise) + abs(qfall)) / 2 / (high - low)
echo cap_a_ff = $&ff

* static power over the eight vectors
set total = 0
foreach levela $&low $&high
  foreach levelb $&low $&high
    foreach levelc $&low $&high
      alter VA dc = $levela
      alter VB dc = $levelb
      alter VCIN dc = $levelc
      op
      let sum = $total + supply * (-i(Vd1) - i(Vd2)) / 8
      set total = "$&sum"
    end
  end
end
let nw = 1e9 * $total
echo static_nw = $&nw
quit 0
.endc
.end
