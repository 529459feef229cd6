* bbpd history: decisions and thresholds after an early and after a late decision

.param tlast=-20p
.param td=0
.param tedge=50p

vpd vdd_pd 0 {vdd}
vsrc vdd_src 0 {vdd}

* the edge at 2 ns sets the history, the edge at 12 ns is judged
vref ref_src 0 pulse(0 {vdd} 2n {tedge} {tedge} {5n-tedge} 10n)
vfb fb_src 0 pwl(0 0 {2n+tlast} 0 {2n+tlast+tedge} {vdd} {7n+tlast} {vdd} {7n+tlast+tedge} 0
+ {12n+td} 0 {12n+td+tedge} {vdd} {17n+td} {vdd} {17n+td+tedge} 0)

* equal kit buffers and wires on both inputs
xrefbuf ref ref_src vdd_src 0 sg13g2_buf_4
xfbbuf fb fb_src vdd_src 0 sg13g2_buf_4
cref_wire ref 0 15f
cfb_wire fb 0 15f

xdut vdd_pd ref fb early bbpd
xearly_load early_buf early vdd_src 0 sg13g2_buf_1

.control
set num_threads=1

let histories = vector(2)
let histories[0] = -20e-12
let histories[1] = 20e-12
let offsets = vector(6)
let offsets[0] = -4e-12
let offsets[1] = -3e-12
let offsets[2] = -2e-12
let offsets[3] = 2e-12
let offsets[4] = 3e-12
let offsets[5] = 4e-12
let thresholds = vector(2)
let history_errors = 0
let decided = 0
let wrong = 0
let hnow = 0
let tdnow = 0
let lo = 0
let hi = 0
let step = 0
let h = 0
let k = 0
let early_end = 0
let vth = 0

* wrong signs at 2 to 4 ps, after each history
while h lt 2
  let hnow = histories[h]
  alterparam tlast = $&hnow
  let k = 0
  while k lt 6
    let tdnow = offsets[k]
    alterparam td = $&tdnow
    reset
    tran 1p 20n 0 10p
    let vth = 0.5*v(vdd_src)[0]
    meas tran early_end find v(early) at=19.5n
    let decided = early_end gt vth
    let wrong = (tdnow lt 0) ne decided
    let history_errors = history_errors + wrong
    let k = k + 1
  end
  let h = h + 1
end

* threshold by bisection: fb later than it reads late
let h = 0
while h lt 2
  let hnow = histories[h]
  alterparam tlast = $&hnow
  let lo = -15e-12
  let hi = 15e-12
  let step = 0
  while step lt 10
    let tdnow = (lo + hi)/2
    alterparam td = $&tdnow
    reset
    tran 1p 20n 0 10p
    let vth = 0.5*v(vdd_src)[0]
    meas tran early_end find v(early) at=19.5n
    if early_end gt vth
      let lo = tdnow
    else
      let hi = tdnow
    end
    let step = step + 1
  end
  let thresholds[h] = (lo + hi)/2*1e12
  let h = h + 1
end

let threshold_after_early_ps = thresholds[0]
let threshold_after_late_ps = thresholds[1]
let hysteresis_ps = abs(thresholds[1] - thresholds[0])
print history_errors
print threshold_after_early_ps
print threshold_after_late_ps
print hysteresis_ps
.endc
.end
