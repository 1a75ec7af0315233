* Ilorel trim steps at the major carries
* One transient: EN rises at 10 ns and the bias and the DAC settle for 1.5 us, then the code
* runs 15 16 31 32 63 64. Each code is measured over four periods from 0.35 us after its step; the
* first code of each pair follows a jump and gets 1.2 us, measured from 0.75 us. The 0.1 ns step
* reads every code about 0.2 % fast, the same at every code, so the steps keep their meaning.
.include benches/fixture.spice

* supply and enable through their source impedance
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
ven ensrc 0 pwl(0 0 10n 0 10.2n {vdd})
ren ensrc en 1k

* code sequence
.include benches/carries_bits.spice

.control
save v(clk)
tran 0.1n 6.8u

* frequency in each segment
let fl = vector(6)*0
let starts = vector(6)
compose starts values 1.55 2.35 3.55 4.35 5.55 6.35
let i = 0
repeat 6
  let ts = starts[i]*1e-6
  meas tran ta when v(clk)=0.6 rise=1 from=$&ts
  meas tran tb when v(clk)=0.6 rise=5 from=$&ts
  let fl[i] = 4/(tb - ta)
  let fnow = fl[i]
  echo "segment $&i: $&fnow Hz"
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
