* Schmitt trigger thresholds and delays
vdd vdd 0 {vdd}
ven en 0 {vdd}
ipb pb 0 2.5u
xdp pb pb vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=1
inb vdd nb 2.5u
xdn nb nb 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
ii0 vdd i0_add 2.52u
* slow triangle on the capacitor side: thresholds
vramp vr 0 pwl(0 0.1 1u 0.1 5u 0.9 9u 0.1)
vmeas vr vcap 0
xschmitt vdd 0 en pb nb vcap i0_add up dn ilorel_schmitt
xtcapload vdd 0 en pb nb ica ida up dn vcl ilorel_tcap
vica ica 0 0.6
vida ida 0 0.45
vcl vcl 0 0.45
.control
tran 2n 9u
meas tran t_up_to_dn when v(dn)=0.6 rise=1
meas tran t_dn_to_up when v(up)=0.6 rise=1 from=5u
meas tran il2h find i(vmeas) at=t_up_to_dn
meas tran ih2l find i(vmeas) at=t_dn_to_up
let a = il2h*1e6
let b = ih2l*1e6
echo "il2h_ua = $&a"
echo "ih2l_ua = $&b"
wrdata /tmp/schmitt_wave.txt i(vmeas) v(xschmitt.cmp) v(xschmitt.x) v(xschmitt.y) v(dn)
.endc
.end
