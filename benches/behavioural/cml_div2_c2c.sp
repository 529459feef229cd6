* behavioural CML divide by two with CMOS output

.subckt cml_div2_c2c vcc vdd vbcml ibp_c2c cip cin d4
+ tclk=25p tedge=40p isupply=1.6m

bsense sense 0 v='v(cip) - v(cin)'
asense [sense] [clock] sense
.model sense adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

atoggle qbar clock null null q qbar latch
.model latch d_dff(clk_delay={tclk} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

aout [q] [level] out
.model out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge})

bd4 d4 0 v='v(vdd)*v(level)'

bsupply vcc 0 i='isupply'
rvbcml vbcml 0 1g
ribp ibp_c2c 0 1g

.ends
