v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_ls.sch  VDDL to VDDA level shifter} -240 -420 0 0 0.2 0.2 {}
T {Level shifter, VDDL to VDDA} -240 -470 0 0 0.5 0.5 {}
T {input inverter (VDDL)} -20 -370 0 0 0.3 0.3 {}
T {latch} 480 -370 0 0 0.3 0.3 {}
T {output driver} 1100 -370 0 0 0.3 0.3 {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=IN}
C {opin.sym} 1140 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -200 -240 0 1 {name=p4 lab=VDDL}
C {iopin.sym} -200 -300 0 1 {name=p5 lab=VDDA}
C {iopin.sym} -200 260 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -150 0 0 {name=MPIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {low-voltage
input inverter} 15 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 150 0 0 {name=MNIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 150 0 0 {name=MNL l=0.45u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {wide: 1.08 V gate drive
at ss, -40 C} 420 195 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 150 0 1 {name=MNR l=0.45u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -150 0 1 {name=MPL l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak, long: loses
to the pull-down} 290 -235 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 620 -150 0 0 {name=MPR l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -150 0 0 {name=MPO1 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {small: light load
on the latch} 860 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 150 0 0 {name=MNO1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1040 -150 0 0 {name=MPO2 l=0.4u w=5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {150 fF in about 1 ns} 1080 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 150 0 0 {name=MNO2 l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {estimated wire loads, 1 fF a net} -20 330 0 0 0.2 0.2 {}
C {capa.sym} 0 420 0 0 {name=CW0 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 390 0 0 {name=lw0a lab=in_b}
C {capa.sym} 300 420 0 0 {name=CW2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 390 0 0 {name=lw2a lab=lat}
C {capa.sym} 450 420 0 0 {name=CW3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 450 390 0 0 {name=lw3a lab=lat_b}
C {capa.sym} 600 420 0 0 {name=CW4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 390 0 0 {name=lw4a lab=out_mid}
C {lab_pin.sym} -60 480 0 0 {name=lw6 lab=VSS}
N -60 480 600 480 {lab=VSS}
N 0 450 0 480 {lab=VSS}
N 300 450 300 480 {lab=VSS}
N 450 450 450 480 {lab=VSS}
N 600 450 600 480 {lab=VSS}
N -200 -300 1060 -300 {lab=VDDA}
N -200 -240 0 -240 {lab=VDDL}
N -200 260 1060 260 {lab=VSS}
N 0 -240 0 -180 {lab=VDDL}
N 0 -150 10 -150 {lab=VDDL}
N 10 -150 10 -180 {lab=VDDL}
N 10 -180 0 -180 {lab=VDDL}
N 0 180 0 260 {lab=VSS}
N 0 150 10 150 {lab=VSS}
N 10 150 10 180 {lab=VSS}
N 10 180 0 180 {lab=VSS}
N -40 -150 -60 -150 {lab=IN}
N -60 -150 -60 150 {lab=IN}
N -60 150 -40 150 {lab=IN}
N -200 0 -60 0 {lab=IN}
N 0 -120 0 120 {lab=in_b}
N 340 80 340 150 {lab=IN}
N 340 150 360 150 {lab=IN}
N 400 -300 400 -180 {lab=VDDA}
N 400 -150 390 -150 {lab=VDDA}
N 390 -150 390 -180 {lab=VDDA}
N 390 -180 400 -180 {lab=VDDA}
N 640 -300 640 -180 {lab=VDDA}
N 640 -150 650 -150 {lab=VDDA}
N 650 -150 650 -180 {lab=VDDA}
N 650 -180 640 -180 {lab=VDDA}
N 400 180 400 260 {lab=VSS}
N 400 150 410 150 {lab=VSS}
N 410 150 410 180 {lab=VSS}
N 410 180 400 180 {lab=VSS}
N 640 180 640 260 {lab=VSS}
N 640 150 630 150 {lab=VSS}
N 630 150 630 180 {lab=VSS}
N 630 180 640 180 {lab=VSS}
N 400 -120 400 120 {lab=lat_b}
N 640 -120 640 120 {lab=lat}
N 440 -150 440 -90 {lab=lat}
N 440 -90 640 -90 {lab=lat}
N 600 -150 600 -60 {lab=lat_b}
N 600 -60 400 -60 {lab=lat_b}
N 640 0 780 0 {lab=lat}
N 780 -150 780 150 {lab=lat}
N 780 -150 800 -150 {lab=lat}
N 780 150 800 150 {lab=lat}
N 840 -300 840 -180 {lab=VDDA}
N 840 -150 850 -150 {lab=VDDA}
N 850 -150 850 -180 {lab=VDDA}
N 850 -180 840 -180 {lab=VDDA}
N 840 180 840 260 {lab=VSS}
N 840 150 850 150 {lab=VSS}
N 850 150 850 180 {lab=VSS}
N 850 180 840 180 {lab=VSS}
N 840 -120 840 120 {lab=out_mid}
N 840 0 980 0 {lab=out_mid}
N 980 -150 980 150 {lab=out_mid}
N 980 -150 1020 -150 {lab=out_mid}
N 980 150 1020 150 {lab=out_mid}
N 1060 -300 1060 -180 {lab=VDDA}
N 1060 -150 1070 -150 {lab=VDDA}
N 1070 -150 1070 -180 {lab=VDDA}
N 1070 -180 1060 -180 {lab=VDDA}
N 1060 180 1060 260 {lab=VSS}
N 1060 150 1070 150 {lab=VSS}
N 1070 150 1070 180 {lab=VSS}
N 1070 180 1060 180 {lab=VSS}
N 1060 -120 1060 120 {lab=OUT}
N 1060 0 1140 0 {lab=OUT}
C {lab_pin.sym} 680 150 0 1 {name=l1 lab=in_b}
N 0 0 100 0 {lab=in_b}
C {lab_wire.sym} 100 0 0 0 {name=l3 lab=in_b}
C {lab_pin.sym} 340 80 0 0 {name=l9 lab=IN}
C {lab_wire.sym} 740 0 0 0 {name=l5 lab=lat}
C {lab_wire.sym} 540 -60 0 0 {name=l6 lab=lat_b}
C {lab_wire.sym} 940 0 0 0 {name=l7 lab=out_mid}
