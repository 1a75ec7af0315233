* Schmitt trigger thresholds and edge delays
* A slow triangle on the capacitor side gives the static thresholds, a fast one at the
* oscillator's own slope (about 15 mV/ns) gives the delay of each edge from its threshold.
vsup vdd 0 {vdd}
ven en 0 {vdd}
vref vrsrc 0 {vref}
rref vrsrc vref 10k
cref vref 0 10p
xbias vdd 0 vref en pb nb rdy ilorel_bias
xdac vdd 0 en pb nb 0 0 0 0 0 0 vdd ic_add id_add i0_add ilorel_trim_dac
vramp vr 0 pwl(0 0.15 1u 0.15 5u 0.85 9u 0.15 10u 0.15 10.045u 0.85 10.1u 0.15 10.2u 0.15)
vmeas vr vcap 0
xschmitt vdd 0 en pb nb vcap i0_add up dn ilorel_schmitt
xtcap vdd 0 en pb nb ic_add id_add up dn vload ilorel_tcap
vload vload 0 0.45

.control
save i(vmeas) v(up) v(dn)
tran 0.2n 10.2u

* static thresholds
meas tran tsa when v(dn)=0.6 rise=1
meas tran tsb when v(up)=0.6 rise=1 from=5u to=9.9u
meas tran ila find i(vmeas) at=tsa
meas tran ilb find i(vmeas) at=tsb
let il2h_ua = ila*1e6
let ih2l_ua = ilb*1e6
echo "il2h_ua = $&il2h_ua"
echo "ih2l_ua = $&ih2l_ua"

* delay of each edge at the oscillator slope
meas tran tx1 when i(vmeas)=ila rise=1 from=9.95u
meas tran ty1 when v(dn)=0.6 rise=1 from=9.95u
meas tran tx2 when i(vmeas)=ilb fall=1 from=10.045u
meas tran ty2 when v(up)=0.6 rise=1 from=10.045u
let td_dn_ns = (ty1 - tx1)*1e9
let td_up_ns = (ty2 - tx2)*1e9
echo "td_dn_ns = $&td_dn_ns"
echo "td_up_ns = $&td_up_ns"
.endc
.end
