* Ilorel trim range and step: settled frequency at selected codes
.include benches/fixture.spice
.param code=64

* supply and enable through their source impedance
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
ven ensrc 0 {vdd}
ren ensrc en 1k

* start below the low threshold, so the trigger begins in the charge state
.ic v(xosc.vcap)=0.2

.control
save v(clk)
let clist = vector(15)
compose clist values 0 1 2 3 4 7 8 15 16 31 32 63 64 126 127
let fl = clist*0
let dl = clist*0
let i = 0
repeat 15
  let cc = clist[i]
  alterparam code = $&cc
  reset
  tran 0.1n 0.85u
  meas tran ta when v(clk)=0.6 rise=3
  meas tran tb when v(clk)=0.6 rise=9
  meas tran tf when v(clk)=0.6 fall=1 from=ta
  let const.fl[i] = 6/(tb - ta)
  let const.dl[i] = 100*(tf - ta)*6/(tb - ta)
  let fnow = const.fl[i]
  echo "code $&cc: $&fnow Hz"
  let i = i + 1
end
setplot const

* range ends
let f_low_mhz = fl[0]*1e-6
let f_high_mhz = fl[14]*1e-6
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"

* adjacent steps
let pairs = vector(9)
compose pairs values 0 1 2 3 5 7 9 11 13
let smax = 0
let j = 0
repeat 9
  let p = pairs[j]
  let s = abs(fl[p+1]/fl[p] - 1)*100
  if s > smax
    let smax = s
  end
  let j = j + 1
end
echo "step_max_pct = $&smax"

* duty at the ends
let duty_code0_pct = dl[0]
let duty_code127_pct = dl[14]
echo "duty_code0_pct = $&duty_code0_pct"
echo "duty_code127_pct = $&duty_code127_pct"
.endc
.end
