* behavioural TSPC divide by P = ratio + 4 and divide-by-8 tap

.subckt tspc_div vdd ck ratio2 ratio1 ratio0 fb tap32
+ tclk=30p tedge=40p

ain [ck ratio2 ratio1 ratio0] [clock r2 r1 r0] cmos_in
.model cmos_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

* next count and fb for each {ratio, count}, with the count in the low bits.
* fb is high for the first floor(P/2) counts, and a ratio above 4 divides by 8.
anext [c0 c1 c2 r0 r1 r2] [n0 n1 n2 high] next_state
.model next_state d_genlut(rise_delay=[1p] fall_delay=[1p] input_delay=[1p]
+ table_values="1010000010100000101010001010100010101010101010101010101010101010011000000110000001100000011001000110011001100110011001100110011000000000000100000001100000011100000111100001111000011110000111101001111110001111110001111100001111100001111000011110000111100001")

acount0 n0 clock null null c0 c0bar counter
acount1 n1 clock null null c1 c1bar counter
acount2 n2 clock null null c2 c2bar counter
afb high clock null null fbq fbbar counter
.model counter d_dff(clk_delay={tclk} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

atap clock tapq tap
.model tap d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay={tclk} fall_delay={tclk})

aout [fbq tapq] [fb_level tap_level] out
.model out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge})

bfb fb 0 v='v(vdd)*v(fb_level)'
btap tap32 0 v='v(vdd)*v(tap_level)'

.ends
