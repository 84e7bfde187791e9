v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_core} -2700 -1120 0 0 0.6 0.6 {}
T {C3, 5 units, 6.8 pF, 10x the M3 gate} -2400 -880 0 0 0.2 0.2 {}
T {C3 corner 5 MHz} -1810 -685 0 0 0.2 0.2 {}
T {C1, 4 units, 5.4 pF, 9x the M1 gate} -2400 -500 0 0 0.2 0.2 {}
T {C1 corner 4.5 MHz} -1810 -445 0 0 0.2 0.2 {}
T {3.5 mA, short L, low pin C
3 um fingers, less gate wiring} -1530 -840 0 0 0.2 0.2 {}
T {5.7 mA, gm 57 mS} -1460 -525 0 0 0.2 0.2 {}
T {2.2 mA, 150 um keeps its
saturation voltage low (DR16)} -1270 -615 0 0 0.2 0.2 {}
T {258 ohm, M2 current at ss_cold (DR1)} -1270 -960 0 0 0.2 0.2 {}
T {1 unit, 1.36 pF} -1105 -680 0 0 0.2 0.2 {}
T {710 k, corner 30x below C1} -1200 -405 0 0 0.2 0.2 {}
T {0.27 mA at the same density
long L keeps VGS under 0.55 V
at ss_cold (DR2)} -840 -500 0 0 0.2 0.2 {}
T {0.27 mA sink} -840 -285 0 0 0.2 0.2 {}
T {430 ohm degeneration} -840 -150 0 0 0.2 0.2 {}
T {1.35 pF phase lead, S11 at
the band edge (DR8, DR11)} -2110 -400 0 0 0.2 0.2 {}
T {113 ohm, match with the halved gm4} -2450 -345 0 0 0.2 0.2 {}
T {6 k, no DC, light diff load} -480 -450 0 0 0.2 0.2 {}
T {C3, 5 units, 6.8 pF, 10x the M3 gate} 2400 -880 0 1 0.2 0.2 {}
T {C3 corner 5 MHz} 1810 -685 0 1 0.2 0.2 {}
T {C1, 4 units, 5.4 pF, 9x the M1 gate} 2400 -500 0 1 0.2 0.2 {}
T {C1 corner 4.5 MHz} 1810 -445 0 1 0.2 0.2 {}
T {3.5 mA, short L, low pin C
3 um fingers, less gate wiring} 1530 -840 0 1 0.2 0.2 {}
T {5.7 mA, gm 57 mS} 1460 -525 0 1 0.2 0.2 {}
T {2.2 mA, 150 um keeps its
saturation voltage low (DR16)} 1270 -615 0 1 0.2 0.2 {}
T {258 ohm, M2 current at ss_cold (DR1)} 1270 -960 0 1 0.2 0.2 {}
T {1 unit, 1.36 pF} 1105 -680 0 1 0.2 0.2 {}
T {710 k, corner 30x below C1} 1200 -405 0 1 0.2 0.2 {}
T {0.27 mA at the same density
long L keeps VGS under 0.55 V
at ss_cold (DR2)} 840 -500 0 1 0.2 0.2 {}
T {0.27 mA sink} 840 -285 0 1 0.2 0.2 {}
T {430 ohm degeneration} 840 -150 0 1 0.2 0.2 {}
T {1.35 pF phase lead, S11 at
the band edge (DR8, DR11)} 2110 -400 0 1 0.2 0.2 {}
T {113 ohm, match with the halved gm4} 2450 -345 0 1 0.2 0.2 {}
T {6 k, no DC, light diff load} 480 -450 0 1 0.2 0.2 {}
T {0.5 pF, RC/2 x Ccm = 1.5 ns (DR5)} -250 -300 0 0 0.2 0.2 {}
T {weak inversion pair} -55 -770 0 0 0.2 0.2 {}
T {degeneration,
sets loop crossing} -170 -550 0 0 0.2 0.2 {}
T {2 uA tail} 80 -500 0 0 0.2 0.2 {}
T {mirror near M3 density} -60 -905 0 0 0.2 0.2 {}
T {6 units, 8.1 pF, dominant pole} 340 -780 0 0 0.2 0.2 {}
N -2700 -1000 -1540 -1000 {lab=vdd}
N -1540 -1000 -1280 -1000 {lab=vdd}
N -1280 -1000 -980 -1000 {lab=vdd}
N -980 -1000 -180 -1000 {lab=vdd}
N -180 -1000 180 -1000 {lab=vdd}
N 180 -1000 340 -1000 {lab=vdd}
N 340 -1000 455 -1000 {lab=vdd}
N 455 -1000 570 -1000 {lab=vdd}
N 570 -1000 685 -1000 {lab=vdd}
N 685 -1000 800 -1000 {lab=vdd}
N 800 -1000 915 -1000 {lab=vdd}
N 915 -1000 980 -1000 {lab=vdd}
N 980 -1000 1280 -1000 {lab=vdd}
N 1280 -1000 1540 -1000 {lab=vdd}
N 1540 -1000 1660 -1000 {lab=vdd}
N -2700 0 -1540 0 {lab=vss}
N -1540 0 -980 0 {lab=vss}
N -980 0 -260 0 {lab=vss}
N -260 0 0 0 {lab=vss}
N 0 0 980 0 {lab=vss}
N 980 0 1540 0 {lab=vss}
N 1540 0 1660 0 {lab=vss}
N -2700 -640 -2500 -640 {lab=inp}
N -2500 -820 -2500 -640 {lab=inp}
N -2500 -640 -2500 -580 {lab=inp}
N -2500 -580 -2500 -420 {lab=inp}
N -2500 -820 -2400 -820 {lab=inp}
N -2400 -820 -2280 -820 {lab=inp}
N -2280 -820 -2160 -820 {lab=inp}
N -2160 -820 -2040 -820 {lab=inp}
N -2040 -820 -1920 -820 {lab=inp}
N -2400 -760 -2280 -760 {lab=g3p}
N -2280 -760 -2160 -760 {lab=g3p}
N -2160 -760 -2040 -760 {lab=g3p}
N -2040 -760 -1920 -760 {lab=g3p}
N -1920 -760 -1700 -760 {lab=g3p}
N -1700 -760 -1620 -760 {lab=g3p}
N -1620 -760 -1580 -760 {lab=g3p}
N -2500 -580 -2400 -580 {lab=inp}
N -2400 -580 -2280 -580 {lab=inp}
N -2280 -580 -2160 -580 {lab=inp}
N -2160 -580 -2040 -580 {lab=inp}
N -2400 -520 -2280 -520 {lab=g1p}
N -2280 -520 -2160 -520 {lab=g1p}
N -2160 -520 -2040 -520 {lab=g1p}
N -2040 -520 -1700 -520 {lab=g1p}
N -1700 -520 -1620 -520 {lab=g1p}
N -1620 -520 -1580 -520 {lab=g1p}
N -2500 -420 -2340 -420 {lab=inp}
N -2340 -420 -2200 -420 {lab=inp}
N -2340 -360 -2200 -360 {lab=s4p}
N -2200 -360 -1200 -360 {lab=s4p}
N -1200 -360 -980 -360 {lab=s4p}
N -1540 -760 -1540 -790 {lab=vdd}
N -1540 -790 -1540 -1000 {lab=vdd}
N -1540 -730 -1540 -640 {lab=xp}
N -1540 -640 -1540 -550 {lab=xp}
N -1540 -520 -1540 -490 {lab=vss}
N -1540 -490 -1540 0 {lab=vss}
N -1540 -640 -1400 -640 {lab=xp}
N -1400 -640 -1280 -640 {lab=xp}
N -1320 -670 -1340 -670 {lab=vb2}
N -1280 -670 -1190 -670 {lab=vss}
N -1280 -860 -1280 -1000 {lab=vdd}
N -1280 -800 -1280 -750 {lab=sp}
N -1280 -750 -1280 -700 {lab=sp}
N -1280 -750 -1120 -750 {lab=sp}
N -1120 -750 -800 -750 {lab=sp}
N -800 -750 -600 -750 {lab=sp}
N -600 -750 -600 -470 {lab=sp}
N -600 -410 -600 -380 {lab=cm}
N -1120 -690 -1120 -480 {lab=g4p}
N -1120 -480 -1080 -480 {lab=g4p}
N -1080 -480 -1040 -480 {lab=g4p}
N -1040 -480 -1020 -480 {lab=g4p}
N -980 -510 -980 -1000 {lab=vdd}
N -980 -480 -890 -480 {lab=vss}
N -980 -450 -980 -360 {lab=s4p}
N -980 -360 -980 -310 {lab=s4p}
N -1020 -280 -1040 -280 {lab=vb5}
N -980 -280 -890 -280 {lab=vss}
N -980 -250 -980 -210 {lab=r5p}
N -980 -210 -980 -170 {lab=r5p}
N -980 -110 -980 0 {lab=vss}
N -180 -860 -180 -890 {lab=vdd}
N -180 -890 -180 -1000 {lab=vdd}
N 180 -860 180 -890 {lab=vdd}
N 180 -890 180 -1000 {lab=vdd}
N -140 -860 140 -860 {lab=om}
N -180 -830 -180 -800 {lab=om}
N -180 -800 -180 -750 {lab=om}
N -180 -800 -140 -800 {lab=om}
N -140 -800 -140 -860 {lab=om}
N 180 -830 180 -800 {lab=ota}
N 180 -800 180 -750 {lab=ota}
N 180 -800 240 -800 {lab=ota}
N 240 -800 340 -800 {lab=ota}
N 340 -800 455 -800 {lab=ota}
N 455 -800 570 -800 {lab=ota}
N 570 -800 685 -800 {lab=ota}
N 685 -800 800 -800 {lab=ota}
N 800 -800 915 -800 {lab=ota}
N 340 -860 340 -1000 {lab=vdd}
N 455 -860 455 -1000 {lab=vdd}
N 570 -860 570 -1000 {lab=vdd}
N 685 -860 685 -1000 {lab=vdd}
N 800 -860 800 -1000 {lab=vdd}
N 915 -860 915 -1000 {lab=vdd}
N -260 -720 -220 -720 {lab=cm}
N -180 -720 -90 -720 {lab=vss}
N 220 -720 240 -720 {lab=vcm}
N 180 -720 90 -720 {lab=vss}
N -180 -690 -180 -670 {lab=sa}
N -180 -670 -180 -650 {lab=sa}
N 180 -690 180 -670 {lab=sb}
N 180 -670 180 -650 {lab=sb}
N -180 -590 -180 -560 {lab=tail}
N -180 -560 0 -560 {lab=tail}
N 0 -560 180 -560 {lab=tail}
N 180 -560 180 -590 {lab=tail}
N 0 -520 0 -560 {lab=tail}
N 0 -490 0 -460 {lab=vss}
N 0 -460 0 0 {lab=vss}
N -40 -490 -60 -490 {lab=vbt}
N -600 -380 -380 -380 {lab=cm}
N -380 -380 -260 -380 {lab=cm}
N -260 -380 600 -380 {lab=cm}
N -260 -380 -260 -720 {lab=cm}
N -260 -320 -260 0 {lab=vss}
N 2700 -640 2500 -640 {lab=inn}
N 2500 -820 2500 -640 {lab=inn}
N 2500 -640 2500 -580 {lab=inn}
N 2500 -580 2500 -420 {lab=inn}
N 2500 -820 2400 -820 {lab=inn}
N 2400 -820 2280 -820 {lab=inn}
N 2280 -820 2160 -820 {lab=inn}
N 2160 -820 2040 -820 {lab=inn}
N 2040 -820 1920 -820 {lab=inn}
N 2400 -760 2280 -760 {lab=g3n}
N 2280 -760 2160 -760 {lab=g3n}
N 2160 -760 2040 -760 {lab=g3n}
N 2040 -760 1920 -760 {lab=g3n}
N 1920 -760 1700 -760 {lab=g3n}
N 1700 -760 1620 -760 {lab=g3n}
N 1620 -760 1580 -760 {lab=g3n}
N 2500 -580 2400 -580 {lab=inn}
N 2400 -580 2280 -580 {lab=inn}
N 2280 -580 2160 -580 {lab=inn}
N 2160 -580 2040 -580 {lab=inn}
N 2400 -520 2280 -520 {lab=g1n}
N 2280 -520 2160 -520 {lab=g1n}
N 2160 -520 2040 -520 {lab=g1n}
N 2040 -520 1700 -520 {lab=g1n}
N 1700 -520 1620 -520 {lab=g1n}
N 1620 -520 1580 -520 {lab=g1n}
N 2500 -420 2340 -420 {lab=inn}
N 2340 -420 2200 -420 {lab=inn}
N 2340 -360 2200 -360 {lab=s4n}
N 2200 -360 1200 -360 {lab=s4n}
N 1200 -360 980 -360 {lab=s4n}
N 1540 -760 1540 -790 {lab=vdd}
N 1540 -790 1540 -1000 {lab=vdd}
N 1540 -730 1540 -640 {lab=xn}
N 1540 -640 1540 -550 {lab=xn}
N 1540 -520 1540 -490 {lab=vss}
N 1540 -490 1540 0 {lab=vss}
N 1540 -640 1400 -640 {lab=xn}
N 1400 -640 1280 -640 {lab=xn}
N 1320 -670 1340 -670 {lab=vb2}
N 1280 -670 1190 -670 {lab=vss}
N 1280 -860 1280 -1000 {lab=vdd}
N 1280 -800 1280 -750 {lab=sn}
N 1280 -750 1280 -700 {lab=sn}
N 1280 -750 1120 -750 {lab=sn}
N 1120 -750 800 -750 {lab=sn}
N 800 -750 600 -750 {lab=sn}
N 600 -750 600 -470 {lab=sn}
N 600 -410 600 -380 {lab=cm}
N 1120 -690 1120 -480 {lab=g4n}
N 1120 -480 1080 -480 {lab=g4n}
N 1080 -480 1040 -480 {lab=g4n}
N 1040 -480 1020 -480 {lab=g4n}
N 980 -510 980 -1000 {lab=vdd}
N 980 -480 890 -480 {lab=vss}
N 980 -450 980 -360 {lab=s4n}
N 980 -360 980 -310 {lab=s4n}
N 1020 -280 1040 -280 {lab=vb5}
N 980 -280 890 -280 {lab=vss}
N 980 -250 980 -210 {lab=r5n}
N 980 -210 980 -170 {lab=r5n}
N 980 -110 980 0 {lab=vss}
C {iopin.sym} -2700 -1000 0 1 {name=p1 lab=vdd}
C {iopin.sym} -2700 0 0 1 {name=p2 lab=vss}
C {ipin.sym} -2700 -640 0 0 {name=p3 lab=inp}
C {ipin.sym} -2700 -520 0 0 {name=p4 lab=inn}
C {opin.sym} 2900 -560 0 0 {name=p5 lab=sp}
C {opin.sym} 2900 -520 0 0 {name=p6 lab=sn}
C {ipin.sym} -2700 -480 0 0 {name=p7 lab=vb1}
C {ipin.sym} -2700 -440 0 0 {name=p8 lab=vb2}
C {ipin.sym} -2700 -400 0 0 {name=p9 lab=vb4}
C {ipin.sym} -2700 -360 0 0 {name=p10 lab=vb5}
C {ipin.sym} -2700 -320 0 0 {name=p11 lab=vbt}
C {ipin.sym} -2700 -280 0 0 {name=p12 lab=vcm}
C {sg13g2_pr/cap_cmim.sym} -2400 -550 0 0 {name=C1P_1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2280 -550 0 0 {name=C1P_2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2160 -550 0 0 {name=C1P_3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2040 -550 0 0 {name=C1P_4 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -1700 -490 2 0 {name=R1P w=0.5u l=1.94u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -2400 -790 0 0 {name=C3P_1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2280 -790 0 0 {name=C3P_2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2160 -790 0 0 {name=C3P_3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -2040 -790 0 0 {name=C3P_4 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} -1920 -790 0 0 {name=C3P_5 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -1700 -730 2 0 {name=R3P w=0.5u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1560 -520 0 0 {name=M1P l=0.13u w=270u ng=135 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 -670 0 0 {name=M2P l=0.13u w=150u ng=75 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1560 -760 0 0 {name=M3P l=0.13u w=150u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -1280 -830 0 0 {name=RDP w=4u l=3.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} -600 -440 0 0 {name=RCP w=1u l=22.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -1120 -720 0 0 {name=C4P_1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -1080 -450 2 0 {name=R4P w=0.5u l=240u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -480 0 0 {name=M4P l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -2340 -390 2 0 {name=R2P w=2u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -2200 -390 0 0 {name=C2P model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 -280 0 0 {name=M5P l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} -980 -140 0 0 {name=R5P w=1u l=1.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2400 -550 0 1 {name=C1N_1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2280 -550 0 1 {name=C1N_2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2160 -550 0 1 {name=C1N_3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2040 -550 0 1 {name=C1N_4 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1700 -490 2 1 {name=R1N w=0.5u l=1.94u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2400 -790 0 1 {name=C3N_1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2280 -790 0 1 {name=C3N_2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2160 -790 0 1 {name=C3N_3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2040 -790 0 1 {name=C3N_4 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1920 -790 0 1 {name=C3N_5 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1700 -730 2 1 {name=R3N w=0.5u l=1.4u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -520 0 1 {name=M1N l=0.13u w=270u ng=135 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -670 0 1 {name=M2N l=0.13u w=150u ng=75 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -760 0 1 {name=M3N l=0.13u w=150u ng=50 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 1280 -830 0 1 {name=RDN w=4u l=3.7u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 600 -440 0 1 {name=RCN w=1u l=22.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 1120 -720 0 1 {name=C4N_1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1080 -450 2 1 {name=R4N w=0.5u l=240u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -480 0 1 {name=M4N l=0.5u w=30u ng=15 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 2340 -390 2 1 {name=R2N w=2u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 2200 -390 0 1 {name=C2N model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -280 0 1 {name=M5N l=0.5u w=40u ng=20 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 980 -140 0 1 {name=R5N w=1u l=1.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} -260 -350 0 0 {name=CCM model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -720 0 0 {name=MA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -720 0 1 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} -180 -620 0 0 {name=RSA w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 180 -620 0 1 {name=RSB w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -490 0 0 {name=MT l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -160 -860 0 1 {name=MPA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -860 0 0 {name=MPB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 340 -830 2 0 {name=CC_1 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 455 -830 2 0 {name=CC_2 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 570 -830 2 0 {name=CC_3 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 685 -830 2 0 {name=CC_4 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 800 -830 2 0 {name=CC_5 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 915 -830 2 0 {name=CC_6 model=cap_cmim w=30u l=30u m=1 spiceprefix=X}
C {lab_wire.sym} -1620 -760 0 0 {name=l1 lab=g3p}
C {lab_pin.sym} -1700 -700 0 1 {name=l2 lab=ota}
C {lab_wire.sym} -1620 -520 0 0 {name=l3 lab=g1p}
C {lab_pin.sym} -1700 -460 0 1 {name=l4 lab=vb1}
C {lab_wire.sym} -1400 -640 0 0 {name=l5 lab=xp}
C {lab_pin.sym} -1340 -670 0 0 {name=l6 lab=vb2}
C {lab_pin.sym} -1190 -670 0 1 {name=l7 lab=vss}
C {lab_wire.sym} -800 -750 0 0 {name=l8 lab=sp}
C {lab_wire.sym} -1040 -480 0 0 {name=l9 lab=g4p}
C {lab_pin.sym} -1080 -420 0 1 {name=l10 lab=vb4}
C {lab_pin.sym} -890 -480 0 1 {name=l11 lab=vss}
C {lab_wire.sym} -1200 -360 0 0 {name=l12 lab=s4p}
C {lab_pin.sym} -1040 -280 0 0 {name=l13 lab=vb5}
C {lab_pin.sym} -890 -280 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -980 -210 0 1 {name=l15 lab=r5p}
C {lab_wire.sym} 1620 -760 0 1 {name=l21 lab=g3n}
C {lab_pin.sym} 1700 -700 0 0 {name=l22 lab=ota}
C {lab_wire.sym} 1620 -520 0 1 {name=l23 lab=g1n}
C {lab_pin.sym} 1700 -460 0 0 {name=l24 lab=vb1}
C {lab_wire.sym} 1400 -640 0 1 {name=l25 lab=xn}
C {lab_pin.sym} 1340 -670 0 1 {name=l26 lab=vb2}
C {lab_pin.sym} 1190 -670 0 0 {name=l27 lab=vss}
C {lab_wire.sym} 800 -750 0 1 {name=l28 lab=sn}
C {lab_wire.sym} 1040 -480 0 1 {name=l29 lab=g4n}
C {lab_pin.sym} 1080 -420 0 0 {name=l30 lab=vb4}
C {lab_pin.sym} 890 -480 0 0 {name=l31 lab=vss}
C {lab_wire.sym} 1200 -360 0 1 {name=l32 lab=s4n}
C {lab_pin.sym} 1040 -280 0 1 {name=l33 lab=vb5}
C {lab_pin.sym} 890 -280 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 980 -210 0 0 {name=l35 lab=r5n}
C {lab_pin.sym} 2700 -640 0 1 {name=l36 lab=inn}
C {lab_pin.sym} 1660 -1000 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1660 0 0 1 {name=l38 lab=vss}
C {lab_wire.sym} -140 -800 0 0 {name=l41 lab=om}
C {lab_wire.sym} 240 -800 0 0 {name=l42 lab=ota}
C {lab_pin.sym} -180 -670 0 0 {name=l43 lab=sa}
C {lab_pin.sym} 180 -670 0 1 {name=l44 lab=sb}
C {lab_wire.sym} 0 -560 0 0 {name=l45 lab=tail}
C {lab_pin.sym} -60 -490 0 0 {name=l46 lab=vbt}
C {lab_pin.sym} 240 -720 0 1 {name=l47 lab=vcm}
C {lab_pin.sym} -90 -720 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 90 -720 0 0 {name=l49 lab=vss}
C {lab_wire.sym} -380 -380 0 0 {name=l50 lab=cm}
