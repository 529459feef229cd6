cml_div2 divide range, start-up, swing and power

.param fin=3200 amp=0.15 shift=0 sg=1 tclk=-1n ms=0.02 ss=-0.02 ramp=0 tramp=20n
.param vic=0.15

* supplies, ramped together in the power-up case
vcc vcc 0 pwl(0 {vcc*(1-ramp)} {tramp} {vcc})
vdut vcc_dut 0 pwl(0 {vcc*(1-ramp)} {tramp} {vcc})
vdd vdd 0 {vdd}

* vbcml and ibp_c2c as the bias cell makes them; vbcml follows vcc, so that a ramp
* starts from a quiet circuit
bbias vcc vbcml i = {100u/vcc}*v(vcc)
xbias vbcml vbcml 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ibp ibp_c2c 0 50u

* ring tap stand-in: a sine through 50 ohm into an npn13G2 follower pair; the sine
* scales with vcc, as the ring collectors do while the supply ramps, and may start
* late (tclk). The 6 kohm pull-downs carry the ring's 0.25 ma, and unlike ideal
* sinks they leave the operating point solvable at 125 c
bsp sp 0 v = v(vcc)*(1 - {(amp+shift)/vcc} + {sg*amp/vcc}*sin(6.283185307e6*{fin}*time)*min(1, max(0, (time - {tclk})/1e-9)))
bsn sn 0 v = v(vcc)*(1 - {(amp+shift)/vcc} - {sg*amp/vcc}*sin(6.283185307e6*{fin}*time)*min(1, max(0, (time - {tclk})/1e-9)))
rsp sp bp 50
rsn sn bn 50
xfp vcc bp cip 0 npn13G2 Nx=1
xfn vcc bn cin 0 npn13G2 Nx=1
rfp cip 0 6k
rfn cin 0 6k

xdut vcc_dut vbcml cip cin qp qn cml_div2

* next stage
xnext vcc vdd vbcml ibp_c2c qp qn d4 cml_div2_c2c
cd4 d4 0 5f

* both dividers start near their metastable point, a few mv off balance as noise
* would leave them; forcing a full latched state leaves the hbt operating point
* unsolvable at 125 c
.ic v(xdut.mp)={(1-ramp)*(vcc-vic+vic*ms)} v(xdut.mn)={(1-ramp)*(vcc-vic-vic*ms)}
.ic v(xdut.sp)={(1-ramp)*(vcc-vic+vic*ss)} v(xdut.sn)={(1-ramp)*(vcc-vic-vic*ss)}
.ic v(xnext.mp)={(1-ramp)*(vcc-0.98*vic)} v(xnext.mn)={(1-ramp)*(vcc-1.02*vic)}
.ic v(xnext.sp)={(1-ramp)*(vcc-1.02*vic)} v(xnext.sn)={(1-ramp)*(vcc-0.98*vic)}

* a 1 tohm shunt on every node keeps the hbt operating point solvable at the
* crossings
.options gshunt=1e-12

.control
* case table: kind 0 sweep, 1 self-oscillation, 2 start-up, 3 input window. The
* start-up cases are a metastable start, a clock that starts 5 ns late, and three
* supply ramps: with the clock, with it inverted, and with it 25 ns late
compose c_f values 100 250 500 1000 1300 2000 3200 4400 5000 6000 8000 10000 12000 14000 16000 18000 20000 24000 28000 32000 3200 3200 3200 3200 3200 3200 1000 1000 1000 1000 5000 5000 5000 5000
compose c_kind values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 2 2 2 2 2 3 3 3 3 3 3 3 3
compose c_amp values 0.15 0.15 0.15 0.15 0.15 0.15 0.15 0.15 0.15 0.15 0.15 0.15 0.15 0.15 0.15 0.15 0.15 0.15 0.15 0.15 0 0.15 0.15 0.15 0.15 0.15 0.1 0.2 0.1 0.2 0.1 0.2 0.1 0.2
compose c_shift values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0.2 0.2 (-0.1) (-0.1) 0.2 0.2 (-0.1) (-0.1)
compose c_sg values 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 (-1) 1 1 1 1 1 1 1 1 1
compose c_tclk values (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) 5e-9 (-1e-9) (-1e-9) 25e-9 (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9)
compose c_ms values 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.003 0.02 0 0 0 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02
compose c_ss values (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) 0.003 (-0.02) 0 0 0 (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02)
compose c_ramp values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1 1 0 0 0 0 0 0 0 0

let band_ok = 1
let run_ok = 1
let f_hi = 0
let f_lo = 0
let start_ok = 1
let window_ok = 1
let swing_min = 10
let cm_lo = 10
let cm_hi = 0
let sw_lo = 10
let sw_hi = 0
let power = 0
let f_self = 0
let ncase = length(c_f)
let k = 0
let pw = 0
let cm = 0
let isw = 0
let ratio = 0
let fout = 0
let sw = 0
let ok = 0

while k lt ncase
  let fc = c_f[k]
  let kind = c_kind[k]
  let a = c_amp[k]
  let sh = c_shift[k]
  let m1 = c_ms[k]
  let s1 = c_ss[k]
  let rp = c_ramp[k]
  let sgn = c_sg[k]
  let tc = c_tclk[k]
  let ratio = 0
  let fout = 0
  let sw = 0
  let ok = 0
  alterparam fin = $&fc
  alterparam amp = $&a
  alterparam shift = $&sh
  alterparam ms = $&m1
  alterparam ss = $&s1
  alterparam ramp = $&rp
  alterparam sg = $&sgn
  alterparam tclk = $&tc
  reset

  * settle 8 cycles after the supply ramp (40 ns) or the clock start, then count over
  * 24, or 3 and 8 below 1 ghz; steps are held to 5 ps, since the hbt model fails to
  * converge after longer ones
  let tper = 1e-6/fc
  let tstep = tper/50
  let low = fc lt 1000
  let late = (tc gt 0)*(tc + 5e-9)
  let tset = (8 - 5*low)*tper + rp*40e-9 + (late gt rp*40e-9)*(late - rp*40e-9)
  let tstop = tset + (24 - 16*low)*tper
  let tmax = tstep - (tstep gt 5e-12)*(tstep - 5e-12)
  tran $&tstep $&tstop $&tset $&tmax

  * rising zero crossings of the differential output on a uniform grid
  linearize v(qp) v(qn) v(cip) v(vcc_dut) vdut#branch
  let const.pw = -1000*mean(vdut#branch)*mean(v(vcc_dut))
  let const.cm = mean(v(cip))
  let const.isw = vecmax(v(cip)) - vecmin(v(cip))
  let vd = v(qp) - v(qn)
  let n = length(vd)
  let up = (vd[1,n-1] gt 0)*(vd[0,n-2] le 0)
  let tt = time[1,n-1]
  let nup = mean(up)*(n-1)
  let tlast = vecmax(up*tt)
  let tfirst = vecmin(up*tt + (1-up))
  let tout = (tlast - tfirst)/(nup - 1 + (nup lt 2)*(2 - nup))
  let const.ratio = (nup ge 2)*tout/const.tper
  let const.fout = (nup ge 2)*(nup - 1)/(abs(tlast - tfirst) + (nup lt 2))
  let const.sw = vecmax(vd) - vecmin(vd)
  let const.ok = (abs(const.ratio - 2) lt 0.01)*(const.sw gt 0.1)
  setplot const

  if kind eq 0
    echo "ratio_$&fc = $&ratio"
    if fc ge 1000
      let run_ok = run_ok*ok
      let f_hi = run_ok*fc + (1 - run_ok)*f_hi
      if fc le 5000
        let band_ok = band_ok*ok
        let swing_min = (sw lt swing_min)*sw + (sw ge swing_min)*swing_min
      end
    else
      let f_lo = ok*(f_lo + (f_lo eq 0)*fc)
    end
    if fc eq 3200
      let power = pw
      let sw_mv = 1000*sw
      echo "swing_3200_mv = $&sw_mv"
    end
  end
  if kind eq 1
    let f_self = fout
  end
  if kind eq 2
    let start_ok = start_ok*ok
  end
  if kind eq 3
    let window_ok = window_ok*ok
    let cm_lo = (cm lt cm_lo)*cm + (cm ge cm_lo)*cm_lo
    let cm_hi = (cm gt cm_hi)*cm + (cm le cm_hi)*cm_hi
    let sw_lo = (isw lt sw_lo)*isw + (isw ge sw_lo)*sw_lo
    let sw_hi = (isw gt sw_hi)*isw + (isw le sw_hi)*sw_hi
  end
  let k = k + 1
end

let f_lo = f_lo + (f_lo eq 0)*1000
let division_ok = band_ok
let f_hi_ghz = f_hi/1000
let f_lo_ghz = f_lo/1000
let f_self_ghz = f_self/1e9
let swing_min_mv = 1000*swing_min
let in_cm_min_v = cm_lo
let in_cm_max_v = cm_hi
let in_swing_min_mv = 1000*sw_lo
let in_swing_max_mv = 1000*sw_hi
let power_mw = power
echo "division_ok = $&division_ok"
echo "f_hi_ghz = $&f_hi_ghz"
echo "f_lo_ghz = $&f_lo_ghz"
echo "f_self_ghz = $&f_self_ghz"
echo "swing_min_mv = $&swing_min_mv"
echo "startup_ok = $&start_ok"
echo "window_ok = $&window_ok"
echo "in_cm_min_v = $&in_cm_min_v"
echo "in_cm_max_v = $&in_cm_max_v"
echo "in_swing_min_mv = $&in_swing_min_mv"
echo "in_swing_max_mv = $&in_swing_max_mv"
echo "power_mw = $&power_mw"
.endc
.end
