Ilorel bias loop gain, broken at the OTA feedback gate

* next-stage loads, ten unit gates a group, drains at half supply
.subckt load_pmos10 vdd gate drain
xu0 drain gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xu1 drain gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xu2 drain gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xu3 drain gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xu4 drain gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xu5 drain gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xu6 drain gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xu7 drain gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xu8 drain gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
xu9 drain gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
.ends

.subckt load_nmos10 gate drain vss
xu0 drain gate vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xu1 drain gate vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xu2 drain gate vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xu3 drain gate vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xu4 drain gate vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xu5 drain gate vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xu6 drain gate vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xu7 drain gate vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xu8 drain gate vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
xu9 drain gate vss vss sg13_lv_nmos w=2u l=2u ng=1 m=1
.ends

.subckt bias_loads vdd pb nb
emid mid 0 vdd 0 0.5
xp0 vdd pb mid load_pmos10
xp1 vdd pb mid load_pmos10
xp2 vdd pb mid load_pmos10
xp3 vdd pb mid load_pmos10
xp4 vdd pb mid load_pmos10
xp5 vdd pb mid load_pmos10
xn0 nb mid 0 load_nmos10
xn1 nb mid 0 load_nmos10
.ends

* bias at its operating point, enabled
vdd vdd 0 {vdd}
vref vref 0 {vref}
ven en_src 0 {vdd}
ren en_src en 1k
xbias vdd 0 vref en pb nb rdy ilorel_bias
vload vdd_load 0 {vdd}
xload vdd_load pb nb bias_loads

* break at M1's gate, DC through the inductor and AC through the capacitor
lbreak xbias.vr xbias.fb 1e6
cinject inject xbias.fb 1
vinject inject 0 dc 0 ac 1

.control
* open the feedback link so that only the break network joins vr to fb
* (its mismatch is switched off first, because the kit scales it with 1/sqrt(m))
alter @n.xbias.xrl.nr1[sw_mman] = 0
alter @n.xbias.xrl.nr1[m] = 1e-9
ac dec 40 1 1g

let loop = -v(xbias.vr)/v(xbias.fb)
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi

* measure the crossing, which fails loudly when there is none
meas ac gain_low find loop_db at=1
meas ac phase_low find loop_deg at=1
meas ac f_unity when loop_db=0
meas ac phase_unity find loop_deg when loop_db=0

let pm_deg = 180 + phase_unity
let ugf_mhz = f_unity/1e6
let dc_gain_db = gain_low
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $&dc_gain_db"

* report the margin only for a negative-feedback loop
if abs(phase_low) < 10
  echo "pm_deg = $&pm_deg"
else
  echo "loop phase at 1 Hz is not near zero: wrong loop sign, no margin"
end
.endc
.end
