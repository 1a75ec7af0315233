v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Trim DAC: 7-bit binary PMOS current steering on a driven gate line, folded and cascoded output mirrors} 0 -420 0 0 0.4 0.4 {}
T {Unit: sg13_lv_pmos 0.3u/70u at 40 nA, gm/I about 4.5/V, sigma(dI/I) = 0.23 % typ, 0.24 % slow (2.2 mV.um on Vt, 0.33 %.um on mobility); every bit is 0.3u fingers} 0 -380 0 0 0.25 0.25 {}
T {ic_add = 21.6 nA x (code + 2), id_add = 64.8 nA x (code + 2), i0_add = 43.2 nA x (129 - code): two units stand in each sum; the folds run 1.08 times the plain ratios, which widens the trim span about code 64 so that code 0 at fast stays below 20 MHz under mismatch} 0 -340 0 0 0.25 0.25 {}
T {Two feedback loops: the line loop (MREF, MNE, MND; dac_line_loop) and the id_add regulator (MRA, MRB; dac_reg_loop). No latch, no timed boost; every node is driven with EN low.} 0 -300 0 0 0.25 0.25 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -260 0 0 {name=p3 lab=EN}
C {ipin.sym} -600 -240 0 0 {name=p4 lab=pb}
C {ipin.sym} -600 -220 0 0 {name=p5 lab=nb}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=T0}
C {ipin.sym} -600 -180 0 0 {name=p7 lab=T1}
C {ipin.sym} -600 -160 0 0 {name=p8 lab=T2}
C {ipin.sym} -600 -140 0 0 {name=p9 lab=T3}
C {ipin.sym} -600 -120 0 0 {name=p10 lab=T4}
C {ipin.sym} -600 -100 0 0 {name=p11 lab=T5}
C {ipin.sym} -600 -80 0 0 {name=p12 lab=T6}
C {opin.sym} -600 -60 0 0 {name=p13 lab=ic_add}
C {opin.sym} -600 -40 0 0 {name=p14 lab=id_add}
C {opin.sym} -600 -20 0 0 {name=p15 lab=i0_add}
T {enable} 0 40 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MEP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=lMEP_g lab=EN}
C {lab_pin.sym} 20 70 0 1 {name=lMEP_s lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=lMEP_b lab=VDD}
C {lab_pin.sym} 20 130 0 1 {name=lMEP_d lab=enb}
T {enable inverter, minimum size} -20 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=lMEN_g lab=EN}
C {lab_pin.sym} 420 70 0 1 {name=lMEN_d lab=enb}
C {lab_pin.sym} 420 100 0 1 {name=lMEN_b lab=VSS}
C {lab_pin.sym} 420 130 0 1 {name=lMEN_s lab=VSS}
T {enable inverter, minimum size} 380 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MGN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 100 0 0 {name=lMGN_g lab=EN}
C {lab_pin.sym} 820 70 0 1 {name=lMGN_d lab=pbd}
C {lab_pin.sym} 820 100 0 1 {name=lMGN_b lab=VSS}
C {lab_pin.sym} 820 130 0 1 {name=lMGN_s lab=pb}
T {pb transmission gate, drives gates only} 780 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MGP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 100 0 0 {name=lMGP_g lab=enb}
C {lab_pin.sym} 1220 70 0 1 {name=lMGP_s lab=pb}
C {lab_pin.sym} 1220 100 0 1 {name=lMGP_b lab=VDD}
C {lab_pin.sym} 1220 130 0 1 {name=lMGP_d lab=pbd}
T {pb transmission gate, drives gates only} 1180 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MGU l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 100 0 0 {name=lMGU_g lab=EN}
C {lab_pin.sym} 1620 70 0 1 {name=lMGU_s lab=VDD}
C {lab_pin.sym} 1620 100 0 1 {name=lMGU_b lab=VDD}
C {lab_pin.sym} 1620 130 0 1 {name=lMGU_d lab=pbd}
T {gated pb to VDD with EN low} 1580 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 0 {name=MLU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 100 0 0 {name=lMLU_g lab=EN}
C {lab_pin.sym} 2020 70 0 1 {name=lMLU_s lab=VDD}
C {lab_pin.sym} 2020 100 0 1 {name=lMLU_b lab=VDD}
C {lab_pin.sym} 2020 130 0 1 {name=lMLU_d lab=ln}
T {line to VDD with EN low: every unit off} 1980 150 0 0 0.2 0.2 {}
T {line loop} 0 240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MREF l=8u w=0.9u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=lMREF_g lab=lref}
C {lab_pin.sym} 20 270 0 1 {name=lMREF_s lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=lMREF_b lab=VDD}
C {lab_pin.sym} 20 330 0 1 {name=lMREF_d lab=d}
T {reference: three 0.3u fingers at the unit current density (about 1 uA), short so that its drain charge does not blind the loop} -20 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MDD l=1u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=lMDD_g lab=d}
C {lab_pin.sym} 420 270 0 1 {name=lMDD_d lab=d}
C {lab_pin.sym} 420 300 0 1 {name=lMDD_b lab=VSS}
C {lab_pin.sym} 420 330 0 1 {name=lMDD_s lab=VSS}
T {reference diode, same current density as MND so that d and e sit alike} 380 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=MNM l=1u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=lMNM_g lab=d}
C {lab_pin.sym} 820 270 0 1 {name=lMNM_d lab=e}
C {lab_pin.sym} 820 300 0 1 {name=lMNM_b lab=VSS}
C {lab_pin.sym} 820 330 0 1 {name=lMNM_s lab=VSS}
T {two reference copies against the target} 780 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPT l=2u w=3.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=lMPT_g lab=pbd}
C {lab_pin.sym} 1220 270 0 1 {name=lMPT_s lab=VDD}
C {lab_pin.sym} 1220 300 0 1 {name=lMPT_b lab=VDD}
C {lab_pin.sym} 1220 330 0 1 {name=lMPT_d lab=e}
T {target about 2.1 uA, 3.3u of a 4u pb unit: sets the unit current to 40 nA} 1180 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MNE l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 300 0 0 {name=lMNE_g lab=e}
C {lab_pin.sym} 1620 270 0 1 {name=lMNE_d lab=e}
C {lab_pin.sym} 1620 300 0 1 {name=lMNE_b lab=VSS}
C {lab_pin.sym} 1620 330 0 1 {name=lMNE_s lab=es}
T {error diode, 1/64 of MND} 1580 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MND l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 300 0 0 {name=lMND_g lab=e}
C {lab_pin.sym} 2020 270 0 1 {name=lMND_d lab=ln}
C {lab_pin.sym} 2020 300 0 1 {name=lMND_b lab=VSS}
C {lab_pin.sym} 2020 330 0 1 {name=lMND_s lab=VSS}
T {line pull-down: 1.6 uA standing, about 100 uA with the line far above its level (no boost needed)} 1980 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MPU l=2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=lMPU_g lab=pbd}
C {lab_pin.sym} 2420 270 0 1 {name=lMPU_s lab=VDD}
C {lab_pin.sym} 2420 300 0 1 {name=lMPU_b lab=VDD}
C {lab_pin.sym} 2420 330 0 1 {name=lMPU_d lab=ln}
T {line pull-up, 0.625 pb unit} 2380 350 0 0 0.2 0.2 {}
T {core bits} 0 440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MU0 l=70u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=lMU0_g lab=ln}
C {lab_pin.sym} 20 470 0 1 {name=lMU0_s lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=lMU0_b lab=VDD}
C {lab_pin.sym} 20 530 0 1 {name=lMU0_d lab=s0}
T {bit 0: 1 unit finger} -20 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MT0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 500 0 0 {name=lMT0_g lab=T0}
C {lab_pin.sym} 420 470 0 1 {name=lMT0_d lab=s0}
C {lab_pin.sym} 420 500 0 1 {name=lMT0_b lab=VSS}
C {lab_pin.sym} 420 530 0 1 {name=lMT0_s lab=t}
T {to true sum, on with T0 high} 380 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 500 0 0 {name=MC0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 500 0 0 {name=lMC0_g lab=T0}
C {lab_pin.sym} 820 470 0 1 {name=lMC0_s lab=s0}
C {lab_pin.sym} 820 500 0 1 {name=lMC0_b lab=VDD}
C {lab_pin.sym} 820 530 0 1 {name=lMC0_d lab=c}
T {to complement sum, on with T0 low} 780 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MU1 l=70u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 500 0 0 {name=lMU1_g lab=ln}
C {lab_pin.sym} 1220 470 0 1 {name=lMU1_s lab=VDD}
C {lab_pin.sym} 1220 500 0 1 {name=lMU1_b lab=VDD}
C {lab_pin.sym} 1220 530 0 1 {name=lMU1_d lab=s1}
T {bit 1: 2 unit fingers} 1180 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 500 0 0 {name=MT1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 500 0 0 {name=lMT1_g lab=T1}
C {lab_pin.sym} 1620 470 0 1 {name=lMT1_d lab=s1}
C {lab_pin.sym} 1620 500 0 1 {name=lMT1_b lab=VSS}
C {lab_pin.sym} 1620 530 0 1 {name=lMT1_s lab=t}
T {to true sum, on with T1 high} 1580 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 500 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 500 0 0 {name=lMC1_g lab=T1}
C {lab_pin.sym} 2020 470 0 1 {name=lMC1_s lab=s1}
C {lab_pin.sym} 2020 500 0 1 {name=lMC1_b lab=VDD}
C {lab_pin.sym} 2020 530 0 1 {name=lMC1_d lab=c}
T {to complement sum, on with T1 low} 1980 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 500 0 0 {name=MU2 l=70u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 500 0 0 {name=lMU2_g lab=ln}
C {lab_pin.sym} 2420 470 0 1 {name=lMU2_s lab=VDD}
C {lab_pin.sym} 2420 500 0 1 {name=lMU2_b lab=VDD}
C {lab_pin.sym} 2420 530 0 1 {name=lMU2_d lab=s2}
T {bit 2: 4 unit fingers} 2380 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=MT2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 500 0 0 {name=lMT2_g lab=T2}
C {lab_pin.sym} 2820 470 0 1 {name=lMT2_d lab=s2}
C {lab_pin.sym} 2820 500 0 1 {name=lMT2_b lab=VSS}
C {lab_pin.sym} 2820 530 0 1 {name=lMT2_s lab=t}
T {to true sum, on with T2 high} 2780 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=lMC2_g lab=T2}
C {lab_pin.sym} 20 670 0 1 {name=lMC2_s lab=s2}
C {lab_pin.sym} 20 700 0 1 {name=lMC2_b lab=VDD}
C {lab_pin.sym} 20 730 0 1 {name=lMC2_d lab=c}
T {to complement sum, on with T2 low} -20 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MU3 l=70u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=lMU3_g lab=ln}
C {lab_pin.sym} 420 670 0 1 {name=lMU3_s lab=VDD}
C {lab_pin.sym} 420 700 0 1 {name=lMU3_b lab=VDD}
C {lab_pin.sym} 420 730 0 1 {name=lMU3_d lab=s3}
T {bit 3: 8 unit fingers} 380 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MT3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 700 0 0 {name=lMT3_g lab=T3}
C {lab_pin.sym} 820 670 0 1 {name=lMT3_d lab=s3}
C {lab_pin.sym} 820 700 0 1 {name=lMT3_b lab=VSS}
C {lab_pin.sym} 820 730 0 1 {name=lMT3_s lab=t}
T {to true sum, on with T3 high} 780 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 700 0 0 {name=MC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=lMC3_g lab=T3}
C {lab_pin.sym} 1220 670 0 1 {name=lMC3_s lab=s3}
C {lab_pin.sym} 1220 700 0 1 {name=lMC3_b lab=VDD}
C {lab_pin.sym} 1220 730 0 1 {name=lMC3_d lab=c}
T {to complement sum, on with T3 low} 1180 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 700 0 0 {name=MU4 l=70u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 700 0 0 {name=lMU4_g lab=ln}
C {lab_pin.sym} 1620 670 0 1 {name=lMU4_s lab=VDD}
C {lab_pin.sym} 1620 700 0 1 {name=lMU4_b lab=VDD}
C {lab_pin.sym} 1620 730 0 1 {name=lMU4_d lab=s4}
T {bit 4: 16 unit fingers} 1580 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 700 0 0 {name=MT4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 700 0 0 {name=lMT4_g lab=T4}
C {lab_pin.sym} 2020 670 0 1 {name=lMT4_d lab=s4}
C {lab_pin.sym} 2020 700 0 1 {name=lMT4_b lab=VSS}
C {lab_pin.sym} 2020 730 0 1 {name=lMT4_s lab=t}
T {to true sum, on with T4 high} 1980 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 700 0 0 {name=MC4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 700 0 0 {name=lMC4_g lab=T4}
C {lab_pin.sym} 2420 670 0 1 {name=lMC4_s lab=s4}
C {lab_pin.sym} 2420 700 0 1 {name=lMC4_b lab=VDD}
C {lab_pin.sym} 2420 730 0 1 {name=lMC4_d lab=c}
T {to complement sum, on with T4 low} 2380 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 700 0 0 {name=MU5 l=70u w=9.6u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 700 0 0 {name=lMU5_g lab=ln}
C {lab_pin.sym} 2820 670 0 1 {name=lMU5_s lab=VDD}
C {lab_pin.sym} 2820 700 0 1 {name=lMU5_b lab=VDD}
C {lab_pin.sym} 2820 730 0 1 {name=lMU5_d lab=s5}
T {bit 5: 32 unit fingers} 2780 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MT5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=lMT5_g lab=T5}
C {lab_pin.sym} 20 870 0 1 {name=lMT5_d lab=s5}
C {lab_pin.sym} 20 900 0 1 {name=lMT5_b lab=VSS}
C {lab_pin.sym} 20 930 0 1 {name=lMT5_s lab=t}
T {to true sum, on with T5 high} -20 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=MC5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 900 0 0 {name=lMC5_g lab=T5}
C {lab_pin.sym} 420 870 0 1 {name=lMC5_s lab=s5}
C {lab_pin.sym} 420 900 0 1 {name=lMC5_b lab=VDD}
C {lab_pin.sym} 420 930 0 1 {name=lMC5_d lab=c}
T {to complement sum, on with T5 low} 380 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 900 0 0 {name=MU6 l=70u w=19.2u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 900 0 0 {name=lMU6_g lab=ln}
C {lab_pin.sym} 820 870 0 1 {name=lMU6_s lab=VDD}
C {lab_pin.sym} 820 900 0 1 {name=lMU6_b lab=VDD}
C {lab_pin.sym} 820 930 0 1 {name=lMU6_d lab=s6}
T {bit 6: 64 unit fingers} 780 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MT6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 900 0 0 {name=lMT6_g lab=T6}
C {lab_pin.sym} 1220 870 0 1 {name=lMT6_d lab=s6}
C {lab_pin.sym} 1220 900 0 1 {name=lMT6_b lab=VSS}
C {lab_pin.sym} 1220 930 0 1 {name=lMT6_s lab=t}
T {to true sum, on with T6 high} 1180 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 900 0 0 {name=MC6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 900 0 0 {name=lMC6_g lab=T6}
C {lab_pin.sym} 1620 870 0 1 {name=lMC6_s lab=s6}
C {lab_pin.sym} 1620 900 0 1 {name=lMC6_b lab=VDD}
C {lab_pin.sym} 1620 930 0 1 {name=lMC6_d lab=c}
T {to complement sum, on with T6 low} 1580 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=MUT l=70u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 900 0 0 {name=lMUT_g lab=ln}
C {lab_pin.sym} 2020 870 0 1 {name=lMUT_s lab=VDD}
C {lab_pin.sym} 2020 900 0 1 {name=lMUT_b lab=VDD}
C {lab_pin.sym} 2020 930 0 1 {name=lMUT_d lab=t}
T {2 units always in the true sum, so that its mirrors never run at zero current} 1980 950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=MUC l=70u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 900 0 0 {name=lMUC_g lab=ln}
C {lab_pin.sym} 2420 870 0 1 {name=lMUC_s lab=VDD}
C {lab_pin.sym} 2420 900 0 1 {name=lMUC_b lab=VDD}
C {lab_pin.sym} 2420 930 0 1 {name=lMUC_d lab=c}
T {2 units always in the complement sum} 2380 950 0 0 0.2 0.2 {}
T {true sum: id_add and the ic fold} 0 1040 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MTC l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=lMTC_g lab=vcn}
C {lab_pin.sym} 20 1070 0 1 {name=lMTC_d lab=t}
C {lab_pin.sym} 20 1100 0 1 {name=lMTC_b lab=VSS}
C {lab_pin.sym} 20 1130 0 1 {name=lMTC_s lab=tm}
T {true diode cascode, sets the diode drain near 0.2 V} -20 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MDT l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1100 0 0 {name=lMDT_g lab=t}
C {lab_pin.sym} 420 1070 0 1 {name=lMDT_d lab=tm}
C {lab_pin.sym} 420 1100 0 1 {name=lMDT_b lab=VSS}
C {lab_pin.sym} 420 1130 0 1 {name=lMDT_s lab=VSS}
T {true sum diode, four 1u fingers} 380 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MNID l=0.5u w=6.48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1100 0 0 {name=lMNID_g lab=t}
C {lab_pin.sym} 820 1070 0 1 {name=lMNID_d lab=idm}
C {lab_pin.sym} 820 1100 0 1 {name=lMNID_b lab=VSS}
C {lab_pin.sym} 820 1130 0 1 {name=lMNID_s lab=VSS}
T {id_add: six 1.08u fingers, 1.62 of the true sum (1.5 x 1.08)} 780 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MNIDC l=0.5u w=6.48u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1100 0 0 {name=lMNIDC_g lab=grc}
C {lab_pin.sym} 1220 1070 0 1 {name=lMNIDC_d lab=id_add}
C {lab_pin.sym} 1220 1100 0 1 {name=lMNIDC_b lab=VSS}
C {lab_pin.sym} 1220 1130 0 1 {name=lMNIDC_s lab=idm}
T {id_add regulated cascode} 1180 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MNIC l=0.5u w=2.16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1100 0 0 {name=lMNIC_g lab=t}
C {lab_pin.sym} 1620 1070 0 1 {name=lMNIC_d lab=icn}
C {lab_pin.sym} 1620 1100 0 1 {name=lMNIC_b lab=VSS}
C {lab_pin.sym} 1620 1130 0 1 {name=lMNIC_s lab=VSS}
T {ic fold: two 1.08u fingers, 0.54 of the true sum (0.5 x 1.08)} 1580 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=MNICC l=0.5u w=2.16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1100 0 0 {name=lMNICC_g lab=vcn}
C {lab_pin.sym} 2020 1070 0 1 {name=lMNICC_d lab=pc}
C {lab_pin.sym} 2020 1100 0 1 {name=lMNICC_b lab=VSS}
C {lab_pin.sym} 2020 1130 0 1 {name=lMNICC_s lab=icn}
T {ic fold cascode} 1980 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1100 0 0 {name=MDPC l=0.5u w=9u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1100 0 0 {name=lMDPC_g lab=pc}
C {lab_pin.sym} 2420 1070 0 1 {name=lMDPC_s lab=VDD}
C {lab_pin.sym} 2420 1100 0 1 {name=lMDPC_b lab=VDD}
C {lab_pin.sym} 2420 1130 0 1 {name=lMDPC_d lab=pcm}
T {ic fold diode, same density as MPIC} 2380 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1100 0 0 {name=MPCC l=1u w=9u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1100 0 0 {name=lMPCC_g lab=vcp}
C {lab_pin.sym} 2820 1070 0 1 {name=lMPCC_s lab=pcm}
C {lab_pin.sym} 2820 1100 0 1 {name=lMPCC_b lab=VDD}
C {lab_pin.sym} 2820 1130 0 1 {name=lMPCC_d lab=pc}
T {ic fold diode cascode, matches the output drain} 2780 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPIC l=0.5u w=9u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=lMPIC_g lab=pc}
C {lab_pin.sym} 20 1270 0 1 {name=lMPIC_s lab=VDD}
C {lab_pin.sym} 20 1300 0 1 {name=lMPIC_b lab=VDD}
C {lab_pin.sym} 20 1330 0 1 {name=lMPIC_d lab=icm}
T {ic_add mirror 1:1, W/L 6 so that 0.1 V saturates it at 2.5 uA} -20 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1300 0 0 {name=MPICC l=1u w=9u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1300 0 0 {name=lMPICC_g lab=vcp}
C {lab_pin.sym} 420 1270 0 1 {name=lMPICC_s lab=icm}
C {lab_pin.sym} 420 1300 0 1 {name=lMPICC_b lab=VDD}
C {lab_pin.sym} 420 1330 0 1 {name=lMPICC_d lab=ic_add}
T {ic_add cascode} 380 1350 0 0 0.2 0.2 {}
T {id_add regulator} 0 1440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MRT l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=lMRT_g lab=pbd}
C {lab_pin.sym} 20 1470 0 1 {name=lMRT_s lab=VDD}
C {lab_pin.sym} 20 1500 0 1 {name=lMRT_b lab=VDD}
C {lab_pin.sym} 20 1530 0 1 {name=lMRT_d lab=rt}
T {regulator tail, 1/16 pb unit} -20 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1500 0 0 {name=MRA l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 1500 0 0 {name=lMRA_g lab=tm}
C {lab_pin.sym} 420 1470 0 1 {name=lMRA_s lab=rt}
C {lab_pin.sym} 420 1500 0 1 {name=lMRA_b lab=VDD}
C {lab_pin.sym} 420 1530 0 1 {name=lMRA_d lab=ra}
T {regulator input at the true diode drain} 380 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 0 {name=MRB l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 1500 0 0 {name=lMRB_g lab=idm}
C {lab_pin.sym} 820 1470 0 1 {name=lMRB_s lab=rt}
C {lab_pin.sym} 820 1500 0 1 {name=lMRB_b lab=VDD}
C {lab_pin.sym} 820 1530 0 1 {name=lMRB_d lab=gr}
T {regulator input at the id_add mirror drain} 780 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=MRLA l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1500 0 0 {name=lMRLA_g lab=ra}
C {lab_pin.sym} 1220 1470 0 1 {name=lMRLA_d lab=ra}
C {lab_pin.sym} 1220 1500 0 1 {name=lMRLA_b lab=VSS}
C {lab_pin.sym} 1220 1530 0 1 {name=lMRLA_s lab=VSS}
T {regulator load diode} 1180 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=MRLB l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 1500 0 0 {name=lMRLB_g lab=ra}
C {lab_pin.sym} 1620 1470 0 1 {name=lMRLB_d lab=gr}
C {lab_pin.sym} 1620 1500 0 1 {name=lMRLB_b lab=VSS}
C {lab_pin.sym} 1620 1530 0 1 {name=lMRLB_s lab=VSS}
T {regulator load} 1580 1550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1500 0 0 {name=MRGO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 1500 0 0 {name=lMRGO_g lab=enb}
C {lab_pin.sym} 2020 1470 0 1 {name=lMRGO_d lab=gr}
C {lab_pin.sym} 2020 1500 0 1 {name=lMRGO_b lab=VSS}
C {lab_pin.sym} 2020 1530 0 1 {name=lMRGO_s lab=VSS}
T {holds the regulator output low with EN low} 1980 1550 0 0 0.2 0.2 {}
T {complement sum: the i0 fold} 0 1640 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1700 0 0 {name=MCC l=0.5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1700 0 0 {name=lMCC_g lab=vcn}
C {lab_pin.sym} 20 1670 0 1 {name=lMCC_d lab=c}
C {lab_pin.sym} 20 1700 0 1 {name=lMCC_b lab=VSS}
C {lab_pin.sym} 20 1730 0 1 {name=lMCC_s lab=cm}
T {complement diode cascode} -20 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1700 0 0 {name=MDC l=2u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1700 0 0 {name=lMDC_g lab=c}
C {lab_pin.sym} 420 1670 0 1 {name=lMDC_d lab=cm}
C {lab_pin.sym} 420 1700 0 1 {name=lMDC_b lab=VSS}
C {lab_pin.sym} 420 1730 0 1 {name=lMDC_s lab=VSS}
T {complement sum diode, four 4u/2u fingers: long for matching at code 0} 380 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1700 0 0 {name=MNC l=2u w=8.64u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1700 0 0 {name=lMNC_g lab=c}
C {lab_pin.sym} 820 1670 0 1 {name=lMNC_d lab=i0n}
C {lab_pin.sym} 820 1700 0 1 {name=lMNC_b lab=VSS}
C {lab_pin.sym} 820 1730 0 1 {name=lMNC_s lab=VSS}
T {i0 fold: two 4.32u/2u fingers, 0.54 of the complement sum (0.5 x 1.08)} 780 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1700 0 0 {name=MNCC l=0.5u w=2.16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 1700 0 0 {name=lMNCC_g lab=vcn}
C {lab_pin.sym} 1220 1670 0 1 {name=lMNCC_d lab=p0}
C {lab_pin.sym} 1220 1700 0 1 {name=lMNCC_b lab=VSS}
C {lab_pin.sym} 1220 1730 0 1 {name=lMNCC_s lab=i0n}
T {i0 fold cascode} 1180 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1700 0 0 {name=MDP0 l=2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 1700 0 0 {name=lMDP0_g lab=p0}
C {lab_pin.sym} 1620 1670 0 1 {name=lMDP0_s lab=VDD}
C {lab_pin.sym} 1620 1700 0 1 {name=lMDP0_b lab=VDD}
C {lab_pin.sym} 1620 1730 0 1 {name=lMDP0_d lab=p0m}
T {i0 fold diode, 4u/2u fingers for matching} 1580 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1700 0 0 {name=MP0C l=1u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 1700 0 0 {name=lMP0C_g lab=vcp}
C {lab_pin.sym} 2020 1670 0 1 {name=lMP0C_s lab=p0m}
C {lab_pin.sym} 2020 1700 0 1 {name=lMP0C_b lab=VDD}
C {lab_pin.sym} 2020 1730 0 1 {name=lMP0C_d lab=p0}
T {i0 fold diode cascode} 1980 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 1700 0 0 {name=MPI0 l=2u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2380 1700 0 0 {name=lMPI0_g lab=p0}
C {lab_pin.sym} 2420 1670 0 1 {name=lMPI0_s lab=VDD}
C {lab_pin.sym} 2420 1700 0 1 {name=lMPI0_b lab=VDD}
C {lab_pin.sym} 2420 1730 0 1 {name=lMPI0_d lab=i0m}
T {i0_add mirror, 2:1 back to the complement sum, 4u/2u fingers} 2380 1750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1700 0 0 {name=MPI0C l=1u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 1700 0 0 {name=lMPI0C_g lab=vcp}
C {lab_pin.sym} 2820 1670 0 1 {name=lMPI0C_s lab=i0m}
C {lab_pin.sym} 2820 1700 0 1 {name=lMPI0C_b lab=VDD}
C {lab_pin.sym} 2820 1730 0 1 {name=lMPI0C_d lab=i0_add}
T {i0_add cascode} 2780 1750 0 0 0.2 0.2 {}
T {cascode biases} 0 1840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=MPVN l=4u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1900 0 0 {name=lMPVN_g lab=pbd}
C {lab_pin.sym} 20 1870 0 1 {name=lMPVN_s lab=VDD}
C {lab_pin.sym} 20 1900 0 1 {name=lMPVN_b lab=VDD}
C {lab_pin.sym} 20 1930 0 1 {name=lMPVN_d lab=vcn}
T {vcn feed, 1/16 pb unit} -20 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1900 0 0 {name=MNVN l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 1900 0 0 {name=lMNVN_g lab=vcn}
C {lab_pin.sym} 420 1870 0 1 {name=lMNVN_d lab=vcn}
C {lab_pin.sym} 420 1900 0 1 {name=lMNVN_b lab=VSS}
C {lab_pin.sym} 420 1930 0 1 {name=lMNVN_s lab=VSS}
T {vcn diode, about 0.5 V: keeps the sum cascodes saturated down to the standing current} 380 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1900 0 0 {name=MNVP l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 1900 0 0 {name=lMNVP_g lab=d}
C {lab_pin.sym} 820 1870 0 1 {name=lMNVP_d lab=vcp}
C {lab_pin.sym} 820 1900 0 1 {name=lMNVP_b lab=VSS}
C {lab_pin.sym} 820 1930 0 1 {name=lMNVP_s lab=VSS}
T {vcp feed from the reference, about 0.2 uA} 780 1950 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1900 0 0 {name=MPVP l=9u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 1900 0 0 {name=lMPVP_g lab=vcp}
C {lab_pin.sym} 1220 1870 0 1 {name=lMPVP_s lab=VDD}
C {lab_pin.sym} 1220 1900 0 1 {name=lMPVP_b lab=VDD}
C {lab_pin.sym} 1220 1930 0 1 {name=lMPVP_d lab=vcp}
T {vcp diode, about 0.15 V on the mirror drains} 1180 1950 0 0 0.2 0.2 {}
T {resistors} 0 2040 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=RL w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 2070 0 0 {name=lRL_p lab=ln}
C {lab_pin.sym} 0 2130 0 0 {name=lRL_m lab=lref}
T {reference gate link, about 0.2 kohm; the loop bench opens it} 40 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 2100 0 0 {name=RG w=2u l=1.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 2070 0 0 {name=lRG_p lab=gr}
C {lab_pin.sym} 800 2130 0 0 {name=lRG_m lab=grc}
T {regulator output link, about 0.2 kohm; the regulator loop bench opens it} 840 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 2100 0 0 {name=RS w=0.5u l=60u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 2070 0 0 {name=lRS_p lab=es}
C {lab_pin.sym} 1600 2130 0 0 {name=lRS_m lab=VSS}
T {error diode degeneration, about 30 kohm: widens the pull-down range} 1640 2100 0 0 0.2 0.2 {}
T {estimated wire loads} 0 2240 0 0 0.25 0.25 {}
C {capa.sym} 0 2300 0 0 {name=Cw1 m=1 value=100f}
C {lab_pin.sym} 0 2270 0 0 {name=lCw1_p lab=ln}
C {lab_pin.sym} 0 2330 0 0 {name=lCw1_m lab=VSS}
C {capa.sym} 200 2300 0 0 {name=Cw2 m=1 value=10f}
C {lab_pin.sym} 200 2270 0 0 {name=lCw2_p lab=t}
C {lab_pin.sym} 200 2330 0 0 {name=lCw2_m lab=VSS}
C {capa.sym} 400 2300 0 0 {name=Cw3 m=1 value=10f}
C {lab_pin.sym} 400 2270 0 0 {name=lCw3_p lab=c}
C {lab_pin.sym} 400 2330 0 0 {name=lCw3_m lab=VSS}
C {capa.sym} 600 2300 0 0 {name=Cw4 m=1 value=3f}
C {lab_pin.sym} 600 2270 0 0 {name=lCw4_p lab=e}
C {lab_pin.sym} 600 2330 0 0 {name=lCw4_m lab=VSS}
C {capa.sym} 800 2300 0 0 {name=Cw5 m=1 value=5f}
C {lab_pin.sym} 800 2270 0 0 {name=lCw5_p lab=d}
C {lab_pin.sym} 800 2330 0 0 {name=lCw5_m lab=VSS}
C {capa.sym} 1000 2300 0 0 {name=Cw6 m=1 value=3f}
C {lab_pin.sym} 1000 2270 0 0 {name=lCw6_p lab=pc}
C {lab_pin.sym} 1000 2330 0 0 {name=lCw6_m lab=VSS}
C {capa.sym} 1200 2300 0 0 {name=Cw7 m=1 value=3f}
C {lab_pin.sym} 1200 2270 0 0 {name=lCw7_p lab=p0}
C {lab_pin.sym} 1200 2330 0 0 {name=lCw7_m lab=VSS}
C {capa.sym} 1400 2300 0 0 {name=Cw8 m=1 value=3f}
C {lab_pin.sym} 1400 2270 0 0 {name=lCw8_p lab=vcn}
C {lab_pin.sym} 1400 2330 0 0 {name=lCw8_m lab=VSS}
C {capa.sym} 1600 2300 0 0 {name=Cw9 m=1 value=5f}
C {lab_pin.sym} 1600 2270 0 0 {name=lCw9_p lab=vcp}
C {lab_pin.sym} 1600 2330 0 0 {name=lCw9_m lab=VSS}
C {capa.sym} 1800 2300 0 0 {name=Cw10 m=1 value=5f}
C {lab_pin.sym} 1800 2270 0 0 {name=lCw10_p lab=ic_add}
C {lab_pin.sym} 1800 2330 0 0 {name=lCw10_m lab=VSS}
C {capa.sym} 2000 2300 0 0 {name=Cw11 m=1 value=5f}
C {lab_pin.sym} 2000 2270 0 0 {name=lCw11_p lab=id_add}
C {lab_pin.sym} 2000 2330 0 0 {name=lCw11_m lab=VSS}
C {capa.sym} 2200 2300 0 0 {name=Cw12 m=1 value=5f}
C {lab_pin.sym} 2200 2270 0 0 {name=lCw12_p lab=i0_add}
C {lab_pin.sym} 2200 2330 0 0 {name=lCw12_m lab=VSS}
C {capa.sym} 2400 2300 0 0 {name=Cw13 m=1 value=5f}
C {lab_pin.sym} 2400 2270 0 0 {name=lCw13_p lab=pbd}
C {lab_pin.sym} 2400 2330 0 0 {name=lCw13_m lab=VSS}
C {capa.sym} 2600 2300 0 0 {name=Cw14 m=1 value=3f}
C {lab_pin.sym} 2600 2270 0 0 {name=lCw14_p lab=gr}
C {lab_pin.sym} 2600 2330 0 0 {name=lCw14_m lab=VSS}
