v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_edge.sch  SUM-switch gate driver with a shaped turn-off} -400 -300 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=INB}
C {opin.sym} -400 -170 0 0 {name=p2 lab=OUT}
C {iopin.sym} -400 -140 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -400 -110 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=INB}
C {lab_pin.sym} 20 -70 0 0 {name=l3 lab=OUT}
C {lab_pin.sym} 20 -100 0 0 {name=l4 lab=VDDA}
T {fast turn-on, the line in about 2 ns} 60 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=PD}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=INB}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RS w=0.5e-6 l=73e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=OUT}
C {lab_pin.sym} 300 30 0 0 {name=l10 lab=PD}
T {200 kOhm with the 240 fF line, turn-off time constant about 48 ns} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CPAD model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l11 lab=OUT}
C {lab_pin.sym} 600 30 0 0 {name=l12 lab=VSS}
T {200 fF, so the MIM and not the switch gates sets the edge} 660 -20 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=CW0 m=1 value=1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 -30 0 0 {name=l13 lab=PD}
C {lab_pin.sym} 900 30 0 0 {name=l14 lab=VSS}
T {estimated wire load} 960 -20 0 0 0.2 0.2 {}
