* bbpd: fb-ref delay at the pins where early flips, decisions at +-20 ps, settling, power

.param td=0
.param tedge=20p

vpd vdd_pd 0 {vdd}
vsrc vdd_src 0 {vdd}

* ref at 100 MHz. fb lags by 200 ps at the first edge (early low), then by td
vref ref_src 0 pulse(0 {vdd} 2n {tedge} {tedge} {5n-tedge} 10n)
vfb fb_src 0 pwl(0 0 2.2n 0 {2.2n+tedge} {vdd} 7n {vdd} {7n+tedge} 0 {12n+td} 0 {12n+td+tedge} {vdd} 17n {vdd} {17n+tedge} 0)

* equal kit buffers and equal wires on both inputs
xrefbuf ref ref_src vdd_src 0 sg13g2_buf_4
xfbbuf fb fb_src vdd_src 0 sg13g2_buf_4
cref_wire ref 0 15f
cfb_wire fb 0 15f

xdut vdd_pd ref fb early bbpd

* early goes to the logic; a kit buffer stands in for its input
xearly_load early_buf early vdd_src 0 sg13g2_buf_1

.control
set num_threads=1

* search state lives in the const plot, so that it outlasts each run
let tread = 19.5e-9
let vth = 0
let vset = 0
let tdnow = 0
let early_end = 0
let ref_edge = -1
let fb_edge = -1
let settle_at = -1
let skew = 0
let early_settle_ns = 1000
let power_mw = 0
let offset_ps = 1000
let lead = -50e-12
let lag = 50e-12
let iter = 0

* decisions at +-20 ps and the ends of the search range
let tdlist = vector(4)
let tdlist[0] = -20e-12
let tdlist[1] = 20e-12
let tdlist[2] = -50e-12
let tdlist[3] = 50e-12
let decision = vector(4)
let run = 0
while run lt 4
  let tdnow = tdlist[run]
  alterparam td = $&tdnow
  reset
  tran 1p 20n 0 10p
  let vth = 0.5*v(vdd_src)[0]
  meas tran early_end find v(early) at=$&tread
  let decision[run] = early_end gt vth
  if run = 0
    let vset = 0.9*v(vdd_src)[0]
    meas tran ref_edge when v(ref)=$&vth rise=2
    meas tran fb_edge when v(fb)=$&vth rise=2
    let skew = fb_edge - ref_edge - tdnow
    meas tran settle_at when v(early)=$&vset rise=1 from=$&ref_edge
    if settle_at gt 0 and ref_edge gt 0
      let early_settle_ns = (settle_at - ref_edge)*1e9
    end
    meas tran ipd_cycle avg i(vpd) from=2n to=12n
    let power_mw = -ipd_cycle*v(vdd_src)[0]*1000
  end
  let run = run + 1
end
let early_when_fb_leads = decision[0]
let early_when_fb_lags = decision[1]
print early_when_fb_leads
print early_when_fb_lags
print early_settle_ns
print power_mw

* bisection of the flip point, 100 ps in 9 steps (0.2 ps); the offset is taken
* at the pins, so the drivers' own delay difference drops out
if decision[2] gt 0.5 and decision[3] lt 0.5
  while iter lt 9
    let tdnow = (lead + lag)/2
    alterparam td = $&tdnow
    reset
    tran 1p 20n 0 10p
    meas tran early_end find v(early) at=$&tread
    if early_end gt vth
      let lead = tdnow
    else
      let lag = tdnow
    end
    let iter = iter + 1
  end
  let offset_ps = ((lead + lag)/2 + skew)*1e12
end
print offset_ps
.endc
.end
