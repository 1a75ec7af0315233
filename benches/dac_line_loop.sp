Ilorel trim DAC line loop gain, broken at the reference gate

* bench bias on its own supply: unit diodes fed from ideal 2.5 uA sources
vbias vb 0 {vdd}
ipb pb 0 2.5u
xdp pb pb vb vb sg13_lv_pmos w=4u l=2u ng=1 m=1
inb vb nb 2.5u
xdn nb nb 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* DAC enabled at code 64, outputs into mid-range sources
vdd vdd 0 {vdd}
ven en0 0 {vdd}
ren en0 en 1k
vt6 t6 0 {vdd}
vic ic_add 0 0.6
vid id_add 0 0.45
vi0 i0_add 0 0.55
xdac vdd 0 en pb nb 0 0 0 0 0 0 t6 ic_add id_add i0_add ilorel_trim_dac

* break at MREF's gate: DC through the inductor, AC through the capacitor
lbreak xdac.ln xdac.lref 1e12
cinject inject xdac.lref 1
vinject inject 0 dc 0 ac 1

* the line keeps its load: a 25-unit twin of MREF with its drain near nd
xtwin twd xdac.ln vdd vdd sg13_lv_pmos w=20u l=40u ng=25 m=1
vtwin twd 0 0.55

* start the operating point from the settled state: boost latch done, line near its level
.nodeset v(xdac.done)={vdd} v(xdac.donb)=0 v(xdac.bst)=0 v(xdac.bstb)={vdd}
.nodeset v(xdac.doneb)=0 v(xdac.xh)=0 v(xdac.xl)={vdd} v(xdac.co)=0
.nodeset v(xdac.ln)={vdd-0.67} v(xdac.lref)={vdd-0.67} v(xdac.nd)=0.55 v(xdac.x)=0.55
.nodeset v(xdac.md)=0.55 v(xdac.pa)={vdd-0.48} v(xdac.pbb)={vdd-0.48} v(xdac.nf)=0.32 v(xdac.tl)=0.3
.nodeset v(xdac.t)=0.23 v(xdac.c)=0.23 v(xdac.tb)=0.155 v(xdac.cb)=0.155 v(xdac.vcn)=0.38
.nodeset v(xdac.vcp)={vdd-0.52} v(xdac.pi)={vdd-0.42} v(xdac.p0)={vdd-0.42}
.nodeset v(xdac.pib)={vdd-0.14} v(xdac.p0b)={vdd-0.14} v(xdac.gd)=0.4 v(xdac.gi)=0.36 v(xdac.g0)=0.36
.nodeset v(xdac.rg)=0.16 v(xdac.rb)=0.155 v(xdac.gsi)=0.3 v(xdac.gs0)=0.3

.control
* open the gate link so that only the break network joins the line to MREF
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
