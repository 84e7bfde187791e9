* net a as an RC extraction writes it: a ladder to two transistors, a high resistor across it
.subckt cell a z
Rw0 a a__n1 2
Rw1 a__n1 a__n2 4
Rw2 a__n1 a__n3 12
Rw3 a a__n2 100k
Rw4 z z__n1 0.5
Rfloat0 net_1 0 1e15
X0 a__n2 g z__n1 z sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u
+ l=0.13u pre_layout=0
X1 a__n3 g z z sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
C0 a z 1f
C1 a__n1 z 0.2f
.ends cell
