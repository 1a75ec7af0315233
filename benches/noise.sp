* Period jitter estimated from .noise
* ngspice has no periodic noise analysis and its devices are silent in transient. The
* trigger's noise is taken at its low threshold, referred to the capacitor voltage, and
* divided by the ramp slope there; the two edges of a period add as independent.
* Noise of the charge and discharge currents on C is not included in this estimate.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vref vrsrc 0 {vref}
rref vrsrc vref 10k
cref vref 0 10p
xbias vdd 0 vref en pb nb rdy ilorel_bias
xdac vdd 0 en pb nb 0 0 0 0 0 0 vdd ic_add id_add i0_add ilorel_trim_dac
vcap vcs 0 dc {vin} ac 1
.param vin=0.5
.nodeset v(xschmitt.b)=1.2 v(xschmitt.c)=0 v(xschmitt.a)=0.55 v(xschmitt.cmp)=0.55
vmeas vcs vcap 0
xschmitt vdd 0 en pb nb vcap i0_add up dn ilorel_schmitt
xtcap vdd 0 en pb nb ic_add id_add up dn vload ilorel_tcap
vload vload 0 0.45

.control
save v(xschmitt.a) i(vmeas)
let vop = 0
let gain0 = 0

* find the high threshold, going up in the charge state
dc vcap 0.2 0.9 0.0005
meas dc vth when v(xschmitt.a)=0.6 rise=1
let const.vop[0] = vth - 0.01
echo "threshold at vcap = $&vth V"
alterparam vin = $&const.vop
reset

* low-frequency gain from the capacitor voltage to the transimpedance output
ac lin 1 1e3 1e3
let const.gain0[0] = abs(v(xschmitt.a))

* output noise, 0.7 uA short of the threshold, referred back through that gain
noise v(xschmitt.a) vcap dec 20 1e3 1e10
setplot noise2
let vn = onoise_total/const.gain0
let vn_uv = vn*1e6
echo "vn_uv = $&vn_uv"
* ramp slope at either threshold at code 64: about 21 uA on 2.14 pF
let sigma_edge = vn/10e6
let jitter_ps = sqrt(2)*sigma_edge*1e12
echo "jitter_ps = $&jitter_ps"
.endc
.end
