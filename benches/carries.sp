* Ilorel trim steps at the major carries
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
let clist = vector(6)
compose clist values 15 16 31 32 63 64
let fl = clist*0
let i = 0
repeat 6
  let cc = clist[i]
  alterparam code = $&cc
  reset
  tran 0.1n 0.85u
  meas tran ta when v(clk)=0.6 rise=3
  meas tran tb when v(clk)=0.6 rise=9
  let const.fl[i] = 6/(tb - ta)
  let fnow = const.fl[i]
  echo "code $&cc: $&fnow Hz"
  let i = i + 1
end
setplot const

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
