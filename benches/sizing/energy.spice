Energy and static power of a full adder over a fixed input sequence
* The runner writes corner.spice (.lib, .temp and the parameters vdd, vs2,
* vd2, cload, operations and period), dut.spice (as for arcs.spice) and
* stimulus.spice (VA, VB and VCIN, each with a dc value for the static runs).
.include corner.spice
.include dut.spice
.include stimulus.spice
.param edge=100p
.csparam low={vs2} high={vd2} supply={vdd} operations={operations} period={period}

* rails of the cell under test from ideal sources
Vd1 vd1 0 {vdd}
Vs1 vs1 0 0
Vd2 vd2 0 {vd2}
Vs2 vs2 0 {vs2}

.control
set num_threads=1
set lowlevel = "$&low"
set highlevel = "$&high"

* static power, one operating point per input vector
* Every op makes a new plot, so the sums travel as variables.
set staticsr = 0
set staticideal = 0
foreach levela $lowlevel $highlevel
  foreach levelb $lowlevel $highlevel
    foreach levelc $lowlevel $highlevel
      alter VA dc = $levela
      alter VB dc = $levelb
      alter VCIN dc = $levelc
      op
      let sr = $staticsr + supply * (-i(Vd1) - i(Vd2)) / 8
      let ideal = $staticideal + (-supply * i(Vd1) - high * i(Vd2) - low * i(Vs2)) / 8
      set staticsr = "$&sr"
      set staticideal = "$&ideal"
    end
  end
end

* one operation a period, the first a period after the start at 000
* ngspice takes tstep as the largest step too. 100 ps gave energies within
* 0.4% of a 10 ps run in a third of the time.
let stop = (operations + 1) * period
let tstep = period / 100
tran $&tstep $&stop

* tran makes a new plot, so the window is set again
let begin = period
let stop = (operations + 1) * period
let last = time[length(time) - 1]
echo window_end_s = $&last
meas tran qd1 integ i(Vd1) from=$&begin to=$&stop
meas tran qs1 integ i(Vs1) from=$&begin to=$&stop
meas tran qd2 integ i(Vd2) from=$&begin to=$&stop
meas tran qs2 integ i(Vs2) from=$&begin to=$&stop

* charge drawn from each rail; negative where the rail takes charge back
let charge = -1e15 * qd1
echo charge_vd1_fc = $&charge
let charge = -1e15 * qs1
echo charge_vs1_fc = $&charge
let charge = -1e15 * qd2
echo charge_vd2_fc = $&charge
let charge = -1e15 * qs2
echo charge_vs2_fc = $&charge

let energy = -1e15 * supply * (qd1 + qd2) / operations
echo energy_sr_fj = $&energy
let energy = -1e15 * (supply * qd1 + high * qd2 + low * qs2) / operations
echo energy_ideal_fj = $&energy
let energy = -1e15 * supply * (qd1 + qd2) / operations - 1e15 * $staticsr * period
echo energy_dyn_sr_fj = $&energy
let power = 1e9 * $staticsr
echo static_sr_nw = $&power
let power = 1e9 * $staticideal
echo static_ideal_nw = $&power
quit 0
.endc
.end
