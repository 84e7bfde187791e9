v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_bias: replica bias from the 100 uA reference} 0 -900 0 0 0.4 0.4 {}
T {iref sets vp, and most branches mirror a multiple of 12.5 uA from vp into a scaled copy of the device that they bias. vb4 is set down from vdd instead. Cross-branch gates are named by label.} 0 -850 0 0 0.2 0.2 {}
C {iopin.sym} 0 -720 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 300 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -300 0 0 {name=p3 lab=iref}
C {opin.sym} 1560 -450 0 0 {name=p4 lab=vb1}
C {opin.sym} 1220 -450 0 0 {name=p5 lab=vb2}
C {opin.sym} 1820 -450 0 0 {name=p6 lab=vb4}
C {opin.sym} 2120 -450 0 0 {name=p7 lab=vb5}
C {opin.sym} 420 -300 0 0 {name=p8 lab=vbt}
C {opin.sym} 920 -450 0 0 {name=p9 lab=vcm}
C {opin.sym} 2720 -450 0 0 {name=p10 lab=vbf}
C {opin.sym} 2420 -450 0 0 {name=p11 lab=vbs}
N 0 -720 520 -720 {lab=vdd}
N 520 -720 820 -720 {lab=vdd}
N 820 -720 1120 -720 {lab=vdd}
N 1120 -720 1420 -720 {lab=vdd}
N 1420 -720 1720 -720 {lab=vdd}
N 1720 -720 2020 -720 {lab=vdd}
N 2020 -720 2320 -720 {lab=vdd}
N 2320 -720 2620 -720 {lab=vdd}
N 2620 -720 2820 -720 {lab=vdd}
N 0 300 220 300 {lab=vss}
N 220 300 520 300 {lab=vss}
N 520 300 820 300 {lab=vss}
N 820 300 1120 300 {lab=vss}
N 1120 300 1420 300 {lab=vss}
N 1420 300 1720 300 {lab=vss}
N 1720 300 2020 300 {lab=vss}
N 2020 300 2320 300 {lab=vss}
N 2320 300 2620 300 {lab=vss}
T {reference} 100 -400 0 0 0.3 0.3 {}
N 0 -300 220 -300 {lab=iref}
N 220 -300 270 -300 {lab=iref}
C {sg13g2_pr/rhigh.sym} 300 -300 3 0 {name=RT w=0.5u l=17u model=rhigh body=vss spiceprefix=X b=0 m=1}
N 330 -300 380 -300 {lab=vbt}
N 380 -300 420 -300 {lab=vbt}
C {sg13g2_pr/cap_cmim.sym} 380 -240 0 0 {name=CD5 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 380 -270 380 -300 {lab=vbt}
C {lab_pin.sym} 380 -210 0 1 {name=l1 lab=vss}
T {RT filters vbt, the
OTA tail's gate} 240 -370 0 0 0.2 0.2 {}
N 220 -300 220 40 {lab=iref}
N 220 40 220 70 {lab=iref}
N 180 40 220 40 {lab=iref}
N 180 40 180 100 {lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN0 l=2u w=50u ng=50 m=1 model=sg13_lv_nmos spiceprefix=X}
N 220 100 250 100 {lab=vss}
C {lab_pin.sym} 250 100 0 1 {name=l2 lab=vss}
N 220 130 220 300 {lab=vss}
T {MN0, iref diode, 50 fingers
of 1/2 um, 2 um long against
channel-length modulation} 60 170 0 0 0.2 0.2 {}
N 220 40 440 40 {lab=iref}
N 440 40 440 100 {lab=iref}
N 440 100 480 100 {lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN1 l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
N 520 100 550 100 {lab=vss}
C {lab_pin.sym} 550 100 0 1 {name=l3 lab=vss}
N 520 130 520 300 {lab=vss}
T {MN1, 50 uA into MP0} 560 170 0 0 0.2 0.2 {}
N 520 70 520 -540 {lab=vp}
N 520 -540 520 -570 {lab=vp}
N 480 -540 520 -540 {lab=vp}
N 480 -600 480 -540 {lab=vp}
C {lab_pin.sym} 520 -500 0 1 {name=l4 lab=vp}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -600 0 0 {name=MP0 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 520 -630 520 -720 {lab=vdd}
N 520 -600 550 -600 {lab=vdd}
C {lab_pin.sym} 550 -600 0 1 {name=l5 lab=vdd}
T {MP0, 12.5 uA a
4 um finger} 560 -560 0 0 0.2 0.2 {}
N 480 -600 480 -660 {lab=vp}
N 480 -660 780 -660 {lab=vp}
N 780 -660 1080 -660 {lab=vp}
N 1080 -660 1380 -660 {lab=vp}
N 1380 -660 1980 -660 {lab=vp}
N 1980 -660 2280 -660 {lab=vp}
N 2280 -660 2580 -660 {lab=vp}
T {common mode} 740 -800 0 0 0.3 0.3 {}
N 780 -660 780 -600 {lab=vp}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -600 0 0 {name=MPCM l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 820 -630 820 -720 {lab=vdd}
N 820 -600 850 -600 {lab=vdd}
C {lab_pin.sym} 850 -600 0 1 {name=l6 lab=vdd}
N 820 -570 820 -450 {lab=vcm}
N 820 -450 820 -330 {lab=vcm}
N 820 -450 880 -450 {lab=vcm}
N 880 -450 920 -450 {lab=vcm}
C {sg13g2_pr/cap_cmim.sym} 880 -390 0 0 {name=CD6 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 880 -420 880 -450 {lab=vcm}
C {lab_pin.sym} 880 -360 0 1 {name=l7 lab=vss}
C {sg13g2_pr/rppd.sym} 820 -300 0 0 {name=RCM w=1u l=9.35u model=rppd body=vss spiceprefix=X b=0 m=1}
N 820 -270 820 -170 {lab=cmbase}
N 820 -170 820 -130 {lab=cmbase}
T {MPCM, 100 uA} 860 -560 0 0 0.2 0.2 {}
T {RCM, 2.4 k, 0.22 to 0.29 V
of vcm. Only this share
follows the sheet corner,
as the swing does with RD.} 860 -250 0 0 0.2 0.2 {}
N 660 -720 660 -230 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -200 0 0 {name=MFCM l=0.5u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -200 0 0 {name=l48 lab=vb2}
N 660 -200 690 -200 {lab=vss}
C {lab_pin.sym} 690 -200 0 1 {name=l49 lab=vss}
N 660 -170 820 -170 {lab=cmbase}
C {lab_pin.sym} 820 -230 0 0 {name=l50 lab=cmbase}
T {MFCM, follower from vb2,
about 140 uA. cmbase is vb2
less one VGS (0.36 to 0.40 V),
so it follows vb2 and x but
not the sheet corner. At L
0.5 um it holds within 4 mV
from -40 to 105 C, where
0.13 um rose by 50 mV and
1 um fell by 30 mV. 12 um
sets the level, and the area
holds the VT spread to 1.6 mV
(sigma).} 540 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -100 0 0 {name=MNCM l=2u w=125u ng=125 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 -100 0 0 {name=l51 lab=iref}
N 820 -100 850 -100 {lab=vss}
C {lab_pin.sym} 850 -100 0 1 {name=l52 lab=vss}
N 820 -70 820 300 {lab=vss}
T {MNCM, 250 uA from iref,
MPCM's and the follower's} 860 -60 0 0 0.2 0.2 {}
T {cascode node} 1060 -800 0 0 0.3 0.3 {}
N 1080 -660 1080 -600 {lab=vp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -600 0 0 {name=MP2 l=0.5u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1120 -630 1120 -720 {lab=vdd}
N 1120 -600 1150 -600 {lab=vdd}
C {lab_pin.sym} 1150 -600 0 1 {name=l8 lab=vdd}
T {MP2, 50 uA} 1160 -560 0 0 0.2 0.2 {}
N 1120 -570 1120 -450 {lab=vb2}
N 1120 -450 1120 -400 {lab=vb2}
N 1120 -400 1120 -330 {lab=vb2}
N 1080 -400 1120 -400 {lab=vb2}
N 1080 -400 1080 -300 {lab=vb2}
N 1120 -450 1180 -450 {lab=vb2}
N 1180 -450 1220 -450 {lab=vb2}
C {sg13g2_pr/cap_cmim.sym} 1180 -390 0 0 {name=CD2 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 1180 -420 1180 -450 {lab=vb2}
C {lab_pin.sym} 1180 -360 0 1 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -300 0 0 {name=M2R l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 -300 1150 -300 {lab=vss}
C {lab_pin.sym} 1150 -300 0 1 {name=l10 lab=vss}
T {M2R, M2 copy in 2 um
fingers at 0.42 of its
density. Sparser than M2,
it takes x down a little
more at hot than at cold.} 1200 -340 0 0 0.2 0.2 {}
N 1120 -270 1120 -220 {lab=x2}
C {lab_pin.sym} 1120 -245 0 0 {name=l11 lab=x2}
N 1080 -300 1080 -190 {lab=vb2}
N 1080 -190 1080 -100 {lab=vb2}
N 1080 -100 1080 -10 {lab=vb2}
N 1080 -10 1080 80 {lab=vb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -190 0 0 {name=MX1 l=0.13u w=1.9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 -190 1150 -190 {lab=vss}
C {lab_pin.sym} 1150 -190 0 1 {name=l12 lab=vss}
N 1120 -160 1120 -130 {lab=xa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -100 0 0 {name=MX2 l=0.13u w=1.9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 -100 1150 -100 {lab=vss}
C {lab_pin.sym} 1150 -100 0 1 {name=l13 lab=vss}
N 1120 -70 1120 -40 {lab=xb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -10 0 0 {name=MX3 l=0.13u w=1.9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 -10 1150 -10 {lab=vss}
C {lab_pin.sym} 1150 -10 0 1 {name=l14 lab=vss}
N 1120 20 1120 50 {lab=xc}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 80 0 0 {name=MX4 l=0.13u w=1.9u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 80 1150 80 {lab=vss}
C {lab_pin.sym} 1150 80 0 1 {name=l15 lab=vss}
N 1120 110 1120 300 {lab=vss}
T {MX1 to MX4, triode stack with gates on vb2,
so x sits at a fixed share of M2's overdrive
and not at the sheet corner (DR14). Four in
series of 1.9/0.13 um in four fingers each,
16 times the area of the single device that
the ratio asks for, against mismatch. The
width puts x 0.052 V over M1's saturation
voltage at ff_cold, the least of all corners.
Each 0.1 um more lowers x by about 10 mV,
and vcm follows by 8 mV through MFCM.} 900 150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -145 0 0 {name=l16 lab=xa}
C {lab_pin.sym} 1120 -55 0 0 {name=l17 lab=xb}
C {lab_pin.sym} 1120 35 0 0 {name=l18 lab=xc}
T {input stage} 1360 -800 0 0 0.3 0.3 {}
N 1380 -660 1380 -600 {lab=vp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -600 0 0 {name=MP1 l=0.5u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1420 -630 1420 -720 {lab=vdd}
N 1420 -600 1450 -600 {lab=vdd}
C {lab_pin.sym} 1450 -600 0 1 {name=l19 lab=vdd}
T {MP1, 87.5 uA} 1460 -560 0 0 0.2 0.2 {}
N 1420 -570 1420 -450 {lab=vb1}
N 1420 -450 1420 -330 {lab=vb1}
N 1420 -450 1480 -450 {lab=vb1}
N 1480 -450 1540 -450 {lab=vb1}
N 1540 -450 1560 -450 {lab=vb1}
C {sg13g2_pr/cap_cmim.sym} 1540 -390 0 0 {name=CD1 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 1540 -420 1540 -450 {lab=vb1}
C {lab_pin.sym} 1540 -360 0 1 {name=l20 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=M2R1 l=0.13u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 -300 0 0 {name=l21 lab=vb2}
N 1420 -300 1450 -300 {lab=vss}
C {lab_pin.sym} 1450 -300 0 1 {name=l22 lab=vss}
T {M2R1, cascode
copy, holds x1
at x} 1500 -250 0 0 0.2 0.2 {}
N 1420 -270 1420 70 {lab=x1}
C {lab_pin.sym} 1420 -100 0 0 {name=l23 lab=x1}
N 1480 -450 1480 100 {lab=vb1}
N 1480 100 1460 100 {lab=vb1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 100 0 1 {name=M1R l=0.13u w=4.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1420 100 1390 100 {lab=vss}
C {lab_pin.sym} 1390 100 0 0 {name=l24 lab=vss}
N 1420 130 1420 300 {lab=vss}
T {M1R, M1 copy
at its density,
1/61} 1500 150 0 0 0.2 0.2 {}
T {feedback follower} 1660 -800 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1720 -600 0 0 {name=RB4 w=1u l=15.4u model=rppd body=vss spiceprefix=X b=0 m=1}
N 1720 -630 1720 -720 {lab=vdd}
T {RB4, 4.7 k. At 1.08 V it puts
vb4 0.10 to 0.12 V under vdd,
so s4 keeps 0.41 V at ss_cold
at either sheet corner (DR2).} 1760 -545 0 0 0.2 0.2 {}
N 1720 -570 1720 -450 {lab=vb4}
N 1720 -450 1720 -330 {lab=vb4}
N 1720 -450 1780 -450 {lab=vb4}
N 1780 -450 1820 -450 {lab=vb4}
C {sg13g2_pr/cap_cmim.sym} 1780 -390 0 0 {name=CD3 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 1780 -420 1780 -450 {lab=vb4}
C {lab_pin.sym} 1780 -360 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -300 0 0 {name=MN4 l=2u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1680 -300 0 0 {name=l28 lab=iref}
N 1720 -300 1750 -300 {lab=vss}
C {lab_pin.sym} 1750 -300 0 1 {name=l27 lab=vss}
T {MN4, 24 uA from iref} 1770 -320 0 0 0.2 0.2 {}
N 1720 -270 1720 300 {lab=vss}
T {follower sink of M4} 1960 -800 0 0 0.3 0.3 {}
N 1980 -660 1980 -600 {lab=vp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -600 0 0 {name=MP5 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 -630 2020 -720 {lab=vdd}
N 2020 -600 2050 -600 {lab=vdd}
C {lab_pin.sym} 2050 -600 0 1 {name=l29 lab=vdd}
T {MP5, 12.5 uA} 2060 -560 0 0 0.2 0.2 {}
N 2020 -570 2020 -450 {lab=vb5}
N 2020 -450 2020 -400 {lab=vb5}
N 2020 -400 2020 -330 {lab=vb5}
N 1980 -400 2020 -400 {lab=vb5}
N 1980 -400 1980 -300 {lab=vb5}
N 2020 -450 2080 -450 {lab=vb5}
N 2080 -450 2120 -450 {lab=vb5}
C {sg13g2_pr/cap_cmim.sym} 2080 -390 0 0 {name=CD4 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 2080 -420 2080 -450 {lab=vb5}
C {lab_pin.sym} 2080 -360 0 1 {name=l30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -300 0 0 {name=M5R l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -300 2050 -300 {lab=vss}
C {lab_pin.sym} 2050 -300 0 1 {name=l31 lab=vss}
T {M5R, M5 copy,
1/20} 2070 -320 0 0 0.2 0.2 {}
N 2020 -270 2020 -130 {lab=r5}
C {lab_pin.sym} 2020 -200 0 0 {name=l32 lab=r5}
C {sg13g2_pr/rppd.sym} 2020 -100 0 0 {name=R5R w=0.5u l=16.5u model=rppd body=vss spiceprefix=X b=0 m=1}
N 2020 -70 2020 300 {lab=vss}
T {R5R, 20 times R5} 2060 -60 0 0 0.2 0.2 {}
T {output follower sink} 2260 -800 0 0 0.3 0.3 {}
N 2280 -660 2280 -600 {lab=vp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -600 0 0 {name=MPS l=0.5u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2320 -630 2320 -720 {lab=vdd}
N 2320 -600 2350 -600 {lab=vdd}
C {lab_pin.sym} 2350 -600 0 1 {name=l33 lab=vdd}
T {MPS, 75 uA} 2360 -560 0 0 0.2 0.2 {}
N 2320 -570 2320 -500 {lab=vbs}
N 2320 -500 2320 -450 {lab=vbs}
N 2320 -450 2320 -330 {lab=vbs}
N 2320 -450 2380 -450 {lab=vbs}
N 2380 -450 2420 -450 {lab=vbs}
C {sg13g2_pr/cap_cmim.sym} 2380 -390 0 0 {name=CD8 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 2380 -420 2380 -450 {lab=vbs}
C {lab_pin.sym} 2380 -360 0 1 {name=l34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -300 0 0 {name=MC l=0.13u w=5.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2280 -300 0 0 {name=l35 lab=vbf}
N 2320 -300 2350 -300 {lab=sn}
N 2350 -300 2350 -240 {lab=sn}
N 2350 -240 2320 -240 {lab=sn}
N 2320 -270 2320 -240 {lab=sn}
N 2320 -240 2320 -200 {lab=sn}
N 2320 -200 2320 -130 {lab=sn}
C {lab_pin.sym} 2320 -160 0 0 {name=l36 lab=sn}
T {MC, M6 copy, 1/18, body on its
source. It holds MNS's drain at
the output level, so the sink
current follows the ratio.} 2360 -310 0 0 0.2 0.2 {}
N 2320 -200 2420 -200 {lab=sn}
N 2420 -200 2420 -160 {lab=sn}
C {sg13g2_pr/isolbox.sym} 2420 -100 0 0 {name=DC model=isolbox l=4u w=8u spiceprefix=X}
C {lab_pin.sym} 2420 -100 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 2420 -40 0 1 {name=l38 lab=vss}
N 2320 -500 2200 -500 {lab=vbs}
N 2200 -500 2200 -100 {lab=vbs}
N 2200 -100 2280 -100 {lab=vbs}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -100 0 0 {name=MNS l=0.13u w=1.375u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2320 -100 2350 -100 {lab=vss}
C {lab_pin.sym} 2350 -100 0 1 {name=l39 lab=vss}
N 2320 -70 2320 300 {lab=vss}
T {MNS, one finger of M7,
1/16, L 0.13 um as M7} 2360 0 0 0 0.2 0.2 {}
T {output follower gate} 2560 -800 0 0 0.3 0.3 {}
N 2580 -660 2580 -600 {lab=vp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -600 0 0 {name=MPF l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2620 -630 2620 -720 {lab=vdd}
N 2620 -600 2650 -600 {lab=vdd}
C {lab_pin.sym} 2650 -600 0 1 {name=l40 lab=vdd}
T {MPF, 25 uA, in triode at the ss
corners, which the levels barely see} 2660 -560 0 0 0.2 0.2 {}
N 2620 -570 2620 -450 {lab=vbf}
N 2620 -450 2620 -400 {lab=vbf}
N 2620 -400 2620 -330 {lab=vbf}
N 2580 -400 2620 -400 {lab=vbf}
N 2580 -400 2580 -300 {lab=vbf}
N 2620 -450 2680 -450 {lab=vbf}
N 2680 -450 2720 -450 {lab=vbf}
C {sg13g2_pr/cap_cmim.sym} 2680 -390 0 0 {name=CD7 model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
N 2680 -420 2680 -450 {lab=vbf}
C {lab_pin.sym} 2680 -360 0 1 {name=l41 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -300 0 0 {name=MF l=0.13u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 -300 2650 -300 {lab=t}
N 2650 -300 2650 -240 {lab=t}
N 2620 -270 2620 -240 {lab=t}
N 2620 -240 2650 -240 {lab=t}
N 2650 -240 2790 -240 {lab=t}
N 2790 -240 2820 -240 {lab=t}
N 2820 -240 2920 -240 {lab=t}
N 2620 -240 2620 -130 {lab=t}
C {lab_pin.sym} 2620 -180 0 0 {name=l42 lab=t}
T {MF, M6 copy run a
little denser, body on t} 2480 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -300 0 1 {name=MW l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2860 -300 0 1 {name=l43 lab=vbs}
N 2820 -330 2820 -720 {lab=vdd}
N 2820 -270 2820 -240 {lab=t}
N 2820 -300 2790 -300 {lab=t}
N 2790 -300 2790 -240 {lab=t}
T {MW, 24/0.13 um in 8 fingers, weak
inversion. t is vbs less its VGS, and
vbf is t plus MF's VGS, so the output
sits near vdss of M7 plus 0.15 V at
every corner (DR13).} 2880 -420 0 0 0.2 0.2 {}
N 2920 -240 2920 -160 {lab=t}
C {sg13g2_pr/isolbox.sym} 2920 -100 0 0 {name=DT model=isolbox l=8u w=10u spiceprefix=X}
C {lab_pin.sym} 2920 -100 0 1 {name=l44 lab=vdd}
C {lab_pin.sym} 2920 -40 0 1 {name=l45 lab=vss}
T {DT encloses MF and MW} 2940 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 -100 0 0 {name=MK l=2u w=25u ng=25 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 -100 0 0 {name=l46 lab=iref}
N 2620 -100 2650 -100 {lab=vss}
C {lab_pin.sym} 2650 -100 0 1 {name=l47 lab=vss}
N 2620 -70 2620 300 {lab=vss}
T {MK, 50 uA from iref} 2660 -60 0 0 0.2 0.2 {}
T {CD1 to CD8, 2 pF decoupling on every output} 0 -780 0 0 0.2 0.2 {}
