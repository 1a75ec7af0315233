* Ilorel clean clock: enable toggled at phases across a period, a supply ramp and a sag
* Every CLK phase must last at least a quarter period, and CLK must be a valid low while
* the macro is off or its rail is below the level that it runs at.
.include benches/fixture.spice
.include benches/code_dc.spice
.param code=64

* event times: eight enable-low events 0.75 us apart, each 8.5 ns later in the cycle
* than the one before, then two enable-low pulses of 20 ns, then a sag to 0.7 V
.param tev=2u step=0.75u slip=8.5n low=60n short=20n
.param tsag={tev+10*step}
.param vsag=0.7

* supply: 1 us ramp from zero, then the sag, through its source impedance
vsup vsrc 0 pwl(0 0 1u {vdd} {tsag} {vdd} {tsag+100n} {vsag} {tsag+200n} {vsag} {tsag+300n} {vdd})
rsup vsrc vdd 0.5

* enable: tied high through the ramp, then the events with 200 ps edges through 1 kohm
ven ensrc 0 pwl(0 0 1u {vdd}
+ {tev+0*step+0*slip} {vdd} {tev+0*step+0*slip+0.2n} 0 {tev+0*step+0*slip+low} 0 {tev+0*step+0*slip+low+0.2n} {vdd}
+ {tev+1*step+1*slip} {vdd} {tev+1*step+1*slip+0.2n} 0 {tev+1*step+1*slip+low} 0 {tev+1*step+1*slip+low+0.2n} {vdd}
+ {tev+2*step+2*slip} {vdd} {tev+2*step+2*slip+0.2n} 0 {tev+2*step+2*slip+low} 0 {tev+2*step+2*slip+low+0.2n} {vdd}
+ {tev+3*step+3*slip} {vdd} {tev+3*step+3*slip+0.2n} 0 {tev+3*step+3*slip+low} 0 {tev+3*step+3*slip+low+0.2n} {vdd}
+ {tev+4*step+4*slip} {vdd} {tev+4*step+4*slip+0.2n} 0 {tev+4*step+4*slip+low} 0 {tev+4*step+4*slip+low+0.2n} {vdd}
+ {tev+5*step+5*slip} {vdd} {tev+5*step+5*slip+0.2n} 0 {tev+5*step+5*slip+low} 0 {tev+5*step+5*slip+low+0.2n} {vdd}
+ {tev+6*step+6*slip} {vdd} {tev+6*step+6*slip+0.2n} 0 {tev+6*step+6*slip+low} 0 {tev+6*step+6*slip+low+0.2n} {vdd}
+ {tev+7*step+7*slip} {vdd} {tev+7*step+7*slip+0.2n} 0 {tev+7*step+7*slip+low} 0 {tev+7*step+7*slip+low+0.2n} {vdd}
+ {tev+8*step} {vdd} {tev+8*step+0.2n} 0 {tev+8*step+short} 0 {tev+8*step+short+0.2n} {vdd}
+ {tev+9*step+29n} {vdd} {tev+9*step+29.2n} 0 {tev+9*step+29n+short} 0 {tev+9*step+29.2n+short} {vdd})
ren ensrc en 1k

.control
option reltol=1e-3
save v(clk) v(vdd) v(en) v(xosc.enl) v(xosc.run)
tran 0.1n 11u

* CLK against half the rail, and against a tenth and nine tenths of it
let mid = v(clk) - 0.5*v(vdd)
let lowlevel = v(clk) - 0.1*v(vdd)
let highlevel = v(clk) - 0.9*v(vdd)

* shortest phase between crossings of half the rail
let tprev = 0
let tlast = 0
let shortest = 1
let crossings = 0
let k = 1
let done = 0
repeat 800
  if done = 0
    let tc = 1
    meas tran tc when mid=0 cross=$&k
    if tc < 1
      if k > 1
        let width = tc - tprev
        if width < shortest
          let shortest = width
          let tlast = tc
        end
      end
      let tprev = tc
      let crossings = k
      let k = k + 1
    else
      let done = 1
    end
  end
end
let min_phase_ns = shortest*1e9
let at_us = tlast*1e6
echo "min_phase_ns = $&min_phase_ns"
echo "min_phase_at_us = $&at_us"
echo "crossings = $&crossings"

* a partial pulse crosses one of the outer levels and not the other
let k = 1
let done = 0
let nlow = 0
repeat 800
  if done = 0
    let tc = 1
    meas tran tc when lowlevel=0 cross=$&k
    if tc < 1
      let nlow = k
      let k = k + 1
    else
      let done = 1
    end
  end
end
let k = 1
let done = 0
let nhigh = 0
repeat 800
  if done = 0
    let tc = 1
    meas tran tc when highlevel=0 cross=$&k
    if tc < 1
      let nhigh = k
      let k = k + 1
    else
      let done = 1
    end
  end
end
let partial_pulses = abs(nlow - nhigh)/2 + abs(nlow - crossings)/2
echo "partial_pulses = $&partial_pulses"

* highest CLK while off: through the ramp below 0.9 V, from 100 ns after each enable
* fall to its rise, and over the sag below 0.8 V
let offmax = -1
meas tran tramp when v(vdd)=0.9 rise=1
meas tran level max v(clk) from=0 to=$&tramp
if level > offmax
  let offmax = level
end
let k = 1
repeat 10
  let tfall = 1
  let trise = 1
  meas tran tfall when v(en)=0.6 fall=$&k from=1.5u
  meas tran trise when v(en)=0.6 rise=$&k from=1.5u
  let tstart = tfall + 100n
  if trise > tstart
    meas tran level max v(clk) from=$&tstart to=$&trise
    if level > offmax
      let offmax = level
    end
  end
  let k = k + 1
end
meas tran tsagin when v(vdd)=0.8 fall=1 from=1.5u
meas tran tsagout when v(vdd)=0.8 rise=1 from=$&tsagin
meas tran level max v(clk) from=$&tsagin to=$&tsagout
let sag_level_mv = level*1e3
echo "sag_level_mv = $&sag_level_mv"
if level > offmax
  let offmax = level
end
let off_level_mv = offmax*1e3
echo "off_level_mv = $&off_level_mv"

* running again after the sag
let trun = 1
meas tran trun when v(clk)=0.6 rise=1 from=$&tsagout
let restart_ns = (trun - tsagout)*1e9
echo "sag_restart_ns = $&restart_ns"
.endc
.end
