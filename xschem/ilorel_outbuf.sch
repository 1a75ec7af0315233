v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Output buffer: static CMOS NAND gate and inverter chain (taper 3)} 0 -260 0 0 0.4 0.4 {}
T {Gated by EN, so CLK is held low while the oscillator is off} 0 -220 0 0 0.3 0.3 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -140 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -120 0 0 {name=p3 lab=trip}
C {ipin.sym} 0 -100 0 0 {name=p4 lab=EN}
C {opin.sym} 0 -80 0 0 {name=p5 lab=CLK}
T {NAND: minimum-length pair, sized to add little load to the trip node} 100 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=trip}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=nd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l9 lab=trip}
C {lab_pin.sym} 120 70 0 1 {name=l10 lab=nd}
C {lab_pin.sym} 120 100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 130 0 1 {name=l12 lab=ns}
T {series NMOS pair; its weaker pull-down is made up by the inverters} 260 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l13 lab=EN}
C {lab_pin.sym} 220 70 0 1 {name=l14 lab=ns}
C {lab_pin.sym} 220 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l16 lab=VSS}
T {first inverter, 3x the NAND} 400 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l17 lab=nd}
C {lab_pin.sym} 420 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l20 lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l21 lab=nd}
C {lab_pin.sym} 420 70 0 1 {name=l22 lab=n1}
C {lab_pin.sym} 420 100 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=l24 lab=VSS}
T {second inverter, 3x again} 600 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M7 l=0.13u w=9u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 620 -30 0 1 {name=l26 lab=VDD}
C {lab_pin.sym} 620 0 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 620 30 0 1 {name=l28 lab=n2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M8 l=0.13u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 100 0 0 {name=l29 lab=n1}
C {lab_pin.sym} 620 70 0 1 {name=l30 lab=n2}
C {lab_pin.sym} 620 100 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 620 130 0 1 {name=l32 lab=VSS}
T {output inverter: drives a buf_8 input and 50 fF in about 0.2 ns} 800 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M9 l=0.13u w=24u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l33 lab=n2}
C {lab_pin.sym} 820 -30 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l36 lab=CLK}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M10 l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=l37 lab=n2}
C {lab_pin.sym} 820 70 0 1 {name=l38 lab=CLK}
C {lab_pin.sym} 820 100 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 130 0 1 {name=l40 lab=VSS}
T {estimated wire loads} 0 220 0 0 0.25 0.25 {}
C {capa.sym} 100 280 0 0 {name=Cw1 m=1 value=2f}
C {lab_pin.sym} 100 250 0 0 {name=l41 lab=nd}
C {lab_pin.sym} 100 310 0 0 {name=l42 lab=VSS}
C {capa.sym} 200 280 0 0 {name=Cw2 m=1 value=3f}
C {lab_pin.sym} 200 250 0 0 {name=l43 lab=n2}
C {lab_pin.sym} 200 310 0 0 {name=l44 lab=VSS}
C {capa.sym} 300 280 0 0 {name=Cw3 m=1 value=5f}
C {lab_pin.sym} 300 250 0 0 {name=l45 lab=CLK}
C {lab_pin.sym} 300 310 0 0 {name=l46 lab=VSS}
