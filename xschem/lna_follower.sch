v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_follower: isolated source follower with a push-pull sink} 0 -760 0 0 0.4 0.4 {}
T {M7 of each side is driven from the other side's gate, so for a differential signal M7 pulls while M6 pushes.} 0 -710 0 0 0.2 0.2 {}
C {iopin.sym} 0 -600 0 1 {name=p1 lab=vdd}
C {iopin.sym} 0 160 0 1 {name=p2 lab=vss}
C {ipin.sym} 0 -340 0 0 {name=p3 lab=in}
C {opin.sym} 1560 -220 0 0 {name=p4 lab=out}
C {ipin.sym} 0 -500 0 0 {name=p5 lab=vbf}
C {ipin.sym} 0 60 0 0 {name=p6 lab=vbs}
C {opin.sym} 650 -480 0 0 {name=p7 lab=gate}
C {ipin.sym} 0 -60 0 0 {name=p8 lab=cross}
N 0 -600 820 -600 {lab=vdd}
N 0 160 820 160 {lab=vss}
N 820 160 1060 160 {lab=vss}
N 0 -340 270 -340 {lab=in}
C {sg13g2_pr/cap_cmim.sym} 300 -340 1 0 {name=CF model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {CF, 2.4 pF, 40 times the
bootstrapped gate load,
top plate on the gate} 100 -450 0 0 0.2 0.2 {}
N 330 -340 480 -340 {lab=gate}
N 480 -340 650 -340 {lab=gate}
N 650 -340 710 -340 {lab=gate}
N 710 -340 780 -340 {lab=gate}
N 0 -500 480 -500 {lab=vbf}
N 480 -500 480 -460 {lab=vbf}
C {sg13g2_pr/rhigh.sym} 480 -430 2 0 {name=R6 w=0.5e-6 l=22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 480 -400 480 -340 {lab=gate}
T {R6, 60 k, corner
near 1 MHz} 500 -450 0 0 0.2 0.2 {}
N 650 -340 650 -480 {lab=gate}
C {sg13g2_pr/cap_cpara.sym} 710 -280 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
N 710 -310 710 -340 {lab=gate}
C {lab_pin.sym} 710 -250 0 1 {name=l1 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -340 0 0 {name=M6 l=0.13u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -600 820 -370 {lab=vdd}
N 820 -340 860 -340 {lab=out}
N 860 -340 860 -280 {lab=out}
N 860 -280 820 -280 {lab=out}
N 820 -310 820 -280 {lab=out}
N 820 -280 820 -220 {lab=out}
T {M6, 100/0.13 um in 10 fingers, body on
its source. At 80 um the output fell to
0.29 V at ss_cold.} 920 -470 0 0 0.2 0.2 {}
N 820 -220 1060 -220 {lab=out}
N 1060 -220 1380 -220 {lab=out}
N 1380 -220 1560 -220 {lab=out}
N 820 -220 820 -90 {lab=out}
C {sg13g2_pr/isolbox.sym} 1060 -100 0 0 {name=D1 model=isolbox l=11u w=14u spiceprefix=X}
N 1060 -160 1060 -220 {lab=out}
N 1060 -100 1240 -100 {lab=nw}
N 1060 -40 1060 160 {lab=vss}
T {D1 encloses M6
(10 fingers of 10 um)} 1080 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1240 -130 0 0 {name=RW w=0.5e-6 l=22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -160 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 1240 -100 0 1 {name=l3 lab=nw}
T {RW, 60 k. The nwell follows out
above 20 MHz and hides the
100 fF well junction.} 1260 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1380 -160 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
N 1380 -190 1380 -220 {lab=out}
C {lab_pin.sym} 1380 -130 0 1 {name=l4 lab=vss}
N 0 -60 370 -60 {lab=cross}
C {sg13g2_pr/cap_cmim.sym} 400 -60 1 0 {name=C7 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
T {C7, 0.5 pF, about nine
times M7's gate} 450 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 430 -60 3 0 {name=l5 lab=g7}
N 430 -60 560 -60 {lab=g7}
N 560 -60 660 -60 {lab=g7}
N 660 -60 780 -60 {lab=g7}
C {sg13g2_pr/rhigh.sym} 560 0 0 0 {name=R7 w=0.5e-6 l=22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 560 -30 560 -60 {lab=g7}
N 560 30 560 60 {lab=vbs}
N 0 60 560 60 {lab=vbs}
T {R7, 60 k, corner
near 5 MHz} 590 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 0 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
N 660 -30 660 -60 {lab=g7}
C {lab_pin.sym} 660 30 0 1 {name=l6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -60 0 0 {name=M7 l=0.13u w=22u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 820 -60 860 -60 {lab=vss}
N 860 -60 860 0 {lab=vss}
N 860 0 820 0 {lab=vss}
N 820 -30 820 0 {lab=vss}
N 820 0 820 160 {lab=vss}
T {M7, 22/0.13 um in 16 fingers,
1.3 mA. Short, as its gate loads
the other side. The gain peaks
near 25 um.} 870 60 0 0 0.2 0.2 {}
T {C1 to C3 are wire loads.} 1300 -600 0 0 0.2 0.2 {}
