Ilorel trim range ends under mismatch
* Template for scripts/ends_bench.py, which fills the fields between at signs and runs it once for
* each corner and sample. Each code is measured over four periods. At a corner that judges one end
* only, that code is applied from the start and the run starts from the operating point of the
* running macro (benches/running_start.spice, EN high, no transient fallback), measured from the
* 13th rising edge, where the bias and DAC lines have settled to their running average. Where that
* operating point fails, and at a corner that judges both ends, the run starts from EN low as the
* codes bench does: EN rises at 10 ns and the bias and the DAC settle for 1.5 us at code 0, which
* is measured from 1.55 us; for code 127 the code steps to 127 at 2.0 us and is measured from
* 2.75 us, the wait of the codes bench after its largest jump. The 0.1 ns step reads about 0.2 %
* fast, alike at both ends.
.include @header@
.include @netlist@
.include @top@

* supply and enable through their source impedance
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
ven ensrc 0 @enable@
ren ensrc en 1k

* reference: 10 kohm source, decoupled at the pin
vref vrsrc 0 {vref}
rref vrsrc vref 10k
cref vref 0 10p

* trim bits, each driven through 1 kohm
@bits@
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

* report the temperature and supply in use
btemp temp_sense 0 v=temper

* start: the running macro's operating point, or none from EN low
@preset@

.control
set num_threads=1
@optran@
save v(clk) v(vsrc) v(vrsrc) v(temp_sense)
tran 0.1n @stop@
meas tran temp_run find v(temp_sense) at=1n
meas tran vdd_run find v(vsrc) at=1n
meas tran vref_run find v(vrsrc) at=1n
let temp_seen = temp_run
let vdd_seen = vdd_run
let vref_seen = vref_run
print temp_seen vdd_seen vref_seen
let low = @low@
if low
  meas tran ta when v(clk)=@threshold@ rise=@first_edge@ from=@low_from@
  meas tran tb when v(clk)=@threshold@ rise=@last_edge@ from=@low_from@
  let f_low_mhz = 4e-6/(tb - ta)
  echo "f_low_mhz = $&f_low_mhz"
end
let high = @high@
if high
  meas tran tc when v(clk)=@threshold@ rise=@first_edge@ from=@high_from@
  meas tran td when v(clk)=@threshold@ rise=@last_edge@ from=@high_from@
  let f_high_mhz = 4e-6/(td - tc)
  echo "f_high_mhz = $&f_high_mhz"
end
.endc
.end
