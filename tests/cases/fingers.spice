* three fingers of one device, one flipped, and a lone device
.subckt pair d g s b n1
X0 d g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.30p ps=2.0u w=2u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.38p pd=2.38u as=0.30p ps=2.0u w=2u l=0.13u pre_layout=0
X2 d g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.30p ps=2.0u w=2u l=0.13u pre_layout=0
X3 n1 g s b sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u
+ l=0.5u
C0 d s 1.5f
.ends pair
