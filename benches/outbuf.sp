outbuf swing, edges, duty and power into the clock tree load

.param fin=3200 amp=0.15 shift=0

vcc vcc 0 {vcc}
vdut vcc_dut 0 {vcc}

* vbcml as the bias cell makes it
ibias vcc vbcml 100u
xbias vbcml vbcml 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ring tap stand-in: a sine through 50 ohm into an npn13G2 follower pair; the 6 kohm
* pull-downs carry the ring's 0.25 ma
bsp sp 0 v = v(vcc) - {amp} - {shift} + {amp}*sin(6.283185307e6*{fin}*time)
bsn sn 0 v = v(vcc) - {amp} - {shift} - {amp}*sin(6.283185307e6*{fin}*time)
rsp sp bp 50
rsn sn bn 50
xfp vcc bp inp 0 npn13G2 Nx=1
xfn vcc bn inn 0 npn13G2 Nx=1
rfp inp 0 6k
rfn inn 0 6k

xdut vcc_dut vbcml inp inn outp outn outbuf

* clock tree root, outside the ip: plain 100 ohm and 200 ff on each side
rlp outp lp 100
rln outn ln 100
clp lp 0 200f
cln ln 0 200f

.control
* cases: 1.6, 3.2 and 4.4 ghz, then 4.4 ghz at both ends of the input window
compose c_f values 1600 3200 4400 5000 4400 4400
compose c_amp values 0.15 0.15 0.15 0.15 0.1 0.2
compose c_shift values 0 0 0 0 0.2 (-0.1)

let swing = 0
let trise = 0
let tfall = 0
let duty = 0
let pw = 0
let ripple = 0
let cm = 0
let edges_ok = 0
let window_lo = 1e6
let ncase = length(c_f)
let k = 0

while k lt ncase
  let fc = c_f[k]
  let a = c_amp[k]
  let sh = c_shift[k]
  alterparam fin = $&fc
  alterparam amp = $&a
  alterparam shift = $&sh
  reset

  * settle 10 cycles, then read 20 on a grid of 200 points a cycle; steps are held
  * to 5 ps, since the hbt model fails to converge after longer ones
  let tper = 1e-6/fc
  let tstep = tper/200
  let tset = 10*tper
  let tstop = tset + 20*tper
  let tmax = tstep - (tstep gt 5e-12)*(tstep - 5e-12)
  tran $&tstep $&tstop $&tset $&tmax

  linearize v(lp) v(ln) v(outp) v(outn) v(vbcml) v(vcc_dut) vdut#branch
  let vd = v(lp) - v(ln)
  let m = length(vd)
  let tt = time[1,m-1]
  let vhi = vecmax(vd)
  let vlo = vecmin(vd)
  let v20 = vlo + 0.2*(vhi - vlo)
  let v80 = vlo + 0.8*(vhi - vlo)

  * 20 to 80 % edges, each paired with the crossing before it
  let r20 = (vd[1,m-1] gt v20)*(vd[0,m-2] le v20)
  let r80 = (vd[1,m-1] gt v80)*(vd[0,m-2] le v80)
  let f80 = (vd[1,m-1] lt v80)*(vd[0,m-2] ge v80)
  let f20 = (vd[1,m-1] lt v20)*(vd[0,m-2] ge v20)
  let t0 = vecmin(r20*tt + (1-r20))
  let t1 = vecmax(f20*tt)
  let r80 = r80*(tt gt t0)
  let r20 = r20*(tt lt vecmax(r80*tt))
  let f80 = f80*(tt gt t0)*(tt lt t1)
  let f20 = f20*(tt gt vecmin(f80*tt + (1-f80)))
  let nr = mean(r80)*(m-1)
  let nf = mean(f80)*(m-1)
  let const.edges_ok = (nr ge 10)*(nr eq mean(r20)*(m-1))*(nf eq mean(f20)*(m-1))
  let const.trise = 1e12*(mean(r80*tt) - mean(r20*tt))*(m-1)/(nr + (nr eq 0))
  let const.tfall = 1e12*(mean(f20*tt) - mean(f80*tt))*(m-1)/(nf + (nf eq 0))

  * duty over whole periods between rising zero crossings
  let z = (vd[1,m-1] gt 0)*(vd[0,m-2] le 0)
  let inside = (tt ge vecmin(z*tt + (1-z)))*(tt lt vecmax(z*tt))
  let hi = vd[1,m-1] gt 0
  let const.duty = 100*mean(hi*inside)/mean(inside)

  let const.swing = 1000*(vhi - vlo)
  let const.pw = -1000*mean(vdut#branch)*mean(v(vcc_dut))
  let const.ripple = 1000*(vecmax(v(vbcml)) - vecmin(v(vbcml)))
  let const.cm = mean(v(outp) + v(outn))/2
  setplot const

  if k lt 4
    echo "swing_mv_$&fc = $&swing"
    echo "trise_ps_$&fc = $&trise"
    echo "tfall_ps_$&fc = $&tfall"
    echo "duty_pct_$&fc = $&duty"
    echo "edges_ok_$&fc = $&edges_ok"
  end
  if fc eq 3200
    let power_mw = pw
    let vbcml_ripple_mv = ripple
    let out_cm_v = cm
  end
  if k ge 4
    let window_lo = (swing lt window_lo)*swing + (swing ge window_lo)*window_lo
  end
  let k = k + 1
end

let swing_window_min_mv_4400 = window_lo
echo "swing_window_min_mv_4400 = $&swing_window_min_mv_4400"
echo "out_cm_v = $&out_cm_v"
echo "vbcml_ripple_mv = $&vbcml_ripple_mv"
echo "power_mw = $&power_mw"
.endc
.end
