v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Current-mode Schmitt trigger with full control (Wang and Guggenbuehl)} 0 -300 0 0 0.4 0.4 {}
T {Flipped-voltage-follower input, IH2L = I1, IL2H = I1 + I0} 0 -260 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=EN}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=pb}
C {ipin.sym} 0 -120 0 0 {name=p5 lab=nb}
C {ipin.sym} 0 -100 0 0 {name=p6 lab=vcap}
C {ipin.sym} 0 -80 0 0 {name=p7 lab=i0_add}
C {opin.sym} 0 -60 0 0 {name=p8 lab=up}
C {opin.sym} 0 -40 0 0 {name=p9 lab=dn}
T {input resistor} 100 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R1 w=1u l=57.8u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Rin: one bias R unit, 15 kohm, so frequency rests on R ratios} 130 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=vcap}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=x}
T {input stage} 600 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M1 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four units: follower bias Ib = 10 uA, enough to slew the shunt gates} 640 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 100 0 0 {name=l3 lab=pb}
C {lab_pin.sym} 620 70 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 620 100 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 620 130 0 1 {name=l6 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower: common gate at vb, 10 uA} 640 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 200 0 0 {name=l7 lab=vb}
C {lab_pin.sym} 620 170 0 1 {name=l8 lab=y}
C {lab_pin.sym} 620 200 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l10 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M3 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt: matched to M6, small gate area so the 10 uA follower bias can slew it; Vgs stays 0.25 V above Vx} 640 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 300 0 0 {name=l11 lab=y}
C {lab_pin.sym} 620 270 0 1 {name=l12 lab=x}
C {lab_pin.sym} 620 300 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 620 330 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit for the follower gate bias} 640 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 400 0 0 {name=l15 lab=pb}
C {lab_pin.sym} 620 370 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} 620 400 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 620 430 0 1 {name=l18 lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow diode: its Vgs less the follower's sets Vx} 640 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 500 0 0 {name=l19 lab=vb}
C {lab_pin.sym} 620 470 0 1 {name=l20 lab=vb}
C {lab_pin.sym} 620 500 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 620 530 0 1 {name=l22 lab=VSS}
T {comparison node} 1100 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M6 l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of the shunt current, same size as M3} 1140 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 100 0 0 {name=l23 lab=y}
C {lab_pin.sym} 1120 70 0 1 {name=l24 lab=cc}
C {lab_pin.sym} 1120 100 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 1120 130 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=M8 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four units: I1 = 10 uA} 1140 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 300 0 0 {name=l31 lab=pb}
C {lab_pin.sym} 1120 270 0 1 {name=l32 lab=VDD}
C {lab_pin.sym} 1120 300 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1120 330 0 1 {name=l34 lab=cmp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=M9 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four units: returns the follower bias Ib that the copy carries} 1140 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 400 0 0 {name=l35 lab=pb}
C {lab_pin.sym} 1120 370 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 1120 400 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1120 430 0 1 {name=l38 lab=cmp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=M10 l=2u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {seven units: fixed part of I0, 17.5 uA; the DAC adds the rest at i0_add} 1140 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 500 0 0 {name=l39 lab=pb}
C {lab_pin.sym} 1120 470 0 1 {name=l40 lab=VDD}
C {lab_pin.sym} 1120 500 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 1120 530 0 1 {name=l42 lab=i0_add}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I0 switch: triode, well on its source, driven by the first inverter for fast regeneration} 1140 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 600 0 0 {name=l43 lab=a}
C {lab_pin.sym} 1120 570 0 1 {name=l44 lab=i0_add}
C {lab_pin.sym} 1120 600 0 1 {name=l45 lab=i0_add}
C {lab_pin.sym} 1120 630 0 1 {name=l46 lab=cmp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=M12 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I0 dump switch, same size} 1140 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 700 0 0 {name=l47 lab=b}
C {lab_pin.sym} 1120 670 0 1 {name=l48 lab=i0_add}
C {lab_pin.sym} 1120 700 0 1 {name=l49 lab=i0_add}
C {lab_pin.sym} 1120 730 0 1 {name=l50 lab=i0d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump diode: holds the I0 node near its connected level} 1140 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 800 0 0 {name=l51 lab=i0d}
C {lab_pin.sym} 1120 770 0 1 {name=l52 lab=i0d}
C {lab_pin.sym} 1120 800 0 1 {name=l53 lab=VSS}
C {lab_pin.sym} 1120 830 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clamp: gate at VSS, well at VDD, so it conducts only above about 0.65 V} 1140 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 900 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1120 870 0 1 {name=l56 lab=cmp}
C {lab_pin.sym} 1120 900 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 1120 930 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1000 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {holds the node low while EN is low} 1140 1000 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 1000 0 0 {name=l59 lab=enb}
C {lab_pin.sym} 1120 970 0 1 {name=l60 lab=cmp}
C {lab_pin.sym} 1120 1000 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1120 1030 0 1 {name=l62 lab=VSS}
T {gain stage and switch drivers} 1700 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 100 0 0 {name=M16 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak PMOS: first inverter trips near 0.3 V, about Vx + 0.1 V} 1740 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 100 0 0 {name=l63 lab=cmp}
C {lab_pin.sym} 1720 70 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 1720 100 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1720 130 0 1 {name=l66 lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=M17 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {small input: little load on the comparison node} 1740 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 200 0 0 {name=l67 lab=cmp}
C {lab_pin.sym} 1720 170 0 1 {name=l68 lab=a}
C {lab_pin.sym} 1720 200 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 1720 230 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second inverter} 1740 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 300 0 0 {name=l71 lab=a}
C {lab_pin.sym} 1720 270 0 1 {name=l72 lab=VDD}
C {lab_pin.sym} 1720 300 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1720 330 0 1 {name=l74 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 400 0 0 {name=l75 lab=a}
C {lab_pin.sym} 1720 370 0 1 {name=l76 lab=b}
C {lab_pin.sym} 1720 400 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1720 430 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 500 0 0 {name=M20 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up driver: tcap switches and the clock buffer} 1740 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 500 0 0 {name=l79 lab=a}
C {lab_pin.sym} 1720 470 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1720 500 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1720 530 0 1 {name=l82 lab=up}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 600 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 600 0 0 {name=l83 lab=a}
C {lab_pin.sym} 1720 570 0 1 {name=l84 lab=up}
C {lab_pin.sym} 1720 600 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1720 630 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 700 0 0 {name=M22 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dn driver, same size, so up and dn are two stages from the node} 1740 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 700 0 0 {name=l87 lab=b}
C {lab_pin.sym} 1720 670 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 1720 700 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1720 730 0 1 {name=l90 lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 800 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 800 0 0 {name=l91 lab=b}
C {lab_pin.sym} 1720 770 0 1 {name=l92 lab=dn}
C {lab_pin.sym} 1720 800 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1720 830 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 900 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {EN inverter} 1740 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 900 0 0 {name=l95 lab=EN}
C {lab_pin.sym} 1720 870 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 1720 900 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 1720 930 0 1 {name=l98 lab=enb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1000 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 1000 0 0 {name=l99 lab=EN}
C {lab_pin.sym} 1720 970 0 1 {name=l100 lab=enb}
C {lab_pin.sym} 1720 1000 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 1720 1030 0 1 {name=l102 lab=VSS}
T {cascode on its own copy of vb, 2.5 times the follower: holds the copy drain near Vx at either threshold} 1140 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M7 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 200 0 0 {name=l27 lab=vbc}
C {lab_pin.sym} 1120 170 0 1 {name=l28 lab=cmp}
C {lab_pin.sym} 1120 200 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1120 230 0 1 {name=l30 lab=cc}
T {cascode gate bias: a copy of the vb branch, so the node swing does not reach vb} 140 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=M26 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 300 0 0 {name=l111 lab=pb}
C {lab_pin.sym} 120 270 0 1 {name=l112 lab=VDD}
C {lab_pin.sym} 120 300 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 120 330 0 1 {name=l114 lab=vbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M27 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 400 0 0 {name=l115 lab=vbc}
C {lab_pin.sym} 120 370 0 1 {name=l116 lab=vbc}
C {lab_pin.sym} 120 400 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 120 430 0 1 {name=l118 lab=VSS}
T {vb decoupling: holds Vx through fast edges} 140 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 530 0 0 {name=C1 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
C {lab_pin.sym} 100 500 0 0 {name=l119 lab=vb}
C {lab_pin.sym} 100 560 0 0 {name=l120 lab=VSS}
T {low clamp: follower from VDD holds the node above about 0.3 V, so each edge starts near the trip point} 1540 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1100 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1100 0 0 {name=l121 lab=vcl}
C {lab_pin.sym} 1520 1070 0 1 {name=l122 lab=VDD}
C {lab_pin.sym} 1520 1100 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 1520 1130 0 1 {name=l124 lab=cmp}
T {one unit for the clamp bias} 1540 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=M29 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1200 0 0 {name=l125 lab=pb}
C {lab_pin.sym} 1520 1170 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 1520 1200 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 1520 1230 0 1 {name=l128 lab=vcl}
T {two stacked diodes: about 0.75 V} 1540 1300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1300 0 0 {name=M30 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1300 0 0 {name=l129 lab=vcl}
C {lab_pin.sym} 1520 1270 0 1 {name=l130 lab=vcl}
C {lab_pin.sym} 1520 1300 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1520 1330 0 1 {name=l132 lab=vcl2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1400 0 0 {name=M31 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1400 0 0 {name=l133 lab=vcl2}
C {lab_pin.sym} 1520 1370 0 1 {name=l134 lab=vcl2}
C {lab_pin.sym} 1520 1400 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 1520 1430 0 1 {name=l136 lab=VSS}
T {estimated wire loads} 100 700 0 0 0.25 0.25 {}
C {capa.sym} 100 800 0 0 {name=Cw1 m=1 value=3f}
C {lab_pin.sym} 100 770 0 0 {name=l103 lab=x}
C {lab_pin.sym} 100 830 0 0 {name=l104 lab=VSS}
C {capa.sym} 200 800 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 200 770 0 0 {name=l105 lab=cmp}
C {lab_pin.sym} 200 830 0 0 {name=l106 lab=VSS}
C {capa.sym} 300 800 0 0 {name=Cw3 m=1 value=2f}
C {lab_pin.sym} 300 770 0 0 {name=l107 lab=y}
C {lab_pin.sym} 300 830 0 0 {name=l108 lab=VSS}
C {capa.sym} 400 800 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 400 770 0 0 {name=l109 lab=a}
C {lab_pin.sym} 400 830 0 0 {name=l110 lab=VSS}
