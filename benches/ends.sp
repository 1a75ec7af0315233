* Ilorel trim range ends under mismatch
* One transient from the operating point of the running macro with EN high at code 0
* (benches/running_start.spice). Code 0 is measured over four periods from its ninth rising
* edge, after eight periods to settle (its last edge comes by about 1.05 us at slow, 12.6 MHz),
* and the code steps to 127 at 1.2 us. Code 127 is measured over four periods from 0.75 us
* after the step, as the codes bench waits after its largest jump. The 0.1 ns step reads about
* 0.2 % fast.
.include benches/fixture.spice
.include benches/running_start.spice

* supply and enable through their source impedance; EN is high from the start
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
ven ensrc 0 {vdd}
ren ensrc en 1k

* code sequence
.include benches/ends_bits.spice

.control
* no transient fallback: an operating point that fails stops the run with an error
optran 1 1 1 0 10u 0
save v(clk)
tran 0.1n 2.25u
meas tran ta when v(clk)=0.6 rise=9
meas tran tb when v(clk)=0.6 rise=13
let f_low_mhz = 4e-6/(tb - ta)
* code 0 is printed only if its last edge came before the step
if tb lt 1.2e-6
  echo "f_low_mhz = $&f_low_mhz"
else
  echo "ends: code 0 not measured, its thirteenth edge came after the step"
end
meas tran tc when v(clk)=0.6 rise=1 from=1.95u
meas tran td when v(clk)=0.6 rise=5 from=1.95u
let f_high_mhz = 4e-6/(td - tc)
echo "f_high_mhz = $&f_high_mhz"
.endc
.end
