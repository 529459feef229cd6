* behavioural ring oscillator, split as the transistor ring is into its DAC and its core
* f = (fzero + fstep*band) * (1 + kfine*(fine - 2048)), phase in cycles on cphase

* a bit reads 0 below 0.375 vdd and 1 above 0.625 vdd, linearly between
.func bit(x, supply) {min(max(4*x/supply - 1.5, 0), 1)}

* the band reaches the core as a level on every tail, 1 V for 64 bands, and fine[11:7] as 31 thermometer
* segments, each turning on over one count of the upper bits
.subckt ring_dac vcc vdd band5 band4 band3 band2 band1 band0
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ vbn tail1 tail2 tail3 tail4 hold
+ seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20 seg19 seg18 seg17 seg16 seg15 seg14
+ seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0

btail1 tail1 0 v='(32*bit(v(band5),v(vdd)) + 16*bit(v(band4),v(vdd)) + 8*bit(v(band3),v(vdd))
+ + 4*bit(v(band2),v(vdd)) + 2*bit(v(band1),v(vdd)) + bit(v(band0),v(vdd)))/64'
etail2 tail2 0 tail1 0 1
etail3 tail3 0 tail1 0 1
etail4 tail4 0 tail1 0 1
bupper upper 0 v='16*bit(v(fine11),v(vdd)) + 8*bit(v(fine10),v(vdd)) + 4*bit(v(fine9),v(vdd))
+ + 2*bit(v(fine8),v(vdd)) + bit(v(fine7),v(vdd))'
bseg0 seg0 0 v='v(vdd)*min(max(v(upper) - 0, 0), 1)'
bseg1 seg1 0 v='v(vdd)*min(max(v(upper) - 1, 0), 1)'
bseg2 seg2 0 v='v(vdd)*min(max(v(upper) - 2, 0), 1)'
bseg3 seg3 0 v='v(vdd)*min(max(v(upper) - 3, 0), 1)'
bseg4 seg4 0 v='v(vdd)*min(max(v(upper) - 4, 0), 1)'
bseg5 seg5 0 v='v(vdd)*min(max(v(upper) - 5, 0), 1)'
bseg6 seg6 0 v='v(vdd)*min(max(v(upper) - 6, 0), 1)'
bseg7 seg7 0 v='v(vdd)*min(max(v(upper) - 7, 0), 1)'
bseg8 seg8 0 v='v(vdd)*min(max(v(upper) - 8, 0), 1)'
bseg9 seg9 0 v='v(vdd)*min(max(v(upper) - 9, 0), 1)'
bseg10 seg10 0 v='v(vdd)*min(max(v(upper) - 10, 0), 1)'
bseg11 seg11 0 v='v(vdd)*min(max(v(upper) - 11, 0), 1)'
bseg12 seg12 0 v='v(vdd)*min(max(v(upper) - 12, 0), 1)'
bseg13 seg13 0 v='v(vdd)*min(max(v(upper) - 13, 0), 1)'
bseg14 seg14 0 v='v(vdd)*min(max(v(upper) - 14, 0), 1)'
bseg15 seg15 0 v='v(vdd)*min(max(v(upper) - 15, 0), 1)'
bseg16 seg16 0 v='v(vdd)*min(max(v(upper) - 16, 0), 1)'
bseg17 seg17 0 v='v(vdd)*min(max(v(upper) - 17, 0), 1)'
bseg18 seg18 0 v='v(vdd)*min(max(v(upper) - 18, 0), 1)'
bseg19 seg19 0 v='v(vdd)*min(max(v(upper) - 19, 0), 1)'
bseg20 seg20 0 v='v(vdd)*min(max(v(upper) - 20, 0), 1)'
bseg21 seg21 0 v='v(vdd)*min(max(v(upper) - 21, 0), 1)'
bseg22 seg22 0 v='v(vdd)*min(max(v(upper) - 22, 0), 1)'
bseg23 seg23 0 v='v(vdd)*min(max(v(upper) - 23, 0), 1)'
bseg24 seg24 0 v='v(vdd)*min(max(v(upper) - 24, 0), 1)'
bseg25 seg25 0 v='v(vdd)*min(max(v(upper) - 25, 0), 1)'
bseg26 seg26 0 v='v(vdd)*min(max(v(upper) - 26, 0), 1)'
bseg27 seg27 0 v='v(vdd)*min(max(v(upper) - 27, 0), 1)'
bseg28 seg28 0 v='v(vdd)*min(max(v(upper) - 28, 0), 1)'
bseg29 seg29 0 v='v(vdd)*min(max(v(upper) - 29, 0), 1)'
bseg30 seg30 0 v='v(vdd)*min(max(v(upper) - 30, 0), 1)'
ebit6 bit6 0 fine6 0 1
ebit5 bit5 0 fine5 0 1
ebit4 bit4 0 fine4 0 1
ebit3 bit3 0 fine3 0 1
ebit2 bit2 0 fine2 0 1
ebit1 bit1 0 fine1 0 1
ebit0 bit0 0 fine0 0 1
vhold hold 0 0
rvbn vbn 0 1g
.ends

.subckt ring_core vcc vload vbn tail1 tail2 tail3 tail4 hold
+ seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20 seg19 seg18 seg17 seg16 seg15 seg14
+ seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0
+ bit6 bit5 bit4 bit3 bit2 bit1 bit0
+ t1p t1n t2p t2n
+ fzero=1.3g fstep=49.2meg kfine=5e-5 swing=0.3 vdrop=1.0 sharp=2.5
+ phase0=-0.25 vbn_on=0.5 isupply=6m vdd=1.2

bband band 0 v='64*v(tail1)'
bfine fine 0 v='128*(bit(v(seg0),vdd) + bit(v(seg1),vdd) + bit(v(seg2),vdd) + bit(v(seg3),vdd) + bit(v(seg4),vdd)
+ + bit(v(seg5),vdd) + bit(v(seg6),vdd) + bit(v(seg7),vdd) + bit(v(seg8),vdd) + bit(v(seg9),vdd)
+ + bit(v(seg10),vdd) + bit(v(seg11),vdd) + bit(v(seg12),vdd) + bit(v(seg13),vdd) + bit(v(seg14),vdd)
+ + bit(v(seg15),vdd) + bit(v(seg16),vdd) + bit(v(seg17),vdd) + bit(v(seg18),vdd) + bit(v(seg19),vdd)
+ + bit(v(seg20),vdd) + bit(v(seg21),vdd) + bit(v(seg22),vdd) + bit(v(seg23),vdd) + bit(v(seg24),vdd)
+ + bit(v(seg25),vdd) + bit(v(seg26),vdd) + bit(v(seg27),vdd) + bit(v(seg28),vdd) + bit(v(seg29),vdd)
+ + bit(v(seg30),vdd))
+ + 64*bit(v(bit6),vdd) + 32*bit(v(bit5),vdd) + 16*bit(v(bit4),vdd) + 8*bit(v(bit3),vdd)
+ + 4*bit(v(bit2),vdd) + 2*bit(v(bit1),vdd) + bit(v(bit0),vdd)'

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
