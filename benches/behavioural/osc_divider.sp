* ring and feedback divider as one phase model, fitted at one band by the loop bench
* f = pwl(fine; code1 freq1 ... code5 freq5), phase in ring cycles on cphase

.subckt osc_divider vdd fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ ratio2 ratio1 ratio0 f1 tap32 tapp tapn
+ code1=0 freq1=3.0g code2=1024 freq2=3.1g code3=2048 freq3=3.2g code4=3072 freq4=3.3g code5=4095 freq5=3.4g
+ delay=0.5 edge=70 tapmid=1.6

.func bit(x, supply) {min(max(4*x/supply - 1.5, 0), 1)}

bfine fine 0 v='2048*bit(v(fine11),v(vdd)) + 1024*bit(v(fine10),v(vdd)) + 512*bit(v(fine9),v(vdd))
+ + 256*bit(v(fine8),v(vdd)) + 128*bit(v(fine7),v(vdd)) + 64*bit(v(fine6),v(vdd))
+ + 32*bit(v(fine5),v(vdd)) + 16*bit(v(fine4),v(vdd)) + 8*bit(v(fine3),v(vdd))
+ + 4*bit(v(fine2),v(vdd)) + 2*bit(v(fine1),v(vdd)) + bit(v(fine0),v(vdd))'
bcount count 0 v='4*(4 + 4*bit(v(ratio2),v(vdd)) + 2*bit(v(ratio1),v(vdd)) + bit(v(ratio0),v(vdd)))'

* frequency in GHz, held at zero for the operating point so the phase starts at 0
bfreq freq 0 v='(time > 0 ? 1e-9 : 0)*pwl(v(fine), code1, freq1, code2, freq2, code3, freq3, code4, freq4, code5, freq5)'
bphase 0 phase i='v(freq)'
cphase phase 0 1n
rphase phase 0 1t

* f1 is the divider's first flip-flop output, which falls as fb rises; fb and tap32 are read from the same
* phase, so their edges carry no time-step error
bf1 f1 0 v='v(vdd)*(0.5 - 0.5*tanh(edge*sin(2*pi*(v(phase) - delay)/v(count))))'
btap tap32 0 v='v(vdd)*(0.5 + 0.5*tanh(edge*sin(2*pi*(v(phase) - delay)/32)))'

* the ring's taps held apart by 50 mV, so that the output buffer on them loads the bias as in the top and stays
* still
btapp tapp 0 v='tapmid + 0.025'
btapn tapn 0 v='tapmid - 0.025'

.ends osc_divider
