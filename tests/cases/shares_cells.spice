* Cells for the drift share tests
.subckt ilorel_bias VDD VSS VREF EN pb nb
XM1 dm fb tail VSS sg13_lv_nmos w=4u l=1u ng=1 m=1
XR1 vr r1 VSS rppd w=1u l=53.9u m=1 b=0
.ends
.subckt ilorel_schmitt VDD VSS EN pb nb vcap i0_add up dn
XR1 vcap xm VSS rppd w=1u l=53.9u m=1 b=0
XR2 xm x VSS rhigh w=3u l=2.12u m=1 b=0
XM1 cmp pb VDD VDD sg13_lv_pmos w=16u l=2u ng=4 m=1
XM2 a cmp VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XC1 vb VSS cap_cmim w=15u l=15u m=1
.ends
.subckt ilorel_tcap VDD VSS EN pb nb ic_add id_add up dn vcap
XM1 ic_add pb VDD VDD sg13_lv_pmos w=80u l=2u ng=20 m=1
XM2 vcap dn ic_add VDD sg13_lv_pmos w=8u l=0.13u ng=2 m=1
.ends
.subckt sg13g2_buf_8 X A VDD VSS
XM9 X A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
XM9 out in 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
