* behavioural ring oscillator
* f = (fzero + fstep*band) * (1 + kfine*(fine - 2048)), phase in cycles on cphase

.subckt ring vcc vdd band5 band4 band3 band2 band1 band0
+ fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ vload vbn t1p t1n t2p t2n
+ fzero=1.3g fstep=49.2meg kfine=5e-5 swing=0.3 vdrop=1.0 sharp=2.5
+ phase0=-0.25 vbn_on=0.5 isupply=6m

* a bit reads 0 below 0.375 vdd and 1 above 0.625 vdd, linearly between
.func bit(x, supply) {min(max(4*x/supply - 1.5, 0), 1)}

bband band 0 v='32*bit(v(band5),v(vdd)) + 16*bit(v(band4),v(vdd)) + 8*bit(v(band3),v(vdd))
+ + 4*bit(v(band2),v(vdd)) + 2*bit(v(band1),v(vdd)) + bit(v(band0),v(vdd))'
bfine fine 0 v='2048*bit(v(fine11),v(vdd)) + 1024*bit(v(fine10),v(vdd)) + 512*bit(v(fine9),v(vdd))
+ + 256*bit(v(fine8),v(vdd)) + 128*bit(v(fine7),v(vdd)) + 64*bit(v(fine6),v(vdd))
+ + 32*bit(v(fine5),v(vdd)) + 16*bit(v(fine4),v(vdd)) + 8*bit(v(fine3),v(vdd))
+ + 4*bit(v(fine2),v(vdd)) + 2*bit(v(fine1),v(vdd)) + bit(v(fine0),v(vdd))'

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
