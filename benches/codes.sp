* Ilorel trim range and step: frequency at selected codes
* One transient: EN rises at 10 ns and the bias and the DAC settle for 1.5 us, then the code
* steps every 0.8 us through 0 1 2 3 4 7 8 15 16 31 32 63 64 126 127. Each code is measured over four
* periods from 0.35 us after its step, once the DAC outputs have settled; code 126 follows the
* largest jump and gets 1.2 us, measured from 0.75 us. The 0.1 ns step reads every code about
* 0.2 % fast, the same at every code, so the steps and the range ends keep their meaning.
.include benches/fixture.spice

* supply and enable through their source impedance
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
ven ensrc 0 pwl(0 0 10n 0 10.2n {vdd})
ren ensrc en 1k

* code sequence
.include benches/codes_bits.spice

.control
save v(clk)
tran 0.1n 13.6u

* frequency and duty in each segment
let fl = vector(15)*0
let dl = vector(15)*0
let starts = vector(15)
compose starts values 1.55 2.35 3.15 3.95 4.75 5.55 6.35 7.15 7.95 8.75 9.55 10.35 11.15 12.35 13.15
let i = 0
repeat 15
  let ts = starts[i]*1e-6
  meas tran ta when v(clk)=0.6 rise=1 from=$&ts
  meas tran tb when v(clk)=0.6 rise=5 from=$&ts
  meas tran tf when v(clk)=0.6 fall=1 from=ta
  let fl[i] = 4/(tb - ta)
  let dl[i] = 100*(tf - ta)*4/(tb - ta)
  let fnow = fl[i]
  echo "segment $&i: $&fnow Hz"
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
