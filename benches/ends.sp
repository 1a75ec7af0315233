* Ilorel trim range ends under mismatch
* Each code starts from the operating point with EN high and the capacitor preset above the
* upper threshold, so the trigger starts in its discharge phase with the enable latch open.
* Rising edges 5 to 9 are measured; the 0.1 ns step reads about 0.2 % fast.
.include benches/fixture.spice
.include benches/code_dc.spice
.param code=0

* supply and enable through their source impedance
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
ven ensrc 0 {vdd}
ren ensrc en 1k

* start in the discharge phase
.ic v(xosc.vcap)=0.8

.control
save v(clk)

* code 0
tran 0.1n 0.8u
meas tran ta when v(clk)=0.6 rise=5
meas tran tb when v(clk)=0.6 rise=9
let f_low_mhz = 4e-6/(tb - ta)
echo "f_low_mhz = $&f_low_mhz"

* code 127
alterparam code = 127
reset
tran 0.1n 0.8u
meas tran tc when v(clk)=0.6 rise=5
meas tran td when v(clk)=0.6 rise=9
let f_high_mhz = 4e-6/(td - tc)
echo "f_high_mhz = $&f_high_mhz"
.endc
.end
