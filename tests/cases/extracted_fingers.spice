* three fingers of one switch, one of them flipped, and an unrelated device
.subckt pair A B G H VSS
X0 A G B VSS sg13_lv_nmos ad=50f pd=0.7u as=60f ps=0.8u w=0.15u l=0.13u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=60f pd=0.8u as=50f ps=0.7u w=0.15u l=0.13u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=50f pd=0.7u as=60f ps=0.8u
+ w=0.15u l=0.13u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=50f pd=0.7u as=60f ps=0.8u w=0.15u l=0.26u pre_layout=0
X4 A H B VSS sg13_hv_nmos ad=50f pd=0.7u as=60f ps=0.8u w=1u l=0.45u ng=2 pre_layout=0
C0 A VSS 1.5f
.ends pair
