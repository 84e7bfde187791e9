v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -480 0 0 {name=p5 lab=sp}
C {opin.sym} -400 -450 0 0 {name=p6 lab=sn}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=vb1}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=vb2}
C {ipin.sym} -400 -360 0 0 {name=p9 lab=vb4}
C {ipin.sym} -400 -330 0 0 {name=p10 lab=vb5}
C {ipin.sym} -400 -300 0 0 {name=p11 lab=vbt}
C {ipin.sym} -400 -270 0 0 {name=p12 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 200 200 0 0 {name=C1P_1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l1_C1P1 lab=inp}
C {lab_pin.sym} 200 230 0 0 {name=l2_C1P1 lab=g1p}
C {sg13g2_pr/cap_cmim.sym} 260 200 0 0 {name=C1P_2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 260 170 0 0 {name=l1_C1P2 lab=inp}
C {lab_pin.sym} 260 230 0 0 {name=l2_C1P2 lab=g1p}
C {sg13g2_pr/cap_cmim.sym} 320 200 0 0 {name=C1P_3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l1_C1P3 lab=inp}
C {lab_pin.sym} 320 230 0 0 {name=l2_C1P3 lab=g1p}
C {sg13g2_pr/cap_cmim.sym} 380 200 0 0 {name=C1P_4 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l1_C1P4 lab=inp}
C {lab_pin.sym} 380 230 0 0 {name=l2_C1P4 lab=g1p}
T {4 units, 5.4 pF, 9x M1 gate} 140 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 500 200 0 0 {name=R1P w=0.5u l=1.94u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 170 0 0 {name=l3 lab=vb1}
C {lab_pin.sym} 500 230 0 0 {name=l4 lab=g1p}
T {C1 corner 4.5 MHz} 440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 800 200 0 0 {name=C3P_1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l5_C3P1 lab=inp}
C {lab_pin.sym} 800 230 0 0 {name=l6_C3P1 lab=g3p}
C {sg13g2_pr/cap_cmim.sym} 860 200 0 0 {name=C3P_2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 860 170 0 0 {name=l5_C3P2 lab=inp}
C {lab_pin.sym} 860 230 0 0 {name=l6_C3P2 lab=g3p}
C {sg13g2_pr/cap_cmim.sym} 920 200 0 0 {name=C3P_3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l5_C3P3 lab=inp}
C {lab_pin.sym} 920 230 0 0 {name=l6_C3P3 lab=g3p}
C {sg13g2_pr/cap_cmim.sym} 980 200 0 0 {name=C3P_4 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l5_C3P4 lab=inp}
C {lab_pin.sym} 980 230 0 0 {name=l6_C3P4 lab=g3p}
C {sg13g2_pr/cap_cmim.sym} 1040 200 0 0 {name=C3P_5 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 170 0 0 {name=l5_C3P5 lab=inp}
C {lab_pin.sym} 1040 230 0 0 {name=l6_C3P5 lab=g3p}
T {5 units, 6.8 pF, 10x M3 gate} 740 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1100 200 0 0 {name=R3P w=0.5u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 170 0 0 {name=l7 lab=ota}
C {lab_pin.sym} 1100 230 0 0 {name=l8 lab=g3p}
T {C3 corner 5 MHz} 1040 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M1P l=0.13u w=270u ng=135 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l9 lab=xp}
C {lab_pin.sym} 1380 200 0 0 {name=l10 lab=g1p}
C {lab_pin.sym} 1420 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=l12 lab=vss}
T {5.7 mA, gm 57 mS} 1340 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 200 0 0 {name=M2P l=0.13u w=100u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 170 0 1 {name=l13 lab=sp}
C {lab_pin.sym} 1680 200 0 0 {name=l14 lab=vb2}
C {lab_pin.sym} 1720 230 0 1 {name=l15 lab=xp}
C {lab_pin.sym} 1720 200 0 1 {name=l16 lab=vss}
T {2.2 mA, x near 0.27 V} 1640 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M3P l=0.13u w=150u ng=75 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l18 lab=g3p}
C {lab_pin.sym} 2020 230 0 1 {name=l19 lab=xp}
C {lab_pin.sym} 2020 200 0 1 {name=l20 lab=vdd}
T {3.5 mA, short L for pin C} 1940 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 200 0 0 {name=RDP w=4u l=3.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2300 230 0 0 {name=l22 lab=sp}
T {258 ohm, M2 current at ss_cold (DR1)} 2240 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 200 500 0 0 {name=RCP w=1u l=22.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 470 0 0 {name=l23 lab=sp}
C {lab_pin.sym} 200 530 0 0 {name=l24 lab=cm}
T {6 k, no DC, light diff load} 140 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 500 500 0 0 {name=C4P_1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 500 470 0 0 {name=l25_C4P1 lab=sp}
C {lab_pin.sym} 500 530 0 0 {name=l26_C4P1 lab=g4p}
T {1 unit, 1.36 pF} 440 550 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 800 500 0 0 {name=R4P w=0.5u l=240u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 470 0 0 {name=l27 lab=vb4}
C {lab_pin.sym} 800 530 0 0 {name=l28 lab=g4p}
T {710 k, corner 30x below C1} 740 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=M4P l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1080 500 0 0 {name=l30 lab=g4p}
C {lab_pin.sym} 1120 530 0 1 {name=l31 lab=s4p}
C {lab_pin.sym} 1120 500 0 1 {name=l32 lab=vss}
T {0.27 mA at the same density, VGS under 0.55 V at ss_cold (DR2)} 1040 550 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1400 500 0 0 {name=R2P w=2u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 470 0 0 {name=l33 lab=s4p}
C {lab_pin.sym} 1400 530 0 0 {name=l34 lab=inp}
T {113 ohm, match with the halved gm4} 1340 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1700 500 0 0 {name=C2P model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 470 0 0 {name=l35 lab=inp}
C {lab_pin.sym} 1700 530 0 0 {name=l36 lab=s4p}
T {0.86 pF lead, S11 at ss_hot} 1640 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=M5P l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 470 0 1 {name=l37 lab=s4p}
C {lab_pin.sym} 1980 500 0 0 {name=l38 lab=vb5}
C {lab_pin.sym} 2020 530 0 1 {name=l39 lab=r5p}
C {lab_pin.sym} 2020 500 0 1 {name=l40 lab=vss}
T {0.27 mA sink} 1940 550 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2300 500 0 0 {name=R5P w=1u l=1.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 470 0 0 {name=l41 lab=r5p}
C {lab_pin.sym} 2300 530 0 0 {name=l42 lab=vss}
T {430 ohm degeneration} 2240 550 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 200 800 0 0 {name=C1N_1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 200 770 0 0 {name=l43_C1N1 lab=inn}
C {lab_pin.sym} 200 830 0 0 {name=l44_C1N1 lab=g1n}
C {sg13g2_pr/cap_cmim.sym} 260 800 0 0 {name=C1N_2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 260 770 0 0 {name=l43_C1N2 lab=inn}
C {lab_pin.sym} 260 830 0 0 {name=l44_C1N2 lab=g1n}
C {sg13g2_pr/cap_cmim.sym} 320 800 0 0 {name=C1N_3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l43_C1N3 lab=inn}
C {lab_pin.sym} 320 830 0 0 {name=l44_C1N3 lab=g1n}
C {sg13g2_pr/cap_cmim.sym} 380 800 0 0 {name=C1N_4 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 380 770 0 0 {name=l43_C1N4 lab=inn}
C {lab_pin.sym} 380 830 0 0 {name=l44_C1N4 lab=g1n}
C {sg13g2_pr/rhigh.sym} 500 800 0 0 {name=R1N w=0.5u l=1.94u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 770 0 0 {name=l45 lab=vb1}
C {lab_pin.sym} 500 830 0 0 {name=l46 lab=g1n}
C {sg13g2_pr/cap_cmim.sym} 800 800 0 0 {name=C3N_1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 800 770 0 0 {name=l47_C3N1 lab=inn}
C {lab_pin.sym} 800 830 0 0 {name=l48_C3N1 lab=g3n}
C {sg13g2_pr/cap_cmim.sym} 860 800 0 0 {name=C3N_2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 860 770 0 0 {name=l47_C3N2 lab=inn}
C {lab_pin.sym} 860 830 0 0 {name=l48_C3N2 lab=g3n}
C {sg13g2_pr/cap_cmim.sym} 920 800 0 0 {name=C3N_3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l47_C3N3 lab=inn}
C {lab_pin.sym} 920 830 0 0 {name=l48_C3N3 lab=g3n}
C {sg13g2_pr/cap_cmim.sym} 980 800 0 0 {name=C3N_4 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 980 770 0 0 {name=l47_C3N4 lab=inn}
C {lab_pin.sym} 980 830 0 0 {name=l48_C3N4 lab=g3n}
C {sg13g2_pr/cap_cmim.sym} 1040 800 0 0 {name=C3N_5 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 770 0 0 {name=l47_C3N5 lab=inn}
C {lab_pin.sym} 1040 830 0 0 {name=l48_C3N5 lab=g3n}
C {sg13g2_pr/rhigh.sym} 1100 800 0 0 {name=R3N w=0.5u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 770 0 0 {name=l49 lab=ota}
C {lab_pin.sym} 1100 830 0 0 {name=l50 lab=g3n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=M1N l=0.13u w=270u ng=135 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l51 lab=xn}
C {lab_pin.sym} 1380 800 0 0 {name=l52 lab=g1n}
C {lab_pin.sym} 1420 830 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 800 0 0 {name=M2N l=0.13u w=100u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l55 lab=sn}
C {lab_pin.sym} 1680 800 0 0 {name=l56 lab=vb2}
C {lab_pin.sym} 1720 830 0 1 {name=l57 lab=xn}
C {lab_pin.sym} 1720 800 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 800 0 0 {name=M3N l=0.13u w=150u ng=75 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1980 800 0 0 {name=l60 lab=g3n}
C {lab_pin.sym} 2020 830 0 1 {name=l61 lab=xn}
C {lab_pin.sym} 2020 800 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/rppd.sym} 2300 800 0 0 {name=RDN w=4u l=3.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 770 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 2300 830 0 0 {name=l64 lab=sn}
C {sg13g2_pr/rppd.sym} 200 1100 0 0 {name=RCN w=1u l=22.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1070 0 0 {name=l65 lab=sn}
C {lab_pin.sym} 200 1130 0 0 {name=l66 lab=cm}
C {sg13g2_pr/cap_cmim.sym} 500 1100 0 0 {name=C4N_1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l67_C4N1 lab=sn}
C {lab_pin.sym} 500 1130 0 0 {name=l68_C4N1 lab=g4n}
C {sg13g2_pr/rhigh.sym} 800 1100 0 0 {name=R4N w=0.5u l=240u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 1070 0 0 {name=l69 lab=vb4}
C {lab_pin.sym} 800 1130 0 0 {name=l70 lab=g4n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1100 0 0 {name=M4N l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1070 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 1080 1100 0 0 {name=l72 lab=g4n}
C {lab_pin.sym} 1120 1130 0 1 {name=l73 lab=s4n}
C {lab_pin.sym} 1120 1100 0 1 {name=l74 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 1100 0 0 {name=R2N w=2u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1070 0 0 {name=l75 lab=s4n}
C {lab_pin.sym} 1400 1130 0 0 {name=l76 lab=inn}
C {sg13g2_pr/cap_cmim.sym} 1700 1100 0 0 {name=C2N model=cap_cmim w=24u l=24u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l77 lab=inn}
C {lab_pin.sym} 1700 1130 0 0 {name=l78 lab=s4n}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1100 0 0 {name=M5N l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1070 0 1 {name=l79 lab=s4n}
C {lab_pin.sym} 1980 1100 0 0 {name=l80 lab=vb5}
C {lab_pin.sym} 2020 1130 0 1 {name=l81 lab=r5n}
C {lab_pin.sym} 2020 1100 0 1 {name=l82 lab=vss}
C {sg13g2_pr/rppd.sym} 2300 1100 0 0 {name=R5N w=1u l=1.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 1070 0 0 {name=l83 lab=r5n}
C {lab_pin.sym} 2300 1130 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1400 0 0 {name=CCM model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1370 0 0 {name=l85 lab=cm}
C {lab_pin.sym} 200 1430 0 0 {name=l86 lab=vss}
T {0.5 pF, RC/2 x Ccm 1.5 ns (DR5)} 140 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l87 lab=om}
C {lab_pin.sym} 480 1400 0 0 {name=l88 lab=cm}
C {lab_pin.sym} 520 1430 0 1 {name=l89 lab=sa}
C {lab_pin.sym} 520 1400 0 1 {name=l90 lab=vss}
T {weak inversion pair} 440 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l91 lab=ota}
C {lab_pin.sym} 780 1400 0 0 {name=l92 lab=vcm}
C {lab_pin.sym} 820 1430 0 1 {name=l93 lab=sb}
C {lab_pin.sym} 820 1400 0 1 {name=l94 lab=vss}
C {sg13g2_pr/rhigh.sym} 1100 1400 0 0 {name=RSA w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 1370 0 0 {name=l95 lab=sa}
C {lab_pin.sym} 1100 1430 0 0 {name=l96 lab=tail}
T {degeneration, sets loop crossing} 1040 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1400 1400 0 0 {name=RSB w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1370 0 0 {name=l97 lab=sb}
C {lab_pin.sym} 1400 1430 0 0 {name=l98 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1400 0 0 {name=MT l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 1 {name=l99 lab=tail}
C {lab_pin.sym} 1680 1400 0 0 {name=l100 lab=vbt}
C {lab_pin.sym} 1720 1430 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1720 1400 0 1 {name=l102 lab=vss}
T {2 uA tail} 1640 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1400 0 0 {name=MPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1980 1400 0 0 {name=l104 lab=om}
C {lab_pin.sym} 2020 1430 0 1 {name=l105 lab=om}
C {lab_pin.sym} 2020 1400 0 1 {name=l106 lab=vdd}
T {mirror near M3 density} 1940 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1400 0 0 {name=MPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 2280 1400 0 0 {name=l108 lab=om}
C {lab_pin.sym} 2320 1430 0 1 {name=l109 lab=ota}
C {lab_pin.sym} 2320 1400 0 1 {name=l110 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 200 1700 0 0 {name=CC_1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1670 0 0 {name=l111_CC1 lab=ota}
C {lab_pin.sym} 200 1730 0 0 {name=l112_CC1 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 260 1700 0 0 {name=CC_2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1670 0 0 {name=l111_CC2 lab=ota}
C {lab_pin.sym} 260 1730 0 0 {name=l112_CC2 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 320 1700 0 0 {name=CC_3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 320 1670 0 0 {name=l111_CC3 lab=ota}
C {lab_pin.sym} 320 1730 0 0 {name=l112_CC3 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 380 1700 0 0 {name=CC_4 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 380 1670 0 0 {name=l111_CC4 lab=ota}
C {lab_pin.sym} 380 1730 0 0 {name=l112_CC4 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 440 1700 0 0 {name=CC_5 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 440 1670 0 0 {name=l111_CC5 lab=ota}
C {lab_pin.sym} 440 1730 0 0 {name=l112_CC5 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 500 1700 0 0 {name=CC_6 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1670 0 0 {name=l111_CC6 lab=ota}
C {lab_pin.sym} 500 1730 0 0 {name=l112_CC6 lab=vdd}
T {6 units, 8.1 pF, dominant pole} 140 1750 0 0 0.15 0.15 {}
