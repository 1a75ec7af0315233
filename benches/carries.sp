* Ilorel trim steps at the major carries
* One transient from the operating point of the running macro with EN high at code 15
* (benches/running_start.spice), then the code runs 16 31 32 63 64. Code 15 is measured over four
* periods from its ninth rising edge, after eight periods to settle, and the code steps to 16 at
* 1 us. Each later code is measured over four periods from 0.35 us after its step; the first
* code of each pair follows a jump and gets 1.2 us, measured from 0.75 us. The 0.1 ns step
* reads every code about 0.2 % fast, the same at every code, so the steps keep their meaning.
.include benches/fixture.spice
.include benches/running_start.spice

* supply and enable through their source impedance; EN is high from the start
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5
ven ensrc 0 {vdd}
ren ensrc en 1k

* code sequence
.include benches/carries_bits.spice

.control
optran 1 1 1 0 10u 0
save v(clk)
tran 0.1n 5.8u

* frequency in each segment: code 15 from its ninth rising edge, the others from 0.35 or
* 0.75 us after their step
let fl = vector(6)*0
let starts = vector(6)
compose starts values 0 1.35 2.55 3.35 4.55 5.35
let first = vector(6)
compose first values 9 1 1 1 1 1
let i = 0
repeat 6
  let ts = starts[i]*1e-6
  let ra = first[i]
  let rb = ra + 4
  meas tran ta when v(clk)=0.6 rise=$&ra from=$&ts
  meas tran tb when v(clk)=0.6 rise=$&rb from=$&ts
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
