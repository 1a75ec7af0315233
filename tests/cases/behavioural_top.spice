* Behavioural stand-in for the oscillator
* The frequency is (19 MHz + 16 kHz x code) x (1 + 1e-4 x (T - 27 C)) x (1 + 0.05 x (VDD - 1.2 V)),
* so the search settles on code 63 at 20.008 MHz (count 1280.512 in 64 us).
.subckt ilorel VDD VSS VREF EN T0 T1 T2 T3 T4 T5 T6 CLK
bcode code VSS v=u(v(T0)-0.5*v(VDD)) + 2*u(v(T1)-0.5*v(VDD)) + 4*u(v(T2)-0.5*v(VDD))
+ + 8*u(v(T3)-0.5*v(VDD)) + 16*u(v(T4)-0.5*v(VDD)) + 32*u(v(T5)-0.5*v(VDD)) + 64*u(v(T6)-0.5*v(VDD))
bfreq fmhz VSS v=(19 + 0.016*v(code)) * (1 + 1e-4*(temper - 27)) * (1 + 0.05*(v(VDD) - 1.2))
bclk CLK VSS v=0.5*v(VDD)*(1 + tanh(30*sin(2*pi*1e6*v(fmhz)*time)))
rcap vcap VSS 1k
rpb pb VSS 1meg
rnb nb VSS 1meg
* nodes that the running preset sets, each on a resistor
renl enl VSS 1meg
rrun run VSS 1meg
rrdy rdy VSS 1meg
xoutbuf VSS stand_in_latches
xbias VSS stand_in_comparator
.ends

.subckt stand_in_latches VSS
rx1 x1 VSS 1meg
rq1b q1b VSS 1meg
rx2 x2 VSS 1meg
rq2 q2 VSS 1meg
.ends

.subckt stand_in_comparator VSS
rrdb rdb VSS 1meg
.ends
