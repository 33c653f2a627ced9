Input noise margins and output levels of the level restorer lsr_1
* The runner writes corner.spice (.lib, .temp and the parameters vdd, vs2 and
* vd2) and dut.spice (the cell's netlist and the instance Xdut).
.include corner.spice
.include dut.spice
.csparam supply={vdd} low={vs2} high={vd2}

* rails from ideal sources
Vd1 vd1 0 {vdd}
Vs1 vs1 0 0
Vd2 vd2 0 {vd2}
Vs2 vs2 0 {vs2}
VA a 0 0

.control
set num_threads=1
let swing = high - low

* input transfer and its unity-gain points
dc VA 0 $&supply 1m
set transfer = $curplot
let gain = deriv(v(xdut.an))
meas dc vil when gain=-1 cross=1
meas dc vih when gain=-1 cross=last
let noise_margin_low_pct = (vil - low) / swing * 100
let noise_margin_high_pct = (high - vih) / swing * 100
let noise_margin_pct = min(noise_margin_low_pct, noise_margin_high_pct)
print noise_margin_low_pct noise_margin_high_pct noise_margin_pct

* Solve again 5 mV either side of each point and take the slope across, so
* a bad derivative on the sweep's grid cannot set the margin unnoticed. The
* runner holds both slopes within -1.3 to -0.7.
let below = vil - 5m
let above = vil + 5m
dc VA $&below $&above 10m
let count = length(v(a))
let gain_at_vil = (v(xdut.an)[count - 1] - v(xdut.an)[0]) / (v(a)[count - 1] - v(a)[0])
print gain_at_vil

* back to the transfer's plot, which holds vih
setplot $transfer
let below = vih - 5m
let above = vih + 5m
dc VA $&below $&above 10m
let count = length(v(a))
let gain_at_vih = (v(xdut.an)[count - 1] - v(xdut.an)[0]) / (v(a)[count - 1] - v(a)[0])
print gain_at_vih

* output levels with A on each inner rail
alter VA dc = $&low
op
let y_low_pct = 100 * v(y) / supply
print y_low_pct
alter VA dc = $&high
op
let y_high_pct = 100 * (supply - v(y)) / supply
print y_high_pct
.endc
.end
