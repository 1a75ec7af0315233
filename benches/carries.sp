* Ilorel trim steps at the major carries
* Each of the codes 15 16 31 32 63 64 starts from the operating point with EN high and the
* capacitor preset above the upper threshold, as the ends bench does, and rising edges 5 to 9
* are measured. The 0.1 ns step reads every code about 0.2 % fast, the same at every code, so
* the steps keep their meaning.
.include benches/fixture.spice
.include benches/code_dc.spice
.param code=15

* supply and enable through their source impedance
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
ven ensrc 0 {vdd}
ren ensrc en 1k

* start in the discharge phase
.ic v(xosc.vcap)=0.8

.control
save v(clk)
let fl = vector(6)*0
let codes = vector(6)
compose codes values 15 16 31 32 63 64

* frequency at each code
let i = 0
repeat 6
  let code_now = codes[i]
  alterparam code = $&code_now
  reset
  tran 0.1n 0.7u
  meas tran ta when v(clk)=0.6 rise=5
  meas tran tb when v(clk)=0.6 rise=9
  let fl[i] = 4/(tb - ta)
  let fnow = fl[i]
  echo "code $&code_now: $&fnow Hz"
  let i = i + 1
end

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
