* Phase margin of one loop from Tian's injections, for the stability testbench's .control block

* loop gain
let tloop = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(tloop)
let tph = cph(tloop)*180/pi
let n = length(f)

* input checks
if n lt 2
  echo "stb: $loopname loop: fewer than two frequencies"
  quit 1
end
let nanpoints = mean(tmag ne tmag)
if nanpoints gt 0
  echo "stb: $loopname loop: loop gain is not a number at some frequencies"
  quit 1
end
if tmag[0] le 1
  echo "stb: $loopname loop: loop gain not above 1 at the lowest frequency"
  quit 1
end
if abs(tph[0]) ge 30
  echo "stb: $loopname loop: loop gain not in phase at the lowest frequency (not negative feedback)"
  quit 1
end
if tmag[n-1] ge 1
  echo "stb: $loopname loop: loop gain still at or above 1 at the highest frequency"
  quit 1
end

* unity crossings
* Every crossing counts, rising or falling, and the smallest margin is kept. |T| is interpolated
* linearly in log f and the phase linearly between the same two points.
let nx_loop = 0
let pm_loop = 1e9
let fc_loop = 0
let k = 1
while k lt n
  let a = tmag[k-1]
  let b = tmag[k]
  if (a ge 1) ne (b ge 1)
    let w = ln(a)/(ln(a) - ln(b))
    let fc = f[k-1]*exp(w*ln(f[k]/f[k-1]))
    let pmk = 180 + tph[k-1] + w*(tph[k] - tph[k-1])
    if pmk lt pm_loop
      let pm_loop = pmk
    end
    if nx_loop = 0
      let fc_loop = fc
    end
    let nx_loop = nx_loop + 1
  end
  let k = k + 1
end
if nx_loop lt 1
  echo "stb: $loopname loop: no unity crossing"
  quit 1
end
let a0_loop_db = db(tmag[0])
echo "info: $loopname loop: $&nx_loop unity crossings, first at $&fc_loop Hz, smallest margin $&pm_loop deg"

* worst over loops
if $?stb_measured
  if pm_loop lt pm_worst
    let pm_worst = pm_loop
  end
else
  let pm_worst = pm_loop
  set stb_measured
end
