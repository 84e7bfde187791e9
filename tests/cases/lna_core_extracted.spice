* lna_core as an extractor might write it: renumbered devices, split capacitors
.subckt lna_core vdd vss inp inn sp sn vb1 vb2 vb4 vb5 vbt vcm
X0 sp g4p cap_cmim w=22u l=31.6u
X1 SP G4P cap_cmim
+ w=9.6u l=31.6u
C0 sp g4p 0.4f
C1 sp vss 12f
X2 sn g4n cap_cmim w=31.6u l=31.6u
C2 g4n sn 0.4f
X3 vdd g4p s4p vss sg13_lv_nmos w=60u l=0.5u ng=30
X4 vdd g4n s4n vss sg13_lv_nmos w=60u l=0.5u ng=30
X5 ota g3p vss rhigh w=0.5u l=1.4u
X6 g3n ota vss rhigh w=0.5u l=1.4u
X7 ota vdd cap_cmim w=73u l=73u
X8 vb4 g4p vss rhigh w=0.5u l=240u
X9 vb4 g4n vss rhigh w=0.5u l=240u
C3 ota vss 3f
.ends lna_core
