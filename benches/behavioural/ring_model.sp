* behavioural ring oscillator, split as the transistor ring is into its DAC and its core
* f = (fzero + fstep*band) * (1 + kfine*(fine - 2048)), phase in cycles on cphase

* a bit reads 0 below 0.375 vdd and 1 above 0.625 vdd, linearly between
.func bit(x, supply) {min(max(4*x/supply - 1.5, 0), 1)}

* the band reaches the core as a level on every tail, 1 V for 64 bands. It is read back from the tail DAC's
* lines: band[3:0] on ba, band[5] on bt[1], and band[4] is bt[0] below band 32 and bt[2] from it
.subckt ring_dac vcc vdd ba3 ba2 ba1 ba0 bb3 bb2 bb1 bb0 bc3 bc2 bc1 bc0 bd3 bd2 bd1 bd0 bt2 bt1 bt0
+ vbn tail1 tail2 tail3 tail4 hold

btail1 tail1 0 v='(8*bit(v(ba3),v(vdd)) + 4*bit(v(ba2),v(vdd)) + 2*bit(v(ba1),v(vdd)) + bit(v(ba0),v(vdd))
+ + 16*(bit(v(bt0),v(vdd)) - bit(v(bt1),v(vdd)) + bit(v(bt2),v(vdd))) + 32*bit(v(bt1),v(vdd)))/64'
etail2 tail2 0 tail1 0 1
etail3 tail3 0 tail1 0 1
etail4 tail4 0 tail1 0 1
vhold hold 0 0
rvbn vbn 0 1g
.ends

.subckt ring_core vcc vload vbn tail1 tail2 tail3 tail4 hold
+ seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20 seg19 seg18 seg17 seg16 seg15 seg14
+ seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ bitn6 bitn5 bitn4 bitn3 bitn2 bitn1 bitn0
+ t1p t1n t2p t2n
+ fzero=1.3g fstep=49.2meg kfine=5e-5 swing=0.3 vdrop=1.0 sharp=2.5
+ phase0=-0.25 vbn_on=0.5 isupply=6m vdd=1.2

bband band 0 v='64*v(tail1)'
* a segment line high connects its segment, which slows the ring, and a bit line is the bit's complement
bfine fine 0 v='128*(31 - bit(v(seg0),vdd) - bit(v(seg1),vdd) - bit(v(seg2),vdd) - bit(v(seg3),vdd) -
+ bit(v(seg4),vdd) - bit(v(seg5),vdd) - bit(v(seg6),vdd) - bit(v(seg7),vdd) - bit(v(seg8),vdd) - bit(v(seg9),vdd) -
+ bit(v(seg10),vdd) - bit(v(seg11),vdd) - bit(v(seg12),vdd) - bit(v(seg13),vdd) - bit(v(seg14),vdd) -
+ bit(v(seg15),vdd) - bit(v(seg16),vdd) - bit(v(seg17),vdd) - bit(v(seg18),vdd) - bit(v(seg19),vdd) -
+ bit(v(seg20),vdd) - bit(v(seg21),vdd) - bit(v(seg22),vdd) - bit(v(seg23),vdd) - bit(v(seg24),vdd) -
+ bit(v(seg25),vdd) - bit(v(seg26),vdd) - bit(v(seg27),vdd) - bit(v(seg28),vdd) - bit(v(seg29),vdd) -
+ bit(v(seg30),vdd)) + 64*(1 - bit(v(bitn6),vdd)) + 32*(1 - bit(v(bitn5),vdd)) + 16*(1 - bit(v(bitn4),vdd)) + 8*(1 -
+ bit(v(bitn3),vdd)) + 4*(1 - bit(v(bitn2),vdd)) + 2*(1 - bit(v(bitn1),vdd)) + 1*(1 - bit(v(bitn0),vdd))'

* tail bias: the ring stops with vbn low and holds its phase
brun run 0 v='min(max(10*(v(vbn) - vbn_on) + 0.5, 0), 1)'

* frequency in GHz, integrated into cycles on 1 nF
bfreq freq 0 v='1e-9*(fzero + fstep*v(band))*(1 + kfine*(v(fine) - 2048))*v(run)'
bphase 0 phase i='v(freq)'
cphase phase 0 1n
rphase phase 0 1t

* taps one stage apart, an eighth of a cycle
bt1p t1p 0 v='v(vcc) - vdrop + 0.5*swing*tanh(sharp*sin(2*pi*(v(phase) + phase0)))/tanh(sharp)'
bt1n t1n 0 v='v(vcc) - vdrop - 0.5*swing*tanh(sharp*sin(2*pi*(v(phase) + phase0)))/tanh(sharp)'
bt2p t2p 0 v='v(vcc) - vdrop + 0.5*swing*tanh(sharp*sin(2*pi*(v(phase) + phase0 - 0.125)))/tanh(sharp)'
bt2n t2n 0 v='v(vcc) - vdrop - 0.5*swing*tanh(sharp*sin(2*pi*(v(phase) + phase0 - 0.125)))/tanh(sharp)'

bsupply vcc 0 i='isupply*v(run)'
rvload vload 0 1g
rvbn vbn 0 1g
.ends
