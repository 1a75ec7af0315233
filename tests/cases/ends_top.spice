* Code-dependent stand-in for the oscillator, for the ends bench
* CLK runs at 20 MHz (50 ns period) while T6 is low and at 16 MHz (62.5 ns) while T6 is
* high, so code 0 reads 20 MHz and code 127 reads 16 MHz, whether measured from EN low at
* 1.55 us or from the running preset's 13th rising edge.
.subckt ilorel VDD VSS VREF EN T0 T1 T2 T3 T4 T5 T6 CLK
vfast fastclk VSS pulse(0 {vdd} 10n 1n 1n 24n 50n)
vslow slowclk VSS pulse(0 {vdd} 10n 1n 1n 30.25n 62.5n)
bclk CLK VSS v = v(T6) > {vdd/2} ? v(slowclk) : v(fastclk)
* nodes that the running preset sets, each on a resistor
rcap vcap VSS 1k
renl enl VSS 1meg
rrun run VSS 1meg
rrdy rdy VSS 1meg
xoutbuf VSS ends_latches
xbias VSS ends_comparator
.ends

.subckt ends_latches VSS
rx1 x1 VSS 1meg
rq1b q1b VSS 1meg
rx2 x2 VSS 1meg
rq2 q2 VSS 1meg
.ends

.subckt ends_comparator VSS
rrdb rdb VSS 1meg
.ends
