band step settling of the ring on its bias cell

* the band lines move at twrite through kit buffers, as the top drives them, and the run goes on for 60 ns after
* it. The lines are those of whetgear/codes.py: band 8 to 56 in the first run, then 31 to 32
.param twrite=25n tstop=85n
.param before_ba3=1 before_ba2=0 before_ba1=0 before_ba0=0 before_bb3=0 before_bb2=0 before_bb1=0 before_bb0=0
+ before_bc3=0 before_bc2=0 before_bc1=0 before_bc0=0 before_bd3=0 before_bd2=0 before_bd1=0 before_bd0=0 before_bt2=0
+ before_bt1=0 before_bt0=0 after_ba3=1 after_ba2=0 after_ba1=0 after_ba0=0 after_bb3=1 after_bb2=0 after_bb1=0
+ after_bb0=0 after_bc3=1 after_bc2=0 after_bc1=0 after_bc0=0 after_bd3=1 after_bd2=0 after_bd1=0 after_bd0=0
+ after_bt2=1 after_bt1=1 after_bt0=1

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven eni 0 {vdd}
xden en eni vdd 0 sg13g2_buf_1

vba3 ba3_in 0 pwl(0 {vdd*before_ba3} {twrite} {vdd*before_ba3} {twrite+20p} {vdd*after_ba3})
xdba3 ba3 ba3_in vdd 0 sg13g2_buf_1
vba2 ba2_in 0 pwl(0 {vdd*before_ba2} {twrite} {vdd*before_ba2} {twrite+20p} {vdd*after_ba2})
xdba2 ba2 ba2_in vdd 0 sg13g2_buf_1
vba1 ba1_in 0 pwl(0 {vdd*before_ba1} {twrite} {vdd*before_ba1} {twrite+20p} {vdd*after_ba1})
xdba1 ba1 ba1_in vdd 0 sg13g2_buf_1
vba0 ba0_in 0 pwl(0 {vdd*before_ba0} {twrite} {vdd*before_ba0} {twrite+20p} {vdd*after_ba0})
xdba0 ba0 ba0_in vdd 0 sg13g2_buf_1
vbb3 bb3_in 0 pwl(0 {vdd*before_bb3} {twrite} {vdd*before_bb3} {twrite+20p} {vdd*after_bb3})
xdbb3 bb3 bb3_in vdd 0 sg13g2_buf_1
vbb2 bb2_in 0 pwl(0 {vdd*before_bb2} {twrite} {vdd*before_bb2} {twrite+20p} {vdd*after_bb2})
xdbb2 bb2 bb2_in vdd 0 sg13g2_buf_1
vbb1 bb1_in 0 pwl(0 {vdd*before_bb1} {twrite} {vdd*before_bb1} {twrite+20p} {vdd*after_bb1})
xdbb1 bb1 bb1_in vdd 0 sg13g2_buf_1
vbb0 bb0_in 0 pwl(0 {vdd*before_bb0} {twrite} {vdd*before_bb0} {twrite+20p} {vdd*after_bb0})
xdbb0 bb0 bb0_in vdd 0 sg13g2_buf_1
vbc3 bc3_in 0 pwl(0 {vdd*before_bc3} {twrite} {vdd*before_bc3} {twrite+20p} {vdd*after_bc3})
xdbc3 bc3 bc3_in vdd 0 sg13g2_buf_1
vbc2 bc2_in 0 pwl(0 {vdd*before_bc2} {twrite} {vdd*before_bc2} {twrite+20p} {vdd*after_bc2})
xdbc2 bc2 bc2_in vdd 0 sg13g2_buf_1
vbc1 bc1_in 0 pwl(0 {vdd*before_bc1} {twrite} {vdd*before_bc1} {twrite+20p} {vdd*after_bc1})
xdbc1 bc1 bc1_in vdd 0 sg13g2_buf_1
vbc0 bc0_in 0 pwl(0 {vdd*before_bc0} {twrite} {vdd*before_bc0} {twrite+20p} {vdd*after_bc0})
xdbc0 bc0 bc0_in vdd 0 sg13g2_buf_1
vbd3 bd3_in 0 pwl(0 {vdd*before_bd3} {twrite} {vdd*before_bd3} {twrite+20p} {vdd*after_bd3})
xdbd3 bd3 bd3_in vdd 0 sg13g2_buf_1
vbd2 bd2_in 0 pwl(0 {vdd*before_bd2} {twrite} {vdd*before_bd2} {twrite+20p} {vdd*after_bd2})
xdbd2 bd2 bd2_in vdd 0 sg13g2_buf_1
vbd1 bd1_in 0 pwl(0 {vdd*before_bd1} {twrite} {vdd*before_bd1} {twrite+20p} {vdd*after_bd1})
xdbd1 bd1 bd1_in vdd 0 sg13g2_buf_1
vbd0 bd0_in 0 pwl(0 {vdd*before_bd0} {twrite} {vdd*before_bd0} {twrite+20p} {vdd*after_bd0})
xdbd0 bd0 bd0_in vdd 0 sg13g2_buf_1
vbt2 bt2_in 0 pwl(0 {vdd*before_bt2} {twrite} {vdd*before_bt2} {twrite+20p} {vdd*after_bt2})
xdbt2 bt2 bt2_in vdd 0 sg13g2_buf_1
vbt1 bt1_in 0 pwl(0 {vdd*before_bt1} {twrite} {vdd*before_bt1} {twrite+20p} {vdd*after_bt1})
xdbt1 bt1 bt1_in vdd 0 sg13g2_buf_1
vbt0 bt0_in 0 pwl(0 {vdd*before_bt0} {twrite} {vdd*before_bt0} {twrite+20p} {vdd*after_bt0})
xdbt0 bt0 bt0_in vdd 0 sg13g2_buf_1

* fine 2048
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

xbias vcc vdd en ba3 ba2 ba1 ba0 bb3 bb2 bb1 bb0 bc3 bc2 bc1 bc0 bd3 bd2 bd1 bd0 bt2 bt1 bt0 vload vbn vbcml ibp_c2c
+ bias_ok bias
xdac vcc vdd ba3 ba2 ba1 ba0 bb3 bb2 bb1 bb0 bc3 bc2 bc1 bc0 bd3 bd2 bd1 bd0 bt2 bt1 bt0 vbn tail1 tail2 tail3 tail4
+ hold ring_dac
xcore vcc vload vbn tail1 tail2 tail3 tail4 hold seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20
+ seg19 seg18 seg17 seg16 seg15 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 bitn6
+ bitn5 bitn4 bitn3 bitn2 bitn1 bitn0 t1p t1n t2p t2n ring_core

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
alterparam before_ba2=1
alterparam before_ba1=1
alterparam before_ba0=1
alterparam before_bb3=1
alterparam before_bb2=1
alterparam before_bb1=1
alterparam before_bb0=1
alterparam before_bt0=1
alterparam after_ba3=0
alterparam after_bb3=0
alterparam after_bc3=0
alterparam after_bd3=0
alterparam after_bt2=0
reset
tran 6p 85n 0 6p
wrdata step_one.txt v(t1p) v(t1n) v(vload) v(vbn)
rusage totcputime
.endc
.end
