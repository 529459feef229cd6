* bbpd history: decisions and thresholds after an early and after a late decision

.param t1=0
.param t2=0

vpd vdd_pd 0 {vdd}
vsrc vdd_src 0 {vdd}

* ref as the loop bench drives it
vref ref_src 0 pulse(0 {vdd} 1.5n 50p 50p 4.95n 10n)
xrefbuf ref ref_src vdd_src 0 sg13g2_buf_4
xwref ref 0 cparasitic c=15f

* fb through tspc_div's output stage; the edge at 1.5 ns sets the history, the one at 11.5 ns is judged
vck ck_src 0 pwl(0 0 {1.3n+t1} 0 {1.35n+t1} {vdd} {1.9n+t1} {vdd} {1.95n+t1} 0
+ {11.3n+t2} 0 {11.35n+t2} {vdd} {11.9n+t2} {vdd} {11.95n+t2} 0)
vy y_src 0 pwl(0 {vdd} 0.9n {vdd} 0.95n 0 5.9n 0 5.95n {vdd} 10.9n {vdd} 10.95n 0 15.9n 0 15.95n {vdd})
xck ck ck_src vdd_src 0 sg13g2_buf_2
xckn ckn ck vdd_src 0 sg13g2_inv_2
xckp ckp ckn vdd_src 0 sg13g2_inv_4
xwckp ckp 0 cparasitic c=8f
xckload_n 0 ckp 0 0 sg13_lv_nmos w=8u l=0.13u
xckload_p vdd_src ckp vdd_src vdd_src sg13_lv_pmos w=7.5u l=0.13u
xy y y_src vdd_src 0 sg13g2_inv_1
xm7 f1 y vdd_src vdd_src sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 f1 ckp c 0 sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u
xm9 c y 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.98u
xf1load_n 0 f1 0 0 sg13_lv_nmos w=1.74u l=0.13u
xf1load_p vdd_src f1 vdd_src vdd_src sg13_lv_pmos w=3.12u l=0.13u
xnand fb_int f1 vdd_src vdd_src 0 sg13g2_nand2_1
xfbbuf fb fb_int vdd_src 0 sg13g2_buf_4
xwfb_div fb 0 cparasitic c=15f
xwfb fb 0 cparasitic c=15f

xdut vdd_pd ref fb early bbpd

xrefclk ref_clk ref_src vdd_src 0 sg13g2_buf_1
xlogic logic_q logic_q_n ref_clk early vdd_src vdd_src 0 sg13g2_dfrbp_1

.control
set num_threads=1

let vth = 0
let tfb = 0
let tmatched = 0
let skew0 = 0
let skew = 0
let hold_end = 0
let tnow = 0
let tlead = 0
let tlag = 0
let skew_lead = 0
let skew_lag = 0
let step = 0
let h = 0
let k = 0
let decided = 0
let wrong = 0
let history_errors = 0
let histories = vector(2)
let histories[0] = -20e-12
let histories[1] = 20e-12
let offsets = vector(2)
let offsets[0] = -2e-12
let offsets[1] = 2e-12
let thresholds = vector(2)

* skew of the two chains with the sources aligned
alterparam t1 = 0
alterparam t2 = 0
reset
tran 1p 3.5n 0 10p
let vth = 0.5*v(vdd_src)[0]
meas tran tfb when v(fb)=$&vth rise=1
meas tran tmatched when v(xdut.ref_matched)=$&vth rise=1
let skew0 = tfb - tmatched

* wrong signs at +-2 ps after each history, read at the latch
while h lt 2
  let tnow = histories[h] - skew0
  alterparam t1 = $&tnow
  let k = 0
  while k lt 2
    let tnow = offsets[k] - skew0
    alterparam t2 = $&tnow
    reset
    tran 1p 13.5n 0 10p
    meas tran hold_end find v(xdut.hold) at=13.4n
    let decided = hold_end gt vth
    let wrong = (offsets[k] lt 0) ne decided
    let history_errors = history_errors + wrong
    let k = k + 1
  end
  let h = h + 1
end

* threshold after each history, bisection over +-10 ps in 7 steps (0.16 ps)
let h = 0
while h lt 2
  let tnow = histories[h] - skew0
  alterparam t1 = $&tnow
  let tlead = -10e-12 - skew0
  let tlag = 10e-12 - skew0
  let skew_lead = -10e-12
  let skew_lag = 10e-12
  let step = 0
  while step lt 7
    let tnow = (tlead + tlag)/2
    alterparam t2 = $&tnow
    reset
    tran 1p 13.5n 0 10p
    meas tran hold_end find v(xdut.hold) at=13.4n
    meas tran tfb when v(fb)=$&vth rise=2
    meas tran tmatched when v(xdut.ref_matched)=$&vth rise=2
    let skew = tfb - tmatched
    if hold_end gt vth
      let tlead = tnow
      let skew_lead = skew
    else
      let tlag = tnow
      let skew_lag = skew
    end
    let step = step + 1
  end
  let thresholds[h] = (skew_lead + skew_lag)/2*1e12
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
