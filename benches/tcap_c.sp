* Timing capacitor cell: capacitance that the charge current sees at vcap
* The cell is held in its charge phase (dn low: M2 on, M6 off; up high: M3 off) with its own
* source M1 off (pb at VDD), and a fixed current is forced into ic_add as the trim DAC does.
* EN is low until 20 ns, so M9 holds vcap near VSS at the operating point; after EN rises, the
* forced current charges vcap, and C = I dt / dV over vref - 0.2 V to vref + 0.2 V, the middle of
* the swing around the trigger's thresholds. The figure is everything the current charges:
* the four MIM units, M2's and M6's and M9's junctions, the ic_add node through the triode
* switch (M1's and M3's drains), and the wiring.
.param iramp = 20u
vsup VDD 0 {vdd}
vgnd VSS 0 0
ven EN 0 pwl(0 0 20n 0 21n {vdd})
* the bias lines hold the fixed source and sink off, so the forced current alone charges C
vpb pb 0 {vdd}
vnb nb 0 0
vdn dn 0 0
vup up 0 {vdd}
iic 0 ic_add {iramp}
* the two crossing levels, as sources so that the measure reads them
vlo lo 0 {vref - 0.2}
vhi hi 0 {vref + 0.2}
xdut VDD VSS EN pb nb ic_add id_add up dn vcap ilorel_tcap

.control
save v(vcap) v(lo) v(hi)
tran 0.1n 120n
meas tran tlo when v(vcap)=v(lo) rise=1
meas tran thi when v(vcap)=v(hi) rise=1
let dv = v(hi)[0] - v(lo)[0]
let cpf = @iic[dc] * (thi - tlo) / dv * 1e12
echo "ctot_pf = $&cpf"
.endc
.end
