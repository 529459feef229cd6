* bbpd: threshold between fb and ref_matched, decisions at +-20 ps, settling, power

.param t1=0
.param t2=0

vpd vdd_pd 0 {vdd}
vsrc vdd_src 0 {vdd}

* ref as the loop bench drives it
vref ref_src 0 pulse(0 {vdd} 1.5n 50p 50p 4.95n 10n)
xrefbuf ref ref_src vdd_src 0 sg13g2_buf_4
xwref ref 0 cparasitic c=15f

* fb through tspc_div's output stage: ck buffers, the tspc output stage, nand2_1, buf_4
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
* f1 also drives two flip-flop inputs and a nor2_1 in the divider
xf1load_n 0 f1 0 0 sg13_lv_nmos w=1.74u l=0.13u
xf1load_p vdd_src f1 vdd_src vdd_src sg13_lv_pmos w=3.12u l=0.13u
xnand fb_int f1 vdd_src vdd_src 0 sg13g2_nand2_1
xfbbuf fb fb_int vdd_src 0 sg13g2_buf_4
xwfb_div fb 0 cparasitic c=15f
xwfb fb 0 cparasitic c=15f

xdut vdd_pd ref fb early bbpd

* early goes to a flip-flop of the logic, clocked by ref
xrefclk ref_clk ref_src vdd_src 0 sg13g2_buf_1
xlogic logic_q logic_q_n ref_clk early vdd_src vdd_src 0 sg13g2_dfrbp_1

.control
set num_threads=1

* search state lives in the const plot, so that it outlasts each run
let vth = 0
let v20 = 0
let v80 = 0
let vset = 0
let tfb = 0
let tmatched = 0
let tref = 0
let t20 = 0
let t80 = 0
let settle_at = -1
let skew0 = 0
let skew = 0
let hold_end = 0
let early_lags = 0
let early_leads = 0
let tnow = 0
let tlead = 0
let tlag = 0
let skew_lead = 0
let skew_lag = 0
let step = 0
let early_when_fb_leads = 0
let early_when_fb_lags = 0
let early_settle_ns = 1000
let power_mw = 0
let copy_delay_ps = 0
let fb_edge_ps = 0
let matched_edge_ps = 0
let offset_ps = 1000
let node_max = 0
let node_min = 0
let sense_node_max_v = 0
let sense_node_min_v = 0
let vdd_level = 0

* skew of the two chains with the sources aligned, on the first edge only
alterparam t1 = 0
reset
tran 1p 3.5n 0 10p
let vth = 0.5*v(vdd_src)[0]
let v20 = 0.2*v(vdd_src)[0]
let v80 = 0.8*v(vdd_src)[0]
let vset = 0.9*v(vdd_src)[0]
let vdd_level = v(vdd_src)[0]
meas tran tfb when v(fb)=$&vth rise=1
meas tran tmatched when v(xdut.ref_matched)=$&vth rise=1
meas tran tref when v(ref)=$&vth rise=1
let skew0 = tfb - tmatched
let copy_delay_ps = (tmatched - tref)*1e12

* fb 20 ps late on the first edge, then 20 ps early on the second
let tnow = 20e-12 - skew0
alterparam t1 = $&tnow
let tnow = -20e-12 - skew0
alterparam t2 = $&tnow
reset
tran 1p 20n 0 10p
meas tran early_lags find v(early) at=9.5n
meas tran early_leads find v(early) at=19.5n
let early_when_fb_lags = early_lags gt vth
let early_when_fb_leads = early_leads gt vth
meas tran tref when v(ref)=$&vth rise=2
meas tran settle_at when v(early)=$&vset rise=1 from=$&tref
if settle_at gt tref
  let early_settle_ns = (settle_at - tref)*1e9
end
meas tran ipd_cycle avg i(vpd) from=1.5n to=11.5n
let power_mw = -ipd_cycle*v(vdd_src)[0]*1000

* highest and lowest level in the sense amplifier, for the lv limit of 1.32 V
let sense_node_max_v = 0
let sense_node_min_v = vdd_level
foreach node x_p x_n tail out_p out_n fb_c
  meas tran node_max max v(xdut.$node)
  meas tran node_min min v(xdut.$node)
  let sense_node_max_v = max(sense_node_max_v, node_max)
  let sense_node_min_v = min(sense_node_min_v, node_min)
end
print early_when_fb_leads
print early_when_fb_lags
print early_settle_ns
print power_mw
print sense_node_max_v
print sense_node_min_v
print copy_delay_ps

* bisection of the first edge over +-20 ps in 8 steps (0.16 ps), read at the latch;
* the threshold is the skew at the pins, so the drivers' delays drop out
if early_when_fb_leads gt 0.5 and early_when_fb_lags lt 0.5
  let tlead = -20e-12 - skew0
  let tlag = 20e-12 - skew0
  let skew_lead = -20e-12
  let skew_lag = 20e-12
  while step lt 8
    let tnow = (tlead + tlag)/2
    alterparam t1 = $&tnow
    reset
    tran 1p 3.5n 0 10p
    meas tran hold_end find v(xdut.hold) at=3.4n
    meas tran tfb when v(fb)=$&vth rise=1
    meas tran tmatched when v(xdut.ref_matched)=$&vth rise=1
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
  let offset_ps = (skew_lead + skew_lag)/2*1e12
  meas tran t20 when v(fb)=$&v20 rise=1
  meas tran t80 when v(fb)=$&v80 rise=1
  let fb_edge_ps = (t80 - t20)*1e12
  meas tran t20 when v(xdut.ref_matched)=$&v20 rise=1
  meas tran t80 when v(xdut.ref_matched)=$&v80 rise=1
  let matched_edge_ps = (t80 - t20)*1e12
end
print offset_ps
print fb_edge_ps
print matched_edge_ps
.endc
.end
