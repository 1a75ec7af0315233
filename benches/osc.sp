* Ilorel clock at code 64: frequency, duty, settling and supply current
.include benches/fixture.spice
.param code=64

* supply through its source impedance
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5

* enable at 0.5 us, 200 ps edge
ven ensrc 0 pwl(0 0 0.5u 0 0.5002u {vdd})
ren ensrc en 1k

.control
save v(clk) v(vdd) i(vsup)
tran 0.1n 6u

* final frequency and duty over the last ten cycles
meas tran tfa when v(clk)=0.6 rise=1 from=4.9u
meas tran tfb when v(clk)=0.6 rise=11 from=4.9u
let perfin = (tfb - tfa)/10
let f_mhz = 1e-6/perfin
echo "f_mhz = $&f_mhz"
meas tran thigh integ v(clk) from=tfa to=tfb
meas tran vdd_avg avg v(vdd) from=tfa to=tfb
let duty_pct = 100*thigh/(vdd_avg*(tfb-tfa))
echo "duty_pct = $&duty_pct"

* largest cycle error from 2 us after enable
let k = 1
let errmax = 0
repeat 40
  let kk = k
  let kn = k + 1
  meas tran tca when v(clk)=0.6 rise=$&kk from=2.5u
  meas tran tcb when v(clk)=0.6 rise=$&kn from=2.5u
  let err = abs((tcb - tca)/perfin - 1)*100
  if err > errmax
    let errmax = err
  end
  let k = k + 1
end
echo "settle_err_pct = $&errmax"

* supply current, oscillator running
meas tran isup avg i(vsup) from=tfa to=tfb
let idd_ua = -isup*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
