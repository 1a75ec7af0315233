Ilorel bias enable and supply-ramp transient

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

* enable case: EN rises at 0.2 us through 1 kohm with a 200 ps edge
vdd vdd 0 {vdd}
vref vref 0 {vref}
ven en_src 0 pwl(0 0 200n 0 200.2n {vdd})
ren en_src en 1k
xbias vdd 0 vref en pb nb rdy ilorel_bias
vload vdd_load 0 {vdd}
xload vdd_load pb nb bias_loads

* ramp case: supply ramps to 1.08 V in 1 us with EN tied to it
vramp vdd_ramp 0 pwl(0 0 1u 1.08)
rramp vdd_ramp en_ramp 1k
xramp vdd_ramp 0 vref en_ramp pb_ramp nb_ramp rdy_ramp ilorel_bias
xload_ramp vdd_ramp pb_ramp nb_ramp bias_loads

* sag case: enabled, then the supply falls slowly to 0.6 V with EN tied to it
vsag vdd_sag 0 pwl(0 {vdd} 1.5u {vdd} 2.4u 0.6)
rsag vdd_sag en_sag 1k
xsag vdd_sag 0 vref en_sag pb_sag nb_sag rdy_sag ilorel_bias
xload_sag vdd_sag pb_sag nb_sag bias_loads

* injection case: enabled, pb held at VDD and nb at 0.1 V, as in the zero-current state
vsupply_hold vdd_hold 0 {vdd}
rhold vdd_hold en_hold 1k
vpb_hold pb_hold 0 {vdd}
vnb_hold nb_hold 0 0.1
xhold vdd_hold 0 vref en_hold pb_hold nb_hold rdy_hold ilorel_bias

.save i(vdd) i(vpb_hold) v(pb) v(nb) v(pb_ramp) v(nb_ramp) v(rdy) v(rdy_ramp) v(vdd_ramp)
.save @n.xbias.xmp1.nsg13_lv_pmos[ids] @n.xbias.xmp2.nsg13_lv_pmos[ids]
.save @n.xbias.xmp3.nsg13_lv_pmos[ids] @n.xbias.xmp4.nsg13_lv_pmos[ids]
.save @n.xbias.xm3.nsg13_lv_pmos[ids] @n.xbias.xm4.nsg13_lv_pmos[ids]
.save @n.xbias.xm6.nsg13_lv_pmos[ids]
.save @n.xramp.xmp1.nsg13_lv_pmos[ids] @n.xramp.xmp2.nsg13_lv_pmos[ids]
.save @n.xramp.xmp3.nsg13_lv_pmos[ids] @n.xramp.xmp4.nsg13_lv_pmos[ids]
.save @n.xsag.xmp1.nsg13_lv_pmos[ids] @n.xsag.xmp2.nsg13_lv_pmos[ids]
.save @n.xsag.xmp3.nsg13_lv_pmos[ids] @n.xsag.xmp4.nsg13_lv_pmos[ids]
.save v(rdy_sag) v(vdd_sag)

.control
tran 1n 2.5u

* sum the four pass units, which carry the resistor current
let iu = @n.xbias.xmp1.nsg13_lv_pmos[ids] + @n.xbias.xmp2.nsg13_lv_pmos[ids] + @n.xbias.xmp3.nsg13_lv_pmos[ids] + @n.xbias.xmp4.nsg13_lv_pmos[ids]
let iu_ramp = @n.xramp.xmp1.nsg13_lv_pmos[ids] + @n.xramp.xmp2.nsg13_lv_pmos[ids] + @n.xramp.xmp3.nsg13_lv_pmos[ids] + @n.xramp.xmp4.nsg13_lv_pmos[ids]
let idd = -i(vdd)

* take the start-up current as the supply current outside the pass, OTA and nb branches
let imain = iu + @n.xbias.xm3.nsg13_lv_pmos[ids] + @n.xbias.xm4.nsg13_lv_pmos[ids] + @n.xbias.xm6.nsg13_lv_pmos[ids]
let iextra = idd - imain
let iinject = -i(vpb_hold)

* read the settled and the idle values
meas tran iu_end find iu at=2.4u
meas tran iu_ramp_end find iu_ramp at=2.4u
meas tran iextra_end find iextra at=2.4u
meas tran iinject_end find iinject at=2.4u
meas tran idd_end find idd at=2.4u
meas tran idd_off avg idd from=50n to=190n

let iu_ua = iu_end*1e6
let ramp_iu_ua = iu_ramp_end*1e6
let startup_ua = iextra_end*1e6
let inject_ua = iinject_end*1e6
let idd_ua = idd_end*1e6
let off_na = idd_off*1e9
echo "iu_ua = $&iu_ua"
echo "ramp_iu_ua = $&ramp_iu_ua"
echo "startup_ua = $&startup_ua"
echo "inject_ua = $&inject_ua"
echo "idd_ua = $&idd_ua"
echo "off_na = $&off_na"

* time the settling only when the bias has started
if iu_end > 1e-6
  let err = abs(iu/iu_end - 1)
  meas tran t_settled when err=0.01 fall=last
  let settle_ns = (t_settled - 200.1n)*1e9
  echo "settle_ns = $&settle_ns"
else
  echo "bias did not start: no settling time"
end

* ready: low while off, then its delay and the current share at its rise
meas tran rdy_off max v(rdy) from=0 to=190n
let rdy_off_mv = rdy_off*1e3
echo "rdy_off_mv = $&rdy_off_mv"
meas tran t_rdy when v(rdy)=0.6 rise=1
meas tran iu_rdy find iu when v(rdy)=0.6 rise=1
let rdy_ns = (t_rdy - 200.1n)*1e9
let rdy_iu_pct = 100*iu_rdy/iu_end
echo "rdy_ns = $&rdy_ns"
echo "rdy_iu_pct = $&rdy_iu_pct"
meas tran vdd_rdy find v(vdd_ramp) when v(rdy_ramp)=0.54 rise=1
meas tran iu_ramp_rdy find iu_ramp when v(rdy_ramp)=0.54 rise=1
let ramp_rdy_vdd = vdd_rdy
let ramp_rdy_iu_pct = 100*iu_ramp_rdy/iu_ramp_end
echo "ramp_rdy_vdd = $&ramp_rdy_vdd"
echo "ramp_rdy_iu_pct = $&ramp_rdy_iu_pct"

* ready on a falling supply: the current share and the supply where rdy falls
let iu_sag = @n.xsag.xmp1.nsg13_lv_pmos[ids] + @n.xsag.xmp2.nsg13_lv_pmos[ids] + @n.xsag.xmp3.nsg13_lv_pmos[ids] + @n.xsag.xmp4.nsg13_lv_pmos[ids]
meas tran iu_sag_start find iu_sag at=1.4u
meas tran iu_sag_rdy find iu_sag when v(rdy_sag)=0.4 fall=1
meas tran vdd_sag_rdy find v(vdd_sag) when v(rdy_sag)=0.4 fall=1
let sag_rdy_iu_pct = 100*iu_sag_rdy/iu_sag_start
let sag_rdy_vdd = vdd_sag_rdy
echo "sag_rdy_iu_pct = $&sag_rdy_iu_pct"
echo "sag_rdy_vdd = $&sag_rdy_vdd"
.endc
.end
