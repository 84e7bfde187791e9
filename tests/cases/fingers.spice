* three fingers of one device, one flipped, and fingers that stay apart
.subckt pair d g s b n1
X0 d g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.30p ps=2.0u w=2u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=0.38p pd=2.38u as=0.30p ps=2.0u w=2u l=0.13u pre_layout=0
X2 d g s b sg13_lv_nmos ad=0.44p pd=2.62u as=0.30p ps=2.0u w=2u l=0.13u pre_layout=0
X3 n1 g s b sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u
+ l=0.5u pre_layout=0
X4 d g s b sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X5 d g s b sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=1
C0 d s 1.5f
.ends pair
