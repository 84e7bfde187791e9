v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -500 0 0 {name=p1 lab=vss}
C {ipin.sym} 40 -470 0 0 {name=p2 lab=in}
C {opin.sym} 40 -440 0 0 {name=p3 lab=out}
C {ipin.sym} 40 -410 0 0 {name=p4 lab=sel0}
C {ipin.sym} 40 -380 0 0 {name=p5 lab=sel1}
C {ipin.sym} 40 -350 0 0 {name=p6 lab=sel2}
C {ipin.sym} 40 -320 0 0 {name=p7 lab=sel3}
C {ipin.sym} 40 -290 0 0 {name=p8 lab=sel4}
T {coupling} 200 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 -460 0 0 {name=CL model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -490 0 1 {name=l1 lab=in}
C {lab_pin.sym} 240 -430 0 1 {name=l2 lab=t0}
T {8 pF, corner near 20 MHz
with the 1 k string} 270 -480 0 0 0.2 0.2 {}
T {divider string, 1 k in all} 600 -560 0 0 0.3 0.3 {}
T {250 ohm units, so the tap ratios hold over process and temperature} 600 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 640 -400 0 0 {name=RA1 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -430 0 1 {name=l3 lab=t0}
C {lab_pin.sym} 640 -370 0 1 {name=l4 lab=n1}
C {sg13g2_pr/rppd.sym} 840 -400 0 0 {name=RA2 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -430 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 840 -370 0 1 {name=l6 lab=t1}
C {sg13g2_pr/rppd.sym} 1040 -400 0 0 {name=RB w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -430 0 1 {name=l7 lab=t1}
C {lab_pin.sym} 1040 -370 0 1 {name=l8 lab=t2}
C {sg13g2_pr/rppd.sym} 1240 -400 0 0 {name=RC1 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -430 0 1 {name=l9 lab=t2}
C {lab_pin.sym} 1240 -370 0 1 {name=l10 lab=t3}
C {sg13g2_pr/rppd.sym} 1440 -400 0 0 {name=RC2 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1440 -430 0 1 {name=l11 lab=t2}
C {lab_pin.sym} 1440 -370 0 1 {name=l12 lab=t3}
C {sg13g2_pr/rppd.sym} 1640 -400 0 0 {name=RD1 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1640 -430 0 1 {name=l13 lab=t3}
C {lab_pin.sym} 1640 -370 0 1 {name=l14 lab=t4}
C {sg13g2_pr/rppd.sym} 1840 -400 0 0 {name=RD2 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 -430 0 1 {name=l15 lab=t3}
C {lab_pin.sym} 1840 -370 0 1 {name=l16 lab=t4}
C {sg13g2_pr/rppd.sym} 2040 -400 0 0 {name=RD3 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2040 -430 0 1 {name=l17 lab=t3}
C {lab_pin.sym} 2040 -370 0 1 {name=l18 lab=t4}
C {sg13g2_pr/rppd.sym} 2240 -400 0 0 {name=RD4 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -430 0 1 {name=l19 lab=t3}
C {lab_pin.sym} 2240 -370 0 1 {name=l20 lab=t4}
C {sg13g2_pr/rppd.sym} 2440 -400 0 0 {name=RE1 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2440 -430 0 1 {name=l21 lab=t4}
C {lab_pin.sym} 2440 -370 0 1 {name=l22 lab=vss}
C {sg13g2_pr/rppd.sym} 2640 -400 0 0 {name=RE2 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2640 -430 0 1 {name=l23 lab=t4}
C {lab_pin.sym} 2640 -370 0 1 {name=l24 lab=vss}
C {sg13g2_pr/rppd.sym} 2840 -400 0 0 {name=RE3 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2840 -430 0 1 {name=l25 lab=t4}
C {lab_pin.sym} 2840 -370 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 3040 -400 0 0 {name=RE4 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3040 -430 0 1 {name=l27 lab=t4}
C {lab_pin.sym} 3040 -370 0 1 {name=l28 lab=vss}
T {compensation} 600 -260 0 0 0.3 0.3 {}
T {Same ratio as the string. Keep them small, because a selected tap with
caps near the 80 fF on out becomes a capacitive divider with it and the
low settings then roll off more than sel0 at ss_hot.} 600 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 -160 0 0 {name=CA model=cap_cmim w=2.0u l=2.0u m=1 spiceprefix=X}
C {lab_pin.sym} 640 -190 0 1 {name=l29 lab=t0}
C {lab_pin.sym} 640 -130 0 1 {name=l30 lab=t1}
T {6.3 fF, tau 3 ps} 670 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -160 0 0 {name=CB model=cap_cmim w=2.85u l=2.85u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -190 0 1 {name=l31 lab=t1}
C {lab_pin.sym} 1040 -130 0 1 {name=l32 lab=t2}
T {12.6 fF} 1070 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1440 -160 0 0 {name=CC model=cap_cmim w=4.05u l=4.05u m=1 spiceprefix=X}
C {lab_pin.sym} 1440 -190 0 1 {name=l33 lab=t2}
C {lab_pin.sym} 1440 -130 0 1 {name=l34 lab=t3}
T {25 fF} 1470 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1840 -160 0 0 {name=CD model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 1840 -190 0 1 {name=l35 lab=t3}
C {lab_pin.sym} 1840 -130 0 1 {name=l36 lab=t4}
T {50 fF} 1870 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 -160 0 0 {name=CE model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 -190 0 1 {name=l37 lab=t4}
C {lab_pin.sym} 2240 -130 0 1 {name=l38 lab=vss}
T {50 fF} 2270 -180 0 0 0.2 0.2 {}
T {tap switches, gates at 0 or vdd} 600 -20 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 100 0 0 {name=M0 l=0.13u w=4.65u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 70 0 1 {name=l39 lab=out}
C {lab_pin.sym} 620 100 0 0 {name=l40 lab=sel0}
C {lab_pin.sym} 660 130 0 1 {name=l41 lab=t0}
C {lab_pin.sym} 660 100 0 1 {name=l42 lab=vss}
T {widest, though more width costs
gain, as its junctions on t0 and
out outweigh the lower resistance} 680 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 100 0 0 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 70 0 1 {name=l43 lab=out}
C {lab_pin.sym} 1020 100 0 0 {name=l44 lab=sel1}
C {lab_pin.sym} 1060 130 0 1 {name=l45 lab=t1}
C {lab_pin.sym} 1060 100 0 1 {name=l46 lab=vss}
T {sets the tap 1 pole} 1080 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 100 0 0 {name=M2 l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 70 0 1 {name=l47 lab=out}
C {lab_pin.sym} 1420 100 0 0 {name=l48 lab=sel2}
C {lab_pin.sym} 1460 130 0 1 {name=l49 lab=t2}
C {lab_pin.sym} 1460 100 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 100 0 0 {name=M3 l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1860 70 0 1 {name=l51 lab=out}
C {lab_pin.sym} 1820 100 0 0 {name=l52 lab=sel3}
C {lab_pin.sym} 1860 130 0 1 {name=l53 lab=u3}
C {lab_pin.sym} 1860 100 0 1 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 100 0 0 {name=M4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 70 0 1 {name=l55 lab=out}
C {lab_pin.sym} 2220 100 0 0 {name=l56 lab=sel4}
C {lab_pin.sym} 2260 130 0 1 {name=l57 lab=u4}
C {lab_pin.sym} 2260 100 0 1 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 1840 240 0 0 {name=RS3 w=2u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1840 210 0 0 {name=l71 lab=t3}
C {lab_pin.sym} 1840 270 0 0 {name=l72 lab=u3}
C {sg13g2_pr/rppd.sym} 2240 240 0 0 {name=RS4 w=2u l=0.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 210 0 0 {name=l73 lab=t4}
C {lab_pin.sym} 2240 270 0 0 {name=l74 lab=u4}
T {Low taps have little source resistance. The on-resistance
of M1 to M4 sets a pole with out that matches the loss
sel0 takes when out loads sp directly.} 2280 130 0 0 0.2 0.2 {}
T {wire loads} 600 240 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 640 340 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 640 310 0 1 {name=l59 lab=t0}
C {lab_pin.sym} 640 370 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 840 340 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 840 310 0 1 {name=l61 lab=t1}
C {lab_pin.sym} 840 370 0 1 {name=l62 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1040 340 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 310 0 1 {name=l63 lab=t2}
C {lab_pin.sym} 1040 370 0 1 {name=l64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 340 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1240 310 0 1 {name=l65 lab=t3}
C {lab_pin.sym} 1240 370 0 1 {name=l66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 340 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1440 310 0 1 {name=l67 lab=t4}
C {lab_pin.sym} 1440 370 0 1 {name=l68 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1640 340 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1640 310 0 1 {name=l69 lab=out}
C {lab_pin.sym} 1640 370 0 1 {name=l70 lab=vss}
