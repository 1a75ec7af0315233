Ilorel trim steps at the major carries under mismatch
* Template for scripts/carries_bench.py, which fills the fields between at signs and runs it once
* for each corner and sample. The code runs 15 16 31 32 63 64 and each code is measured over four
* periods: the second code of each pair from 0.35 us after its step, the first of each later pair,
* which follows a jump, from 0.75 us after it. The run starts from the operating point of the
* running macro at code 15 (benches/running_start.spice, EN high, no transient fallback), whose
* first code is measured from its 13th rising edge, where the bias and DAC lines have settled to
* their running average. Where that operating point fails, the run starts from EN low: EN rises at
* 10 ns, the bias and the DAC settle for 1.5 us and code 15 is measured from 1.55 us. The 0.1 ns
* step reads every code about 0.2 % fast, the same at every code, so the steps keep their meaning.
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

* frequency in each segment, from its first measured rising edge over four periods
let fl = vector(6)*0
let starts = vector(6)
let edges = vector(6)
compose starts values @starts@
compose edges values @edges@
let i = 0
repeat 6
  let ts = starts[i]*1e-6
  let ea = edges[i]
  let eb = edges[i] + 4
  meas tran ta when v(clk)=@threshold@ rise=$&ea from=$&ts
  meas tran tb when v(clk)=@threshold@ rise=$&eb from=$&ts
  let fl[i] = 4/(tb - ta)
  let fnow = fl[i]
  echo "segment $&i: $&fnow Hz"
  let i = i + 1
end

* steps across bits 4, 5 and 6
let smax = 0
let j = 0
repeat 3
  let s = abs(fl[2*j+1]/fl[2*j] - 1)*100
  if s > smax
    let smax = s
  end
  let j = j + 1
end
echo "step_max_pct = $&smax"
.endc
.end
