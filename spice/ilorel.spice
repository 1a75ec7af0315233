* Ilorel top level

.subckt ilorel VDD VSS VREF EN T0 T1 T2 T3 T4 T5 T6 CLK
* bias lines from VREF and the matched resistor, powered by the enable latch
xbias VDD VSS VREF enl pb nb rdy ilorel_bias

* trim currents into the tcap and schmitt summing nodes; the boost starts when run rises
xdac VDD VSS run pb nb T0 T1 T2 T3 T4 T5 T6 ic_add id_add i0_add ilorel_trim_dac

* timing capacitor, charge source and discharge sink
xtcap VDD VSS run pb nb ic_add id_add up dn vcap ilorel_tcap

* current-mode Schmitt trigger fed through Rin
xschmitt VDD VSS run pb nb vcap i0_add up dn ilorel_schmitt

* enable and run latches and clock driver
xoutbuf VDD VSS up EN rdy CLK enl run ilorel_outbuf

* estimated wire loads between blocks
cw_vcap vcap VSS 10f
cw_up up VSS 4f
cw_dn dn VSS 4f
cw_pb pb VSS 15f
cw_nb nb VSS 15f
cw_enl enl VSS 10f
cw_run run VSS 15f
cw_rdy rdy VSS 5f
.ends
