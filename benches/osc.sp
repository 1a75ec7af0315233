* Ilorel clock: frequency and supply current at code 64, duty and settling at codes 64 and 8
* Code 8 is near where the fast corner trims; there the DAC supplies most of I0 and little of
* Ic or Id, so an error on its gate line no longer cancels.
.include benches/fixture.spice
.include benches/code_dc.spice
.param code=64

* supply through its source impedance
vsup vsrc 0 {vdd}
rsup vsrc vdd 0.5

* enable at 0.5 us, 200 ps edge
ven ensrc 0 pwl(0 0 0.5u 0 0.5002u {vdd})
ren ensrc en 1k

.control
save v(clk) v(vdd) i(vsup)
let pass = 0
repeat 2

  tran 0.1n 6u

  * final period and duty over the last ten cycles; with no clock the figures say so
  let tfa = 0
  let tfb = 0
  meas tran tfa when v(clk)=0.6 rise=1 from=4.9u
  meas tran tfb when v(clk)=0.6 rise=11 from=4.9u
  let running = tfb gt tfa
  if running
    let perfin = (tfb - tfa)/10
    meas tran thigh integ v(clk) from=tfa to=tfb
    meas tran vdd_avg avg v(vdd) from=tfa to=tfb
    let duty_pct = 100*thigh/(vdd_avg*(tfb-tfa))
  else
    let perfin = 1
    let duty_pct = 0
  end
  echo "duty_pct = $&duty_pct"

  * largest cycle error from 2 us after enable
  let k = 1
  let errmax = 0
  if running
    repeat 40
      let kn = k + 1
      meas tran tca when v(clk)=0.6 rise=$&k from=2.5u
      meas tran tcb when v(clk)=0.6 rise=$&kn from=2.5u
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

  * frequency and supply current at code 64 only
  if const.pass = 0
    let f_mhz = 0
    if running
      let f_mhz = 1e-6/perfin
    end
    echo "f_mhz = $&f_mhz"
    if running
      meas tran isup avg i(vsup) from=tfa to=tfb
    else
      meas tran isup avg i(vsup) from=4.9u to=6u
    end
    let idd_ua = -isup*1e6
    echo "idd_ua = $&idd_ua"
    alterparam code = 8
    reset
  end
  let const.pass[0] = const.pass + 1
end
.endc
.end
