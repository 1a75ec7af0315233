* Code-dependent stand-in for the oscillator, for the carries bench: largest step at the last pair
* Codes 15, 31 and 63 (T0 high) run a 50 ns period, 16 and 32 (T0 and T6 low) 49.75 ns and 64
* (T6 high) 49 ns, so the steps across bits 4 and 5 are 0.5025 % and the step across bit 6, the
* largest, is 2.0408 %.
.subckt ilorel VDD VSS VREF EN T0 T1 T2 T3 T4 T5 T6 CLK
vp50 p50 VSS pulse(0 {vdd} 10n 1n 1n 24n 50n)
vp4975 p4975 VSS pulse(0 {vdd} 10n 1n 1n 23.875n 49.75n)
vp49 p49 VSS pulse(0 {vdd} 10n 1n 1n 23.5n 49n)
bclk CLK VSS v = v(T0) > {vdd/2} ? v(p50) : (v(T6) > {vdd/2} ? v(p49) : v(p4975))
* nodes that the running preset sets, each on a resistor
rcap vcap VSS 1k
renl enl VSS 1meg
rrun run VSS 1meg
rrdy rdy VSS 1meg
xoutbuf VSS carries_latches
xbias VSS carries_comparator
.ends

.subckt carries_latches VSS
rx1 x1 VSS 1meg
rq1b q1b VSS 1meg
rx2 x2 VSS 1meg
rq2 q2 VSS 1meg
.ends

.subckt carries_comparator VSS
rrdb rdb VSS 1meg
.ends
