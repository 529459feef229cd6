bias cell noise at vload and vbn, and the ring's frequency sensitivity to both nets

.param step=5m tload=8n tbn=12n
.param kload=0 kbn=0

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven en 0 {vdd}

* static codes, the lines of band 63 at slow, 25 at fast and 45 at typ, told apart by vcc, and of fine 2048
vba3 ba3 0 {vdd}
vba2 ba2 0 {vcc < 2.45 ? vdd : (vcc > 2.55 ? 0 : vdd)}
vba1 ba1 0 {vcc < 2.45 ? vdd : (vcc > 2.55 ? 0 : 0)}
vba0 ba0 0 {vdd}
vbb3 bb3 0 {vdd}
vbb2 bb2 0 {vcc < 2.45 ? vdd : (vcc > 2.55 ? 0 : vdd)}
vbb1 bb1 0 {vcc < 2.45 ? vdd : (vcc > 2.55 ? 0 : 0)}
vbb0 bb0 0 {vdd}
vbc3 bc3 0 {vcc < 2.45 ? vdd : (vcc > 2.55 ? 0 : vdd)}
vbc2 bc2 0 {vcc < 2.45 ? vdd : (vcc > 2.55 ? 0 : vdd)}
vbc1 bc1 0 {vcc < 2.45 ? vdd : (vcc > 2.55 ? 0 : 0)}
vbc0 bc0 0 {vcc < 2.45 ? vdd : (vcc > 2.55 ? 0 : vdd)}
vbd3 bd3 0 {vcc < 2.45 ? vdd : (vcc > 2.55 ? 0 : 0)}
vbd2 bd2 0 {vcc < 2.45 ? vdd : (vcc > 2.55 ? 0 : 0)}
vbd1 bd1 0 {vcc < 2.45 ? vdd : (vcc > 2.55 ? 0 : 0)}
vbd0 bd0 0 {vcc < 2.45 ? vdd : (vcc > 2.55 ? 0 : 0)}
vbt2 bt2 0 {vcc < 2.45 ? vdd : (vcc > 2.55 ? 0 : 0)}
vbt1 bt1 0 {vcc < 2.45 ? vdd : (vcc > 2.55 ? 0 : vdd)}
vbt0 bt0 0 {vdd}
vseg30 seg30 0 {vdd}
vseg29 seg29 0 {vdd}
vseg28 seg28 0 {vdd}
vseg27 seg27 0 {vdd}
vseg26 seg26 0 {vdd}
vseg25 seg25 0 {vdd}
vseg24 seg24 0 {vdd}
vseg23 seg23 0 {vdd}
vseg22 seg22 0 {vdd}
vseg21 seg21 0 {vdd}
vseg20 seg20 0 {vdd}
vseg19 seg19 0 {vdd}
vseg18 seg18 0 {vdd}
vseg17 seg17 0 {vdd}
vseg16 seg16 0 {vdd}
vseg15 seg15 0 0
vseg14 seg14 0 0
vseg13 seg13 0 0
vseg12 seg12 0 0
vseg11 seg11 0 0
vseg10 seg10 0 0
vseg9 seg9 0 0
vseg8 seg8 0 0
vseg7 seg7 0 0
vseg6 seg6 0 0
vseg5 seg5 0 0
vseg4 seg4 0 0
vseg3 seg3 0 0
vseg2 seg2 0 0
vseg1 seg1 0 0
vseg0 seg0 0 0
vbitn6 bitn6 0 {vdd}
vbitn5 bitn5 0 {vdd}
vbitn4 bitn4 0 {vdd}
vbitn3 bitn3 0 {vdd}
vbitn2 bitn2 0 {vdd}
vbitn1 bitn1 0 {vdd}
vbitn0 bitn0 0 {vdd}

* two tops: a twin, and one whose ring sees vload a step higher from tload and vbn a step higher from tbn. The
* gate nets carry no dc current, so a series source moves the ring's net alone and leaves the bias loop as it is
xbias0 vcc vdd en ba3 ba2 ba1 ba0 bb3 bb2 bb1 bb0 bc3 bc2 bc1 bc0 bd3 bd2 bd1 bd0 bt2 bt1 bt0 vload0 vbn0 vbcml0 ibp0
+ ok0 bias
xdac0 vcc vdd ba3 ba2 ba1 ba0 bb3 bb2 bb1 bb0 bc3 bc2 bc1 bc0 bd3 bd2 bd1 bd0 bt2 bt1 bt0 vbnr0 tl1_0 tl2_0 tl3_0
+ tl4_0 hold0 ring_dac
xcore0 vcc vloadr0 vbnr0 tl1_0 tl2_0 tl3_0 tl4_0 hold0 seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21
+ seg20 seg19 seg18 seg17 seg16 seg15 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0 t1p0 t1n0 t2p0 t2n0 ring_core
cwl0 vload0 0 20f
cwb0 vbn0 0 20f
ct1p0 t1p0 0 27f
ct1n0 t1n0 0 27f
ct2p0 t2p0 0 19f
ct2n0 t2n0 0 19f
xcml0 vbcml0 vbcml0 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cml0 vbcml0 0 100f
ribp0 vcc ibp0 10k
ikick0 0 t1p0 pulse(0 100u 10p 5p 5p 20p 1)
xbias1 vcc vdd en ba3 ba2 ba1 ba0 bb3 bb2 bb1 bb0 bc3 bc2 bc1 bc0 bd3 bd2 bd1 bd0 bt2 bt1 bt0 vload1 vbn1 vbcml1 ibp1
+ ok1 bias
xdac1 vcc vdd ba3 ba2 ba1 ba0 bb3 bb2 bb1 bb0 bc3 bc2 bc1 bc0 bd3 bd2 bd1 bd0 bt2 bt1 bt0 vbnr1 tl1_1 tl2_1 tl3_1
+ tl4_1 hold1 ring_dac
xcore1 vcc vloadr1 vbnr1 tl1_1 tl2_1 tl3_1 tl4_1 hold1 seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21
+ seg20 seg19 seg18 seg17 seg16 seg15 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0 t1p1 t1n1 t2p1 t2n1 ring_core
cwl1 vload1 0 20f
cwb1 vbn1 0 20f
ct1p1 t1p1 0 27f
ct1n1 t1n1 0 27f
ct2p1 t2p1 0 19f
ct2n1 t2n1 0 19f
xcml1 vbcml1 vbcml1 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cml1 vbcml1 0 100f
ribp1 vcc ibp1 10k
ikick1 0 t1p1 pulse(0 100u 10p 5p 5p 20p 1)
vl0 vload0 vloadr0 0
vb0s vbn0 vbnr0 0
vl1 vloadr1 vload1 pwl(0 0 {tload} 0 {tload+100p} {step})
vb1s vbnr1 vbn1 pwl(0 0 {tbn} 0 {tbn+100p} {step})

* the sum of both nets weighted by the ring's sensitivities is the fractional frequency noise
ey1 y1 0 vload0 0 {kload}
ey2 ysum y1 vbn0 0 {kbn}

* .noise needs an input with an ac value; only the outputs are read
vnin nin 0 dc 0 ac 1
rnin nin 0 1meg

.options method=trap
.control
set num_threads=1
tran 5p 18n 0 5p
let vload_v = v(vload0)
let vbn_v = v(vbn0)
let d0 = v(t1p0) - v(t1n0)
let d1 = v(t1p1) - v(t1n1)
meas tran a0 when d0=0 rise=1 td=9n
meas tran b0 when d0=0 rise=10 td=9n
meas tran a1 when d1=0 rise=1 td=9n
meas tran b1 when d1=0 rise=10 td=9n
meas tran c0 when d0=0 rise=1 td=13n
meas tran e0 when d0=0 rise=10 td=13n
meas tran c1 when d1=0 rise=1 td=13n
meas tran e1 when d1=0 rise=10 td=13n
let f_ring_ghz = 9 / (e0 - c0) / 1e9
let k_vload = ((b0 - a0) / (b1 - a1) - 1) / 5m
let k_vbn = ((e0 - c0) / (e1 - c1) - 1) / 5m - k_vload
print f_ring_ghz k_vload k_vbn
alterparam kload = $&k_vload
alterparam kbn = $&k_vbn
reset
noise v(vload0) vnin dec 20 10k 50meg 1
setplot noise1
let vload_1mhz = onoise_spectrum[40]
print vload_1mhz
setplot noise2
let vload_rms = onoise_total
print vload_rms
noise v(vbn0) vnin dec 20 10k 50meg 1
setplot noise3
let vbn_1mhz = onoise_spectrum[40]
print vbn_1mhz
setplot noise4
let vbn_rms = onoise_total
print vbn_rms
noise v(ysum) vnin dec 20 10k 50meg 1
setplot noise5
let y_1mhz = onoise_spectrum[40]
let bias_l_1mhz_dbc = 10 * log10(3.2e9 * 3.2e9 * y_1mhz * y_1mhz / 2e12)
print y_1mhz bias_l_1mhz_dbc
write noise_sum.raw all
rusage totcputime
.endc
.end
