bias cell noise at vload and vbn, and the ring's frequency sensitivity to both nets

* band nearest 3.2 ghz at each corner, told apart by its vcc
.param band={vcc < 2.45 ? 63 : (vcc > 2.55 ? 25 : 45)}
.param fine=2048
.param step=5m tload=8n tbn=12n
.param kload=0 kbn=0

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven en 0 {vdd}

* static codes
vb0 b0 0 {vdd*(floor(band/1)-2*floor(band/2))}
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))}
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))}
vb3 b3 0 {vdd*(floor(band/8)-2*floor(band/16))}
vb4 b4 0 {vdd*(floor(band/16)-2*floor(band/32))}
vb5 b5 0 {vdd*(floor(band/32)-2*floor(band/64))}
vf0 f0 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
vf1 f1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
vf2 f2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
vf3 f3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
vf4 f4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
vf5 f5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
vf6 f6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
vf7 f7 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
vf8 f8 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
vf9 f9 0 {vdd*(floor(fine/512)-2*floor(fine/1024))}
vf10 f10 0 {vdd*(floor(fine/1024)-2*floor(fine/2048))}
vf11 f11 0 {vdd*(floor(fine/2048)-2*floor(fine/4096))}

* two tops: a twin, and one whose ring sees vload a step higher from tload and vbn a step higher from tbn. The
* gate nets carry no dc current, so a series source moves the ring's net alone and leaves the bias loop as it is
xbias0 vcc vdd en b5 b4 b3 b2 b1 b0 vload0 vbn0 vbcml0 ibp0 ok0 bias
xdac0 vcc vdd b5 b4 b3 b2 b1 b0 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 vbnr0 tl1_0 tl2_0 tl3_0 tl4_0 hold0 seg30_0 seg29_0 seg28_0 seg27_0 seg26_0 seg25_0 seg24_0 seg23_0 seg22_0 seg21_0 seg20_0 seg19_0 seg18_0 seg17_0 seg16_0 seg15_0 seg14_0 seg13_0 seg12_0 seg11_0 seg10_0 seg9_0 seg8_0 seg7_0 seg6_0 seg5_0 seg4_0 seg3_0 seg2_0 seg1_0 seg0_0 bit6_0 bit5_0 bit4_0 bit3_0 bit2_0 bit1_0 bit0_0 ring_dac
xcore0 vcc vloadr0 vbnr0 tl1_0 tl2_0 tl3_0 tl4_0 hold0 seg30_0 seg29_0 seg28_0 seg27_0 seg26_0 seg25_0 seg24_0 seg23_0 seg22_0 seg21_0 seg20_0 seg19_0 seg18_0 seg17_0 seg16_0 seg15_0 seg14_0 seg13_0 seg12_0 seg11_0 seg10_0 seg9_0 seg8_0 seg7_0 seg6_0 seg5_0 seg4_0 seg3_0 seg2_0 seg1_0 seg0_0 bit6_0 bit5_0 bit4_0 bit3_0 bit2_0 bit1_0 bit0_0 t1p0 t1n0 t2p0 t2n0 ring_core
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
xbias1 vcc vdd en b5 b4 b3 b2 b1 b0 vload1 vbn1 vbcml1 ibp1 ok1 bias
xdac1 vcc vdd b5 b4 b3 b2 b1 b0 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 vbnr1 tl1_1 tl2_1 tl3_1 tl4_1 hold1 seg30_1 seg29_1 seg28_1 seg27_1 seg26_1 seg25_1 seg24_1 seg23_1 seg22_1 seg21_1 seg20_1 seg19_1 seg18_1 seg17_1 seg16_1 seg15_1 seg14_1 seg13_1 seg12_1 seg11_1 seg10_1 seg9_1 seg8_1 seg7_1 seg6_1 seg5_1 seg4_1 seg3_1 seg2_1 seg1_1 seg0_1 bit6_1 bit5_1 bit4_1 bit3_1 bit2_1 bit1_1 bit0_1 ring_dac
xcore1 vcc vloadr1 vbnr1 tl1_1 tl2_1 tl3_1 tl4_1 hold1 seg30_1 seg29_1 seg28_1 seg27_1 seg26_1 seg25_1 seg24_1 seg23_1 seg22_1 seg21_1 seg20_1 seg19_1 seg18_1 seg17_1 seg16_1 seg15_1 seg14_1 seg13_1 seg12_1 seg11_1 seg10_1 seg9_1 seg8_1 seg7_1 seg6_1 seg5_1 seg4_1 seg3_1 seg2_1 seg1_1 seg0_1 bit6_1 bit5_1 bit4_1 bit3_1 bit2_1 bit1_1 bit0_1 t1p1 t1n1 t2p1 t2n1 ring_core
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
