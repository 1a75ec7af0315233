v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias: V-to-I converter, five-transistor NMOS-input OTA driving a PMOS pass device into an rppd resistor} 0 -360 0 0 0.4 0.4 {}
T {Iu = VREF/R with R = four units of rppd and rhigh in series (60 kohm), and each unit device on pb or nb carries Iq = Iu/4} 0 -310 0 0 0.3 0.3 {}
T {While nb is below the sense trip point (0.15 to 0.27 V over corners), su is high and MS4/MS5 draw 3 to 5 uA from pb} 0 -270 0 0 0.3 0.3 {}
C {iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 -180 0 0 {name=p2 lab=VSS}
C {ipin.sym} 0 -160 0 0 {name=p3 lab=VREF}
C {ipin.sym} 0 -140 0 0 {name=p4 lab=EN}
C {opin.sym} 0 -120 0 0 {name=p5 lab=pb}
C {opin.sym} 0 -100 0 0 {name=p6 lab=nb}
C {opin.sym} 0 -80 0 0 {name=p7 lab=rdy}
T {enable inverter} 0 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=EN}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l4 lab=enb}
T {minimum size} 0 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l5 lab=EN}
C {lab_pin.sym} 20 270 0 1 {name=l6 lab=enb}
C {lab_pin.sym} 20 300 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 330 0 1 {name=l8 lab=VSS}
T {narrow short NMOS, least leakage hot} 0 360 0 0 0.2 0.2 {}
T {power-down clamps} 400 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=EN}
C {lab_pin.sym} 420 -30 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 30 0 1 {name=l12 lab=pb}
T {pb to VDD with EN low} 400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 420 270 0 1 {name=l14 lab=nb}
C {lab_pin.sym} 420 300 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 330 0 1 {name=l16 lab=VSS}
T {nb to VSS with EN low} 400 360 0 0 0.2 0.2 {}
T {start-up branch} 800 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=MS1 l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 820 -30 0 1 {name=l18 lab=VDD}
C {lab_pin.sym} 820 0 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 820 30 0 1 {name=l20 lab=su}
T {weak pull-up, 0.2 to 0.35 uA} 800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l21 lab=enb}
C {lab_pin.sym} 820 270 0 1 {name=l22 lab=su}
C {lab_pin.sym} 820 300 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 820 330 0 1 {name=l24 lab=VSS}
T {holds su low with EN low} 800 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MS2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l25 lab=nb}
C {lab_pin.sym} 1220 270 0 1 {name=l26 lab=su}
C {lab_pin.sym} 1220 300 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1220 330 0 1 {name=l28 lab=VSS}
T {nb sense, one NMOS unit} 1200 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=l29 lab=su}
C {lab_pin.sym} 1620 270 0 1 {name=l30 lab=pb}
C {lab_pin.sym} 1620 300 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1620 330 0 1 {name=l32 lab=si}
T {injector switch, short to leak little} 1600 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 600 0 0 {name=MS5 l=10u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 600 0 0 {name=l33 lab=EN}
C {lab_pin.sym} 1620 570 0 1 {name=l34 lab=si}
C {lab_pin.sym} 1620 600 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1620 630 0 1 {name=l36 lab=VSS}
T {long channel sets 3 to 5 uA} 1600 660 0 0 0.2 0.2 {}
T {OTA} 2000 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l37 lab=dm}
C {lab_pin.sym} 2020 -30 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 2020 30 0 1 {name=l40 lab=dm}
T {PMOS unit, same Vsg as pb} 2000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l41 lab=dm}
C {lab_pin.sym} 2420 -30 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} 2420 0 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 2420 30 0 1 {name=l44 lab=pb}
T {PMOS unit, same Vsg as pb} 2400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=l45 lab=fb}
C {lab_pin.sym} 2020 270 0 1 {name=l46 lab=dm}
C {lab_pin.sym} 2020 300 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 330 0 1 {name=l48 lab=tail}
T {feedback input, 4 um2 for offset} 2000 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l49 lab=VREF}
C {lab_pin.sym} 2420 270 0 1 {name=l50 lab=pb}
C {lab_pin.sym} 2420 300 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 2420 330 0 1 {name=l52 lab=tail}
T {VREF input, matches M1} 2400 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 600 0 0 {name=l53 lab=EN}
C {lab_pin.sym} 2220 570 0 1 {name=l54 lab=tail}
C {lab_pin.sym} 2220 600 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 2220 630 0 1 {name=l56 lab=tl}
T {tail switch, cuts leakage with EN low} 2200 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 900 0 0 {name=M5A l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=l57 lab=nb}
C {lab_pin.sym} 2020 870 0 1 {name=l58 lab=tl}
C {lab_pin.sym} 2020 900 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2020 930 0 1 {name=l60 lab=VSS}
T {tail, NMOS unit, 2.5 uA} 2000 960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 900 0 0 {name=M5B l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2380 900 0 0 {name=l61 lab=nb}
C {lab_pin.sym} 2420 870 0 1 {name=l62 lab=tl}
C {lab_pin.sym} 2420 900 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 2420 930 0 1 {name=l64 lab=VSS}
T {tail, NMOS unit, 2.5 uA} 2400 960 0 0 0.2 0.2 {}
T {pass device and resistor} 2800 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 0 0 0 {name=l65 lab=pb}
C {lab_pin.sym} 2820 -30 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} 2820 0 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2820 30 0 1 {name=l68 lab=vr}
T {pass, PMOS unit, Iu/4} 2800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 0 0 0 {name=l69 lab=pb}
C {lab_pin.sym} 3220 -30 0 1 {name=l70 lab=VDD}
C {lab_pin.sym} 3220 0 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 3220 30 0 1 {name=l72 lab=vr}
T {pass, PMOS unit, Iu/4} 3200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 0 0 0 {name=MP3 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l73 lab=pb}
C {lab_pin.sym} 3620 -30 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 3620 0 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 3620 30 0 1 {name=l76 lab=vr}
T {pass, PMOS unit, Iu/4} 3600 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 0 0 0 {name=MP4 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3980 0 0 0 {name=l77 lab=pb}
C {lab_pin.sym} 4020 -30 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 4020 0 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 4020 30 0 1 {name=l80 lab=vr}
T {pass, PMOS unit, Iu/4} 4000 60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4400 300 0 0 {name=RL w=1u l=1u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4400 270 0 0 {name=l89 lab=vr}
C {lab_pin.sym} 4400 330 0 0 {name=l90 lab=fb}
T {feedback link, about 0.3 kohm} 4440 360 0 0 0.2 0.2 {}
T {The loop bench opens RL (m near zero) and breaks the loop at M1's gate} 4440 400 0 0 0.2 0.2 {}
T {nb branch} 4800 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 0 0 0 {name=M6 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4780 0 0 0 {name=l91 lab=pb}
C {lab_pin.sym} 4820 -30 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 4820 0 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 4820 30 0 1 {name=l94 lab=nb}
T {PMOS unit, Iq} 4800 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 300 0 0 {name=M7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4780 300 0 0 {name=l95 lab=nb}
C {lab_pin.sym} 4820 270 0 1 {name=l96 lab=nb}
C {lab_pin.sym} 4820 300 0 1 {name=l97 lab=VSS}
C {lab_pin.sym} 4820 330 0 1 {name=l98 lab=VSS}
T {NMOS unit diode} 4800 360 0 0 0.2 0.2 {}
T {estimated wire loads} 2800 740 0 0 0.25 0.25 {}
C {capa.sym} 2800 800 0 0 {name=Cw1 m=1 value=8f}
C {lab_pin.sym} 2800 770 0 0 {name=l99 lab=vr}
C {lab_pin.sym} 2800 830 0 0 {name=l100 lab=VSS}
C {capa.sym} 2900 800 0 0 {name=Cw2 m=1 value=2f}
C {lab_pin.sym} 2900 770 0 0 {name=l101 lab=fb}
C {lab_pin.sym} 2900 830 0 0 {name=l102 lab=VSS}
C {capa.sym} 3000 800 0 0 {name=Cw3 m=1 value=3f}
C {lab_pin.sym} 3000 770 0 0 {name=l103 lab=dm}
C {lab_pin.sym} 3000 830 0 0 {name=l104 lab=VSS}
C {capa.sym} 3100 800 0 0 {name=Cw4 m=1 value=2f}
C {lab_pin.sym} 3100 770 0 0 {name=l105 lab=tail}
C {lab_pin.sym} 3100 830 0 0 {name=l106 lab=VSS}
C {capa.sym} 3200 800 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 3200 770 0 0 {name=l107 lab=pb}
C {lab_pin.sym} 3200 830 0 0 {name=l108 lab=VSS}
C {capa.sym} 3300 800 0 0 {name=Cw6 m=1 value=4f}
C {lab_pin.sym} 3300 770 0 0 {name=l109 lab=nb}
C {lab_pin.sym} 3300 830 0 0 {name=l110 lab=VSS}
C {capa.sym} 3400 800 0 0 {name=Cw7 m=1 value=2f}
C {lab_pin.sym} 3400 770 0 0 {name=l111 lab=su}
C {lab_pin.sym} 3400 830 0 0 {name=l112 lab=VSS}
T {R: four units, each rppd 1u x 53.9u (13.9 kohm) in series with rhigh 3u x 2.12u (1.04 kohm)} 2800 240 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 2800 300 0 0 {name=R1 w=1u l=53.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 270 0 0 {name=l201 lab=vr}
C {lab_pin.sym} 2800 330 0 0 {name=l202 lab=h1}
T {R unit, rppd part, +188 ppm/K} 2840 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2800 500 0 0 {name=RH1 w=3u l=2.12u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 470 0 0 {name=l203 lab=h1}
C {lab_pin.sym} 2800 530 0 0 {name=l204 lab=r1}
T {R unit, rhigh part, -2170 ppm/K cancels rppd} 2840 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 300 0 0 {name=R2 w=1u l=53.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 270 0 0 {name=l205 lab=r1}
C {lab_pin.sym} 3200 330 0 0 {name=l206 lab=h2}
T {R unit, rppd part, +188 ppm/K} 3240 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3200 500 0 0 {name=RH2 w=3u l=2.12u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 470 0 0 {name=l207 lab=h2}
C {lab_pin.sym} 3200 530 0 0 {name=l208 lab=r2}
T {R unit, rhigh part, -2170 ppm/K cancels rppd} 3240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 300 0 0 {name=R3 w=1u l=53.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 270 0 0 {name=l209 lab=r2}
C {lab_pin.sym} 3600 330 0 0 {name=l210 lab=h3}
T {R unit, rppd part, +188 ppm/K} 3640 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3600 500 0 0 {name=RH3 w=3u l=2.12u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 470 0 0 {name=l211 lab=h3}
C {lab_pin.sym} 3600 530 0 0 {name=l212 lab=r3}
T {R unit, rhigh part, -2170 ppm/K cancels rppd} 3640 560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 300 0 0 {name=R4 w=1u l=53.9u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 270 0 0 {name=l213 lab=r3}
C {lab_pin.sym} 4000 330 0 0 {name=l214 lab=h4}
T {R unit, rppd part, +188 ppm/K} 4040 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 4000 500 0 0 {name=RH4 w=3u l=2.12u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 470 0 0 {name=l215 lab=h4}
C {lab_pin.sym} 4000 530 0 0 {name=l216 lab=VSS}
T {R unit, rhigh part, -2170 ppm/K cancels rppd} 4040 560 0 0 0.2 0.2 {}
T {tail clamp} 2600 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1100 0 0 {name=MT l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 1100 0 0 {name=l217 lab=enb}
C {lab_pin.sym} 2620 1070 0 1 {name=l218 lab=tl}
C {lab_pin.sym} 2620 1100 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 2620 1130 0 1 {name=l220 lab=VSS}
T {holds tl at VSS with EN low, minimum size} 2600 1160 0 0 0.2 0.2 {}
T {ready comparator: vr against VREF with a built-in offset} 5400 -40 0 0 0.3 0.3 {}
T {three vr units against one VREF unit, in weak inversion, trip at vr = VREF - n UT ln 3 (about 37 mV), so rdy falls once Iu drops below about 94 % of VREF/R; while rdy is low a second VREF unit moves the trip to n UT ln 1.5 (about 14 mV), so rdy rises only once Iu is within about 2.3 %. This holds on the 1 us supply ramp only: at fast, with EN tied high and a supply ramp of 100 ns or less, rdy rises while the bias is still off, since the comparator's tail is fed from nb} 5400 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5400 100 0 0 {name=MC3 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5380 100 0 0 {name=l221 lab=cd}
C {lab_pin.sym} 5420 70 0 1 {name=l222 lab=vh}
C {lab_pin.sym} 5420 100 0 1 {name=l223 lab=VDD}
C {lab_pin.sym} 5420 130 0 1 {name=l224 lab=cd}
T {mirror diode, long for matching} 5400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 100 0 0 {name=MC4 l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5780 100 0 0 {name=l225 lab=cd}
C {lab_pin.sym} 5820 70 0 1 {name=l226 lab=vh}
C {lab_pin.sym} 5820 100 0 1 {name=l227 lab=VDD}
C {lab_pin.sym} 5820 130 0 1 {name=l228 lab=co}
T {mirror output, matches MC3} 5800 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5400 400 0 0 {name=MC1A l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5380 400 0 0 {name=l229 lab=vr}
C {lab_pin.sym} 5420 370 0 1 {name=l230 lab=cd}
C {lab_pin.sym} 5420 400 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 5420 430 0 1 {name=l232 lab=ct}
T {vr unit, weak inversion at 0.3 uA} 5400 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 400 0 0 {name=MC1B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 400 0 0 {name=l233 lab=vr}
C {lab_pin.sym} 5620 370 0 1 {name=l234 lab=cd}
C {lab_pin.sym} 5620 400 0 1 {name=l235 lab=VSS}
C {lab_pin.sym} 5620 430 0 1 {name=l236 lab=ct}
T {second vr unit, part of the offset} 5600 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 400 0 0 {name=MC2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5780 400 0 0 {name=l237 lab=VREF}
C {lab_pin.sym} 5820 370 0 1 {name=l238 lab=co}
C {lab_pin.sym} 5820 400 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 5820 430 0 1 {name=l240 lab=ct}
T {VREF unit, matches MC1A} 5800 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 700 0 0 {name=MC5 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 700 0 0 {name=l241 lab=nb}
C {lab_pin.sym} 5620 670 0 1 {name=l242 lab=ct}
C {lab_pin.sym} 5620 700 0 1 {name=l243 lab=VSS}
C {lab_pin.sym} 5620 730 0 1 {name=l244 lab=VSS}
T {tail, Iq/4 from nb, off with nb clamped} 5600 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 700 0 0 {name=MC6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 700 0 0 {name=l245 lab=enb}
C {lab_pin.sym} 6020 670 0 1 {name=l246 lab=co}
C {lab_pin.sym} 6020 700 0 1 {name=l247 lab=VSS}
C {lab_pin.sym} 6020 730 0 1 {name=l248 lab=VSS}
T {holds co low with EN low, so rdy is low} 6000 760 0 0 0.2 0.2 {}
T {rdy buffer: rdb = NAND(co, rail)} 6200 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 100 0 0 {name=MR1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 100 0 0 {name=l249 lab=co}
C {lab_pin.sym} 6220 70 0 1 {name=l250 lab=VDD}
C {lab_pin.sym} 6220 100 0 1 {name=l251 lab=VDD}
C {lab_pin.sym} 6220 130 0 1 {name=l252 lab=rdb}
T {minimum size} 6200 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 400 0 0 {name=MR2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6180 400 0 0 {name=l253 lab=co}
C {lab_pin.sym} 6220 370 0 1 {name=l254 lab=rdb}
C {lab_pin.sym} 6220 400 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 6220 430 0 1 {name=l256 lab=rq}
T {long, so a low co near 0.25 V draws little} 6200 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6600 100 0 0 {name=MR3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6580 100 0 0 {name=l257 lab=rdb}
C {lab_pin.sym} 6620 70 0 1 {name=l258 lab=VDD}
C {lab_pin.sym} 6620 100 0 1 {name=l259 lab=VDD}
C {lab_pin.sym} 6620 130 0 1 {name=l260 lab=rdy}
T {drives the run latch input} 6600 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6600 400 0 0 {name=MR4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6580 400 0 0 {name=l261 lab=rdb}
C {lab_pin.sym} 6620 370 0 1 {name=l262 lab=rdy}
C {lab_pin.sym} 6620 400 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 6620 430 0 1 {name=l264 lab=VSS}
T {drives the run latch input} 6600 460 0 0 0.2 0.2 {}
C {capa.sym} 3500 800 0 0 {name=Cw8 m=1 value=2f}
C {lab_pin.sym} 3500 770 0 0 {name=l265 lab=co}
C {lab_pin.sym} 3500 830 0 0 {name=l266 lab=VSS}
C {capa.sym} 3600 800 0 0 {name=Cw9 m=1 value=2f}
C {lab_pin.sym} 3600 770 0 0 {name=l267 lab=cd}
C {lab_pin.sym} 3600 830 0 0 {name=l268 lab=VSS}
C {capa.sym} 3700 800 0 0 {name=Cw10 m=1 value=2f}
C {lab_pin.sym} 3700 770 0 0 {name=l269 lab=rdy}
C {lab_pin.sym} 3700 830 0 0 {name=l270 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 1000 0 0 {name=MC1C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5580 1000 0 0 {name=l301 lab=vr}
C {lab_pin.sym} 5620 970 0 1 {name=l302 lab=cd}
C {lab_pin.sym} 5620 1000 0 1 {name=l303 lab=VSS}
C {lab_pin.sym} 5620 1030 0 1 {name=l304 lab=ct}
T {third vr unit, part of the offset} 5600 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1000 0 0 {name=MC2B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 1000 0 0 {name=l305 lab=VREF}
C {lab_pin.sym} 6020 970 0 1 {name=l306 lab=co}
C {lab_pin.sym} 6020 1000 0 1 {name=l307 lab=VSS}
C {lab_pin.sym} 6020 1030 0 1 {name=l308 lab=cs}
T {second VREF unit, in while rdy is low} 6000 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1250 0 0 {name=MC8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5980 1250 0 0 {name=l309 lab=rdb}
C {lab_pin.sym} 6020 1220 0 1 {name=l310 lab=cs}
C {lab_pin.sym} 6020 1250 0 1 {name=l311 lab=VSS}
C {lab_pin.sym} 6020 1280 0 1 {name=l312 lab=ct}
T {hysteresis switch, on while rdy is low} 6000 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -200 0 0 {name=MCH l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5580 -200 0 0 {name=l321 lab=enb}
C {lab_pin.sym} 5620 -230 0 1 {name=l322 lab=VDD}
C {lab_pin.sym} 5620 -200 0 1 {name=l323 lab=VDD}
C {lab_pin.sym} 5620 -170 0 1 {name=l324 lab=vh}
T {header, off with EN low: the vr units leak 22 nA each at fast and 85 C} 5600 -140 0 0 0.2 0.2 {}
T {rail check: rail is high while VDD exceeds the midpoint of R by a PMOS threshold, 0.71 V at fast, 0.80 V at typical and 0.86 V at slow, so rdy falls on a sagging rail before the trigger loses its bias} 7000 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7000 100 0 0 {name=MV1 l=1u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6980 100 0 0 {name=l401 lab=r2}
C {lab_pin.sym} 7020 70 0 1 {name=l402 lab=VDD}
C {lab_pin.sym} 7020 100 0 1 {name=l403 lab=VDD}
C {lab_pin.sym} 7020 130 0 1 {name=l404 lab=rail}
T {gate at VREF/2 from R; 1 um long against short-channel spread} 7000 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7000 400 0 0 {name=MV2 l=2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6980 400 0 0 {name=l405 lab=nb}
C {lab_pin.sym} 7020 370 0 1 {name=l406 lab=rail}
C {lab_pin.sym} 7020 400 0 1 {name=l407 lab=VSS}
C {lab_pin.sym} 7020 430 0 1 {name=l408 lab=VSS}
T {sink, Iq/4 from nb like MC5} 7000 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7400 100 0 0 {name=MR5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 7380 100 0 0 {name=l409 lab=rail}
C {lab_pin.sym} 7420 70 0 1 {name=l410 lab=VDD}
C {lab_pin.sym} 7420 100 0 1 {name=l411 lab=VDD}
C {lab_pin.sym} 7420 130 0 1 {name=l412 lab=rdb}
T {NAND input, as MR1} 7400 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 7400 400 0 0 {name=MR6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 7380 400 0 0 {name=l413 lab=rail}
C {lab_pin.sym} 7420 370 0 1 {name=l414 lab=rq}
C {lab_pin.sym} 7420 400 0 1 {name=l415 lab=VSS}
C {lab_pin.sym} 7420 430 0 1 {name=l416 lab=VSS}
T {NAND input, minimum size} 7400 460 0 0 0.2 0.2 {}
C {capa.sym} 3800 800 0 0 {name=Cw11 m=1 value=2f}
C {lab_pin.sym} 3800 770 0 0 {name=l417 lab=rail}
C {lab_pin.sym} 3800 830 0 0 {name=l418 lab=VSS}
