* Ilorel bench fixture: reference, trim code, macro and clock load
* The including deck provides the nodes vdd and en and the trim-bit sources t0s to t6s.
.include spice/ilorel.spice
.include sg13g2_stdcell.spice

* reference: 10 kohm source, decoupled at the pin
vref vrsrc 0 {vref}
rref vrsrc vref 10k
cref vref 0 10p

* trim bits, each driven through 1 kohm from the sources t0s to t6s
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
rt6 t6s t6 1k

xosc vdd 0 vref en t0 t1 t2 t3 t4 t5 t6 clk ilorel


* clock load: one buf_8 and 50 fF of wire
xload clkb clk vdd 0 sg13g2_buf_8
cload clk 0 50f
