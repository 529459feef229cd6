* ring and feedback divider as one phase model, fitted at one band by the loop bench
* f = pwl(fine; code1 freq1 ... code5 freq5), phase in ring cycles on cphase

.subckt osc_divider vdd seg30 seg29 seg28 seg27 seg26 seg25 seg24 seg23 seg22 seg21 seg20 seg19 seg18 seg17 seg16
+ seg15 seg14 seg13 seg12 seg11 seg10 seg9 seg8 seg7 seg6 seg5 seg4 seg3 seg2 seg1 seg0 bitn6 bitn5 bitn4 bitn3 bitn2
+ bitn1 bitn0
+ ratio2 ratio1 ratio0 f1 tap32 tapp tapn
+ code1=0 freq1=3.0g code2=1024 freq2=3.1g code3=2048 freq3=3.2g code4=3072 freq4=3.3g code5=4095 freq5=3.4g
+ delay=0.5 edge=70 tapmid=1.6

.func bit(x, supply) {min(max(4*x/supply - 1.5, 0), 1)}

* the code read back from the lines: a segment line high connects its segment, and a bit line is the bit's
* complement
bfine fine 0 v='128*(31 - bit(v(seg0),v(vdd)) - bit(v(seg1),v(vdd)) - bit(v(seg2),v(vdd)) - bit(v(seg3),v(vdd)) -
+ bit(v(seg4),v(vdd)) - bit(v(seg5),v(vdd)) - bit(v(seg6),v(vdd)) - bit(v(seg7),v(vdd)) - bit(v(seg8),v(vdd)) -
+ bit(v(seg9),v(vdd)) - bit(v(seg10),v(vdd)) - bit(v(seg11),v(vdd)) - bit(v(seg12),v(vdd)) - bit(v(seg13),v(vdd)) -
+ bit(v(seg14),v(vdd)) - bit(v(seg15),v(vdd)) - bit(v(seg16),v(vdd)) - bit(v(seg17),v(vdd)) - bit(v(seg18),v(vdd)) -
+ bit(v(seg19),v(vdd)) - bit(v(seg20),v(vdd)) - bit(v(seg21),v(vdd)) - bit(v(seg22),v(vdd)) - bit(v(seg23),v(vdd)) -
+ bit(v(seg24),v(vdd)) - bit(v(seg25),v(vdd)) - bit(v(seg26),v(vdd)) - bit(v(seg27),v(vdd)) - bit(v(seg28),v(vdd)) -
+ bit(v(seg29),v(vdd)) - bit(v(seg30),v(vdd))) + 1*(1 - bit(v(bitn0),v(vdd))) + 2*(1 - bit(v(bitn1),v(vdd))) + 4*(1 -
+ bit(v(bitn2),v(vdd))) + 8*(1 - bit(v(bitn3),v(vdd))) + 16*(1 - bit(v(bitn4),v(vdd))) + 32*(1 - bit(v(bitn5),v(vdd)))
+ + 64*(1 - bit(v(bitn6),v(vdd)))'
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
