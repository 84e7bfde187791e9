v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=iref}
C {opin.sym} -400 -510 0 0 {name=p4 lab=vb1}
C {opin.sym} -400 -480 0 0 {name=p5 lab=vb2}
C {opin.sym} -400 -450 0 0 {name=p6 lab=vb4}
C {opin.sym} -400 -420 0 0 {name=p7 lab=vb5}
C {opin.sym} -400 -390 0 0 {name=p8 lab=vbt}
C {opin.sym} -400 -360 0 0 {name=p9 lab=vcm}
C {opin.sym} -400 -330 0 0 {name=p10 lab=vbf}
C {opin.sym} -400 -300 0 0 {name=p11 lab=vbs}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MN0 l=2u w=50u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l1 lab=iref}
C {lab_pin.sym} 180 200 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 220 230 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=l4 lab=vss}
T {iref diode, 50x OTA tail} 140 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=MN1 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l5 lab=vp}
C {lab_pin.sym} 480 200 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 520 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l8 lab=vss}
T {50 uA} 440 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MP0 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l10 lab=vp}
C {lab_pin.sym} 820 230 0 1 {name=l11 lab=vp}
C {lab_pin.sym} 820 200 0 1 {name=l12 lab=vdd}
T {12.5 uA a finger} 740 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rhigh.sym} 1100 200 0 0 {name=RT w=0.5u l=17u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 170 0 0 {name=l13 lab=iref}
C {lab_pin.sym} 1100 230 0 0 {name=l14 lab=vbt}
T {filter} 1040 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPCM l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1380 200 0 0 {name=l16 lab=vp}
C {lab_pin.sym} 1420 230 0 1 {name=l17 lab=vcm}
C {lab_pin.sym} 1420 200 0 1 {name=l18 lab=vdd}
T {100 uA} 1340 250 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1700 200 0 0 {name=RCM w=1u l=22.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 170 0 0 {name=l19 lab=vcm}
C {lab_pin.sym} 1700 230 0 0 {name=l20 lab=vss}
T {6 k, 0.6 V (DR3)} 1640 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=MP1 l=0.5u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1980 200 0 0 {name=l22 lab=vp}
C {lab_pin.sym} 2020 230 0 1 {name=l23 lab=vb1}
C {lab_pin.sym} 2020 200 0 1 {name=l24 lab=vdd}
T {87.5 uA nominal} 1940 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 200 0 0 {name=M2R1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 170 0 1 {name=l25 lab=vb1}
C {lab_pin.sym} 2280 200 0 0 {name=l26 lab=vb2}
C {lab_pin.sym} 2320 230 0 1 {name=l27 lab=x1}
C {lab_pin.sym} 2320 200 0 1 {name=l28 lab=vss}
T {M2 density, sets x} 2240 250 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=M1R l=0.13u w=4.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l29 lab=x1}
C {lab_pin.sym} 180 500 0 0 {name=l30 lab=vb1}
C {lab_pin.sym} 220 530 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 500 0 1 {name=l32 lab=vss}
T {M1 replica, 1/52} 140 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 500 0 0 {name=MP2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 470 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 480 500 0 0 {name=l34 lab=vp}
C {lab_pin.sym} 520 530 0 1 {name=l35 lab=vb2}
C {lab_pin.sym} 520 500 0 1 {name=l36 lab=vdd}
T {50 uA} 440 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=M2R l=0.13u w=2.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 470 0 1 {name=l37 lab=vb2}
C {lab_pin.sym} 780 500 0 0 {name=l38 lab=vb2}
C {lab_pin.sym} 820 530 0 1 {name=l39 lab=x2}
C {lab_pin.sym} 820 500 0 1 {name=l40 lab=vss}
T {M2 replica, 1/44} 740 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 500 0 0 {name=MX1 l=0.13u w=1.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 470 0 1 {name=l41 lab=x2}
C {lab_pin.sym} 1080 500 0 0 {name=l42 lab=vb2}
C {lab_pin.sym} 1120 530 0 1 {name=l100 lab=xa}
C {lab_pin.sym} 1120 500 0 1 {name=l101 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1400 0 0 {name=MX2 l=0.13u w=1.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 1370 0 1 {name=l102 lab=xa}
C {lab_pin.sym} 1080 1400 0 0 {name=l103 lab=vb2}
C {lab_pin.sym} 1120 1430 0 1 {name=l104 lab=xb}
C {lab_pin.sym} 1120 1400 0 1 {name=l105 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=MX3 l=0.13u w=1.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 1370 0 1 {name=l106 lab=xb}
C {lab_pin.sym} 1380 1400 0 0 {name=l107 lab=vb2}
C {lab_pin.sym} 1420 1430 0 1 {name=l108 lab=xc}
C {lab_pin.sym} 1420 1400 0 1 {name=l109 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1400 0 0 {name=MX4 l=0.13u w=1.4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 1370 0 1 {name=l110 lab=xc}
C {lab_pin.sym} 1680 1400 0 0 {name=l111 lab=vb2}
C {lab_pin.sym} 1720 1430 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1720 1400 0 1 {name=l113 lab=vss}
T {triode stack, x tracks M2's overdrive} 1040 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 500 0 0 {name=MP4 l=0.5u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 470 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1380 500 0 0 {name=l44 lab=vp}
C {lab_pin.sym} 1420 530 0 1 {name=l45 lab=vb4}
C {lab_pin.sym} 1420 500 0 1 {name=l46 lab=vdd}
T {37.5 uA} 1340 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 500 0 0 {name=M4R l=0.5u w=4.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 470 0 1 {name=l47 lab=vb4}
C {lab_pin.sym} 1680 500 0 0 {name=l48 lab=vb4}
C {lab_pin.sym} 1720 530 0 1 {name=l49 lab=s4}
C {lab_pin.sym} 1720 500 0 1 {name=l50 lab=vss}
T {M4 replica, 1/13.3} 1640 550 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2000 500 0 0 {name=RS4 w=0.5u l=24.3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 470 0 0 {name=l51 lab=s4}
C {lab_pin.sym} 2000 530 0 0 {name=l52 lab=vss}
T {s4 at 0.47 V, 0.4 V at ss_cold (DR2)} 1940 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 500 0 0 {name=MP5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 470 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2280 500 0 0 {name=l54 lab=vp}
C {lab_pin.sym} 2320 530 0 1 {name=l55 lab=vb5}
C {lab_pin.sym} 2320 500 0 1 {name=l56 lab=vdd}
T {12.5 uA} 2240 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 800 0 0 {name=M5R l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=l57 lab=vb5}
C {lab_pin.sym} 180 800 0 0 {name=l58 lab=vb5}
C {lab_pin.sym} 220 830 0 1 {name=l59 lab=r5}
C {lab_pin.sym} 220 800 0 1 {name=l60 lab=vss}
T {M5 replica, 1/40} 140 850 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 500 800 0 0 {name=R5R w=0.5u l=16.5u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 770 0 0 {name=l61 lab=r5}
C {lab_pin.sym} 500 830 0 0 {name=l62 lab=vss}
T {40x R5} 440 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPF l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 770 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 780 800 0 0 {name=l64 lab=vp}
C {lab_pin.sym} 820 830 0 1 {name=l65 lab=vbf}
C {lab_pin.sym} 820 800 0 1 {name=l66 lab=vdd}
T {25 uA} 740 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=MF l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 770 0 1 {name=l67 lab=vbf}
C {lab_pin.sym} 1080 800 0 0 {name=l68 lab=vbf}
C {lab_pin.sym} 1120 830 0 1 {name=l114 lab=t}
C {lab_pin.sym} 1120 800 0 1 {name=l115 lab=t}
T {M6 replica diode} 1040 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1400 0 0 {name=MW l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1370 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 1980 1400 0 0 {name=l117 lab=vbs}
C {lab_pin.sym} 2020 1430 0 1 {name=l118 lab=t}
C {lab_pin.sym} 2020 1400 0 1 {name=l119 lab=t}
T {t = vbs less a weak VGS} 1940 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 1400 0 0 {name=MK l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 1 {name=l120 lab=t}
C {lab_pin.sym} 2280 1400 0 0 {name=l121 lab=iref}
C {lab_pin.sym} 2320 1430 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2320 1400 0 1 {name=l123 lab=vss}
T {50 uA sink} 2240 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/isolbox.sym} 200 1400 0 0 {name=DT model=isolbox l=8u w=10u spiceprefix=X}
C {lab_pin.sym} 200 1340 0 0 {name=l124 lab=t}
C {lab_pin.sym} 200 1400 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 200 1460 0 0 {name=l126 lab=vss}
T {encloses MF and MW} 140 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 800 0 0 {name=MPS l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1380 800 0 0 {name=l70 lab=vp}
C {lab_pin.sym} 1420 830 0 1 {name=l71 lab=vbs}
C {lab_pin.sym} 1420 800 0 1 {name=l72 lab=vdd}
T {75 uA} 1340 850 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1400 0 0 {name=MC l=0.13u w=5.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l127 lab=vbs}
C {lab_pin.sym} 480 1400 0 0 {name=l128 lab=vbf}
C {lab_pin.sym} 520 1430 0 1 {name=l129 lab=sn}
C {lab_pin.sym} 520 1400 0 1 {name=l130 lab=sn}
T {M6 replica over M7 replica} 440 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/isolbox.sym} 800 1400 0 0 {name=DC model=isolbox l=4u w=8u spiceprefix=X}
C {lab_pin.sym} 800 1340 0 0 {name=l131 lab=sn}
C {lab_pin.sym} 800 1400 0 0 {name=l132 lab=vdd}
C {lab_pin.sym} 800 1460 0 0 {name=l133 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 800 0 0 {name=MNS l=0.13u w=1.375u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 770 0 1 {name=l73 lab=sn}
C {lab_pin.sym} 1680 800 0 0 {name=l74 lab=vbs}
C {lab_pin.sym} 1720 830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1720 800 0 1 {name=l76 lab=vss}
T {one M7 finger} 1640 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2000 800 0 0 {name=CD1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l77 lab=vb1}
C {lab_pin.sym} 2000 830 0 0 {name=l78 lab=vss}
T {2 pF decoupling} 1940 850 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2300 800 0 0 {name=CD2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 2300 770 0 0 {name=l79 lab=vb2}
C {lab_pin.sym} 2300 830 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 200 1100 0 0 {name=CD3 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 200 1070 0 0 {name=l81 lab=vb4}
C {lab_pin.sym} 200 1130 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 1100 0 0 {name=CD4 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 500 1070 0 0 {name=l83 lab=vb5}
C {lab_pin.sym} 500 1130 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 1100 0 0 {name=CD5 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 800 1070 0 0 {name=l85 lab=vbt}
C {lab_pin.sym} 800 1130 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 1100 0 0 {name=CD6 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 1070 0 0 {name=l87 lab=vcm}
C {lab_pin.sym} 1100 1130 0 0 {name=l88 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 1100 0 0 {name=CD7 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1070 0 0 {name=l89 lab=vbf}
C {lab_pin.sym} 1400 1130 0 0 {name=l90 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 1100 0 0 {name=CD8 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l91 lab=vbs}
C {lab_pin.sym} 1700 1130 0 0 {name=l92 lab=vss}
