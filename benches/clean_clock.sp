* Ilorel clean clock: enable toggled at phases across a period, a supply ramp and a sag
* Every CLK phase must last at least a quarter period, and CLK must be a valid low while
* the macro is off or its rail is below the level that it runs at.
.include benches/fixture.spice
.include benches/code_dc.spice
.param code=64

* event times: eight enable-low events about 1 us apart, each falling 8.5 ns later
* after the restart than the one before, so that they spread over a period; then two
* enable-low pulses of 20 ns, then a sag to 0.6 V, below where the bias holds VREF across R
.param tev=2u step=1u slip=8.5n low=150n short=20n
.param tsag={tev+10*step+36*slip}
.param vsag=0.6

* supply: 1 us ramp from zero, then the sag, through its source impedance
vsup vsrc 0 pwl(0 0 1u {vdd} {tsag} {vdd} {tsag+100n} {vsag} {tsag+250n} {vsag} {tsag+350n} {vdd})
rsup vsrc vdd 0.5

* enable: tied high through the ramp, then the events with 200 ps edges through 1 kohm
ven ensrc 0 pwl(0 0 1u {vdd}
+ {tev+0*step+0*slip} {vdd} {tev+0*step+0*slip+0.2n} 0 {tev+0*step+0*slip+low} 0 {tev+0*step+0*slip+low+0.2n} {vdd}
+ {tev+1*step+1*slip} {vdd} {tev+1*step+1*slip+0.2n} 0 {tev+1*step+1*slip+low} 0 {tev+1*step+1*slip+low+0.2n} {vdd}
+ {tev+2*step+3*slip} {vdd} {tev+2*step+3*slip+0.2n} 0 {tev+2*step+3*slip+low} 0 {tev+2*step+3*slip+low+0.2n} {vdd}
+ {tev+3*step+6*slip} {vdd} {tev+3*step+6*slip+0.2n} 0 {tev+3*step+6*slip+low} 0 {tev+3*step+6*slip+low+0.2n} {vdd}
+ {tev+4*step+10*slip} {vdd} {tev+4*step+10*slip+0.2n} 0 {tev+4*step+10*slip+low} 0 {tev+4*step+10*slip+low+0.2n} {vdd}
+ {tev+5*step+15*slip} {vdd} {tev+5*step+15*slip+0.2n} 0 {tev+5*step+15*slip+low} 0 {tev+5*step+15*slip+low+0.2n} {vdd}
+ {tev+6*step+21*slip} {vdd} {tev+6*step+21*slip+0.2n} 0 {tev+6*step+21*slip+low} 0 {tev+6*step+21*slip+low+0.2n} {vdd}
+ {tev+7*step+28*slip} {vdd} {tev+7*step+28*slip+0.2n} 0 {tev+7*step+28*slip+low} 0 {tev+7*step+28*slip+low+0.2n} {vdd}
+ {tev+8*step+36*slip} {vdd} {tev+8*step+36*slip+0.2n} 0 {tev+8*step+36*slip+short} 0 {tev+8*step+36*slip+short+0.2n} {vdd}
+ {tev+9*step+36*slip+29n} {vdd} {tev+9*step+36*slip+29.2n} 0 {tev+9*step+36*slip+29n+short} 0 {tev+9*step+36*slip+29.2n+short} {vdd})
ren ensrc en 1k

.control
* the configuration's reltol of 1e-4: with 1e-3 the fast corner stopped on "timestep too small"
* at vref (design notes, Benches)
save v(clk) v(vdd) v(en) v(xosc.enl) v(xosc.run)
tran 0.1n 13.2u

* CLK against half the rail, and against a tenth and nine tenths of it
let mid = v(clk) - 0.5*v(vdd)
let lowlevel = v(clk) - 0.1*v(vdd)
let highlevel = v(clk) - 0.9*v(vdd)

* below 0.5 V no node of the kit's logic holds a level on a 1 us ramp, so the phases
* and levels are judged from there, and the level below it is printed apart
meas tran tfloor when v(vdd)=0.5 rise=1
meas tran floor_level max v(clk) from=0 to=$&tfloor
let floor_level_mv = floor_level*1e3
echo "floor_level_mv = $&floor_level_mv"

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
    meas tran tc when mid=0 cross=$&k from=$&tfloor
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
    meas tran tc when lowlevel=0 cross=$&k from=$&tfloor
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
    meas tran tc when highlevel=0 cross=$&k from=$&tfloor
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

* highest CLK while off: through the ramp from 0.5 to 0.9 V, from 50 ns after each
* enable fall to its rise, and from 50 ns into the sag below 0.65 V, where the bias
* can no longer hold VREF across R; the 50 ns let the phase in progress finish
let offmax = -1
meas tran tramp when v(vdd)=0.9 rise=1
meas tran level max v(clk) from=$&tfloor to=$&tramp
if level > offmax
  let offmax = level
end
let k = 1
repeat 10
  let tfall = 1
  let trise = 1
  meas tran tfall when v(en)=0.6 fall=$&k from=1.5u
  meas tran trise when v(en)=0.6 rise=$&k from=1.5u
  let tstart = tfall + 50n
  let tlook = tfall - 200n
  let tlr = 0
  meas tran tlr when v(clk)=0.6 rise=last from=$&tlook to=$&tfall
  let en_offset_ns = (tfall - tlr)*1e9
  echo "en_offset_ns = $&en_offset_ns"
  if trise > tstart
    meas tran level max v(clk) from=$&tstart to=$&trise
    if level > offmax
      let offmax = level
    end
  end
  let k = k + 1
end
meas tran tsagin when v(vdd)=0.65 fall=1 from=1.5u
meas tran tsagout when v(vdd)=0.65 rise=1 from=$&tsagin
let tsagstart = tsagin + 50n
meas tran level max v(clk) from=$&tsagstart to=$&tsagout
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
