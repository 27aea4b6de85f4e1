v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_ls.sch  VDDL to VDDA level shifter} -400 -420 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=IN}
C {opin.sym} -400 -270 0 0 {name=p2 lab=OUT}
C {opin.sym} -400 -240 0 0 {name=p3 lab=OUTB}
C {iopin.sym} -400 -210 0 0 {name=p4 lab=VDDL}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDDL}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=IN}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=in_b}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDDL}
T {low-voltage input inverter} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNIN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=in_b}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=IN}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MPIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 0 {name=l9 lab=VDDL}
C {lab_pin.sym} 280 -100 0 0 {name=l10 lab=in_b}
C {lab_pin.sym} 320 -70 0 0 {name=l11 lab=in_buf}
C {lab_pin.sym} 320 -100 0 0 {name=l12 lab=VDDL}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNIN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l13 lab=in_buf}
C {lab_pin.sym} 280 100 0 0 {name=l14 lab=in_b}
C {lab_pin.sym} 320 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 320 100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 100 0 0 {name=MNL l=0.45u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l17 lab=lat_b}
C {lab_pin.sym} 580 100 0 0 {name=l18 lab=in_buf}
C {lab_pin.sym} 620 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 100 0 0 {name=l20 lab=VSS}
T {wide: 1.08 V gate drive at ss, -40 C} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MNR l=0.45u w=4u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l21 lab=lat}
C {lab_pin.sym} 880 100 0 0 {name=l22 lab=in_b}
C {lab_pin.sym} 920 130 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 920 100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MPL l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 580 -100 0 0 {name=l26 lab=lat}
C {lab_pin.sym} 620 -70 0 0 {name=l27 lab=lat_b}
C {lab_pin.sym} 620 -100 0 0 {name=l28 lab=VDDA}
T {weak, long: loses to the pull-down} 660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -100 0 0 {name=MPR l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 880 -100 0 0 {name=l30 lab=lat_b}
C {lab_pin.sym} 920 -70 0 0 {name=l31 lab=lat}
C {lab_pin.sym} 920 -100 0 0 {name=l32 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=MPO1 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l33 lab=VDDA}
C {lab_pin.sym} 1180 -100 0 0 {name=l34 lab=lat}
C {lab_pin.sym} 1220 -70 0 0 {name=l35 lab=out_mid}
C {lab_pin.sym} 1220 -100 0 0 {name=l36 lab=VDDA}
T {small: light load on the latch} 1260 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MNO1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l37 lab=out_mid}
C {lab_pin.sym} 1180 100 0 0 {name=l38 lab=lat}
C {lab_pin.sym} 1220 130 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -100 0 0 {name=MPO2 l=0.4u w=5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 0 {name=l41 lab=VDDA}
C {lab_pin.sym} 1480 -100 0 0 {name=l42 lab=out_mid}
C {lab_pin.sym} 1520 -70 0 0 {name=l43 lab=OUT}
C {lab_pin.sym} 1520 -100 0 0 {name=l44 lab=VDDA}
T {150 fF in about 1 ns} 1560 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 100 0 0 {name=MNO2 l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l45 lab=OUT}
C {lab_pin.sym} 1480 100 0 0 {name=l46 lab=out_mid}
C {lab_pin.sym} 1520 130 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 100 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -100 0 0 {name=MPB1 l=0.4u w=1.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l49 lab=VDDA}
C {lab_pin.sym} 1780 -100 0 0 {name=l50 lab=lat_b}
C {lab_pin.sym} 1820 -70 0 0 {name=l51 lab=outb_mid}
C {lab_pin.sym} 1820 -100 0 0 {name=l52 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 100 0 0 {name=MNB1 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l53 lab=outb_mid}
C {lab_pin.sym} 1780 100 0 0 {name=l54 lab=lat_b}
C {lab_pin.sym} 1820 130 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 100 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -100 0 0 {name=MPB2 l=0.4u w=5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l57 lab=VDDA}
C {lab_pin.sym} 2080 -100 0 0 {name=l58 lab=outb_mid}
C {lab_pin.sym} 2120 -70 0 0 {name=l59 lab=OUTB}
C {lab_pin.sym} 2120 -100 0 0 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 100 0 0 {name=MNB2 l=0.45u w=2u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l61 lab=OUTB}
C {lab_pin.sym} 2080 100 0 0 {name=l62 lab=outb_mid}
C {lab_pin.sym} 2120 130 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 100 0 0 {name=l64 lab=VSS}
T {estimated wire loads, 1 fF a net} -400 340 0 0 0.2 0.2 {}
C {capa.sym} -400 400 0 0 {name=CW0 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 370 0 0 {name=lw0a lab=in_b}
C {lab_pin.sym} -400 430 0 0 {name=lw0b lab=VSS}
C {capa.sym} -250 400 0 0 {name=CW1 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -250 370 0 0 {name=lw1a lab=in_buf}
C {lab_pin.sym} -250 430 0 0 {name=lw1b lab=VSS}
C {capa.sym} -100 400 0 0 {name=CW2 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 370 0 0 {name=lw2a lab=lat}
C {lab_pin.sym} -100 430 0 0 {name=lw2b lab=VSS}
C {capa.sym} 50 400 0 0 {name=CW3 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 50 370 0 0 {name=lw3a lab=lat_b}
C {lab_pin.sym} 50 430 0 0 {name=lw3b lab=VSS}
C {capa.sym} 200 400 0 0 {name=CW4 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 370 0 0 {name=lw4a lab=out_mid}
C {lab_pin.sym} 200 430 0 0 {name=lw4b lab=VSS}
C {capa.sym} 350 400 0 0 {name=CW5 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 350 370 0 0 {name=lw5a lab=outb_mid}
C {lab_pin.sym} 350 430 0 0 {name=lw5b lab=VSS}
