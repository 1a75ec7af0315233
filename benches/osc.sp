* Ilorel clock at code 64: frequency, duty, settling and supply current
.include spice/ilorel.spice
.include sg13g2_stdcell.spice
.param code=64

* supply and reference through their source impedance
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
vref vrsrc 0 {vref}
rref vrsrc vref 10k
cref vref 0 1p

* enable at 0.5 us, 200 ps edge
ven ensrc 0 pwl(0 0 0.5u 0 0.5002u {vdd})
ren ensrc en 1k

* trim code from bench sources
vt0 t0s 0 {vdd*(code%2)}
vt1 t1s 0 {vdd*(floor(code/2)%2)}
vt2 t2s 0 {vdd*(floor(code/4)%2)}
vt3 t3s 0 {vdd*(floor(code/8)%2)}
vt4 t4s 0 {vdd*(floor(code/16)%2)}
vt5 t5s 0 {vdd*(floor(code/32)%2)}
vt6 t6s 0 {vdd*(floor(code/64)%2)}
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

.control
save v(clk) i(vsup)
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
