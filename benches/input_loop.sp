* Schmitt trigger input loop: phase margin and input resistance
* The follower loop holds x at Vx. Its return ratio T is taken from the closed loop:
* the shunt current gm3 v(y) follows the input current as H = T/(1 + T), so T = H/(1 - H).
* gm3 comes from a DC step at the same point. Gate-drain and x-node capacitive currents are
* neglected, so the margin is an estimate.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vref vrsrc 0 {vref}
rref vrsrc vref 10k
cref vref 0 10p
xbias vdd 0 vref en pb nb rdy ilorel_bias
xdac vdd 0 en pb nb 0 0 0 0 0 0 vdd ic_add id_add i0_add ilorel_trim_dac
.param vin=0.52
vcap vcs 0 dc {vin} ac 1
vmeas vcs vcap 0
xschmitt vdd 0 en pb nb vcap i0_add up dn ilorel_schmitt
xtcap vdd 0 en pb nb ic_add id_add up dn vload ilorel_tcap
vload vload 0 0.45

.control
save i(vmeas) v(xschmitt.y) v(xschmitt.x)
let ya = 0
let yb = 0
let ia = 0
let ib = 0
let gm3 = 0

* input resistance over Iin from 0 to 40 uA
dc vcap 0.1 0.95 0.005
let iin = i(vmeas)
let rx = deriv(v(xschmitt.x))/deriv(iin)
let inrange = (iin ge 0) * (iin le 40e-6)
let rin_pct = vecmax(abs(rx)*inrange)/15e3*100
echo "rin_pct = $&rin_pct"

* small-signal shunt transconductance at the mid point
alter vcap dc = 0.515
op
let const.ya[0] = v(xschmitt.y)
let const.ia[0] = i(vmeas)
alter vcap dc = 0.525
op
let const.yb[0] = v(xschmitt.y)
let const.ib[0] = i(vmeas)
let const.gm3[0] = (const.ib - const.ia)/(const.yb - const.ya)
let gm3_us = const.gm3*1e6
echo "gm3_us = $&gm3_us"
alter vcap dc = 0.52

* return ratio and its margin
ac dec 40 1 2e10
let h = const.gm3*v(xschmitt.y)/i(vmeas)
let t = h/(1 - h)
let tmag = abs(t)
meas ac fc when tmag=1 fall=1
let ph = 180*cph(t)/pi
meas ac phc find ph at=fc
meas ac ph_low find ph at=1
let fc_mhz = fc*1e-6
echo "fc_mhz = $&fc_mhz"

* unwrapped phase may start a whole turn away; report a margin only for negative feedback
let turns = floor(ph_low/360 + 0.5)
let ph_low_deg = ph_low - 360*turns
let pm_deg = 180 + phc - 360*turns
if abs(ph_low_deg) < 10
  echo "pm_deg = $&pm_deg"
else
  echo "loop phase at 1 Hz is not near zero: wrong loop sign, no margin"
end
.endc
.end
