v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_ladder: five-tap resistive attenuator with NMOS tap switches} 0 -860 0 0 0.4 0.4 {}
T {The string returns to vss, so the taps sit at 0 V and an on switch has VGS = vdd. The selected tap drives out, and the others are off.} 0 -810 0 0 0.2 0.2 {}
C {iopin.sym} 0 280 0 1 {name=p1 lab=vss}
C {ipin.sym} 0 -500 0 0 {name=p2 lab=in}
C {opin.sym} 1900 -20 0 0 {name=p3 lab=out}
C {ipin.sym} 0 60 0 0 {name=p4 lab=sel0}
C {ipin.sym} 0 100 0 0 {name=p5 lab=sel1}
C {ipin.sym} 0 140 0 0 {name=p6 lab=sel2}
C {ipin.sym} 0 180 0 0 {name=p7 lab=sel3}
C {ipin.sym} 0 220 0 0 {name=p8 lab=sel4}
T {coupling} 60 -640 0 0 0.3 0.3 {}
N 0 -500 90 -500 {lab=in}
C {sg13g2_pr/cap_cmim.sym} 120 -500 3 0 {name=CL model=cap_cmim w=73u l=73u m=1 spiceprefix=X}
T {CL, 8 pF, corner near
20 MHz with the 1 k string} 40 -600 0 0 0.2 0.2 {}
N 150 -500 300 -500 {lab=t0}
C {lab_pin.sym} 300 -500 3 0 {name=l1 lab=t0}
T {divider string, 1 k in all} 300 -760 0 0 0.3 0.3 {}
T {250 ohm units, so that the tap ratios hold over process and temperature. Each capacitor sits across its section in the
ratio of the string. They are kept small, because capacitors near the 100 fF on out make a selected tap a capacitive divider.} 300 -720 0 0 0.2 0.2 {}
N 300 -500 370 -500 {lab=t0}
C {sg13g2_pr/rppd.sym} 400 -500 3 0 {name=RA1 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 430 -500 470 -500 {lab=n1}
C {lab_pin.sym} 450 -500 3 0 {name=l2 lab=n1}
C {sg13g2_pr/rppd.sym} 500 -500 3 0 {name=RA2 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 530 -500 600 -500 {lab=t1}
C {lab_pin.sym} 600 -500 3 0 {name=l3 lab=t1}
N 600 -500 720 -500 {lab=t1}
C {sg13g2_pr/rppd.sym} 750 -500 3 0 {name=RB w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 780 -500 900 -500 {lab=t2}
C {lab_pin.sym} 900 -500 3 0 {name=l4 lab=t2}
N 900 -500 960 -500 {lab=t2}
N 960 -500 1020 -500 {lab=t2}
N 960 -500 960 -420 {lab=t2}
N 960 -420 1020 -420 {lab=t2}
C {sg13g2_pr/rppd.sym} 1050 -500 3 0 {name=RC1 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1050 -420 3 0 {name=RC2 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1080 -500 1140 -500 {lab=t3}
N 1080 -420 1140 -420 {lab=t3}
N 1140 -420 1140 -500 {lab=t3}
N 1140 -500 1200 -500 {lab=t3}
C {lab_pin.sym} 1200 -500 3 0 {name=l5 lab=t3}
N 1200 -500 1260 -500 {lab=t3}
N 1260 -500 1320 -500 {lab=t3}
N 1260 -500 1260 -420 {lab=t3}
N 1260 -420 1320 -420 {lab=t3}
N 1260 -420 1260 -340 {lab=t3}
N 1260 -340 1320 -340 {lab=t3}
N 1260 -340 1260 -260 {lab=t3}
N 1260 -260 1320 -260 {lab=t3}
C {sg13g2_pr/rppd.sym} 1350 -500 3 0 {name=RD1 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1350 -420 3 0 {name=RD2 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1350 -340 3 0 {name=RD3 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1350 -260 3 0 {name=RD4 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1380 -500 1440 -500 {lab=t4}
N 1380 -420 1440 -420 {lab=t4}
N 1380 -340 1440 -340 {lab=t4}
N 1380 -260 1440 -260 {lab=t4}
N 1440 -260 1440 -340 {lab=t4}
N 1440 -340 1440 -420 {lab=t4}
N 1440 -420 1440 -500 {lab=t4}
N 1440 -500 1500 -500 {lab=t4}
C {lab_pin.sym} 1500 -500 3 0 {name=l6 lab=t4}
N 1500 -500 1560 -500 {lab=t4}
N 1560 -500 1620 -500 {lab=t4}
N 1560 -500 1560 -420 {lab=t4}
N 1560 -420 1620 -420 {lab=t4}
N 1560 -420 1560 -340 {lab=t4}
N 1560 -340 1620 -340 {lab=t4}
N 1560 -340 1560 -260 {lab=t4}
N 1560 -260 1620 -260 {lab=t4}
C {sg13g2_pr/rppd.sym} 1650 -500 3 0 {name=RE1 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 -420 3 0 {name=RE2 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 -340 3 0 {name=RE3 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rppd.sym} 1650 -260 3 0 {name=RE4 w=4e-6 l=3.58e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
N 1680 -500 1740 -500 {lab=vss}
N 1680 -420 1740 -420 {lab=vss}
N 1680 -340 1740 -340 {lab=vss}
N 1680 -260 1740 -260 {lab=vss}
N 1740 -260 1740 -340 {lab=vss}
N 1740 -340 1740 -420 {lab=vss}
N 1740 -420 1740 -500 {lab=vss}
N 1740 -500 1800 -500 {lab=vss}
N 1800 -500 1800 280 {lab=vss}
T {500 ohm, t1 at -6 dB} 400 -470 0 0 0.2 0.2 {}
T {250 ohm, t2 at -12 dB} 700 -470 0 0 0.2 0.2 {}
T {125 ohm, t3 at -18 dB} 1000 -380 0 0 0.2 0.2 {}
T {62.5 ohm, t4 at -24 dB} 1290 -220 0 0 0.2 0.2 {}
T {62.5 ohm} 1600 -220 0 0 0.2 0.2 {}
N 300 -500 300 -620 {lab=t0}
N 300 -620 420 -620 {lab=t0}
C {sg13g2_pr/cap_cmim.sym} 450 -620 3 0 {name=CA model=cap_cmim w=2.0u l=2.0u m=1 spiceprefix=X}
N 480 -620 600 -620 {lab=t1}
N 600 -620 600 -500 {lab=t1}
T {CA, 6.3 fF, tau 3 ps} 400 -660 0 0 0.2 0.2 {}
N 600 -620 720 -620 {lab=t1}
C {sg13g2_pr/cap_cmim.sym} 750 -620 3 0 {name=CB model=cap_cmim w=2.85u l=2.85u m=1 spiceprefix=X}
N 780 -620 900 -620 {lab=t2}
N 900 -620 900 -500 {lab=t2}
T {CB, 12.6 fF} 710 -660 0 0 0.2 0.2 {}
N 900 -620 1020 -620 {lab=t2}
C {sg13g2_pr/cap_cmim.sym} 1050 -620 3 0 {name=CC model=cap_cmim w=4.05u l=4.05u m=1 spiceprefix=X}
N 1080 -620 1200 -620 {lab=t3}
N 1200 -620 1200 -500 {lab=t3}
T {CC, 25 fF} 1010 -660 0 0 0.2 0.2 {}
N 1200 -620 1320 -620 {lab=t3}
C {sg13g2_pr/cap_cmim.sym} 1350 -620 3 0 {name=CD model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
N 1380 -620 1500 -620 {lab=t4}
N 1500 -620 1500 -500 {lab=t4}
T {CD, 50 fF} 1310 -660 0 0 0.2 0.2 {}
N 1500 -620 1620 -620 {lab=t4}
C {sg13g2_pr/cap_cmim.sym} 1650 -620 3 0 {name=CE model=cap_cmim w=5.75u l=5.75u m=1 spiceprefix=X}
N 1680 -620 1800 -620 {lab=vss}
N 1800 -620 1800 -500 {lab=vss}
T {CE, 50 fF} 1610 -660 0 0 0.2 0.2 {}
T {tap switches, gates at 0 or vdd} 300 -200 0 0 0.3 0.3 {}
T {Each low setting's pole with out matches the loss that sel0 takes when out loads sp directly. RS3 and RS4 are rppd, so that
part of the pole follows the sheet corner of RD. Every switch has two fingers with the shared drain on out.} 300 -170 0 0 0.2 0.2 {}
N 300 -500 300 -130 {lab=t0}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -100 2 1 {name=M0 l=0.13u w=4.65u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 330 -100 0 1 {name=l7 lab=vss}
N 300 -100 330 -100 {lab=vss}
N 300 -70 300 -20 {lab=out}
T {M0, 4.65 um. Narrower costs
gain_max, wider moves sel0
away from the low settings.} 120 -300 0 0 0.2 0.2 {}
N 600 -500 600 -130 {lab=t1}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -100 2 1 {name=M1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 630 -100 0 1 {name=l8 lab=vss}
N 600 -100 630 -100 {lab=vss}
N 600 -70 600 -20 {lab=out}
T {M1, 6 um. t1 already
sees 290 ohm, so its
switch stays small.} 620 -300 0 0 0.2 0.2 {}
N 900 -500 900 -130 {lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -100 2 1 {name=M2 l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 -100 0 1 {name=l9 lab=vss}
N 900 -100 930 -100 {lab=vss}
N 900 -70 900 -20 {lab=out}
T {M2, 3.5 um} 920 -300 0 0 0.2 0.2 {}
N 1200 -500 1200 -330 {lab=t3}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RS3 w=2u l=0.6u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1200 -270 1200 -130 {lab=u3}
C {lab_pin.sym} 1200 -200 2 0 {name=l10 lab=u3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -100 2 1 {name=M3 l=0.13u w=3.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 -100 0 1 {name=l11 lab=vss}
N 1200 -100 1230 -100 {lab=vss}
N 1200 -70 1200 -20 {lab=out}
T {RS3, 110 ohm, M3, 3.5 um} 1010 -230 0 0 0.2 0.2 {}
N 1500 -500 1500 -330 {lab=t4}
C {sg13g2_pr/rppd.sym} 1500 -300 0 0 {name=RS4 w=2u l=0.8u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1500 -270 1500 -130 {lab=u4}
C {lab_pin.sym} 1500 -200 2 0 {name=l12 lab=u4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -100 2 1 {name=M4 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1530 -100 0 1 {name=l13 lab=vss}
N 1500 -100 1530 -100 {lab=vss}
N 1500 -70 1500 -20 {lab=out}
T {RS4, 135 ohm, M4, 3 um} 1310 -200 0 0 0.2 0.2 {}
N 300 -20 600 -20 {lab=out}
N 600 -20 900 -20 {lab=out}
N 900 -20 1200 -20 {lab=out}
N 1200 -20 1500 -20 {lab=out}
N 1500 -20 1900 -20 {lab=out}
N 0 60 200 60 {lab=sel0}
N 200 60 200 -100 {lab=sel0}
N 200 -100 260 -100 {lab=sel0}
N 0 100 500 100 {lab=sel1}
N 500 100 500 -100 {lab=sel1}
N 500 -100 560 -100 {lab=sel1}
N 0 140 800 140 {lab=sel2}
N 800 140 800 -100 {lab=sel2}
N 800 -100 860 -100 {lab=sel2}
N 0 180 1100 180 {lab=sel3}
N 1100 180 1100 -100 {lab=sel3}
N 1100 -100 1160 -100 {lab=sel3}
N 0 220 1400 220 {lab=sel4}
N 1400 220 1400 -100 {lab=sel4}
N 1400 -100 1460 -100 {lab=sel4}
N 0 280 1800 280 {lab=vss}
T {wire loads} 1900 -500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1900 -400 0 0 {name=C1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 -430 0 0 {name=l14 lab=t0}
C {lab_pin.sym} 1900 -370 0 0 {name=l15 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -400 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 -430 0 0 {name=l16 lab=t1}
C {lab_pin.sym} 2000 -370 0 0 {name=l17 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -400 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2100 -430 0 0 {name=l18 lab=t2}
C {lab_pin.sym} 2100 -370 0 0 {name=l19 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1900 -250 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 -280 0 0 {name=l20 lab=t3}
C {lab_pin.sym} 1900 -220 0 0 {name=l21 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 -250 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2000 -280 0 0 {name=l22 lab=t4}
C {lab_pin.sym} 2000 -220 0 0 {name=l23 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 -250 0 0 {name=C6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 -280 0 0 {name=l24 lab=out}
C {lab_pin.sym} 2100 -220 0 0 {name=l25 lab=vss}
