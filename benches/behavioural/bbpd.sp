* behavioural bang-bang detector: fb sampled at the rising edge of ref,
* retimed at the falling edge, so early is high when fb led ref

.subckt bbpd vdd ref fb early
+ tclk=20p tedge=40p

ain [ref fb] [ref_logic fb_logic] cmos_in
.model cmos_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)

asample fb_logic ref_logic null null sampled sampled_bar flop
ainvert ref_logic ref_bar invert
.model invert d_inverter(rise_delay=1p fall_delay=1p)
aretime sampled ref_bar null null retimed retimed_bar flop
.model flop d_dff(clk_delay={tclk} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

aout [retimed] [level] out
.model out dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={tedge} t_fall={tedge})

bearly early 0 v='v(vdd)*v(level)'

.ends
