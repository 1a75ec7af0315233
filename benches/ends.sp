* Ilorel trim range ends under mismatch
* Two transients of one sample, code 0 and then code 127, each from the operating point of the
* running macro with EN high and its code held (benches/running_start.spice); alterparam and reset
* keep the sample's mismatch. Each code is measured over four periods from its ninth rising edge,
* after eight periods to settle: at fast, code 0 read 0.003 % above its value 2.5 us after
* enable, where the fifth edge read 0.017 % above it. The 0.1 ns step reads about 0.2 % fast.
.include benches/fixture.spice
.include benches/code_dc.spice
.include benches/running_start.spice
.param code=0

* supply and enable through their source impedance; EN is high from the start
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
ven ensrc 0 {vdd}
ren ensrc en 1k

.control
optran 1 1 1 0 10u 0
save v(clk)

* code 0: its thirteenth rising edge comes by 1.05 us down to 12 MHz
tran 0.1n 1.2u
meas tran ta when v(clk)=0.6 rise=9
meas tran tb when v(clk)=0.6 rise=13
let f_low_mhz = 4e-6/(tb - ta)
echo "f_low_mhz = $&f_low_mhz"

* code 127: its thirteenth rising edge comes by 0.7 us down to 18 MHz
alterparam code = 127
reset
tran 0.1n 0.8u
meas tran tc when v(clk)=0.6 rise=9
meas tran td when v(clk)=0.6 rise=13
let f_high_mhz = 4e-6/(td - tc)
echo "f_high_mhz = $&f_high_mhz"
.endc
.end
