Arc delays and output levels of a full adder with reduced-swing inputs
* The runner writes corner.spice (.lib, .temp and the parameters vdd, vs2,
* vd2, cload and window) and dut.spice (the cell's netlist, the instance Xdut
* on nodes a b cin cout sum and the rails, and the loads on cout and sum).
.include corner.spice
.include dut.spice
.param edge=100p
.csparam low={vs2} high={vd2} period={window}

* rails from ideal sources
Vd1 vd1 0 {vdd}
Vs1 vs1 0 0
Vd2 vd2 0 {vd2}
Vs2 vs2 0 {vs2}

* The inputs walk every edge of the 3-cube in both directions, one pin at a
* time: 000 100 000 010 110 010 000 001 101 001 011 111 101 111 110 100 101
* 100 110 111 011 010 011 001 000 (A B CIN). Step k starts at k*window.
VA a 0 pwl(0 {vs2} {1*window} {vs2} {1*window+edge} {vd2} {2*window} {vd2}
+ {2*window+edge} {vs2} {4*window} {vs2} {4*window+edge} {vd2} {5*window} {vd2}
+ {5*window+edge} {vs2} {8*window} {vs2} {8*window+edge} {vd2} {9*window} {vd2}
+ {9*window+edge} {vs2} {11*window} {vs2} {11*window+edge} {vd2}
+ {20*window} {vd2} {20*window+edge} {vs2})
VB b 0 pwl(0 {vs2} {3*window} {vs2} {3*window+edge} {vd2} {6*window} {vd2}
+ {6*window+edge} {vs2} {10*window} {vs2} {10*window+edge} {vd2} {12*window} {vd2}
+ {12*window+edge} {vs2} {13*window} {vs2} {13*window+edge} {vd2}
+ {15*window} {vd2} {15*window+edge} {vs2} {18*window} {vs2}
+ {18*window+edge} {vd2} {23*window} {vd2} {23*window+edge} {vs2})
VCIN cin 0 pwl(0 {vs2} {7*window} {vs2} {7*window+edge} {vd2} {14*window} {vd2}
+ {14*window+edge} {vs2} {16*window} {vs2} {16*window+edge} {vd2}
+ {17*window} {vd2} {17*window+edge} {vs2} {19*window} {vs2}
+ {19*window+edge} {vd2} {21*window} {vd2} {21*window+edge} {vs2}
+ {22*window} {vs2} {22*window+edge} {vd2} {24*window} {vd2} {24*window+edge} {vs2})

.control
set num_threads=1
let mid = (low + high) / 2
let stop = 25 * period
let tstep = period / 1000
tran $&tstep $&stop
let t = time
let n = length(t)
if t[n - 1] lt 0.999 * stop
  echo ERROR transient stopped short of the last window
  quit 1
end
let index = vector(n)
compose walk values 0 4 0 2 6 2 0 1 5 1 3 7 5 7 6 4 5 4 6 7 3 2 3 1 0

* flip[i] marks a mid-swing crossing between samples i and i + 1
let vcout = v(cout)
let vsum = v(sum)
let upcout = vcout gt mid
let upsum = vsum gt mid
let flipcout = abs(upcout[1,n - 1] - upcout[0,n - 2])
let flipsum = abs(upsum[1,n - 1] - upsum[0,n - 2])
let later = t[1,n - 1]
let before = index[0,n - 2]

let k = 0
while k le 24
  let start = k * period
  let end = start + period
  let inside = (later ge start) * (later lt end)
  let last = floor(mean(t lt end) * n + 0.5) - 1
  let levelcout = vcout[last]
  let levelsum = vsum[last]
  let vector = walk[k]
  let bita = floor(vector / 4)
  let bitb = floor(vector / 2) - 2 * bita
  let bitc = vector - 2 * floor(vector / 2)

* input pin of this step
  set pin = none
  let nin = 0
  let tin = 0
  if k gt 0
    let flipped = abs(walk[k] - walk[k - 1])
    let vin = (flipped eq 4) * v(a) + (flipped eq 2) * v(b) + (flipped eq 1) * v(cin)
    if flipped eq 4
      set pin = A
    end
    if flipped eq 2
      set pin = B
    end
    if flipped eq 1
      set pin = CIN
    end
    let upin = vin gt mid
    let flipin = abs(upin[1,n - 1] - upin[0,n - 2]) * inside
    let nin = floor(mean(flipin) * (n - 1) + 0.5)
    if nin gt 0
      let i = vecmax(before * flipin)
      let tin = t[i] + (mid - vin[i]) * (t[i + 1] - t[i]) / (vin[i + 1] - vin[i]) - start
    end
  end

* outputs: crossings in the window and the last of them
  let hits = flipcout * inside
  let ncout = floor(mean(hits) * (n - 1) + 0.5)
  let tcout = 0
  if ncout gt 0
    let i = vecmax(before * hits)
    let tcout = t[i] + (mid - vcout[i]) * (t[i + 1] - t[i]) / (vcout[i + 1] - vcout[i]) - start
  end
  let hits = flipsum * inside
  let nsum = floor(mean(hits) * (n - 1) + 0.5)
  let tsum = 0
  if nsum gt 0
    let i = vecmax(before * hits)
    let tsum = t[i] + (mid - vsum[i]) * (t[i + 1] - t[i]) / (vsum[i + 1] - vsum[i]) - start
  end

  echo STEP $&k $&bita $&bitb $&bitc $pin
  let coutlow = levelcout - low
  let couthigh = high - levelcout
  let sumlow = levelsum - low
  let sumhigh = high - levelsum
  echo LEVEL $&k $&coutlow $&couthigh $&sumlow $&sumhigh
  echo CROSS $&k $&nin $&tin $&ncout $&tcout $&nsum $&tsum
  let k = k + 1
end
echo RAILS $&low $&high $&n
quit 0
.endc
.end
