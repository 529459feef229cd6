cml_div2_c2c divide range, d4 duty, start-up, power-up and power

.param fin=3200 amp=0.15 tclk=-1n ms=0.02 ss=-0.02 ramp=0 tcc=1p tdd=1p tramp=20n
.param vic=0.15

* supplies; in the power-up cases each ramps over 20 ns, in either order
vcc vcc 0 pwl(0 {vcc*(1-ramp)} {tcc} {vcc*(1-ramp)} {tcc+tramp} {vcc})
vccc vcc_dut 0 pwl(0 {vcc*(1-ramp)} {tcc} {vcc*(1-ramp)} {tcc+tramp} {vcc})
vddc vdd_dut 0 pwl(0 {vdd*(1-ramp)} {tdd} {vdd*(1-ramp)} {tdd+tramp} {vdd})

* vbcml and ibp_c2c as the bias cell makes them; the currents follow their supplies,
* so that a ramp starts from a quiet circuit
bbias vcc vbcml i = {100u/vcc}*v(vcc)
xbias vbcml vbcml 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
bbp ibp_c2c 0 i = {50u/vdd}*v(vdd_dut)

* ring tap stand-in: a sine through 50 ohm into an npn13G2 follower pair; the sine
* scales with vcc, as the ring collectors do while the supply ramps, and may start
* late (tclk). The 6 kohm pull-downs carry the ring's 0.25 ma, and unlike ideal
* sinks they leave the operating point solvable at 125 c
bsp sp 0 v = v(vcc)*(1 - {amp/vcc} + {amp/vcc}*sin(6.283185307e6*{fin}*time)*min(1, max(0, (time - {tclk})/1e-9)))
bsn sn 0 v = v(vcc)*(1 - {amp/vcc} - {amp/vcc}*sin(6.283185307e6*{fin}*time)*min(1, max(0, (time - {tclk})/1e-9)))
rsp sp bp 50
rsn sn bn 50
xfp vcc bp rp 0 npn13G2 Nx=1
xfn vcc bn rn 0 npn13G2 Nx=1
rfp rp 0 6k
rfn rn 0 6k

* cml_div2 drives the cell, as in the chip
xdrv vcc vbcml rp rn cip cin cml_div2

xdut vcc_dut vdd_dut vbcml ibp_c2c cip cin d4 cml_div2_c2c

* next stage: the tspc_div clock input is one sg13g2_inv_2, here with 10 ff of its
* fan-out, on its own supply
vtspc vdd_tspc 0 {vdd}
xck ckn d4 vdd_tspc 0 sg13g2_inv_2
cckn ckn 0 10f

* both dividers start near their metastable point, a few mv off balance as noise
* would leave them. Forcing a full latched state leaves the hbt operating point
* unsolvable at 125 c, and near balance the coupling capacitors start at their
* running charge, so that duty can be read after a short settling.
.ic v(xdrv.mp)={(1-ramp)*(vcc-0.98*vic)} v(xdrv.mn)={(1-ramp)*(vcc-1.02*vic)}
.ic v(xdrv.sp)={(1-ramp)*(vcc-1.02*vic)} v(xdrv.sn)={(1-ramp)*(vcc-0.98*vic)}
.ic v(xdut.mp)={(1-ramp)*(vcc-vic+vic*ms)} v(xdut.mn)={(1-ramp)*(vcc-vic-vic*ms)}
.ic v(xdut.sp)={(1-ramp)*(vcc-vic+vic*ss)} v(xdut.sn)={(1-ramp)*(vcc-vic-vic*ss)}

* a 1 tohm shunt on every node keeps the hbt operating point solvable at the
* crossings
.options gshunt=1e-12

.control
* case table: kind 0 sweep, 2 start-up (metastable, clock 5 ns late), 4 power-up
* (vcc first, then vdd first)
compose c_f values 500 1000 1300 2000 3200 4400 5000 6000 8000 10000 12000 14000 16000 3200 3200 3200 3200
compose c_kind values 0 0 0 0 0 0 0 0 0 0 0 0 0 2 2 4 4
compose c_tclk values (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) (-1e-9) 5e-9 (-1e-9) (-1e-9)
compose c_ms values 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.02 0.003 0.02 0 0
compose c_ss values (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) (-0.02) 0.003 (-0.02) 0 0
compose c_ramp values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1
compose c_tcc values 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 25e-9
compose c_tdd values 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 1e-12 25e-9 1e-12

let band_ok = 1
let run_ok = 1
let f_hi = 0
let f_lo = 0
let start_ok = 1
let powerup_ok = 1
let duty_lo = 100
let duty_hi = 0
let d4_lo = 10
let d4_hi = 0
let lv_max = 0
let power = 0
let power_cc = 0
let power_dd = 0
let ncase = length(c_f)
let k = 0
let pcc = 0
let pdd = 0
let ratio = 0
let duty = 0
let d4min = 0
let d4max = 0
let lv = 0
let ok = 0

while k lt ncase
  let fc = c_f[k]
  let kind = c_kind[k]
  let m1 = c_ms[k]
  let s1 = c_ss[k]
  let rp = c_ramp[k]
  let tc = c_tclk[k]
  let t1 = c_tcc[k]
  let t2 = c_tdd[k]
  let ratio = 0
  let duty = 0
  let d4min = 0
  let d4max = 0
  let ok = 0
  let lv = 10
  alterparam fin = $&fc
  alterparam ms = $&m1
  alterparam ss = $&s1
  alterparam ramp = $&rp
  alterparam tclk = $&tc
  alterparam tcc = $&t1
  alterparam tdd = $&t2
  reset

  * settle 8 cycles and at least 6 ns, four times the coupling time constant (10 ns
  * more in a start-up case, 55 ns after the supply ramps), then count over 24, or 3
  * and 16 below 1 ghz; steps are held to 5 ps, since the hbt model fails to converge
  * after longer ones
  let tper = 1e-6/fc
  let tstep = tper/50
  let low = fc lt 1000
  let t8 = (8 - 5*low)*tper
  let tset = t8 + (t8 lt 6e-9)*(6e-9 - t8) + (kind eq 2)*10e-9 + (kind eq 4)*55e-9
  let tstop = tset + (24 - 8*low)*tper
  let tmax = tstep - (tstep gt 5e-12)*(tstep - 5e-12)
  tran $&tstep $&tstop 0 $&tmax

  * lv stress over the whole run: ac-coupled gates against both rails, and vdd itself
  let g1 = abs(v(xdut.xa))
  let g2 = abs(v(xdut.xb))
  let g3 = abs(v(vdd_dut) - v(xdut.xa))
  let g4 = abs(v(vdd_dut) - v(xdut.xb))
  let g5 = abs(v(vdd_dut))
  let const.lv = vecmax(g1)
  let const.lv = (vecmax(g2) gt const.lv)*vecmax(g2) + (vecmax(g2) le const.lv)*const.lv
  let const.lv = (vecmax(g3) gt const.lv)*vecmax(g3) + (vecmax(g3) le const.lv)*const.lv
  let const.lv = (vecmax(g4) gt const.lv)*vecmax(g4) + (vecmax(g4) le const.lv)*const.lv
  let const.lv = (vecmax(g5) gt const.lv)*vecmax(g5) + (vecmax(g5) le const.lv)*const.lv

  * rising crossings of d4 at vdd/2 on a uniform grid after settling
  linearize v(d4) v(vdd_dut) v(vcc_dut) vccc#branch vddc#branch
  let n = length(time)
  let i0 = floor(const.tset/const.tstep)
  let d4 = v(d4)[i0,n-1]
  let vh = mean(v(vdd_dut)[i0,n-1])/2
  let tt = time[i0+1,n-1]
  let m = length(d4)
  let hi = d4 gt vh
  let up = (d4[1,m-1] gt vh)*(d4[0,m-2] le vh)
  let nup = mean(up)*(m-1)
  let tlast = vecmax(up*tt)
  let tfirst = vecmin(up*tt + (1-up))
  let tout = (tlast - tfirst)/(nup - 1 + (nup lt 2)*(2 - nup))
  let const.ratio = (nup ge 2)*tout/const.tper
  let inside = (tt ge tfirst)*(tt lt tlast)
  let const.duty = 100*mean(hi[1,m-1]*inside)/(mean(inside) + (nup lt 2))
  let const.d4min = vecmin(d4)
  let const.d4max = vecmax(d4)
  let const.pcc = -1000*mean(vccc#branch[i0,n-1])*mean(v(vcc_dut)[i0,n-1])
  let const.pdd = -1000*mean(vddc#branch[i0,n-1])*mean(v(vdd_dut)[i0,n-1])
  let const.ok = (abs(const.ratio - 4) lt 0.02)*(const.d4max - const.d4min gt 0.8*2*vh)
  setplot const

  if kind eq 0
    echo "ratio_$&fc = $&ratio"
    if fc ge 1000
      let run_ok = run_ok*ok
      let f_hi = run_ok*fc + (1 - run_ok)*f_hi
      if fc le 5000
        echo "duty_$&fc = $&duty"
        let band_ok = band_ok*ok
        let duty_lo = (duty lt duty_lo)*duty + (duty ge duty_lo)*duty_lo
        let duty_hi = (duty gt duty_hi)*duty + (duty le duty_hi)*duty_hi
        let d4_lo = (d4max - d4min lt d4_lo)*(d4max - d4min) + (d4max - d4min ge d4_lo)*d4_lo
        let d4_hi = (d4max - d4min gt d4_hi)*(d4max - d4min) + (d4max - d4min le d4_hi)*d4_hi
      end
    else
      let f_lo = ok*(f_lo + (f_lo eq 0)*fc)
    end
    if fc eq 3200
      let power_cc = pcc
      let power_dd = pdd
      let power = pcc + pdd
    end
  end
  if kind eq 2
    let start_ok = start_ok*ok
  end
  if kind eq 4
    let powerup_ok = powerup_ok*ok
  end
  let lv_max = (lv gt lv_max)*lv + (lv le lv_max)*lv_max
  let k = k + 1
end

let f_lo = f_lo + (f_lo eq 0)*1000
let division_ok = band_ok
let f_hi_ghz = f_hi/1000
let f_lo_ghz = f_lo/1000
let duty_min_pct = duty_lo
let duty_max_pct = duty_hi
let d4_swing_min_v = d4_lo
let power_mw = power
let power_vcc_mw = power_cc
let power_vdd_mw = power_dd
let lv_max_v = lv_max
echo "division_ok = $&division_ok"
echo "f_hi_ghz = $&f_hi_ghz"
echo "f_lo_ghz = $&f_lo_ghz"
echo "duty_min_pct = $&duty_min_pct"
echo "duty_max_pct = $&duty_max_pct"
echo "d4_swing_min_v = $&d4_swing_min_v"
echo "startup_ok = $&start_ok"
echo "powerup_ok = $&powerup_ok"
echo "lv_max_v = $&lv_max_v"
echo "power_mw = $&power_mw"
echo "power_vcc_mw = $&power_vcc_mw"
echo "power_vdd_mw = $&power_vdd_mw"
.endc
.end
