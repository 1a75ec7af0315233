* Ilorel trim range ends under mismatch
* One transient: EN rises at 10 ns and the bias and the DAC settle for 1.5 us at code 0, then
* the code steps to 127 at 2.0 us. Each code is measured over four periods, code 0 from 1.55 us
* and code 127 from 2.75 us. The 0.1 ns step reads about 0.2 % fast.
.include benches/fixture.spice

* supply and enable through their source impedance
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
ven ensrc 0 pwl(0 0 10n 0 10.2n {vdd})
ren ensrc en 1k

* code sequence
.include benches/ends_bits.spice

.control
save v(clk)
tran 0.1n 3.2u
meas tran ta when v(clk)=0.6 rise=1 from=1.55u
meas tran tb when v(clk)=0.6 rise=5 from=1.55u
let f_low_mhz = 4e-6/(tb - ta)
echo "f_low_mhz = $&f_low_mhz"
meas tran tc when v(clk)=0.6 rise=1 from=2.75u
meas tran td when v(clk)=0.6 rise=5 from=2.75u
let f_high_mhz = 4e-6/(td - tc)
echo "f_high_mhz = $&f_high_mhz"
.endc
.end
