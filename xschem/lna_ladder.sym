v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 100 -100 100 100 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout sim_pinnumber=1}
L 7 0 100 0 140 {}
T {vss} 5 82 0 0 0.2 0.2 {}
B 5 -142.5 -72.5 -137.5 -67.5 {name=in dir=in sim_pinnumber=2}
L 7 -140 -70 -100 -70 {}
T {in} -95 -74 0 0 0.2 0.2 {}
B 5 137.5 -72.5 142.5 -67.5 {name=out dir=out sim_pinnumber=3}
L 7 100 -70 140 -70 {}
T {out} 95 -74 0 1 0.2 0.2 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=sel0 dir=in sim_pinnumber=4}
L 7 -140 -20 -100 -20 {}
T {sel0} -95 -24 0 0 0.2 0.2 {}
B 5 -142.5 2.5 -137.5 7.5 {name=sel1 dir=in sim_pinnumber=5}
L 7 -140 5 -100 5 {}
T {sel1} -95 1 0 0 0.2 0.2 {}
B 5 -142.5 27.5 -137.5 32.5 {name=sel2 dir=in sim_pinnumber=6}
L 7 -140 30 -100 30 {}
T {sel2} -95 26 0 0 0.2 0.2 {}
B 5 -142.5 52.5 -137.5 57.5 {name=sel3 dir=in sim_pinnumber=7}
L 7 -140 55 -100 55 {}
T {sel3} -95 51 0 0 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=sel4 dir=in sim_pinnumber=8}
L 7 -140 80 -100 80 {}
T {sel4} -95 76 0 0 0.2 0.2 {}
T {@symname} -40 -36 0 0 0.25 0.25 {}
T {@name} 105 -120 0 0 0.2 0.2 {}
