Ilorel settled frequency point
* template for scripts/trim_bench.py, which fills the fields between at signs
.include @header@
.include @netlist@
.include @top@

* override the temperature and supply of the header
.temp @temp@
.param vdd=@vdd@

* drive supply, filtered reference and enable
vdd VDD 0 {vdd}
vref vref_source 0 {vref}
rref vref_source VREF 10k
cref VREF 0 10p
ven en_source 0 pwl(0 @enable_start@ 1n @enable_start@ 1.1n {vdd})
ren en_source EN 1k

* drive the trim code through logic-level sources, from the start code to the code at 1 ns
vt0 t0_source 0 pwl(0 @s0@ 1n @s0@ 1.1n @t0@)
rt0 t0_source T0 1k
vt1 t1_source 0 pwl(0 @s1@ 1n @s1@ 1.1n @t1@)
rt1 t1_source T1 1k
vt2 t2_source 0 pwl(0 @s2@ 1n @s2@ 1.1n @t2@)
rt2 t2_source T2 1k
vt3 t3_source 0 pwl(0 @s3@ 1n @s3@ 1.1n @t3@)
rt3 t3_source T3 1k
vt4 t4_source 0 pwl(0 @s4@ 1n @s4@ 1.1n @t4@)
rt4 t4_source T4 1k
vt5 t5_source 0 pwl(0 @s5@ 1n @s5@ 1.1n @t5@)
rt5 t5_source T5 1k
vt6 t6_source 0 pwl(0 @s6@ 1n @s6@ 1.1n @t6@)
rt6 t6_source T6 1k

xosc VDD 0 VREF EN T0 T1 T2 T3 T4 T5 T6 CLK ilorel


* load CLK with its next stage and wire
xload clk_load CLK VDD 0 sg13g2_buf_8
cclk CLK 0 50f

* report the temperature in use
btemp temp_sense 0 v=temper

* start from the operating point of the running macro (none after an enable start)
@preset@

.control
set num_threads=1
set numdgt=10
* no transient fallback: an operating point that fails stops the run with an error
optran 1 1 1 0 10u 0
save CLK VDD vref_source temp_sense
tran @step@ @stop@
meas tran edge_first when v(CLK)=@threshold@ rise=@first_edge@ from=@measure_from@
meas tran edge_last when v(CLK)=@threshold@ rise=@last_edge@ from=@measure_from@
meas tran temp_run find v(temp_sense) at=1n
meas tran vdd_run find v(VDD) at=1n
meas tran vref_run find v(vref_source) at=1n
let f_hz = (@last_edge@ - @first_edge@) / (edge_last - edge_first)
let temp_seen = temp_run
let vdd_seen = vdd_run
let vref_seen = vref_run
print f_hz temp_seen vdd_seen vref_seen
.endc
.end
