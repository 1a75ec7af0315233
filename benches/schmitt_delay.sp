* Schmitt trigger delay sum, the cell alone
* The trigger's own row: the sum of its two edge delays at the oscillator's slope, each timed
* from vcap crossing its static threshold, as the schmitt bench of the macro measures it, but at
* the corner's own supply and temperature only. The bias cell and the DAC are replaced by what
* they feed the cell: pb from a diode of 16 units of 4u/2u at 16 times the unit current
* VREF/R/4 (40 uA with R = 60 kohm; the bias cell holds pb with a loop, so the diode is made
* stiff), and the DAC's 2.6 uA into i0_add at code 64. up and dn drive the timing-capacitor
* cell's switch gates, copied here as their devices.
vsup vdd 0 {vdd}
* EN rises at 0.1 us, so the run starts from the rest state
venr enr 0 pwl(0 0 0.1u 0 0.11u 1)
ben en 0 v = v(vdd)*v(enr)
xpd pb pb vdd vdd sg13_lv_pmos w=64u l=2u ng=16 m=1
ipb pb 0 {40u*vref/0.6}
ii0 vdd i0_add 2.6u
* slow triangle (0.4 mV/ns) for the static thresholds, then the fast one at 9.75 mV/ns
vramp vr 0 pwl(0 0.25 1.5u 0.25 3u 0.85 4.5u 0.25 4.8u 0.25 4.8615u 0.85 4.885u 0.85
+ 4.9465u 0.25 4.97u 0.25)
vmeas vr vcap 0
xschmitt vdd 0 en pb 0 vcap i0_add up dn ilorel_schmitt
* switch gates of the timing-capacitor cell on up and dn
xlup1 vdd up vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xlup2 0 up 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xldn1 vdd dn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 m=1
xldn2 0 dn 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1

.control
save v(vr) i(vmeas) v(up) v(dn)
tran 0.1n 4.97u
meas tran tsa when v(dn)=0.6 rise=1 from=1.5u to=4.5u
meas tran tsb when v(up)=0.6 rise=1 from=3u to=4.5u
meas tran vla find v(vr) at=tsa
meas tran vlb find v(vr) at=tsb
meas tran tx1 when v(vr)=vla rise=1 from=4.8u
meas tran ty1 when v(dn)=0.6 rise=1 from=4.8u
meas tran tx2 when v(vr)=vlb fall=1 from=4.885u
meas tran ty2 when v(up)=0.6 rise=1 from=4.885u
let td_dn_ns = (ty1 - tx1)*1e9
let td_up_ns = (ty2 - tx2)*1e9
let sum_td_ns = td_dn_ns + td_up_ns
echo "td_dn_ns = $&td_dn_ns"
echo "td_up_ns = $&td_up_ns"
echo "sum_td_ns = $&sum_td_ns"
.endc
.end
