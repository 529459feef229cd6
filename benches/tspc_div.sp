* tspc_div: count and duty at every P, monitor tap, highest ck that still counts

.param fck=0.8g
.param tcyc={1/fck}
.param tedge={min(30p, 0.1/fck)}
* window of each P: 6 cycles to settle, one period to find an edge, two to measure
.param t5={18*tcyc} t6={39*tcyc} t7={63*tcyc} t8={90*tcyc}

vdiv vdd_div 0 pwl(0 0 0.5n {vdd})
vload vdd_load 0 {vdd}
vsrc vdd_src 0 {vdd}

* ck from a kit buffer standing in for the c2c converter
vck ck_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.5*tcyc-tedge} {tcyc})
xckbuf ck ck_src vdd_src 0 sg13g2_buf_2

* ratio 000 to 100 through kit buffers, each step launched with a ck edge
vr2 r2_src 0 pwl(0 0 {t8+1n} 0 {t8+1n+20p} {vdd})
vr1 r1_src 0 pwl(0 0 {t6+1n} 0 {t6+1n+20p} {vdd} {t8+1n} {vdd} {t8+1n+20p} 0)
vr0 r0_src 0 pwl(0 0 {t5+1n} 0 {t5+1n+20p} {vdd} {t6+1n} {vdd} {t6+1n+20p} 0 {t7+1n} 0 {t7+1n+20p} {vdd} {t8+1n} {vdd} {t8+1n+20p} 0)
xrb2 ratio2 r2_src vdd_src 0 sg13g2_buf_1
xrb1 ratio1 r1_src vdd_src 0 sg13g2_buf_1
xrb0 ratio0 r0_src vdd_src 0 sg13g2_buf_1

xdut vdd_div ck ratio2 ratio1 ratio0 fb tap32 tspc_div

* loads: the detector's fb input, a kit buffer on tap32
vref_low ref_low 0 0
xpd vdd_load ref_low fb early bbpd
xtapload tap32_buf tap32 vdd_load 0 sg13g2_buf_1

.control
set num_threads=1
let wstart = vector(5)
let wstart[1] = 18
let wstart[2] = 39
let wstart[3] = 63
let wstart[4] = 90
let ncycles = 121
let duty = vector(5)
let cnt = vector(5)

* loop state lives in the const plot, so that it outlasts each run
let vth = 0
let f_try = 0.8e9
let f_good = 0
let f_bad = 8e9
let tcyc = 1/f_try
let tstop = ncycles*tcyc
let tmax = tcyc/50
let counts_ok = 1
let pass = 1
let step = 0
let ptest = 0
let pdiv = 0
let tstart = 0
let rise1 = -1
let rise2 = -1
let rise3 = -1
let fall1 = -1
let tap_a = -1
let tap_b = -1

* nominal run, 0.8 GHz
tran $&tmax $&tstop 0 $&tmax uic
let vth = 0.5*v(vdd_src)[0]
while ptest lt 5
  let pdiv = ptest + 4
  let tstart = 1n + (wstart[ptest] + 6)*tcyc
  let rise1 = -1
  let rise2 = -1
  let rise3 = -1
  let fall1 = -1
  meas tran rise1 when v(fb)=$&vth rise=1 from=$&tstart
  meas tran rise2 when v(fb)=$&vth rise=2 from=$&tstart
  meas tran rise3 when v(fb)=$&vth rise=3 from=$&tstart
  meas tran fall1 when v(fb)=$&vth fall=1 from=$&rise1
  if rise1 gt 0 and rise2 gt 0 and rise3 gt 0 and fall1 gt 0
    let cnt[ptest] = (rise3 - rise1)/2/tcyc
    let duty[ptest] = 100*(fall1 - rise1)/(rise2 - rise1)
  end
  if abs(cnt[ptest] - pdiv) gt 0.05
    let counts_ok = 0
  end
  let ptest = ptest + 1
end
let p4_count = cnt[0]
let p5_count = cnt[1]
let p6_count = cnt[2]
let p7_count = cnt[3]
let p8_count = cnt[4]
let p4_duty_pct = duty[0]
let p5_duty_pct = duty[1]
let p6_duty_pct = duty[2]
let p7_duty_pct = duty[3]
let p8_duty_pct = duty[4]
print p4_count
print p5_count
print p6_count
print p7_count
print p8_count
print p4_duty_pct
print p5_duty_pct
print p6_duty_pct
print p7_duty_pct
print p8_duty_pct

let tap_a = -1
let tap_b = -1
meas tran tap_a when v(tap32)=$&vth rise=2 from=10n
meas tran tap_b when v(tap32)=$&vth rise=6 from=10n
let tap32_count = 0
if tap_a gt 0 and tap_b gt 0
  let tap32_count = (tap_b - tap_a)/4/tcyc
end
print tap32_count

* divider power at P = 8 (3.2 GHz ring)
let pw_from = 1n + wstart[4]*tcyc
let pw_to = 1n + (ncycles - 1)*tcyc
meas tran idiv avg i(vdiv) from=$&pw_from to=$&pw_to
let power_mw = -idiv*v(vdd_src)[0]*1000
print power_mw

* highest ck: bisect between a frequency that counts and one that fails
if counts_ok gt 0.5 and abs(tap32_count - 8) lt 0.05
  let f_good = f_try
end
while step lt 7
  if f_good lt 1
    break
  end
  let f_try = (f_good + f_bad)/2
  alterparam fck = $&f_try
  reset
  let tcyc = 1/f_try
  let tstop = ncycles*tcyc
  let tmax = tcyc/50
  tran $&tmax $&tstop 0 $&tmax uic
  let pass = 1
  let ptest = 0
  while ptest lt 5
    let pdiv = ptest + 4
    let tstart = 1n + (wstart[ptest] + 6)*tcyc
    let rise1 = -1
    let rise3 = -1
    meas tran rise1 when v(fb)=$&vth rise=1 from=$&tstart
    meas tran rise3 when v(fb)=$&vth rise=3 from=$&tstart
    if rise1 lt 0 or rise3 lt 0
      let pass = 0
    end
    if abs((rise3 - rise1)/2/tcyc - pdiv) gt 0.05
      let pass = 0
    end
    let ptest = ptest + 1
  end
  let tap_a = -1
  let tap_b = -1
  meas tran tap_a when v(tap32)=$&vth rise=2 from=10n
  meas tran tap_b when v(tap32)=$&vth rise=6 from=10n
  if tap_a lt 0 or tap_b lt 0
    let pass = 0
  end
  if abs((tap_b - tap_a)/4/tcyc - 8) gt 0.05
    let pass = 0
  end
  echo "bisection step $&step: $&f_try Hz, pass $&pass"
  if pass gt 0.5
    let f_good = f_try
  else
    let f_bad = f_try
  end
  let step = step + 1
end
let max_ck_ghz = f_good/1e9
print max_ck_ghz
.endc
.end
