v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 100 -120 100 120 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout sim_pinnumber=1}
L 7 0 -160 0 -120 {}
T {vdd} 5 -118 0 0 0.2 0.2 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout sim_pinnumber=2}
L 7 0 120 0 160 {}
T {vss} 5 102 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=iref dir=in sim_pinnumber=3}
L 7 -140 0 -100 0 {}
T {iref} -95 -4 0 0 0.2 0.2 {}
B 5 137.5 -92.5 142.5 -87.5 {name=vb1 dir=out sim_pinnumber=4}
L 7 100 -90 140 -90 {}
T {vb1} 95 -94 0 1 0.2 0.2 {}
B 5 137.5 -67.5 142.5 -62.5 {name=vb2 dir=out sim_pinnumber=5}
L 7 100 -65 140 -65 {}
T {vb2} 95 -69 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=vb4 dir=out sim_pinnumber=6}
L 7 100 -40 140 -40 {}
T {vb4} 95 -44 0 1 0.2 0.2 {}
B 5 137.5 -17.5 142.5 -12.5 {name=vb5 dir=out sim_pinnumber=7}
L 7 100 -15 140 -15 {}
T {vb5} 95 -19 0 1 0.2 0.2 {}
B 5 137.5 7.5 142.5 12.5 {name=vbt dir=out sim_pinnumber=8}
L 7 100 10 140 10 {}
T {vbt} 95 6 0 1 0.2 0.2 {}
B 5 137.5 32.5 142.5 37.5 {name=vcm dir=out sim_pinnumber=9}
L 7 100 35 140 35 {}
T {vcm} 95 31 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=vbf dir=out sim_pinnumber=10}
L 7 100 60 140 60 {}
T {vbf} 95 56 0 1 0.2 0.2 {}
B 5 137.5 82.5 142.5 87.5 {name=vbs dir=out sim_pinnumber=11}
L 7 100 85 140 85 {}
T {vbs} 95 81 0 1 0.2 0.2 {}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} 105 -140 0 0 0.2 0.2 {}
