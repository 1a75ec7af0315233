* Slow stand-in for the oscillator
* A 14.2857 MHz clock (70 ns period) whose tenth rising edge falls at 640 ns,
* past the first 0.6 us run.
.subckt ilorel VDD VSS VREF EN T0 T1 T2 T3 T4 T5 T6 CLK
vclk CLK VSS pulse(0 {vdd} 10n 1n 1n 30n 70n)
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
