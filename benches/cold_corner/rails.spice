Inner rails from the 1:150 off/on rule at one corner
* run.sh writes corner.spice with the .lib line, .temp and .param vdd.
.include corner.spice
.csparam supply={vdd}

* one gate voltage v drives both devices: nfet Vgs = v, hvt pfet |Vgs| = v
Vsupply vdd 0 {vdd}
Vgate gn 0 0
Egate gp 0 vdd gn 1
Vndrain dn 0 {vdd}
Vpdrain dp 0 0
XMN dn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP dp gp vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
set num_threads=1
let step = 1e-3
let lnratio = ln(150)

* I-V sweep
dc Vgate 0 $&supply $&step
let vgs = v(gn)
let in = -i(Vndrain)
let ip = i(Vpdrain)
let points = length(vgs)
if vecmin(in) le 0 or vecmin(ip) le 0
  echo ERROR drain current not positive over the sweep
  quit 1
end
let lnn = ln(in)
let lnp = ln(ip)

* Below about 100 times the Vgs = 0 current the junction floor is flat and
* noisy, so the current must rise monotonically only above it, and every
* crossing must lie there too.
let floorn = ln(100 * in[0])
let floorp = ln(100 * ip[0])
let risen = lnn[1,points - 1] - lnn[0,points - 2]
let risep = lnp[1,points - 1] - lnp[0,points - 2]
let badn = (risen le 0) * (lnn[1,points - 1] gt floorn)
let badp = (risep le 0) * (lnp[1,points - 1] gt floorp)
if vecmax(badn) gt 0 or vecmax(badp) gt 0
  echo ERROR drain current not monotonic above the leakage floor
  quit 1
end

* joint solution by alternating inverse interpolation of ln(I)
let vs2 = 0.3 * supply
let vd2 = 0.7 * supply
let change = 1
let rounds = 0
while change gt 1e-7
  if rounds ge 100
    echo ERROR no convergence after 100 rounds
    quit 1
  end
  let rounds = rounds + 1

* nfet: In(vs2) = In(vd2) / 150
  let k = floor(vd2 / step)
  if k lt 0 or k ge points - 1
    echo ERROR vd2 outside the sweep
    quit 1
  end
  let target = lnn[k] + (lnn[k + 1] - lnn[k]) * (vd2 / step - k) - lnratio
  if target le floorn or target ge lnn[points - 1]
    echo ERROR no nfet crossing inside the sweep
    quit 1
  end
  let k = floor(mean(lnn lt target) * points + 0.5)
  let vs2new = vgs[k - 1] + step * (target - lnn[k - 1]) / (lnn[k] - lnn[k - 1])

* hvt pfet: Ip(vdd - vd2) = Ip(vdd - vs2) / 150
  let von = supply - vs2new
  let k = floor(von / step)
  if k lt 0 or k ge points - 1
    echo ERROR vs2 outside the sweep
    quit 1
  end
  let target = lnp[k] + (lnp[k + 1] - lnp[k]) * (von / step - k) - lnratio
  if target le floorp or target ge lnp[points - 1]
    echo ERROR no pfet crossing inside the sweep
    quit 1
  end
  let k = floor(mean(lnp lt target) * points + 0.5)
  let voff = vgs[k - 1] + step * (target - lnp[k - 1]) / (lnp[k] - lnp[k - 1])
  let vd2new = supply - voff

  let change = abs(vs2new - vs2) + abs(vd2new - vd2)
  let vs2 = vs2new
  let vd2 = vd2new
end

* Each op below makes a new plot, so the figures travel as variables.
let swing = vd2 - vs2
let voff = supply - vd2
let von = supply - vs2
set vs2 = "$&vs2"
set vd2 = "$&vd2"
set swing = "$&swing"
set rounds = "$&rounds"
set voff = "$&voff"
set von = "$&von"

* currents at the solution, from operating points rather than the sweep
alter Vgate dc = $vs2
op
let current = -i(Vndrain)
set ioffn = "$&current"
alter Vgate dc = $vd2
op
let current = -i(Vndrain)
set ionn = "$&current"
alter Vgate dc = $voff
op
let current = i(Vpdrain)
set ioffp = "$&current"
alter Vgate dc = $von
op
let current = i(Vpdrain)
set ionp = "$&current"
let ration = $ionn / $ioffn
let ratiop = $ionp / $ioffp
if abs(ration / 150 - 1) gt 0.01 or abs(ratiop / 150 - 1) gt 0.01
  echo ERROR on/off ratio at the solution is $&ration and $&ratiop, not 150
  quit 1
end
echo RAILS $vs2 $vd2 $swing $rounds
echo CURRENTS $ionn $ioffn $&ration $ionp $ioffp $&ratiop
quit 0
.endc
.end
