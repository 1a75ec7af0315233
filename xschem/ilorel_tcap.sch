v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Timing capacitor: cap_cmim array with steered charge source and discharge sink} 0 -300 0 0 0.4 0.4 {}
T {Ic and Id are steered to dump loads, never cut, so their nodes stay near vcap} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=EN}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=pb}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=nb}
C {ipin.sym} 0 -100 0 0 {name=p6 lab=ic_add}
C {ipin.sym} 0 -80 0 0 {name=p7 lab=id_add}
C {ipin.sym} 0 -60 0 0 {name=p8 lab=up}
C {ipin.sym} 0 -40 0 0 {name=p9 lab=dn}
C {opin.sym} 0 -20 0 0 {name=p10 lab=vcap}
T {timing capacitor} 100 40 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 100 100 0 0 {name=C1 model=cap_cmim w=18.9u l=18.9u m=1 spiceprefix=X}
T {four equal MIM units, 2.14 pF in all, sized for 19.8 MHz at code 64 with the trigger delay} 140 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=vcap}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 200 0 0 {name=C2 model=cap_cmim w=18.9u l=18.9u m=1 spiceprefix=X}
C {lab_pin.sym} 100 170 0 0 {name=l3 lab=vcap}
C {lab_pin.sym} 100 230 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 300 0 0 {name=C3 model=cap_cmim w=18.9u l=18.9u m=1 spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l5 lab=vcap}
C {lab_pin.sym} 100 330 0 0 {name=l6 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 400 0 0 {name=C4 model=cap_cmim w=18.9u l=18.9u m=1 spiceprefix=X}
C {lab_pin.sym} 100 370 0 0 {name=l7 lab=vcap}
C {lab_pin.sym} 100 430 0 0 {name=l8 lab=VSS}
T {charge source} 600 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M1 l=2u w=80u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
T {twenty units: fixed part of Ic, 50 uA; the DAC adds the rest at ic_add} 640 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 100 0 0 {name=l9 lab=pb}
C {lab_pin.sym} 620 70 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 620 100 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 620 130 0 1 {name=l12 lab=ic_add}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {charge switch: triode, about 50 mV at 50 uA} 640 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 200 0 0 {name=l13 lab=dn}
C {lab_pin.sym} 620 170 0 1 {name=l14 lab=ic_add}
C {lab_pin.sym} 620 200 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 230 0 1 {name=l16 lab=vcap}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dump switch, same size} 640 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 300 0 0 {name=l17 lab=up}
C {lab_pin.sym} 620 270 0 1 {name=l18 lab=ic_add}
C {lab_pin.sym} 620 300 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 330 0 1 {name=l20 lab=icd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump diode: about 0.5 V at 50 uA, mid-ramp} 640 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 400 0 0 {name=l21 lab=icd}
C {lab_pin.sym} 620 370 0 1 {name=l22 lab=icd}
C {lab_pin.sym} 620 400 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 430 0 1 {name=l24 lab=VSS}
T {discharge sink} 1100 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M5 l=2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {three units: fixed part of Id, 7.5 uA, so Id = Ic - 2 I1 - I0 at every code; the DAC adds the rest at id_add} 1140 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 100 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 1120 70 0 1 {name=l26 lab=id_add}
C {lab_pin.sym} 1120 100 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1120 130 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharge switch: triode at 12 uA} 1140 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 200 0 0 {name=l29 lab=dn}
C {lab_pin.sym} 1120 170 0 1 {name=l30 lab=vcap}
C {lab_pin.sym} 1120 200 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1120 230 0 1 {name=l32 lab=id_add}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 300 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump switch, same size} 1140 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 300 0 0 {name=l33 lab=up}
C {lab_pin.sym} 1120 270 0 1 {name=l34 lab=idd}
C {lab_pin.sym} 1120 300 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 330 0 1 {name=l36 lab=id_add}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dump diode to VDD: holds the sink node near mid-ramp} 1140 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 400 0 0 {name=l37 lab=idd}
C {lab_pin.sym} 1120 370 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 1120 400 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 1120 430 0 1 {name=l40 lab=idd}
T {reset while EN is low} 1600 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {discharges C within a few ns} 1640 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 100 0 0 {name=l41 lab=enb}
C {lab_pin.sym} 1620 70 0 1 {name=l42 lab=vcap}
C {lab_pin.sym} 1620 100 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 130 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EN inverter} 1640 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 200 0 0 {name=l45 lab=EN}
C {lab_pin.sym} 1620 170 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1620 200 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1620 230 0 1 {name=l48 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l49 lab=EN}
C {lab_pin.sym} 1620 270 0 1 {name=l50 lab=enb}
C {lab_pin.sym} 1620 300 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1620 330 0 1 {name=l52 lab=VSS}
