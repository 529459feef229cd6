* the IP with its ring and feedback divider replaced by the fitted phase model, and the output buffer on the
* model's still taps, so nothing runs at the ring's rate. The CML dividers are left out: their balanced latches
* on still taps stop the bias cell's operating point from converging, and they only load vbcml with base currents.

.subckt whetgear_settle vcc vdd ref en_in band_in5 band_in4 band_in3 band_in2 band_in1 band_in0
+ fine_in11 fine_in10 fine_in9 fine_in8 fine_in7 fine_in6 fine_in5 fine_in4 fine_in3 fine_in2 fine_in1 fine_in0
+ ratio_in2 ratio_in1 ratio_in0 early tap32 bias_ok clk_p clk_n
+ code1=0 freq1=3.0g code2=1024 freq2=3.1g code3=2048 freq3=3.2g code4=3072 freq4=3.3g code5=4095 freq5=3.4g
+ delay=0.5 tapmid=1.6

xdrv vdd en_in band_in5 band_in4 band_in3 band_in2 band_in1 band_in0 fine_in11 fine_in10 fine_in9 fine_in8
+ fine_in7 fine_in6 fine_in5 fine_in4 fine_in3 fine_in2 fine_in1 fine_in0 ratio_in2 ratio_in1 ratio_in0
+ en band5 band4 band3 band2 band1 band0 fine11 fine10 fine9 fine8
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 ratio2 ratio1 ratio0 whetgear_drivers

xbias vcc vdd en band5 band4 band3 band2 band1 band0 vload vbn vbcml ibp_c2c bias_ok bias
xosc vdd fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ratio2 ratio1 ratio0 f1 tap32_raw tapp tapn osc_divider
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
