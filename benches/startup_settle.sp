* Ilorel settling after a 1 us supply ramp to the corner supply
* The settle error is taken at codes 64 and 8; the cycles are counted by the startup bench.
.include benches/fixture.spice
.include benches/code_dc.spice
.param code=64

* supply ramps from zero in 1 us, EN tied to it
vsup vsrc 0 pwl(0 0 1u {vdd})
rsup vsrc vdd 0.5
ren vdd en 1k

.control
* the configuration's reltol of 1e-4: with 1e-3 the fast corner stopped on "timestep too small"
* at vref (design notes, Benches)
save v(clk)
let pass = 0
repeat 2

  tran 0.2n 6.4u

  * final period over the last ten cycles
  let tfa = 0
  let tfb = 0
  meas tran tfa when v(clk)=0.6 rise=1 from=5.4u
  meas tran tfb when v(clk)=0.6 rise=11 from=5.4u
  let running = tfb gt tfa

  * largest cycle error from 2 us after the ramp
  let k = 1
  let errmax = 0
  if running
    let perfin = (tfb - tfa)/10
    repeat 40
      let kn = k + 1
      meas tran tca when v(clk)=0.6 rise=$&k from=3u
      meas tran tcb when v(clk)=0.6 rise=$&kn from=3u
      let err = abs((tcb - tca)/perfin - 1)*100
      if err > errmax
        let errmax = err
      end
      let k = k + 1
    end
  else
    let errmax = 100
  end
  echo "settle_err_pct = $&errmax"

  if const.pass = 0
    alterparam code = 8
    reset
  end
  let const.pass[0] = const.pass + 1
end
.endc
.end
