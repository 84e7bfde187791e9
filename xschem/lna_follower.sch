v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 40 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} 40 -370 0 0 {name=p2 lab=vss}
C {ipin.sym} 40 -340 0 0 {name=p3 lab=in}
C {opin.sym} 40 -310 0 0 {name=p4 lab=out}
C {ipin.sym} 40 -280 0 0 {name=p5 lab=vbf}
C {ipin.sym} 40 -250 0 0 {name=p6 lab=vbs}
C {opin.sym} 40 -220 0 0 {name=p7 lab=gate}
C {ipin.sym} 40 -190 0 0 {name=p8 lab=cross}
T {input coupling} 200 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 240 -300 0 0 {name=CF model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
C {lab_pin.sym} 240 -330 0 1 {name=l1 lab=gate}
C {lab_pin.sym} 240 -270 0 1 {name=l2 lab=in}
T {2.4 pF, top plate on the gate} 270 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 240 -100 0 0 {name=R6 w=0.5e-6 l=22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 240 -130 0 1 {name=l3 lab=gate}
C {lab_pin.sym} 240 -70 0 1 {name=l4 lab=vbf}
T {60 k, corner near 1 MHz with CF} 270 -120 0 0 0.2 0.2 {}
T {isolated follower} 600 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -300 0 0 {name=M6 l=0.13u w=100u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -330 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 620 -300 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 660 -270 0 1 {name=l7 lab=out}
C {lab_pin.sym} 660 -300 0 1 {name=l8 lab=out}
T {body on source} 700 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 640 -60 0 0 {name=D1 model=isolbox l=11u w=14u spiceprefix=X}
C {lab_pin.sym} 640 -120 0 0 {name=l9 lab=out}
C {lab_pin.sym} 640 -60 0 0 {name=l10 lab=nw}
C {lab_pin.sym} 640 0 0 0 {name=l11 lab=vss}
C {sg13g2_pr/rhigh.sym} 840 -60 0 0 {name=RW w=0.5e-6 l=22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 -90 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 840 -30 0 1 {name=l21 lab=nw}
T {push-pull sink} 1000 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1040 -160 0 0 {name=C7 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -190 0 1 {name=l22 lab=g7}
C {lab_pin.sym} 1040 -130 0 1 {name=l23 lab=cross}
C {sg13g2_pr/rhigh.sym} 1240 -160 0 0 {name=R7 w=0.5e-6 l=22e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -190 0 1 {name=l24 lab=g7}
C {lab_pin.sym} 1240 -130 0 1 {name=l25 lab=vbs}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -300 0 0 {name=M7 l=0.13u w=22u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -330 0 1 {name=l12 lab=out}
C {lab_pin.sym} 1020 -300 0 0 {name=l13 lab=g7}
C {lab_pin.sym} 1060 -270 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1060 -300 0 1 {name=l15 lab=vss}
T {wire loads} 1000 -40 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 1040 60 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 30 0 1 {name=l16 lab=gate}
C {lab_pin.sym} 1040 90 0 1 {name=l17 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 60 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 30 0 1 {name=l18 lab=out}
C {lab_pin.sym} 1240 90 0 1 {name=l19 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 60 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1440 30 0 1 {name=l26 lab=g7}
C {lab_pin.sym} 1440 90 0 1 {name=l27 lab=vss}
