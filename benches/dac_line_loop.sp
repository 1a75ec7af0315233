Ilorel trim DAC line loop gain, broken at the reference gate

* bias cell from the reference, enabled
vdd vdd 0 {vdd}
vref vrsrc 0 {vref}
rref vrsrc vref 10k
cref vref 0 10p
ven ensrc 0 {vdd}
ren ensrc en 1k
xbias vdd 0 vref en pb nb ilorel_bias
cw_pb pb 0 15f
cw_nb nb 0 15f

* DAC enabled at code 64, outputs into the switches they meet in the macro
vt6 t6s 0 {vdd}
rt6 t6s t6 1k
xdac vdd 0 en pb nb 0 0 0 0 0 0 t6 ic_add id_add i0_add ilorel_trim_dac
xsic vcs 0 ic_add vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
vic vcs 0 0.5
xsid vds vdd id_add 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
vid vds 0 0.5
xsi0 vzs 0 i0_add i0_add sg13_lv_pmos w=2u l=0.13u ng=1 m=1
vi0 vzs 0 0.2

* break at MREF's gate: DC through the inductor, AC through the capacitor
lbreak xdac.ln xdac.lref 1e12
cinject inject xdac.lref 1
vinject inject 0 dc 0 ac 1

.control
* open the gate link so that only the break network joins the line to MREF
* (its mismatch is switched off first, because the kit scales it with 1/sqrt(m))
alter @n.xdac.xrl.nr1[sw_mman] = 0
alter @n.xdac.xrl.nr1[m] = 1e-9
ac dec 40 1 1g

let loop = -v(xdac.ln)/v(xdac.lref)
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
