* behavioural CML divide by two

.subckt cml_div2 vcc vbcml cip cin qp qn
+ swing=0.3 vdrop=1.0 tclk=15p tedge=30p isupply=2m

bsense sense 0 v='v(cip) - v(cin)'
asense [sense] [clock] sense
.model sense adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)

atoggle qbar clock null null q qbar latch
.model latch d_dff(clk_delay={tclk} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

aout [q] [level] out
.model out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge})

bqp qp 0 v='v(vcc) - vdrop + swing*(v(level) - 0.5)'
bqn qn 0 v='v(vcc) - vdrop - swing*(v(level) - 0.5)'

bsupply vcc 0 i='isupply'
rvbcml vbcml 0 1g

.ends
