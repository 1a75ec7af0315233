* Ilorel charge source headroom at code 0
* The charge phase is held (dn low, up high) and the capacitor node is swept through the ramp.
* The top of the ramp at code 0 is Vx + (I1 + I0) Rin plus overshoot, about 0.75 V at every
* corner, because every current scales with 1/R and so does not move I Rin.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vref vrsrc 0 {vref}
rref vrsrc vref 10k
cref vref 0 10p

* bias, DAC at code 0, timing capacitor and trigger as in the macro
xbias vdd 0 vref en pb nb rdy ilorel_bias
xdac vdd 0 en pb nb 0 0 0 0 0 0 0 ic_add id_add i0_add ilorel_trim_dac
xtcap vdd 0 en pb nb ic_add id_add up dn vcap ilorel_tcap
xschmitt vdd 0 en pb nb vtrig i0_add tup tdn ilorel_schmitt
vtrig vtrig 0 0.45

* charge phase held
vup up 0 {vdd}
vdn dn 0 0
vforce vcap 0 0.35

.control
dc vforce 0.3 1.3 0.005
meas dc ic_bottom find i(vforce) at=0.35
meas dc ic_top find i(vforce) at=0.75
let ic_bottom_ua = ic_bottom*1e6
let ic_top_ua = ic_top*1e6
let ic_drop_pct = (ic_bottom - ic_top)/ic_bottom*100
echo "ic_bottom_ua = $&ic_bottom_ua"
echo "ic_top_ua = $&ic_top_ua"
echo "ic_drop_pct = $&ic_drop_pct"

* margin from the top of the ramp to where Ic has fallen 5 %
let ic_knee = 0.95*ic_bottom
meas dc v_knee when i(vforce)=ic_knee fall=1
let margin_mv = (v_knee - 0.75)*1e3
echo "margin_mv = $&margin_mv"
.endc
.end
