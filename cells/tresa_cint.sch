v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_cint.sch  Integration capacitor and reset switch} -400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=64.8e-6 l=64.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=SUM}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=RAMP}
T {half of 512 Cu, 6.31 pF} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=64.8e-6 l=64.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l3 lab=SUM}
C {lab_pin.sym} 200 30 0 0 {name=l4 lab=RAMP}
T {second half, MIM area limit} 260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l5 lab=RAMP}
C {lab_pin.sym} -20 300 0 0 {name=l6 lab=RSTH}
C {lab_pin.sym} 20 330 0 0 {name=l7 lab=SUM}
C {lab_pin.sym} 20 300 0 0 {name=l8 lab=VSS}
T {clears 12.6 pF in about 20 ns} 60 250 0 0 0.2 0.2 {}
C {iopin.sym} -400 30 0 0 {name=p1 lab=SUM}
C {iopin.sym} -400 60 0 0 {name=p2 lab=RAMP}
C {ipin.sym} -400 90 0 0 {name=p3 lab=RSTH}
C {iopin.sym} -400 120 0 0 {name=p4 lab=VSS}
