* non-inverting kit buffers between the logic's outputs and the analog code lines
.subckt whetgear_drivers vdd en_in ba_in3 ba_in2 ba_in1 ba_in0 bb_in3 bb_in2 bb_in1 bb_in0 bc_in3 bc_in2 bc_in1 bc_in0
+ bd_in3 bd_in2 bd_in1 bd_in0 bt_in2 bt_in1 bt_in0 seg_in30 seg_in29 seg_in28 seg_in27 seg_in26 seg_in25 seg_in24
+ seg_in23 seg_in22 seg_in21 seg_in20 seg_in19 seg_in18 seg_in17 seg_in16 seg_in15 seg_in14 seg_in13 seg_in12 seg_in11
+ seg_in10 seg_in9 seg_in8 seg_in7 seg_in6 seg_in5 seg_in4 seg_in3 seg_in2 seg_in1 seg_in0 bitn_in6 bitn_in5 bitn_in4
+ bitn_in3 bitn_in2 bitn_in1 bitn_in0 ratio_in2 ratio_in1 ratio_in0 en ba3 ba2 ba1 ba0 bb3 bb2 bb1 bb0 bc3 bc2 bc1 bc0
+ bd3 bd2 bd1 bd0 bt2 bt1 bt0 seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20 seg19 seg18 seg17
+ seg16 seg15 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 bitn6 bitn5 bitn4 bitn3
+ bitn2 bitn1 bitn0 ratio2 ratio1 ratio0
xden en en_in vdd 0 sg13g2_buf_1
xdba3 ba3 ba_in3 vdd 0 sg13g2_buf_1
xdba2 ba2 ba_in2 vdd 0 sg13g2_buf_1
xdba1 ba1 ba_in1 vdd 0 sg13g2_buf_1
xdba0 ba0 ba_in0 vdd 0 sg13g2_buf_1
xdbb3 bb3 bb_in3 vdd 0 sg13g2_buf_1
xdbb2 bb2 bb_in2 vdd 0 sg13g2_buf_1
xdbb1 bb1 bb_in1 vdd 0 sg13g2_buf_1
xdbb0 bb0 bb_in0 vdd 0 sg13g2_buf_1
xdbc3 bc3 bc_in3 vdd 0 sg13g2_buf_1
xdbc2 bc2 bc_in2 vdd 0 sg13g2_buf_1
xdbc1 bc1 bc_in1 vdd 0 sg13g2_buf_1
xdbc0 bc0 bc_in0 vdd 0 sg13g2_buf_1
xdbd3 bd3 bd_in3 vdd 0 sg13g2_buf_1
xdbd2 bd2 bd_in2 vdd 0 sg13g2_buf_1
xdbd1 bd1 bd_in1 vdd 0 sg13g2_buf_1
xdbd0 bd0 bd_in0 vdd 0 sg13g2_buf_1
xdbt2 bt2 bt_in2 vdd 0 sg13g2_buf_1
xdbt1 bt1 bt_in1 vdd 0 sg13g2_buf_1
xdbt0 bt0 bt_in0 vdd 0 sg13g2_buf_1
xdseg30 seg30 seg_in30 vdd 0 sg13g2_buf_1
xdseg29 seg29 seg_in29 vdd 0 sg13g2_buf_1
xdseg28 seg28 seg_in28 vdd 0 sg13g2_buf_1
xdseg27 seg27 seg_in27 vdd 0 sg13g2_buf_1
xdseg26 seg26 seg_in26 vdd 0 sg13g2_buf_1
xdseg25 seg25 seg_in25 vdd 0 sg13g2_buf_1
xdseg24 seg24 seg_in24 vdd 0 sg13g2_buf_1
xdseg23 seg23 seg_in23 vdd 0 sg13g2_buf_1
xdseg22 seg22 seg_in22 vdd 0 sg13g2_buf_1
xdseg21 seg21 seg_in21 vdd 0 sg13g2_buf_1
xdseg20 seg20 seg_in20 vdd 0 sg13g2_buf_1
xdseg19 seg19 seg_in19 vdd 0 sg13g2_buf_1
xdseg18 seg18 seg_in18 vdd 0 sg13g2_buf_1
xdseg17 seg17 seg_in17 vdd 0 sg13g2_buf_1
xdseg16 seg16 seg_in16 vdd 0 sg13g2_buf_1
xdseg15 seg15 seg_in15 vdd 0 sg13g2_buf_1
xdseg14 seg14 seg_in14 vdd 0 sg13g2_buf_1
xdseg13 seg13 seg_in13 vdd 0 sg13g2_buf_1
xdseg12 seg12 seg_in12 vdd 0 sg13g2_buf_1
xdseg11 seg11 seg_in11 vdd 0 sg13g2_buf_1
xdseg10 seg10 seg_in10 vdd 0 sg13g2_buf_1
xdseg9 seg9 seg_in9 vdd 0 sg13g2_buf_1
xdseg8 seg8 seg_in8 vdd 0 sg13g2_buf_1
xdseg7 seg7 seg_in7 vdd 0 sg13g2_buf_1
xdseg6 seg6 seg_in6 vdd 0 sg13g2_buf_1
xdseg5 seg5 seg_in5 vdd 0 sg13g2_buf_1
xdseg4 seg4 seg_in4 vdd 0 sg13g2_buf_1
xdseg3 seg3 seg_in3 vdd 0 sg13g2_buf_1
xdseg2 seg2 seg_in2 vdd 0 sg13g2_buf_1
xdseg1 seg1 seg_in1 vdd 0 sg13g2_buf_1
xdseg0 seg0 seg_in0 vdd 0 sg13g2_buf_1
xdbitn6 bitn6 bitn_in6 vdd 0 sg13g2_buf_1
xdbitn5 bitn5 bitn_in5 vdd 0 sg13g2_buf_1
xdbitn4 bitn4 bitn_in4 vdd 0 sg13g2_buf_1
xdbitn3 bitn3 bitn_in3 vdd 0 sg13g2_buf_1
xdbitn2 bitn2 bitn_in2 vdd 0 sg13g2_buf_1
xdbitn1 bitn1 bitn_in1 vdd 0 sg13g2_buf_1
xdbitn0 bitn0 bitn_in0 vdd 0 sg13g2_buf_1
xdratio2 ratio2 ratio_in2 vdd 0 sg13g2_buf_1
xdratio1 ratio1 ratio_in1 vdd 0 sg13g2_buf_1
xdratio0 ratio0 ratio_in0 vdd 0 sg13g2_buf_1
.ends whetgear_drivers

.subckt whetgear vcc vdd ref en_in ba_in3 ba_in2 ba_in1 ba_in0 bb_in3 bb_in2 bb_in1 bb_in0 bc_in3 bc_in2 bc_in1 bc_in0
+ bd_in3 bd_in2 bd_in1 bd_in0 bt_in2 bt_in1 bt_in0 seg_in30 seg_in29 seg_in28 seg_in27 seg_in26 seg_in25 seg_in24
+ seg_in23 seg_in22 seg_in21 seg_in20 seg_in19 seg_in18 seg_in17 seg_in16 seg_in15 seg_in14 seg_in13 seg_in12 seg_in11
+ seg_in10 seg_in9 seg_in8 seg_in7 seg_in6 seg_in5 seg_in4 seg_in3 seg_in2 seg_in1 seg_in0 bitn_in6 bitn_in5 bitn_in4
+ bitn_in3 bitn_in2 bitn_in1 bitn_in0 ratio_in2 ratio_in1 ratio_in0 early tap32 bias_ok clk_p clk_n

* code drivers
xdrv vdd en_in ba_in3 ba_in2 ba_in1 ba_in0 bb_in3 bb_in2 bb_in1 bb_in0 bc_in3 bc_in2 bc_in1 bc_in0 bd_in3 bd_in2
+ bd_in1 bd_in0 bt_in2 bt_in1 bt_in0 seg_in30 seg_in29 seg_in28 seg_in27 seg_in26 seg_in25 seg_in24 seg_in23 seg_in22
+ seg_in21 seg_in20 seg_in19 seg_in18 seg_in17 seg_in16 seg_in15 seg_in14 seg_in13 seg_in12 seg_in11 seg_in10 seg_in9
+ seg_in8 seg_in7 seg_in6 seg_in5 seg_in4 seg_in3 seg_in2 seg_in1 seg_in0 bitn_in6 bitn_in5 bitn_in4 bitn_in3 bitn_in2
+ bitn_in1 bitn_in0 ratio_in2 ratio_in1 ratio_in0 en ba3 ba2 ba1 ba0 bb3 bb2 bb1 bb0 bc3 bc2 bc1 bc0 bd3 bd2 bd1 bd0
+ bt2 bt1 bt0 seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20 seg19 seg18 seg17 seg16 seg15 seg14
+ seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0
+ ratio2 ratio1 ratio0 whetgear_drivers

* bias and oscillator
xbias vcc vdd en ba3 ba2 ba1 ba0 bb3 bb2 bb1 bb0 bc3 bc2 bc1 bc0 bd3 bd2 bd1 bd0 bt2 bt1 bt0 vload vbn vbcml ibp_c2c
+ bias_ok bias
xring_dac vcc vdd ba3 ba2 ba1 ba0 bb3 bb2 bb1 bb0 bc3 bc2 bc1 bc0 bd3 bd2 bd1 bd0 bt2 bt1 bt0 vbn tail1 tail2 tail3
+ tail4 hold ring_dac
xring_core vcc vload vbn tail1 tail2 tail3 tail4 hold seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21
+ seg20 seg19 seg18 seg17 seg16 seg15 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0 t1p t1n t2p t2n ring_core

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

* segment and bit lines, drivers to the core, 80 um
xwseg30 seg30 0 cparasitic c=8f
xwseg29 seg29 0 cparasitic c=8f
xwseg28 seg28 0 cparasitic c=8f
xwseg27 seg27 0 cparasitic c=8f
xwseg26 seg26 0 cparasitic c=8f
xwseg25 seg25 0 cparasitic c=8f
xwseg24 seg24 0 cparasitic c=8f
xwseg23 seg23 0 cparasitic c=8f
xwseg22 seg22 0 cparasitic c=8f
xwseg21 seg21 0 cparasitic c=8f
xwseg20 seg20 0 cparasitic c=8f
xwseg19 seg19 0 cparasitic c=8f
xwseg18 seg18 0 cparasitic c=8f
xwseg17 seg17 0 cparasitic c=8f
xwseg16 seg16 0 cparasitic c=8f
xwseg15 seg15 0 cparasitic c=8f
xwseg14 seg14 0 cparasitic c=8f
xwseg13 seg13 0 cparasitic c=8f
xwseg12 seg12 0 cparasitic c=8f
xwseg11 seg11 0 cparasitic c=8f
xwseg10 seg10 0 cparasitic c=8f
xwseg9 seg9 0 cparasitic c=8f
xwseg8 seg8 0 cparasitic c=8f
xwseg7 seg7 0 cparasitic c=8f
xwseg6 seg6 0 cparasitic c=8f
xwseg5 seg5 0 cparasitic c=8f
xwseg4 seg4 0 cparasitic c=8f
xwseg3 seg3 0 cparasitic c=8f
xwseg2 seg2 0 cparasitic c=8f
xwseg1 seg1 0 cparasitic c=8f
xwseg0 seg0 0 cparasitic c=8f
xwbitn6 bitn6 0 cparasitic c=8f
xwbitn5 bitn5 0 cparasitic c=8f
xwbitn4 bitn4 0 cparasitic c=8f
xwbitn3 bitn3 0 cparasitic c=8f
xwbitn2 bitn2 0 cparasitic c=8f
xwbitn1 bitn1 0 cparasitic c=8f
xwbitn0 bitn0 0 cparasitic c=8f
.ends whetgear
