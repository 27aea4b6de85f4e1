.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=50f pd=0.7u as=60x ps=0.8u w=0.15u l=0.13u
.ends pair
