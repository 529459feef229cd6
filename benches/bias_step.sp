band step settling of the ring on its bias cell

* the band is written at twrite through the top's kit buffers; the run goes on for 60 ns after it
.param before=8 after=56 fine=2048 twrite=25n tstop=85n

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven eni 0 {vdd}
xden en eni vdd 0 sg13g2_buf_1

vb0 bi0 0 pwl(0 {vdd*(floor(before/1)-2*floor(before/2))} {twrite} {vdd*(floor(before/1)-2*floor(before/2))} {twrite+20p} {vdd*(floor(after/1)-2*floor(after/2))})
xdb0 b0 bi0 vdd 0 sg13g2_buf_1
vb1 bi1 0 pwl(0 {vdd*(floor(before/2)-2*floor(before/4))} {twrite} {vdd*(floor(before/2)-2*floor(before/4))} {twrite+20p} {vdd*(floor(after/2)-2*floor(after/4))})
xdb1 b1 bi1 vdd 0 sg13g2_buf_1
vb2 bi2 0 pwl(0 {vdd*(floor(before/4)-2*floor(before/8))} {twrite} {vdd*(floor(before/4)-2*floor(before/8))} {twrite+20p} {vdd*(floor(after/4)-2*floor(after/8))})
xdb2 b2 bi2 vdd 0 sg13g2_buf_1
vb3 bi3 0 pwl(0 {vdd*(floor(before/8)-2*floor(before/16))} {twrite} {vdd*(floor(before/8)-2*floor(before/16))} {twrite+20p} {vdd*(floor(after/8)-2*floor(after/16))})
xdb3 b3 bi3 vdd 0 sg13g2_buf_1
vb4 bi4 0 pwl(0 {vdd*(floor(before/16)-2*floor(before/32))} {twrite} {vdd*(floor(before/16)-2*floor(before/32))} {twrite+20p} {vdd*(floor(after/16)-2*floor(after/32))})
xdb4 b4 bi4 vdd 0 sg13g2_buf_1
vb5 bi5 0 pwl(0 {vdd*(floor(before/32)-2*floor(before/64))} {twrite} {vdd*(floor(before/32)-2*floor(before/64))} {twrite+20p} {vdd*(floor(after/32)-2*floor(after/64))})
xdb5 b5 bi5 vdd 0 sg13g2_buf_1
vf0 fi0 0 {vdd*(floor(fine/1)-2*floor(fine/2))}
xdf0 f0 fi0 vdd 0 sg13g2_buf_1
vf1 fi1 0 {vdd*(floor(fine/2)-2*floor(fine/4))}
xdf1 f1 fi1 vdd 0 sg13g2_buf_1
vf2 fi2 0 {vdd*(floor(fine/4)-2*floor(fine/8))}
xdf2 f2 fi2 vdd 0 sg13g2_buf_1
vf3 fi3 0 {vdd*(floor(fine/8)-2*floor(fine/16))}
xdf3 f3 fi3 vdd 0 sg13g2_buf_1
vf4 fi4 0 {vdd*(floor(fine/16)-2*floor(fine/32))}
xdf4 f4 fi4 vdd 0 sg13g2_buf_1
vf5 fi5 0 {vdd*(floor(fine/32)-2*floor(fine/64))}
xdf5 f5 fi5 vdd 0 sg13g2_buf_1
vf6 fi6 0 {vdd*(floor(fine/64)-2*floor(fine/128))}
xdf6 f6 fi6 vdd 0 sg13g2_buf_1
vf7 fi7 0 {vdd*(floor(fine/128)-2*floor(fine/256))}
xdf7 f7 fi7 vdd 0 sg13g2_buf_1
vf8 fi8 0 {vdd*(floor(fine/256)-2*floor(fine/512))}
xdf8 f8 fi8 vdd 0 sg13g2_buf_1
vf9 fi9 0 {vdd*(floor(fine/512)-2*floor(fine/1024))}
xdf9 f9 fi9 vdd 0 sg13g2_buf_1
vf10 fi10 0 {vdd*(floor(fine/1024)-2*floor(fine/2048))}
xdf10 f10 fi10 vdd 0 sg13g2_buf_1
vf11 fi11 0 {vdd*(floor(fine/2048)-2*floor(fine/4096))}
xdf11 f11 fi11 vdd 0 sg13g2_buf_1

xbias vcc vdd en b5 b4 b3 b2 b1 b0 vload vbn vbcml ibp_c2c bias_ok bias
xdac vcc vdd b5 b4 b3 b2 b1 b0 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 vbn tail1 tail2 tail3 tail4 hold seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20 seg19 seg18 seg17 seg16 seg15 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 bit6 bit5 bit4 bit3 bit2 bit1 bit0 ring_dac
xcore vcc vload vbn tail1 tail2 tail3 tail4 hold seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20 seg19 seg18 seg17 seg16 seg15 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 bit6 bit5 bit4 bit3 bit2 bit1 bit0 t1p t1n t2p t2n ring_core

* the top's wires and the next stages' inputs
cwvload vload 0 20f
cwvbn vbn 0 20f
ct1p t1p 0 27f
ct1n t1n 0 27f
ct2p t2p 0 19f
ct2n t2n 0 19f
xcml vbcml vbcml 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
cvbcml vbcml 0 100f
ribp vcc ibp_c2c 10k

* a 20 ps pulse into t1p starts the ring from its balanced operating point
ikick 0 t1p pulse(0 100u 10p 5p 5p 20p 1)

.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 6p 85n 0 6p
wrdata step_large.txt v(t1p) v(t1n) v(vload) v(vbn)
destroy all
alterparam before=31
alterparam after=32
reset
tran 6p 85n 0 6p
wrdata step_one.txt v(t1p) v(t1n) v(vload) v(vbn)
rusage totcputime
.endc
.end
