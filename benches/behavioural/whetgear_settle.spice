* the IP with its ring and feedback divider replaced by the fitted phase model, and the output buffer on the
* model's still taps, so nothing runs at the ring's rate. The CML dividers are left out: their balanced latches
* on still taps stop the bias cell's operating point from converging, and they only load vbcml with base currents.

.subckt whetgear_settle vcc vdd ref en_in ba_in3 ba_in2 ba_in1 ba_in0 bb_in3 bb_in2 bb_in1 bb_in0 bc_in3 bc_in2 bc_in1 bc_in0
+ bd_in3 bd_in2 bd_in1 bd_in0 bt_in2 bt_in1 bt_in0 seg_in30 seg_in29 seg_in28 seg_in27 seg_in26 seg_in25 seg_in24
+ seg_in23 seg_in22 seg_in21 seg_in20 seg_in19 seg_in18 seg_in17 seg_in16 seg_in15 seg_in14 seg_in13 seg_in12 seg_in11
+ seg_in10 seg_in9 seg_in8 seg_in7 seg_in6 seg_in5 seg_in4 seg_in3 seg_in2 seg_in1 seg_in0 bitn_in6 bitn_in5 bitn_in4
+ bitn_in3 bitn_in2 bitn_in1 bitn_in0 ratio_in2 ratio_in1 ratio_in0 early tap32 bias_ok clk_p clk_n
+ code1=0 freq1=3.0g code2=1024 freq2=3.1g code3=2048 freq3=3.2g code4=3072 freq4=3.3g code5=4095 freq5=3.4g
+ delay=0.5 tapmid=1.6

xdrv vdd en_in ba_in3 ba_in2 ba_in1 ba_in0 bb_in3 bb_in2 bb_in1 bb_in0 bc_in3 bc_in2 bc_in1 bc_in0 bd_in3 bd_in2
+ bd_in1 bd_in0 bt_in2 bt_in1 bt_in0 seg_in30 seg_in29 seg_in28 seg_in27 seg_in26 seg_in25 seg_in24 seg_in23 seg_in22
+ seg_in21 seg_in20 seg_in19 seg_in18 seg_in17 seg_in16 seg_in15 seg_in14 seg_in13 seg_in12 seg_in11 seg_in10 seg_in9
+ seg_in8 seg_in7 seg_in6 seg_in5 seg_in4 seg_in3 seg_in2 seg_in1 seg_in0 bitn_in6 bitn_in5 bitn_in4 bitn_in3 bitn_in2
+ bitn_in1 bitn_in0 ratio_in2 ratio_in1 ratio_in0 en ba3 ba2 ba1 ba0 bb3 bb2 bb1 bb0 bc3 bc2 bc1 bc0 bd3 bd2 bd1 bd0
+ bt2 bt1 bt0 seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20 seg19 seg18 seg17 seg16 seg15 seg14
+ seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0
+ ratio2 ratio1 ratio0 whetgear_drivers

xbias vcc vdd en ba3 ba2 ba1 ba0 bb3 bb2 bb1 bb0 bc3 bc2 bc1 bc0 bd3 bd2 bd1 bd0 bt2 bt1 bt0 vload vbn vbcml ibp_c2c
+ bias_ok bias
xosc vdd seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20 seg19 seg18 seg17 seg16 seg15 seg14 seg13
+ seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0 ratio2
+ ratio1 ratio0 f1 tap32_raw tapp tapn osc_divider
+ code1={code1} freq1={freq1} code2={code2} freq2={freq2} code3={code3} freq3={freq3}
+ code4={code4} freq4={freq4} code5={code5} freq5={freq5} delay={delay} tapmid={tapmid}
xout vcc vbcml tapp tapn clk_p clk_n outbuf

* the divider's own output stage: the stretch gate held open as at even P, buf_4 and its 15 fF
xfbgate fb_int f1 vdd vdd 0 sg13g2_nand2_1
xfbbuf fb fb_int vdd 0 sg13g2_buf_4
xcfb fb 0 cparasitic c=15f
xdtap tap32 tap32_raw vdd 0 sg13g2_buf_1
xbbpd vdd ref fb early bbpd

xwvload vload 0 cparasitic c=20f
xwvbn vbn 0 cparasitic c=20f
xwvbcml vbcml 0 cparasitic c=30f
xwibp ibp_c2c 0 cparasitic c=10f
xwref ref 0 cparasitic c=15f
xwfb fb 0 cparasitic c=15f
xwtap tap32 0 cparasitic c=20f
.ends whetgear_settle
