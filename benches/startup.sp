* Ilorel start-up on a 1 us supply ramp to the corner supply
.include benches/fixture.spice
.include benches/code_dc.spice
.param code=64

* supply ramps from zero in 1 us, EN tied to it
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 0.5
ren vdd en 1k

.control
option reltol=1e-3
save v(clk)
tran 0.2n 5.5u

* count rising clock edges from 3 to 5 us
let n = 0
let k = 1
let done = 0
repeat 200
  if done = 0
    let tk = 1
    meas tran tk when v(clk)=0.6 rise=$&k from=3u
    if tk < 5e-6
      let n = n + 1
      let k = k + 1
    else
      let done = 1
    end
  end
end
let cycles = n
echo "cycles = $&cycles"
.endc
.end
