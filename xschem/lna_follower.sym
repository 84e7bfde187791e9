v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout sim_pinnumber=1}
L 7 0 -120 0 -80 {}
T {vdd} 5 -78 0 0 0.2 0.2 {}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout sim_pinnumber=2}
L 7 0 80 0 120 {}
T {vss} 5 62 0 0 0.2 0.2 {}
B 5 -142.5 -52.5 -137.5 -47.5 {name=in dir=in sim_pinnumber=3}
L 7 -140 -50 -100 -50 {}
T {in} -95 -54 0 0 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=out dir=out sim_pinnumber=4}
L 7 100 -20 140 -20 {}
T {out} 95 -24 0 1 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=vbf dir=in sim_pinnumber=5}
L 7 -140 -20 -100 -20 {}
T {vbf} -95 -24 0 0 0.2 0.2 {}
B 5 -142.5 7.5 -137.5 12.5 {name=vbs dir=in sim_pinnumber=6}
L 7 -140 10 -100 10 {}
T {vbs} -95 6 0 0 0.2 0.2 {}
B 5 137.5 -52.5 142.5 -47.5 {name=gate dir=out sim_pinnumber=7}
L 7 100 -50 140 -50 {}
T {gate} 95 -54 0 1 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=cross dir=in sim_pinnumber=8}
L 7 -140 40 -100 40 {}
T {cross} -95 36 0 0 0.2 0.2 {}
T {@symname} -45 -6 0 0 0.25 0.25 {}
T {@name} 105 -100 0 0 0.2 0.2 {}
