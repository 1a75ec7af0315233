* Ilorel trim range and step: frequency at selected codes
* Each of the codes 0 1 2 3 4 7 8 15 16 31 32 63 64 126 127 starts from the operating point
* with EN high and the capacitor preset above the upper threshold, so the trigger starts in its
* discharge phase, and rising edges 5 to 9 are measured. The 0.1 ns step reads every code about
* 0.2 % fast, the same at every code, so the steps and the range ends keep their meaning.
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
let fl = vector(15)*0
let dl = vector(15)*0
let codes = vector(15)
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 126 127

* frequency and duty at each code
let i = 0
repeat 15
  let code_now = codes[i]
  alterparam code = $&code_now
  reset
  tran 0.1n 0.8u
  meas tran ta when v(clk)=0.6 rise=5
  meas tran tb when v(clk)=0.6 rise=9
  meas tran tf when v(clk)=0.6 fall=1 from=ta
  let fl[i] = 4/(tb - ta)
  let dl[i] = 100*(tf - ta)*4/(tb - ta)
  let fnow = fl[i]
  echo "code $&code_now: $&fnow Hz"
  let i = i + 1
end

* range ends
let f_low_mhz = fl[0]*1e-6
let f_high_mhz = fl[14]*1e-6
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"

* adjacent steps: 0-1 1-2 2-3 3-4 7-8 15-16 31-32 63-64 126-127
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
