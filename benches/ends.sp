* Ilorel trim range ends under mismatch
.include benches/fixture.spice
.param code=0

* supply and enable through their source impedance
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
ven ensrc 0 {vdd}
ren ensrc en 1k

* start below the low threshold, so the trigger begins in the charge state
.ic v(xosc.vcap)=0.2

.control
save v(clk)

* code 0
tran 0.1n 0.85u
meas tran ta when v(clk)=0.6 rise=3
meas tran tb when v(clk)=0.6 rise=9
let f_low_mhz = 6e-6/(tb - ta)
echo "f_low_mhz = $&f_low_mhz"

* code 127, same sample
alterparam code = 127
reset
tran 0.1n 0.85u
meas tran tc when v(clk)=0.6 rise=3
meas tran td when v(clk)=0.6 rise=9
let f_high_mhz = 6e-6/(td - tc)
echo "f_high_mhz = $&f_high_mhz"
.endc
.end
