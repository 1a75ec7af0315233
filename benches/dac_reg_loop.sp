Ilorel trim DAC id_add regulator loop gain, broken at the cascode gate

* bias cell from the reference, enabled
vdd vdd 0 {vdd}
vref vrsrc 0 {vref}
rref vrsrc vref 10k
cref vref 0 10p
ven ensrc 0 {vdd}
ren ensrc en 1k
xbias vdd 0 vref en pb nb rdy ilorel_bias
cw_pb pb 0 15f
cw_nb nb 0 15f

* DAC enabled at code 127 (largest id_add current)
vt0 t0s 0 {vdd}
rt0 t0s t0 1k
vt1 t1s 0 {vdd}
rt1 t1s t1 1k
vt2 t2s 0 {vdd}
rt2 t2s t2 1k
vt3 t3s 0 {vdd}
rt3 t3s t3 1k
vt4 t4s 0 {vdd}
rt4 t4s t4 1k
vt5 t5s 0 {vdd}
rt5 t5s t5 1k
vt6 t6s 0 {vdd}
rt6 t6s t6 1k
xdac vdd 0 en pb nb t0 t1 t2 t3 t4 t5 t6 ic_add id_add i0_add ilorel_trim_dac

* timing capacitor cell on ic_add and id_add, discharging (dn high, up low); the ramp node is
* held near its mid level by a 10 kohm bench source
vup up 0 0
vdn dn 0 {vdd}
xtcap vdd 0 en pb nb ic_add id_add up dn vcap ilorel_tcap
vcaps vcs 0 0.5
rcap vcs vcap 10k

* the trigger's I0 devices on i0_add: its pb source and the conducting switch of the pair,
* into the comparison node near 0.2 V
xi0 i0_add pb vdd vdd sg13_lv_pmos w=28u l=2u ng=7 m=1
xsw cmp 0 i0_add i0_add sg13_lv_pmos w=2u l=0.13u ng=1 m=1
vcmp cmp 0 0.2

* break at MNIDC's gate: DC through the inductor, AC through the capacitor
lbreak xdac.gr xdac.grc 1e12
cinject inject xdac.grc 1
vinject inject 0 dc 0 ac 1

.control
* open the link so that only the break network closes the loop
* (its mismatch is switched off first, because the kit scales it with 1/sqrt(m))
alter @n.xdac.xrg.nr1[sw_mman] = 0
alter @n.xdac.xrg.nr1[m] = 1e-9
ac dec 40 1 1g

let loop = -v(xdac.gr)/v(xdac.grc)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi

* measure the crossing, which fails loudly when there is none
meas ac gain_low find loop_db at=1
meas ac phase_low find loop_deg at=1
meas ac f_unity when loop_db=0
meas ac phase_unity find loop_deg when loop_db=0

let pm_deg = 180 + phase_unity
let ugf_khz = f_unity/1e3
let dc_gain_db = gain_low
echo "ugf_khz = $&ugf_khz"
echo "dc_gain_db = $&dc_gain_db"

* report the margin only for a negative-feedback loop
if abs(phase_low) < 10
  echo "pm_deg = $&pm_deg"
else
  echo "loop phase at 1 Hz is not near zero: wrong loop sign, no margin"
end
.endc
.end
