* bbpd edge: threshold between fb and ref_matched with fb edges of 25, 35 and 45 ps against the matched ref edge

.param ta=0
.param tb=0
.param tc=0
.param loada=10f
.param loadb=20f
.param loadc=30f

vpd vdd_pd 0 {vdd}
vsrc vdd_src 0 {vdd}

* ref as the loop bench drives it, one driver for each detector
vref ref_src 0 pulse(0 {vdd} 1.5n 50p 50p 4.95n 10n)
xrefbuf_a ref_a ref_src vdd_src 0 sg13g2_buf_4
xrefbuf_b ref_b ref_src vdd_src 0 sg13g2_buf_4
xrefbuf_c ref_c ref_src vdd_src 0 sg13g2_buf_4
xwref_a ref_a 0 cparasitic c=15f
xwref_b ref_b 0 cparasitic c=15f
xwref_c ref_c 0 cparasitic c=15f

* shared y timing, one tspc output stage and nand2_1 for each detector
vy y_src 0 pwl(0 {vdd} 0.9n {vdd} 0.95n 0)
xy y y_src vdd_src 0 sg13g2_inv_1
vck_a ck_src_a 0 pwl(0 0 {1.3n+ta} 0 {1.35n+ta} {vdd})
vck_b ck_src_b 0 pwl(0 0 {1.3n+tb} 0 {1.35n+tb} {vdd})
vck_c ck_src_c 0 pwl(0 0 {1.3n+tc} 0 {1.35n+tc} {vdd})
xdiv_a ck_src_a y vdd_src fb_int_a divider_stage
xdiv_b ck_src_b y vdd_src fb_int_b divider_stage
xdiv_c ck_src_c y vdd_src fb_int_c divider_stage

* at slow the buf_4 gives no less than 37.6 ps and the buf_8 no less than 26.8 ps,
* so the 35 ps chain ends in a buf_8 and the 25 ps chain in an inv_4 and an inv_8
xout_a fb_n_a fb_int_a vdd_src 0 sg13g2_inv_4
xout2_a fb_a fb_n_a vdd_src 0 sg13g2_inv_8
xout_b fb_b fb_int_b vdd_src 0 sg13g2_buf_8
xout_c fb_c fb_int_c vdd_src 0 sg13g2_buf_4

* one load stands for the divider's 15 fF and the top's 15 fF of wire
xwfb_a fb_a 0 cparasitic c={loada}
xwfb_b fb_b 0 cparasitic c={loadb}
xwfb_c fb_c 0 cparasitic c={loadc}

xdut_a vdd_pd ref_a fb_a early_a bbpd
xdut_b vdd_pd ref_b fb_b early_b bbpd
xdut_c vdd_pd ref_c fb_c early_c bbpd

xrefclk ref_clk ref_src vdd_src 0 sg13g2_buf_1
xlogic_a logic_q_a logic_q_n_a ref_clk early_a vdd_src vdd_src 0 sg13g2_dfrbp_1
xlogic_b logic_q_b logic_q_n_b ref_clk early_b vdd_src vdd_src 0 sg13g2_dfrbp_1
xlogic_c logic_q_c logic_q_n_c ref_clk early_c vdd_src vdd_src 0 sg13g2_dfrbp_1

* ck buffers and the tspc output stage of tspc_div, with the gates that f1 drives there
.subckt divider_stage ck_src y vdd fb_int
xck ck ck_src vdd 0 sg13g2_buf_2
xckn ckn ck vdd 0 sg13g2_inv_2
xckp ckp ckn vdd 0 sg13g2_inv_4
xwckp ckp 0 cparasitic c=8f
xckload_n 0 ckp 0 0 sg13_lv_nmos w=8u l=0.13u
xckload_p vdd ckp vdd vdd sg13_lv_pmos w=7.5u l=0.13u
xm7 f1 y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 f1 ckp c 0 sg13_lv_nmos w=0.6u l=0.13u as=0.114p ad=0.204p ps=0.98u pd=1.88u
xm9 c y 0 0 sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=1.88u pd=0.98u
xf1load_n 0 f1 0 0 sg13_lv_nmos w=1.74u l=0.13u
xf1load_p vdd f1 vdd vdd sg13_lv_pmos w=3.12u l=0.13u
xnand fb_int f1 vdd vdd 0 sg13g2_nand2_1
.ends

.control
set num_threads=1

let vth = 0
let v20 = 0
let v80 = 0
let t20 = 0
let t80 = 0
let tfb = 0
let tmatched = 0
let hold_end = 0
let tnow = 0
let lnow = 0
let iter = 0
let step = 0
let p = 0
let slope = 0
let step_load = 0
let span_ok = 1
let threshold_max_ps = 1000
let fb_edge_min_ps = 0
let fb_edge_max_ps = 0

* per detector: target edge, load, last load and edge, skew, search state
let target = vector(3)
let target[0] = 25e-12
let target[1] = 35e-12
let target[2] = 45e-12
let load = vector(3)
let load[0] = 10e-15
let load[1] = 20e-15
let load[2] = 30e-15
let load_last = vector(3)
let edge_last = vector(3)
let edge = vector(3)
let skew0 = vector(3)
let skew = vector(3)
let tlead = vector(3)
let tlag = vector(3)
let skew_lead = vector(3)
let skew_lag = vector(3)
let threshold = vector(3)
let matched_edge = vector(3)

* loads that give the target edges at the fb pin: a fixed first slope guess, then
* three secant steps on the first edge with the sources aligned
alterparam ta = 0
alterparam tb = 0
alterparam tc = 0
while iter lt 4
  let lnow = load[0]
  alterparam loada = $&lnow
  let lnow = load[1]
  alterparam loadb = $&lnow
  let lnow = load[2]
  alterparam loadc = $&lnow
  reset
  tran 1p 3.5n 0 10p
  let vth = 0.5*v(vdd_src)[0]
  let v20 = 0.2*v(vdd_src)[0]
  let v80 = 0.8*v(vdd_src)[0]
  meas tran t20 when v(fb_a)=$&v20 rise=1
  meas tran t80 when v(fb_a)=$&v80 rise=1
  let edge[0] = t80 - t20
  meas tran tfb when v(fb_a)=$&vth rise=1
  meas tran tmatched when v(xdut_a.ref_matched)=$&vth rise=1
  let skew0[0] = tfb - tmatched
  meas tran t20 when v(fb_b)=$&v20 rise=1
  meas tran t80 when v(fb_b)=$&v80 rise=1
  let edge[1] = t80 - t20
  meas tran tfb when v(fb_b)=$&vth rise=1
  meas tran tmatched when v(xdut_b.ref_matched)=$&vth rise=1
  let skew0[1] = tfb - tmatched
  meas tran t20 when v(fb_c)=$&v20 rise=1
  meas tran t80 when v(fb_c)=$&v80 rise=1
  let edge[2] = t80 - t20
  meas tran tfb when v(fb_c)=$&vth rise=1
  meas tran tmatched when v(xdut_c.ref_matched)=$&vth rise=1
  let skew0[2] = tfb - tmatched
  if iter lt 3
    let p = 0
    while p lt 3
      let slope = 1.0e3
      let step_load = load[p] - load_last[p]
      if iter gt 0 and abs(step_load) gt 1e-17
        let slope = (edge[p] - edge_last[p])/step_load
      end
      if slope lt 0.2e3
        let slope = 0.2e3
      end
      let load_last[p] = load[p]
      let edge_last[p] = edge[p]
      let load[p] = load[p] + (target[p] - edge[p])/slope
      if load[p] lt 0.1e-15
        let load[p] = 0.1e-15
      end
      let p = p + 1
    end
  end
  let iter = iter + 1
end

* bisection of the three thresholds together over +-30 ps in 9 steps (0.12 ps)
let p = 0
while p lt 3
  let tlead[p] = -30e-12 - skew0[p]
  let tlag[p] = 30e-12 - skew0[p]
  let skew_lead[p] = -30e-12
  let skew_lag[p] = 30e-12
  let p = p + 1
end
while step lt 9
  let tnow = (tlead[0] + tlag[0])/2
  alterparam ta = $&tnow
  let tnow = (tlead[1] + tlag[1])/2
  alterparam tb = $&tnow
  let tnow = (tlead[2] + tlag[2])/2
  alterparam tc = $&tnow
  reset
  tran 1p 3.5n 0 10p

  meas tran tfb when v(fb_a)=$&vth rise=1
  meas tran tmatched when v(xdut_a.ref_matched)=$&vth rise=1
  meas tran hold_end find v(xdut_a.hold) at=3.4n
  if hold_end gt vth
    let tlead[0] = (tlead[0] + tlag[0])/2
    let skew_lead[0] = tfb - tmatched
  else
    let tlag[0] = (tlead[0] + tlag[0])/2
    let skew_lag[0] = tfb - tmatched
  end

  meas tran tfb when v(fb_b)=$&vth rise=1
  meas tran tmatched when v(xdut_b.ref_matched)=$&vth rise=1
  meas tran hold_end find v(xdut_b.hold) at=3.4n
  if hold_end gt vth
    let tlead[1] = (tlead[1] + tlag[1])/2
    let skew_lead[1] = tfb - tmatched
  else
    let tlag[1] = (tlead[1] + tlag[1])/2
    let skew_lag[1] = tfb - tmatched
  end

  meas tran tfb when v(fb_c)=$&vth rise=1
  meas tran tmatched when v(xdut_c.ref_matched)=$&vth rise=1
  meas tran hold_end find v(xdut_c.hold) at=3.4n
  if hold_end gt vth
    let tlead[2] = (tlead[2] + tlag[2])/2
    let skew_lead[2] = tfb - tmatched
  else
    let tlag[2] = (tlead[2] + tlag[2])/2
    let skew_lag[2] = tfb - tmatched
  end

  let step = step + 1
end

* edges of the last run, with fb and ref_matched aligned
meas tran t20 when v(fb_a)=$&v20 rise=1
meas tran t80 when v(fb_a)=$&v80 rise=1
let edge[0] = t80 - t20
meas tran t20 when v(xdut_a.ref_matched)=$&v20 rise=1
meas tran t80 when v(xdut_a.ref_matched)=$&v80 rise=1
let matched_edge[0] = t80 - t20
meas tran t20 when v(fb_b)=$&v20 rise=1
meas tran t80 when v(fb_b)=$&v80 rise=1
let edge[1] = t80 - t20
meas tran t20 when v(xdut_b.ref_matched)=$&v20 rise=1
meas tran t80 when v(xdut_b.ref_matched)=$&v80 rise=1
let matched_edge[1] = t80 - t20
meas tran t20 when v(fb_c)=$&v20 rise=1
meas tran t80 when v(fb_c)=$&v80 rise=1
let edge[2] = t80 - t20
meas tran t20 when v(xdut_c.ref_matched)=$&v20 rise=1
meas tran t80 when v(xdut_c.ref_matched)=$&v80 rise=1
let matched_edge[2] = t80 - t20

let threshold = (skew_lead + skew_lag)/2*1e12
let edge = edge*1e12
let matched_edge = matched_edge*1e12
let load = load*1e15

* every edge within 1.5 ps of its target and every threshold inside the search range,
* else the figure is left at 1000 ps
let p = 0
while p lt 3
  if abs(edge[p] - target[p]*1e12) gt 1.5
    let span_ok = 0
  end
  if abs(threshold[p]) gt 29
    let span_ok = 0
  end
  let p = p + 1
end
if span_ok gt 0.5
  let threshold_max_ps = vecmax(abs(threshold))
end
let fb_edge_min_ps = vecmin(edge)
let fb_edge_max_ps = vecmax(edge)

let threshold_25_ps = threshold[0]
let threshold_35_ps = threshold[1]
let threshold_45_ps = threshold[2]
let fb_edge_25_ps = edge[0]
let fb_edge_35_ps = edge[1]
let fb_edge_45_ps = edge[2]
let fb_load_25_ff = load[0]
let fb_load_35_ff = load[1]
let fb_load_45_ff = load[2]
let matched_edge_ps = matched_edge[1]
print threshold_25_ps
print threshold_35_ps
print threshold_45_ps
print fb_edge_25_ps
print fb_edge_35_ps
print fb_edge_45_ps
print fb_load_25_ff
print fb_load_35_ff
print fb_load_45_ff
print matched_edge_ps
print fb_edge_min_ps
print fb_edge_max_ps
print threshold_max_ps
.endc
.end
