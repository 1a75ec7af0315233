* Code-dependent stand-in for the oscillator, for the carries bench: largest step at the first pair
* Codes 15, 31 and 63 (T0 high) run a 50 ns period, 16 (T4 high) 49 ns and 32 and 64 (T0 and T4
* low) 49.75 ns, so the step across bit 4, the largest, is 2.0408 % and the steps across bits 5
* and 6 are 0.5025 %.
.subckt ilorel VDD VSS VREF EN T0 T1 T2 T3 T4 T5 T6 CLK
vp50 p50 VSS pulse(0 {vdd} 10n 1n 1n 24n 50n)
vp4975 p4975 VSS pulse(0 {vdd} 10n 1n 1n 23.875n 49.75n)
vp49 p49 VSS pulse(0 {vdd} 10n 1n 1n 23.5n 49n)
bclk CLK VSS v = v(T0) > {vdd/2} ? v(p50) : (v(T4) > {vdd/2} ? v(p49) : v(p4975))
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
