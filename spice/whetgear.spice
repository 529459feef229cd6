* non-inverting kit buffers between the logic's outputs and the analog code pins
.subckt whetgear_drivers vdd en_in band_in5 band_in4 band_in3 band_in2 band_in1 band_in0 fine_in11 fine_in10 fine_in9 fine_in8
+ fine_in7 fine_in6 fine_in5 fine_in4 fine_in3 fine_in2 fine_in1 fine_in0 ratio_in2 ratio_in1 ratio_in0
+ en band5 band4 band3 band2 band1 band0 fine11 fine10 fine9 fine8
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ratio2 ratio1 ratio0
xden en en_in vdd 0 sg13g2_buf_1
xdb5 band5 band_in5 vdd 0 sg13g2_buf_1
xdb4 band4 band_in4 vdd 0 sg13g2_buf_1
xdb3 band3 band_in3 vdd 0 sg13g2_buf_1
xdb2 band2 band_in2 vdd 0 sg13g2_buf_1
xdb1 band1 band_in1 vdd 0 sg13g2_buf_1
xdb0 band0 band_in0 vdd 0 sg13g2_buf_1
xdf11 fine11 fine_in11 vdd 0 sg13g2_buf_1
xdf10 fine10 fine_in10 vdd 0 sg13g2_buf_1
xdf9 fine9 fine_in9 vdd 0 sg13g2_buf_1
xdf8 fine8 fine_in8 vdd 0 sg13g2_buf_1
xdf7 fine7 fine_in7 vdd 0 sg13g2_buf_1
xdf6 fine6 fine_in6 vdd 0 sg13g2_buf_1
xdf5 fine5 fine_in5 vdd 0 sg13g2_buf_1
xdf4 fine4 fine_in4 vdd 0 sg13g2_buf_1
xdf3 fine3 fine_in3 vdd 0 sg13g2_buf_1
xdf2 fine2 fine_in2 vdd 0 sg13g2_buf_1
xdf1 fine1 fine_in1 vdd 0 sg13g2_buf_1
xdf0 fine0 fine_in0 vdd 0 sg13g2_buf_1
xdr2 ratio2 ratio_in2 vdd 0 sg13g2_buf_1
xdr1 ratio1 ratio_in1 vdd 0 sg13g2_buf_1
xdr0 ratio0 ratio_in0 vdd 0 sg13g2_buf_1
.ends whetgear_drivers

.subckt whetgear vcc vdd ref en_in band_in5 band_in4 band_in3 band_in2 band_in1 band_in0
+ fine_in11 fine_in10 fine_in9 fine_in8 fine_in7 fine_in6 fine_in5 fine_in4 fine_in3 fine_in2 fine_in1 fine_in0
+ ratio_in2 ratio_in1 ratio_in0 early tap32 bias_ok clk_p clk_n

* code drivers
xdrv vdd en_in band_in5 band_in4 band_in3 band_in2 band_in1 band_in0 fine_in11 fine_in10 fine_in9 fine_in8
+ fine_in7 fine_in6 fine_in5 fine_in4 fine_in3 fine_in2 fine_in1 fine_in0 ratio_in2 ratio_in1 ratio_in0
+ en band5 band4 band3 band2 band1 band0 fine11 fine10 fine9 fine8
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ratio2 ratio1 ratio0 whetgear_drivers

* bias and oscillator
xbias vcc vdd en band5 band4 band3 band2 band1 band0 vload vbn vbcml ibp_c2c bias_ok bias
xring_dac vcc vdd band5 band4 band3 band2 band1 band0
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ vbn tail1 tail2 tail3 tail4 hold
+ seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20 seg19 seg18 seg17 seg16 seg15 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 ring_dac
xring_core vcc vload vbn tail1 tail2 tail3 tail4 hold
+ seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20 seg19 seg18 seg17 seg16 seg15 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0 t1p t1n t2p t2n ring_core

* feedback divider
xdiv2 vcc vbcml t1p t1n d2p d2n cml_div2
xdiv4 vcc vdd vbcml ibp_c2c d2p d2n d4 cml_div2_c2c
xdivp vdd d4 ratio2 ratio1 ratio0 fb tap32_raw tspc_div
xdtap tap32 tap32_raw vdd 0 sg13g2_buf_1

* detector and output
xbbpd vdd ref fb early bbpd
xout vcc vbcml t2p t2n clk_p clk_n outbuf

* wire loads between cells
xwvload vload 0 cparasitic c=20f
xwvbn vbn 0 cparasitic c=20f
xwt1p t1p 0 cparasitic c=5f
xwt1n t1n 0 cparasitic c=5f
xwt2p t2p 0 cparasitic c=5f
xwt2n t2n 0 cparasitic c=5f
xwvbcml vbcml 0 cparasitic c=30f
xwibp ibp_c2c 0 cparasitic c=10f
xwd2p d2p 0 cparasitic c=5f
xwd2n d2n 0 cparasitic c=5f
xwd4 d4 0 cparasitic c=5f
xwref ref 0 cparasitic c=15f
xwfb fb 0 cparasitic c=15f
xwtap tap32 0 cparasitic c=20f
.ends whetgear
