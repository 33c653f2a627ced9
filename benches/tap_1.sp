tap_1 rail currents with every rail at its corner voltage
* A tap holds no device, so every rail current should be leakage at most.

Vd1 vd1 0 {vdd}
Vs1 vs1 0 0
Vd2 vd2 0 {vd2}
Vs2 vs2 0 {vs2}
Xtap vd1 vs1 vd2 vs2 tap_1

.control
op
let worst = abs(i(Vd1))
if abs(i(Vs1)) > worst
  let worst = abs(i(Vs1))
end
if abs(i(Vd2)) > worst
  let worst = abs(i(Vd2))
end
if abs(i(Vs2)) > worst
  let worst = abs(i(Vs2))
end
let nanoamps = worst * 1e9
echo rail_current_na = $&nanoamps
.endc
.end
