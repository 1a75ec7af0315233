* Edge-schedule stand-in for the oscillator
* Rising edges 1 to 5 are 40 ns apart and later ones 50 ns apart, and the high
* time alternates between 20 ns (odd edges) and 25 ns (even edges). Rising
* edges 5 to 10 therefore give exactly 20 MHz, edges 4 to 9 give 20.833 MHz
* and falling edges 5 to 10 give 19.608 MHz.
.subckt ilorel VDD VSS VREF EN T0 T1 T2 T3 T4 T5 T6 CLK
vclk CLK VSS pwl(
+ 0 0 10n 0 11n {vdd} 30n {vdd}
+ 31n 0 50n 0 51n {vdd} 75n {vdd}
+ 76n 0 90n 0 91n {vdd} 110n {vdd}
+ 111n 0 130n 0 131n {vdd} 155n {vdd}
+ 156n 0 170n 0 171n {vdd} 190n {vdd}
+ 191n 0 220n 0 221n {vdd} 245n {vdd}
+ 246n 0 270n 0 271n {vdd} 290n {vdd}
+ 291n 0 320n 0 321n {vdd} 345n {vdd}
+ 346n 0 370n 0 371n {vdd} 390n {vdd}
+ 391n 0 420n 0 421n {vdd} 445n {vdd}
+ 446n 0 470n 0 471n {vdd} 490n {vdd}
+ 491n 0 520n 0 521n {vdd} 545n {vdd}
+ 546n 0 570n 0 571n {vdd} 590n {vdd}
+ 591n 0 )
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
