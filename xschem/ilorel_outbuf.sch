v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Output buffer: static CMOS NAND gate and inverter chain (taper 3)} 0 -260 0 0 0.4 0.4 {}
T {Gated by enl and run, which the latches change only while trip and CLK are low, so a phase in progress finishes and CLK is held low while the oscillator is off} 0 -220 0 0 0.3 0.3 {}
T {The run latch releases the trigger only 22 to 27 ns after enl and rdy are both high, and run falls, ending a CLK phase, once rdy has been low for 18 to 40 ns (scratch deck of the cell alone, rails of 0.6 V to the corner supply), so on a 1 us supply ramp no phase is shorter than a quarter period. Failing case: at fast, with EN tied high and a supply ramp of 100 ns or less, rdy rises while the bias is still off and CLK pulses before the clock starts} 0 -190 0 0 0.3 0.3 {}
C {iopin.sym} 0 -160 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -140 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -120 0 0 {name=p3 lab=trip}
C {ipin.sym} 0 -100 0 0 {name=p4 lab=EN}
C {ipin.sym} 0 -80 0 0 {name=p6 lab=rdy}
C {opin.sym} 0 -60 0 0 {name=p5 lab=CLK}
C {opin.sym} 0 -40 0 0 {name=p7 lab=enl}
C {opin.sym} 0 -20 0 0 {name=p8 lab=run}
T {NAND: minimum-length pair, sized to add little load to the trip node} 100 -40 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 0 0 0 {name=l1 lab=upd}
C {lab_pin.sym} 120 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 120 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 120 30 0 1 {name=l4 lab=nd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=run}
C {lab_pin.sym} 220 -30 0 1 {name=l6 lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 220 30 0 1 {name=l8 lab=nd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 100 0 0 {name=l9 lab=upd}
C {lab_pin.sym} 120 70 0 1 {name=l10 lab=nd}
C {lab_pin.sym} 120 100 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 120 130 0 1 {name=l12 lab=ns}
T {series NMOS stack; its weaker pull-down is made up by the inverters} 260 100 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l13 lab=run}
C {lab_pin.sym} 220 70 0 1 {name=l14 lab=ns}
C {lab_pin.sym} 220 100 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 130 0 1 {name=l16 lab=ns2}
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
T {trip delay: the NAND sees trip after both latches have closed and resolved} 0 560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MD1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l101 lab=trip}
C {lab_pin.sym} 20 570 0 1 {name=l102 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 20 630 0 1 {name=l104 lab=tb}
T {small load on the trip node} 0 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MD2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l105 lab=trip}
C {lab_pin.sym} 20 770 0 1 {name=l106 lab=tb}
C {lab_pin.sym} 20 800 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 830 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MD3 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 600 0 0 {name=l109 lab=tb}
C {lab_pin.sym} 320 570 0 1 {name=l110 lab=VDD}
C {lab_pin.sym} 320 600 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 320 630 0 1 {name=l112 lab=td1}
T {1.5 um long, so that run has settled after a race at the latches before upd arrives} 300 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 800 0 0 {name=MD4 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 800 0 0 {name=l113 lab=tb}
C {lab_pin.sym} 320 770 0 1 {name=l114 lab=td1}
C {lab_pin.sym} 320 800 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 320 830 0 1 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MD5 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 600 0 0 {name=l117 lab=td1}
C {lab_pin.sym} 620 570 0 1 {name=l118 lab=VDD}
C {lab_pin.sym} 620 600 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 620 630 0 1 {name=l120 lab=td2}
T {1.5 um long, as MD3} 600 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=MD6 l=1.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l121 lab=td1}
C {lab_pin.sym} 620 770 0 1 {name=l122 lab=td2}
C {lab_pin.sym} 620 800 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 620 830 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MD7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 600 0 0 {name=l125 lab=td2}
C {lab_pin.sym} 920 570 0 1 {name=l126 lab=VDD}
C {lab_pin.sym} 920 600 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 920 630 0 1 {name=l128 lab=upd}
T {drives the NAND} 900 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=MD8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 800 0 0 {name=l129 lab=td2}
C {lab_pin.sym} 920 770 0 1 {name=l130 lab=upd}
C {lab_pin.sym} 920 800 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 920 830 0 1 {name=l132 lab=VSS}
T {enable latch gate: ge = NOR(trip, CLK)} 0 1060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l133 lab=trip}
C {lab_pin.sym} 20 1070 0 1 {name=l134 lab=gp}
C {lab_pin.sym} 20 1100 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 20 1130 0 1 {name=l136 lab=ge}
T {series pair, twice the width} 0 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1100 0 0 {name=MG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1100 0 0 {name=l137 lab=CLK}
C {lab_pin.sym} 320 1070 0 1 {name=l138 lab=VDD}
C {lab_pin.sym} 320 1100 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 320 1130 0 1 {name=l140 lab=gp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MG3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l141 lab=trip}
C {lab_pin.sym} 20 1270 0 1 {name=l142 lab=ge}
C {lab_pin.sym} 20 1300 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 20 1330 0 1 {name=l144 lab=VSS}
T {trip closes the latch first} 0 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1300 0 0 {name=MG4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1300 0 0 {name=l145 lab=CLK}
C {lab_pin.sym} 320 1270 0 1 {name=l146 lab=ge}
C {lab_pin.sym} 320 1300 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 320 1330 0 1 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1100 0 0 {name=MG5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1100 0 0 {name=l149 lab=ge}
C {lab_pin.sym} 620 1070 0 1 {name=l150 lab=VDD}
C {lab_pin.sym} 620 1100 0 1 {name=l151 lab=VDD}
C {lab_pin.sym} 620 1130 0 1 {name=l152 lab=geb}
T {complement for the gates} 600 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1300 0 0 {name=MG6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1300 0 0 {name=l153 lab=ge}
C {lab_pin.sym} 620 1270 0 1 {name=l154 lab=geb}
C {lab_pin.sym} 620 1300 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 620 1330 0 1 {name=l156 lab=VSS}
T {enable latch: x1 follows EN while ge is high and holds while it is low} 0 1560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=ML1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1800 0 0 {name=l157 lab=ge}
C {lab_pin.sym} 20 1770 0 1 {name=l158 lab=x1}
C {lab_pin.sym} 20 1800 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 20 1830 0 1 {name=l160 lab=EN}
T {transmission gate} 0 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=ML2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l161 lab=geb}
C {lab_pin.sym} 20 1570 0 1 {name=l162 lab=x1}
C {lab_pin.sym} 20 1600 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 20 1630 0 1 {name=l164 lab=EN}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1600 0 0 {name=ML3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 1600 0 0 {name=l165 lab=x1}
C {lab_pin.sym} 320 1570 0 1 {name=l166 lab=VDD}
C {lab_pin.sym} 320 1600 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 320 1630 0 1 {name=l168 lab=q1b}
T {forward inverter} 300 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=ML4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 1800 0 0 {name=l169 lab=x1}
C {lab_pin.sym} 320 1770 0 1 {name=l170 lab=q1b}
C {lab_pin.sym} 320 1800 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 320 1830 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1600 0 0 {name=ML5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1600 0 0 {name=l173 lab=q1b}
C {lab_pin.sym} 620 1570 0 1 {name=l174 lab=VDD}
C {lab_pin.sym} 620 1600 0 1 {name=l175 lab=VDD}
C {lab_pin.sym} 620 1630 0 1 {name=l176 lab=f1}
T {clocked feedback inverter} 600 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=ML6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1600 0 0 {name=l177 lab=ge}
C {lab_pin.sym} 820 1570 0 1 {name=l178 lab=f1}
C {lab_pin.sym} 820 1600 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 820 1630 0 1 {name=l180 lab=x1}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=ML7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1800 0 0 {name=l181 lab=geb}
C {lab_pin.sym} 820 1770 0 1 {name=l182 lab=x1}
C {lab_pin.sym} 820 1800 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 820 1830 0 1 {name=l184 lab=g1}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=ML8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1800 0 0 {name=l185 lab=q1b}
C {lab_pin.sym} 620 1770 0 1 {name=l186 lab=g1}
C {lab_pin.sym} 620 1800 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 620 1830 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1600 0 0 {name=ML9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 1600 0 0 {name=l189 lab=q1b}
C {lab_pin.sym} 1120 1570 0 1 {name=l190 lab=VDD}
C {lab_pin.sym} 1120 1600 0 1 {name=l191 lab=VDD}
C {lab_pin.sym} 1120 1630 0 1 {name=l192 lab=enl}
T {drives the bias power-down and three gates} 1100 1660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1800 0 0 {name=ML10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 1800 0 0 {name=l193 lab=q1b}
C {lab_pin.sym} 1120 1770 0 1 {name=l194 lab=enl}
C {lab_pin.sym} 1120 1800 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1120 1830 0 1 {name=l196 lab=VSS}
T {run latch gate: gr = NAND(enl, geb), so with enl low the latch is open and run falls} 0 2060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MH1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2100 0 0 {name=l197 lab=enl}
C {lab_pin.sym} 20 2070 0 1 {name=l198 lab=VDD}
C {lab_pin.sym} 20 2100 0 1 {name=l199 lab=VDD}
C {lab_pin.sym} 20 2130 0 1 {name=l200 lab=gr}
T {NAND} 0 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MH2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2100 0 0 {name=l201 lab=geb}
C {lab_pin.sym} 320 2070 0 1 {name=l202 lab=VDD}
C {lab_pin.sym} 320 2100 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 320 2130 0 1 {name=l204 lab=gr}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2300 0 0 {name=MH3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2300 0 0 {name=l205 lab=enl}
C {lab_pin.sym} 20 2270 0 1 {name=l206 lab=gr}
C {lab_pin.sym} 20 2300 0 1 {name=l207 lab=VSS}
C {lab_pin.sym} 20 2330 0 1 {name=l208 lab=hs}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2300 0 0 {name=MH4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 2300 0 0 {name=l209 lab=geb}
C {lab_pin.sym} 320 2270 0 1 {name=l210 lab=hs}
C {lab_pin.sym} 320 2300 0 1 {name=l211 lab=VSS}
C {lab_pin.sym} 320 2330 0 1 {name=l212 lab=hs2}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2100 0 0 {name=MH5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2100 0 0 {name=l213 lab=gr}
C {lab_pin.sym} 620 2070 0 1 {name=l214 lab=VDD}
C {lab_pin.sym} 620 2100 0 1 {name=l215 lab=VDD}
C {lab_pin.sym} 620 2130 0 1 {name=l216 lab=grb}
T {complement} 600 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2300 0 0 {name=MH6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 2300 0 0 {name=l217 lab=gr}
C {lab_pin.sym} 620 2270 0 1 {name=l218 lab=grb}
C {lab_pin.sym} 620 2300 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 620 2330 0 1 {name=l220 lab=VSS}
T {run latch input: dr = NAND(enl, rdy), quick to rise and slow to fall} 0 2560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=MK1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2600 0 0 {name=l221 lab=enl}
C {lab_pin.sym} 20 2570 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 20 2600 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 20 2630 0 1 {name=l224 lab=dr}
T {NAND} 0 2660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2600 0 0 {name=MK2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 2600 0 0 {name=l225 lab=rdy}
C {lab_pin.sym} 320 2570 0 1 {name=l226 lab=VDD}
C {lab_pin.sym} 320 2600 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 320 2630 0 1 {name=l228 lab=dr}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=MK3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2800 0 0 {name=l229 lab=enl}
C {lab_pin.sym} 20 2770 0 1 {name=l230 lab=dr}
C {lab_pin.sym} 20 2800 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 20 2830 0 1 {name=l232 lab=ks}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2800 0 0 {name=MK4 l=16u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long and narrow: with CK, dr falls 22 to 27 ns after enl and rdy are both high, so a restart never follows a CLK fall within a quarter period} 300 2860 0 0 0.2 0.2 {}
C {lab_pin.sym} 280 2800 0 0 {name=l233 lab=rdy}
C {lab_pin.sym} 320 2770 0 1 {name=l234 lab=ks}
C {lab_pin.sym} 320 2800 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 320 2830 0 1 {name=l236 lab=VSS}
T {run latch: x2 follows drs (dr squared by two inverters) while gr is high and holds while it is low; run = NOT x2} 0 3060 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3300 0 0 {name=MM1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3300 0 0 {name=l237 lab=gr}
C {lab_pin.sym} 20 3270 0 1 {name=l238 lab=x2}
C {lab_pin.sym} 20 3300 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 20 3330 0 1 {name=l240 lab=drs}
T {transmission gate} 0 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3100 0 0 {name=MM2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3100 0 0 {name=l241 lab=grb}
C {lab_pin.sym} 20 3070 0 1 {name=l242 lab=x2}
C {lab_pin.sym} 20 3100 0 1 {name=l243 lab=VDD}
C {lab_pin.sym} 20 3130 0 1 {name=l244 lab=drs}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3100 0 0 {name=MM3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 3100 0 0 {name=l245 lab=x2}
C {lab_pin.sym} 320 3070 0 1 {name=l246 lab=VDD}
C {lab_pin.sym} 320 3100 0 1 {name=l247 lab=VDD}
C {lab_pin.sym} 320 3130 0 1 {name=l248 lab=q2}
T {forward inverter} 300 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3300 0 0 {name=MM4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 3300 0 0 {name=l249 lab=x2}
C {lab_pin.sym} 320 3270 0 1 {name=l250 lab=q2}
C {lab_pin.sym} 320 3300 0 1 {name=l251 lab=VSS}
C {lab_pin.sym} 320 3330 0 1 {name=l252 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3100 0 0 {name=MM5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3100 0 0 {name=l253 lab=q2}
C {lab_pin.sym} 620 3070 0 1 {name=l254 lab=VDD}
C {lab_pin.sym} 620 3100 0 1 {name=l255 lab=VDD}
C {lab_pin.sym} 620 3130 0 1 {name=l256 lab=f2}
T {clocked feedback inverter} 600 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 3100 0 0 {name=MM6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 3100 0 0 {name=l257 lab=gr}
C {lab_pin.sym} 820 3070 0 1 {name=l258 lab=f2}
C {lab_pin.sym} 820 3100 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 820 3130 0 1 {name=l260 lab=x2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3300 0 0 {name=MM7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 3300 0 0 {name=l261 lab=grb}
C {lab_pin.sym} 820 3270 0 1 {name=l262 lab=x2}
C {lab_pin.sym} 820 3300 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 820 3330 0 1 {name=l264 lab=g2}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3300 0 0 {name=MM8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3300 0 0 {name=l265 lab=q2}
C {lab_pin.sym} 620 3270 0 1 {name=l266 lab=g2}
C {lab_pin.sym} 620 3300 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 620 3330 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 3100 0 0 {name=MM9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 3100 0 0 {name=l269 lab=x2}
C {lab_pin.sym} 1120 3070 0 1 {name=l270 lab=VDD}
C {lab_pin.sym} 1120 3100 0 1 {name=l271 lab=VDD}
C {lab_pin.sym} 1120 3130 0 1 {name=l272 lab=run}
T {drives the EN inputs of the trigger, timing capacitor and DAC} 1100 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3300 0 0 {name=MM10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 3300 0 0 {name=l273 lab=x2}
C {lab_pin.sym} 1120 3270 0 1 {name=l274 lab=run}
C {lab_pin.sym} 1120 3300 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 1120 3330 0 1 {name=l276 lab=VSS}
T {estimated wire loads of the latches} 1400 220 0 0 0.25 0.25 {}
C {capa.sym} 1400 280 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 1400 250 0 0 {name=l277 lab=upd}
C {lab_pin.sym} 1400 310 0 0 {name=l278 lab=VSS}
C {capa.sym} 1500 280 0 0 {name=Cw5 m=1 value=2f}
C {lab_pin.sym} 1500 250 0 0 {name=l279 lab=ge}
C {lab_pin.sym} 1500 310 0 0 {name=l280 lab=VSS}
C {capa.sym} 1600 280 0 0 {name=Cw6 m=1 value=2f}
C {lab_pin.sym} 1600 250 0 0 {name=l281 lab=geb}
C {lab_pin.sym} 1600 310 0 0 {name=l282 lab=VSS}
C {capa.sym} 1700 280 0 0 {name=Cw7 m=1 value=2f}
C {lab_pin.sym} 1700 250 0 0 {name=l283 lab=x1}
C {lab_pin.sym} 1700 310 0 0 {name=l284 lab=VSS}
C {capa.sym} 1800 280 0 0 {name=Cw8 m=1 value=5f}
C {lab_pin.sym} 1800 250 0 0 {name=l285 lab=enl}
C {lab_pin.sym} 1800 310 0 0 {name=l286 lab=VSS}
C {capa.sym} 1900 280 0 0 {name=Cw9 m=1 value=2f}
C {lab_pin.sym} 1900 250 0 0 {name=l287 lab=gr}
C {lab_pin.sym} 1900 310 0 0 {name=l288 lab=VSS}
C {capa.sym} 2000 280 0 0 {name=Cw10 m=1 value=2f}
C {lab_pin.sym} 2000 250 0 0 {name=l289 lab=x2}
C {lab_pin.sym} 2000 310 0 0 {name=l290 lab=VSS}
C {capa.sym} 2100 280 0 0 {name=Cw11 m=1 value=5f}
C {lab_pin.sym} 2100 250 0 0 {name=l291 lab=run}
C {lab_pin.sym} 2100 310 0 0 {name=l292 lab=VSS}
C {capa.sym} 2200 280 0 0 {name=Cw12 m=1 value=2f}
C {lab_pin.sym} 2200 250 0 0 {name=l293 lab=dr}
C {lab_pin.sym} 2200 310 0 0 {name=l294 lab=VSS}
T {run latch gate, third input: rtd low opens the latch, so run falls and the trigger returns to rest} 600 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 3700 0 0 {name=MH7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 3700 0 0 {name=l309 lab=rtd}
C {lab_pin.sym} 620 3670 0 1 {name=l310 lab=VDD}
C {lab_pin.sym} 620 3700 0 1 {name=l311 lab=VDD}
C {lab_pin.sym} 620 3730 0 1 {name=l312 lab=gr}
T {same as the other gr inputs} 600 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3900 0 0 {name=MH8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3900 0 0 {name=l313 lab=rtd}
C {lab_pin.sym} 620 3870 0 1 {name=l314 lab=hs2}
C {lab_pin.sym} 620 3900 0 1 {name=l315 lab=VSS}
C {lab_pin.sym} 620 3930 0 1 {name=l316 lab=VSS}
T {restart delay capacitor on dr, about 50 fF} 1100 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 3700 0 0 {name=CK l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1080 3700 0 0 {name=l317 lab=dr}
C {lab_pin.sym} 1120 3670 0 1 {name=l318 lab=VSS}
C {lab_pin.sym} 1120 3700 0 1 {name=l319 lab=VSS}
C {lab_pin.sym} 1120 3730 0 1 {name=l320 lab=VSS}
T {ready time-out: rt is held at VSS while rdy is high; once rdy falls, MT4 charges CT through RT, and rtd falls when rt crosses the skewed inverter MU1/MU2. Run falls 18 to 27 ns after rdy at fast, 18 to 22 ns at typical and 18 to 40 ns at slow, over rails of 0.6 V to the corner supply} 0 4160 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4200 0 0 {name=MT1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 4200 0 0 {name=l321 lab=rdy}
C {lab_pin.sym} 20 4170 0 1 {name=l322 lab=VDD}
C {lab_pin.sym} 20 4200 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 20 4230 0 1 {name=l324 lab=rn}
T {inverter} 0 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4400 0 0 {name=MT2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4400 0 0 {name=l325 lab=rdy}
C {lab_pin.sym} 20 4370 0 1 {name=l326 lab=rn}
C {lab_pin.sym} 20 4400 0 1 {name=l327 lab=VSS}
C {lab_pin.sym} 20 4430 0 1 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 4200 0 0 {name=MT5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 4200 0 0 {name=l431 lab=rn}
C {lab_pin.sym} 220 4170 0 1 {name=l432 lab=VDD}
C {lab_pin.sym} 220 4200 0 1 {name=l433 lab=VDD}
C {lab_pin.sym} 220 4230 0 1 {name=l434 lab=rp}
T {inverter, a buffered copy of rdy for the two switches} 200 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 4400 0 0 {name=MT6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 4400 0 0 {name=l435 lab=rn}
C {lab_pin.sym} 220 4370 0 1 {name=l436 lab=rp}
C {lab_pin.sym} 220 4400 0 1 {name=l437 lab=VSS}
C {lab_pin.sym} 220 4430 0 1 {name=l438 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 4200 0 0 {name=MT4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 4200 0 0 {name=l329 lab=rp}
C {lab_pin.sym} 420 4170 0 1 {name=l330 lab=VDD}
C {lab_pin.sym} 420 4200 0 1 {name=l331 lab=VDD}
C {lab_pin.sym} 420 4230 0 1 {name=l332 lab=rs}
T {switch above RT with its source at VDD, so its gate sees the whole rail; with a switch between RT and rt, on a 0.6 V rail at slow, the drop across RT took it into weak inversion and it set the delay} 400 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 4400 0 0 {name=MT3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 4400 0 0 {name=l333 lab=rp}
C {lab_pin.sym} 420 4370 0 1 {name=l334 lab=rt}
C {lab_pin.sym} 420 4400 0 1 {name=l335 lab=VSS}
C {lab_pin.sym} 420 4430 0 1 {name=l336 lab=VSS}
T {holds rt at VSS while rdy is high and empties CT within a few ns once rdy is back, so the time-out is re-armed at once} 400 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 4300 0 0 {name=RT w=0.5u l=130u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 4270 0 0 {name=l337 lab=rs}
C {lab_pin.sym} 700 4330 0 0 {name=l338 lab=rt}
T {about 67 kohm of rppd: its +-10 % spread and +188 ppm/K keep the delay ratio between slow and fast near 1.2, where rhigh (+-24 %, -2170 ppm/K) made it 2; both ends sit at VSS while rdy is high} 740 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 4400 0 0 {name=CT l=4u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 4400 0 0 {name=l339 lab=rt}
C {lab_pin.sym} 920 4370 0 1 {name=l340 lab=VSS}
C {lab_pin.sym} 920 4400 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 920 4430 0 1 {name=l342 lab=VSS}
T {gate capacitor, about 0.5 pF in inversion; it is smaller below the threshold, so on a low rail, where the trip is lower, the delay is shorter} 900 4460 0 0 0.2 0.2 {}
C {capa.sym} 2300 280 0 0 {name=Cw13 m=1 value=2f}
C {lab_pin.sym} 2300 250 0 0 {name=l343 lab=rt}
C {lab_pin.sym} 2300 310 0 0 {name=l344 lab=VSS}
T {CLK gate, third input: enl settles before upd arrives, run a little later} 100 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3700 0 0 {name=M2B l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 80 3700 0 0 {name=l351 lab=enl}
C {lab_pin.sym} 120 3670 0 1 {name=l352 lab=VDD}
C {lab_pin.sym} 120 3700 0 1 {name=l353 lab=VDD}
C {lab_pin.sym} 120 3730 0 1 {name=l354 lab=nd}
T {same as the other NAND inputs} 100 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3900 0 0 {name=M4B l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 80 3900 0 0 {name=l355 lab=enl}
C {lab_pin.sym} 120 3870 0 1 {name=l356 lab=ns2}
C {lab_pin.sym} 120 3900 0 1 {name=l357 lab=VSS}
C {lab_pin.sym} 120 3930 0 1 {name=l358 lab=VSS}
T {ramp hold: on a supply ramp the displacement currents swamp the leakage of the chain below about 0.55 V, and this capacitor holds n1 at VSS, so n2 follows VDD and CLK stays low} 1100 4160 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cmim.sym} 1100 4300 0 0 {name=CN1 model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 4270 0 0 {name=l361 lab=n1}
C {lab_pin.sym} 1100 4330 0 0 {name=l362 lab=VSS}
T {about 75 fF: half as much left CLK at 22 mV at VDD = 0.5 V (slow)} 1140 4300 0 0 0.2 0.2 {}
T {dr squared: two inverters, so that x2 crosses in a fraction of a ns and the latch never closes on a level in between} 1400 3600 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3700 0 0 {name=MS1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 3700 0 0 {name=l371 lab=dr}
C {lab_pin.sym} 1420 3670 0 1 {name=l372 lab=VDD}
C {lab_pin.sym} 1420 3700 0 1 {name=l373 lab=VDD}
C {lab_pin.sym} 1420 3730 0 1 {name=l374 lab=drb}
T {minimum size} 1400 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3900 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3900 0 0 {name=l375 lab=dr}
C {lab_pin.sym} 1420 3870 0 1 {name=l376 lab=drb}
C {lab_pin.sym} 1420 3900 0 1 {name=l377 lab=VSS}
C {lab_pin.sym} 1420 3930 0 1 {name=l378 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 3700 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 3700 0 0 {name=l379 lab=drb}
C {lab_pin.sym} 1720 3670 0 1 {name=l380 lab=VDD}
C {lab_pin.sym} 1720 3700 0 1 {name=l381 lab=VDD}
C {lab_pin.sym} 1720 3730 0 1 {name=l382 lab=drs}
T {drives the latch's transmission gate} 1700 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 3900 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 3900 0 0 {name=l383 lab=drb}
C {lab_pin.sym} 1720 3870 0 1 {name=l384 lab=drs}
C {lab_pin.sym} 1720 3900 0 1 {name=l385 lab=VSS}
C {lab_pin.sym} 1720 3930 0 1 {name=l386 lab=VSS}
T {time-out detector: rtd falls once rt has risen to about two thirds of a 1.2 V rail (strong PMOS, weak NMOS), and to a smaller share of a low rail, where the PMOS is weaker, so the delay shortens as the rail falls} 0 4660 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 4700 0 0 {name=MU1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 4700 0 0 {name=l401 lab=rt}
C {lab_pin.sym} 20 4670 0 1 {name=l402 lab=VDD}
C {lab_pin.sym} 20 4700 0 1 {name=l403 lab=VDD}
C {lab_pin.sym} 20 4730 0 1 {name=l404 lab=rtd}
T {strong, so the trip sits high on a full rail} 0 4760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4900 0 0 {name=MU2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4900 0 0 {name=l405 lab=rt}
C {lab_pin.sym} 20 4870 0 1 {name=l406 lab=rtd}
C {lab_pin.sym} 20 4900 0 1 {name=l407 lab=VSS}
C {lab_pin.sym} 20 4930 0 1 {name=l408 lab=VSS}
T {weak; off while rdy is high and rt is at VSS, and MU1 off once rt is at VDD, so no current flows at rest} 0 4960 0 0 0.2 0.2 {}
C {capa.sym} 2400 280 0 0 {name=Cw14 m=1 value=2f}
C {lab_pin.sym} 2400 250 0 0 {name=l417 lab=rtd}
C {lab_pin.sym} 2400 310 0 0 {name=l418 lab=VSS}
