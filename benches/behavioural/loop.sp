Whetgear loop on behavioural blocks, N = 32

.include ring_model.sp
.include cml_div2.sp
.include cml_div2_c2c.sp
.include tspc_div.sp
.include bbpd.sp
.include ../../build/verilator/whetgear_cosim.inc

* The ring starts when vbn rises at ton, which puts the rising edges of fb at
* half of vdd 3 ns after every 10 ns mark in hold. Ref crosses half of vdd
* phase_error ahead of them, so a positive error is a late fb.
.param phase_error=1n
.param ton=94.007n
.param tref={3n - phase_error - 25p}
.param tstop=1125n
.csparam tstop={tstop}
.csparam tref={tref}
.options method=trap

* supplies and biases
vcc vcc 0 2.5
vdd vdd 0 1.2
vload vload 0 1.6
vbcml vbcml 0 1.5
vibp ibp_c2c 0 1.0
vbn vbn 0 pwl(0 0 {ton} 0 {ton + 50p} 0.8)

vref ref 0 pulse(0 1.2 {tref} 50p 50p 4.95n 10n)

* analog blocks
xring_dac vcc vdd ba3 ba2 ba1 ba0 bb3 bb2 bb1 bb0 bc3 bc2 bc1 bc0 bd3 bd2 bd1 bd0 bt2 bt1 bt0 vbn tail1 tail2
+ tail3 tail4 hold ring_dac
xring_core vcc vload vbn tail1 tail2 tail3 tail4 hold seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22
+ seg21 seg20 seg19 seg18 seg17 seg16 seg15 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3
+ seg2 seg1 seg0 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0 t1p t1n t2p t2n ring_core
xdiv2 vcc vbcml t1p t1n q2p q2n cml_div2
xdiv4 vcc vdd vbcml ibp_c2c q2p q2n d4 cml_div2_c2c
xdivp vdd d4 ratio2 ratio1 ratio0 fb tap32 tspc_div
xbbpd vdd ref fb early bbpd

* logic
aregs [wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8
+ wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0
+ addr3 addr2 addr1 addr0 we bias_ok rst_n] preset
.model preset d_source(input_file="preset.txt")

ain [ref early tap32] [ref_logic early_logic tap32_logic] logic_in
.model logic_in adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

* d_cosim takes each vector from its top bit: din[25] first, din[0] (ref) last, and the outputs dout, lines
* ({bt, bd, bc, bb, ba, bitn}) and seg_lines in that order
alogic [wdata15 wdata14 wdata13 wdata12 wdata11 wdata10 wdata9 wdata8 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2
+ wdata1 wdata0 addr3 addr2 addr1 addr0 we bias_ok tap32_logic early_logic rst_n ref_logic]
+ [flag_logic cal_fail_logic gear1_logic gear0_logic lock_logic en_logic ratio2_logic ratio1_logic ratio0_logic
+ fine11_logic fine10_logic fine9_logic fine8_logic fine7_logic fine6_logic fine5_logic fine4_logic fine3_logic
+ fine2_logic fine1_logic fine0_logic band5_logic band4_logic band3_logic band2_logic band1_logic band0_logic
+ bt2_logic bt1_logic bt0_logic bd3_logic bd2_logic bd1_logic bd0_logic bc3_logic bc2_logic bc1_logic bc0_logic
+ bb3_logic bb2_logic bb1_logic bb0_logic ba3_logic ba2_logic ba1_logic ba0_logic bitn6_logic bitn5_logic
+ bitn4_logic bitn3_logic bitn2_logic bitn1_logic bitn0_logic seg30_logic seg29_logic seg28_logic seg27_logic
+ seg26_logic seg25_logic seg24_logic seg23_logic seg22_logic seg21_logic seg20_logic seg19_logic seg18_logic
+ seg17_logic seg16_logic seg15_logic seg14_logic seg13_logic seg12_logic seg11_logic seg10_logic seg9_logic
+ seg8_logic seg7_logic seg6_logic seg5_logic seg4_logic seg3_logic seg2_logic seg1_logic seg0_logic]
+ whetgear_logic
.model whetgear_logic d_cosim simulation={whetgear_cosim_lib} delay=20p

* the logic's fine and band codes stay digital
aout [flag_logic cal_fail_logic gear1_logic gear0_logic lock_logic en_logic ratio2_logic ratio1_logic
+ ratio0_logic bt2_logic bt1_logic bt0_logic bd3_logic bd2_logic bd1_logic bd0_logic bc3_logic bc2_logic
+ bc1_logic bc0_logic bb3_logic bb2_logic bb1_logic bb0_logic ba3_logic ba2_logic ba1_logic ba0_logic
+ bitn6_logic bitn5_logic bitn4_logic bitn3_logic bitn2_logic bitn1_logic bitn0_logic seg30_logic seg29_logic
+ seg28_logic seg27_logic seg26_logic seg25_logic seg24_logic seg23_logic seg22_logic seg21_logic seg20_logic
+ seg19_logic seg18_logic seg17_logic seg16_logic seg15_logic seg14_logic seg13_logic seg12_logic seg11_logic
+ seg10_logic seg9_logic seg8_logic seg7_logic seg6_logic seg5_logic seg4_logic seg3_logic seg2_logic seg1_logic
+ seg0_logic] [flag cal_fail gear1 gear0 lock en ratio2 ratio1 ratio0 bt2 bt1 bt0 bd3 bd2 bd1 bd0 bc3 bc2 bc1
+ bc0 bb3 bb2 bb1 bb0 ba3 ba2 ba1 ba0 bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0 seg30 seg29 seg28 seg27 seg26
+ seg25 seg24 seg23 seg22 seg21 seg20 seg19 seg18 seg17 seg16 seg15 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7
+ seg6 seg5 seg4 seg3 seg2 seg1 seg0] logic_out
.model logic_out dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=50p t_fall=50p)

.control
set num_threads=1

foreach start_error 1n -1n
  alterparam phase_error=$start_error
  reset
  tran 1p $&tstop 0 1.5p

  * the rising edge of ref that takes run, found from the gear leaving hold
  let tstart = -1
  meas tran tstart when v(gear0)=0.6 rise=1
  let first = floor((tstart - tref)/10n)
  let tfirst = tref + first*10n

  * fb against ref at each rising edge of ref, both at half of vdd
  let cycles = 100
  let error = vector(cycles)
  let missed = 0
  let k = 0
  while k < cycles
    let window = tfirst + k*10n - 5n
    let tref_edge = -1
    let tfb_edge = -1
    meas tran tref_edge when v(ref)=0.6 rise=1 td=$&window
    meas tran tfb_edge when v(fb)=0.6 rise=1 td=$&window
    if tstart < 0 | tref_edge < 0 | tfb_edge < 0
      let missed = missed + 1
    end
    let error[k] = tfb_edge - tref_edge
    let k = k + 1
  end

  * settled once the error stays within 20 ps
  let settle = 0
  let k = 0
  while k < cycles
    if abs(error[k]) > 20p
      let settle = (k + 1)*10n
    end
    let k = k + 1
  end

  * figures over the cycles after lock
  let tlock = -1
  meas tran tlock when v(lock)=0.6 rise=1
  let locked = v(lock)[length(time) - 1] gt 0.6
  let locked_cycles = 0
  let error_sum = 0
  let error_low = 1
  let error_high = -1
  let k = 0
  while k < cycles
    if tlock > 0 & tfirst + k*10n > tlock
      let locked_cycles = locked_cycles + 1
      let error_sum = error_sum + error[k]
      let error_low = min(error_low, error[k])
      let error_high = max(error_high, error[k])
    end
    let k = k + 1
  end

  * time interval error of the ring against 3.2 GHz, from its phase in cycles
  let tie = v(xring_core.phase)/3.2e9 - time
  let after = time gt tlock
  let tie_high = vecmax(tie*after - (1 - after))
  let tie_low = vecmin(tie*after + (1 - after))

  let initial_error_ps = error[0]*1e12
  let settle_ns = settle*1e9
  echo
  echo start error $start_error
  echo initial_error_ps $&initial_error_ps
  echo missed_edges $&missed
  echo locked $&locked
  if tlock > 0
    let lock_ns = (tlock - tfirst)*1e9
    echo lock_ns $&lock_ns
  else
    echo lock_ns none
  end
  echo settle_ns $&settle_ns
  echo locked_cycles $&locked_cycles
  if locked_cycles > 0
    let static_phase_error_ps = error_sum/locked_cycles*1e12
    let fb_pp_ps = (error_high - error_low)*1e12
    let dj_pp_ps = (tie_high - tie_low)*1e12
    echo static_phase_error_ps $&static_phase_error_ps
    echo fb_pp_ps $&fb_pp_ps
    echo dj_pp_ps $&dj_pp_ps
  end
  rusage trantime
end
.endc

.end
