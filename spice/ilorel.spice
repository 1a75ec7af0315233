* Ilorel top level

.subckt ilorel VDD VSS VREF EN T0 T1 T2 T3 T4 T5 T6 CLK
* bias lines from VREF and the matched rppd resistor
xbias VDD VSS VREF EN pb nb ilorel_bias

* trim currents into the tcap and schmitt summing nodes
xdac VDD VSS EN pb nb T0 T1 T2 T3 T4 T5 T6 ic_add id_add i0_add ilorel_trim_dac

* timing capacitor, charge source and discharge sink
xtcap VDD VSS EN pb nb ic_add id_add up dn vcap ilorel_tcap

* current-mode Schmitt trigger fed through Rin
xschmitt VDD VSS EN pb nb vcap i0_add up dn ilorel_schmitt

* clock driver
xoutbuf VDD VSS up EN CLK ilorel_outbuf

* estimated wire loads between blocks
cw_vcap vcap VSS 10f
cw_up up VSS 4f
cw_dn dn VSS 4f
cw_pb pb VSS 15f
cw_nb nb VSS 15f
.ends
