v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Current-mode Schmitt trigger with full control (Wang and Guggenbuehl)} 0 -300 0 0 0.4 0.4 {}
T {Flipped-voltage-follower input, transimpedance comparator, IH2L = I1, IL2H = I1 + I0} 0 -260 0 0 0.3 0.3 {}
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
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=R1 w=1u l=53.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {Rin, rppd part: 13.92 kohm of one bias R unit} 130 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 70 0 0 {name=l1 lab=vcap}
C {lab_pin.sym} 100 130 0 0 {name=l2 lab=xr}
C {sg13g2_pr/rhigh.sym} 100 170 0 0 {name=R3 w=3u l=2.12u model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {Rin, rhigh part: 1.08 kohm (7.2 %), cancels the rppd coefficient} 130 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 140 0 0 {name=l127 lab=xr}
C {lab_pin.sym} 100 200 0 0 {name=l128 lab=x}
T {cascode gate bias} 100 240 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 300 0 0 {name=M26 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit: a copy of the vb branch, so the comparison node swing never reaches vb} 140 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 300 0 0 {name=l3 lab=pb}
C {lab_pin.sym} 120 270 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} 120 300 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 120 330 0 1 {name=l6 lab=vbc}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 400 0 0 {name=M27 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same diode as M5} 140 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 400 0 0 {name=l7 lab=vbc}
C {lab_pin.sym} 120 370 0 1 {name=l8 lab=vbc}
C {lab_pin.sym} 120 400 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 120 430 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 100 530 0 0 {name=C1 model=cap_cmim w=15u l=15u m=1 spiceprefix=X}
T {vb decoupling, 0.34 pF: holds Vx through the edges} 140 530 0 0 0.2 0.2 {}
C {lab_pin.sym} 100 500 0 0 {name=l11 lab=vb}
C {lab_pin.sym} 100 560 0 0 {name=l12 lab=VSS}
T {input stage} 600 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M1 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four units: follower bias Ib = 10 uA, enough to slew the shunt gates} 640 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 100 0 0 {name=l13 lab=pb}
C {lab_pin.sym} 620 70 0 1 {name=l14 lab=VDD}
C {lab_pin.sym} 620 100 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 620 130 0 1 {name=l16 lab=y}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower: common gate at vb, so Vx = vb - Vgs, about 0.25 V} 640 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 200 0 0 {name=l17 lab=vb}
C {lab_pin.sym} 620 170 0 1 {name=l18 lab=y}
C {lab_pin.sym} 620 200 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 620 230 0 1 {name=l20 lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M3 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shunt: matched to M6, wide so it stays saturated at Vx up to 50 uA, small enough for the follower bias to slew} 640 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 300 0 0 {name=l21 lab=y}
C {lab_pin.sym} 620 270 0 1 {name=l22 lab=x}
C {lab_pin.sym} 620 300 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 330 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {one unit for the follower gate bias} 640 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 400 0 0 {name=l25 lab=pb}
C {lab_pin.sym} 620 370 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 620 400 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 620 430 0 1 {name=l28 lab=vb}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=M5 l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {narrow diode: its Vgs less the follower's sets Vx} 640 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 500 0 0 {name=l29 lab=vb}
C {lab_pin.sym} 620 470 0 1 {name=l30 lab=vb}
C {lab_pin.sym} 620 500 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 530 0 1 {name=l32 lab=VSS}
T {comparison node} 1100 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=M6 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of the shunt current, same size as M3} 1140 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 100 0 0 {name=l33 lab=y}
C {lab_pin.sym} 1120 70 0 1 {name=l34 lab=cc}
C {lab_pin.sym} 1120 100 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 130 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M7 l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode, 2.5 times the follower: holds the copy drain near Vx at either threshold} 1140 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 200 0 0 {name=l37 lab=vbc}
C {lab_pin.sym} 1120 170 0 1 {name=l38 lab=cmp}
C {lab_pin.sym} 1120 200 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1120 230 0 1 {name=l40 lab=cc}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 300 0 0 {name=M8 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four units: I1 = 10 uA} 1140 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 300 0 0 {name=l41 lab=pb}
C {lab_pin.sym} 1120 270 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 1120 300 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1120 330 0 1 {name=l44 lab=cmp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=M9 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {four units: returns the follower bias Ib that the copy carries} 1140 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 400 0 0 {name=l45 lab=pb}
C {lab_pin.sym} 1120 370 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 1120 400 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1120 430 0 1 {name=l48 lab=cmp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 500 0 0 {name=M10 l=2u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
T {seven units: fixed part of I0, 17.5 uA; the DAC adds the rest at i0_add} 1140 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 500 0 0 {name=l49 lab=pb}
C {lab_pin.sym} 1120 470 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 1120 500 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1120 530 0 1 {name=l52 lab=i0_add}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 600 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I0 switch: triode, well on its source, so no body effect} 1140 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 600 0 0 {name=l53 lab=c}
C {lab_pin.sym} 1120 570 0 1 {name=l54 lab=i0_add}
C {lab_pin.sym} 1120 600 0 1 {name=l55 lab=i0_add}
C {lab_pin.sym} 1120 630 0 1 {name=l56 lab=cmp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 700 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {I0 dump switch, same size} 1140 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 700 0 0 {name=l57 lab=b}
C {lab_pin.sym} 1120 670 0 1 {name=l58 lab=i0_add}
C {lab_pin.sym} 1120 700 0 1 {name=l59 lab=i0_add}
C {lab_pin.sym} 1120 730 0 1 {name=l60 lab=i0d}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=M13 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dump diode: holds the I0 node near its connected level} 1140 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 800 0 0 {name=l61 lab=i0d}
C {lab_pin.sym} 1120 770 0 1 {name=l62 lab=i0d}
C {lab_pin.sym} 1120 800 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1120 830 0 1 {name=l64 lab=VSS}
T {transimpedance stage: decides at zero net current, with little swing on the node} 1700 40 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1600 150 0 0 {name=R2 w=0.5u l=77.4u model=rppd body=VSS spiceprefix=X b=0 m=1}
T {feedback resistor, 40 kohm: 40 mV a uA at the decision, so the gain stages switch within about 1 uA of it} 1630 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 120 0 0 {name=l65 lab=cmp}
C {lab_pin.sym} 1600 180 0 0 {name=l66 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first inverter: short channel for gain and speed} 1740 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 300 0 0 {name=l67 lab=cmp}
C {lab_pin.sym} 1720 270 0 1 {name=l68 lab=VDD}
C {lab_pin.sym} 1720 300 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1720 330 0 1 {name=l70 lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 400 0 0 {name=M17 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sets the trip near 0.5 V with the footer in series} 1740 400 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 400 0 0 {name=l71 lab=cmp}
C {lab_pin.sym} 1720 370 0 1 {name=l72 lab=a}
C {lab_pin.sym} 1720 400 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 1720 430 0 1 {name=l74 lab=af}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {EN footer, wide so it adds little resistance} 1740 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 500 0 0 {name=l75 lab=EN}
C {lab_pin.sym} 1720 470 0 1 {name=l76 lab=af}
C {lab_pin.sym} 1720 500 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1720 530 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 600 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds a high while EN is low, so the cell rests in the discharge state with no current} 1740 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 600 0 0 {name=l79 lab=EN}
C {lab_pin.sym} 1720 570 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 1720 600 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1720 630 0 1 {name=l82 lab=a}
T {gain stages and switch drivers} 2200 40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=M18 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second inverter: the first scaled by two with its footer, so both trip at the same level} 2240 100 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 100 0 0 {name=l83 lab=a}
C {lab_pin.sym} 2220 70 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 2220 100 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2220 130 0 1 {name=l86 lab=b}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=M19 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 200 0 0 {name=l87 lab=a}
C {lab_pin.sym} 2220 170 0 1 {name=l88 lab=b}
C {lab_pin.sym} 2220 200 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 2220 230 0 1 {name=l90 lab=bf}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 300 0 0 {name=M32 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {third inverter: drives the I0 switch and the up driver} 2240 300 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 300 0 0 {name=l91 lab=b}
C {lab_pin.sym} 2220 270 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 2220 300 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2220 330 0 1 {name=l94 lab=c}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 400 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 400 0 0 {name=l95 lab=b}
C {lab_pin.sym} 2220 370 0 1 {name=l96 lab=c}
C {lab_pin.sym} 2220 400 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 2220 430 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 500 0 0 {name=M20 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {up driver: tcap switches and the clock buffer} 2240 500 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 500 0 0 {name=l99 lab=c}
C {lab_pin.sym} 2220 470 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 2220 500 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 2220 530 0 1 {name=l102 lab=up}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 600 0 0 {name=l103 lab=c}
C {lab_pin.sym} 2220 570 0 1 {name=l104 lab=up}
C {lab_pin.sym} 2220 600 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 2220 630 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 700 0 0 {name=M22 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dn driver, same size, one stage behind b as up is behind c} 2240 700 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 700 0 0 {name=l107 lab=b}
C {lab_pin.sym} 2220 670 0 1 {name=l108 lab=VDD}
C {lab_pin.sym} 2220 700 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 2220 730 0 1 {name=l110 lab=dn}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=M23 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 800 0 0 {name=l111 lab=b}
C {lab_pin.sym} 2220 770 0 1 {name=l112 lab=dn}
C {lab_pin.sym} 2220 800 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 2220 830 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=M35 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {footer copy, always on} 2440 200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 200 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 2420 170 0 1 {name=l124 lab=bf}
C {lab_pin.sym} 2420 200 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2420 230 0 1 {name=l126 lab=VSS}
