v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -130 140 -130 {}
L 4 140 -130 140 130 {}
L 4 140 130 -140 130 {}
L 4 -140 130 -140 -130 {}
L 7 0 -150 0 -130 {}
L 7 0 130 0 150 {}
L 7 -160 -100 -140 -100 {}
L 7 -160 -80 -140 -80 {}
L 7 140 -100 160 -100 {}
L 7 140 -80 160 -80 {}
L 7 -160 -20 -140 -20 {}
L 7 -160 0 -140 0 {}
L 7 -160 20 -140 20 {}
L 7 -160 40 -140 40 {}
L 7 -160 60 -140 60 {}
L 7 -160 80 -140 80 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout}
B 5 -162.5 -102.5 -157.5 -97.5 {name=inp dir=in}
B 5 -162.5 -82.5 -157.5 -77.5 {name=inn dir=in}
B 5 157.5 -102.5 162.5 -97.5 {name=sp dir=out}
B 5 157.5 -82.5 162.5 -77.5 {name=sn dir=out}
B 5 -162.5 -22.5 -157.5 -17.5 {name=vb1 dir=in}
B 5 -162.5 -2.5 -157.5 2.5 {name=vb2 dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=vb4 dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=vb5 dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=vbt dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=vcm dir=in}
T {vdd} 0 -127 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 113 0 0 0.2 0.2 {hcenter=true}
T {inp} -135 -106 0 0 0.2 0.2 {}
T {inn} -135 -86 0 0 0.2 0.2 {}
T {sp} 135 -106 0 1 0.2 0.2 {}
T {sn} 135 -86 0 1 0.2 0.2 {}
T {vb1} -135 -26 0 0 0.2 0.2 {}
T {vb2} -135 -6 0 0 0.2 0.2 {}
T {vb4} -135 14 0 0 0.2 0.2 {}
T {vb5} -135 34 0 0 0.2 0.2 {}
T {vbt} -135 54 0 0 0.2 0.2 {}
T {vcm} -135 74 0 0 0.2 0.2 {}
T {@symname} 0 -60 0 0 0.3 0.3 {hcenter=true}
T {@name} 145 -150 0 0 0.2 0.2 {}
