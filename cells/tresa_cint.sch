v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_cint.sch  Integration capacitor and reset switch} -360 -250 0 0 0.2 0.2 {}
T {Integration capacitor} -360 -300 0 0 0.5 0.5 {}
C {tresa_unit.sym} 0 0 0 0 {name=XU[511:0]}
T {512 Cu, 13.2 pF with straps, bottom plates on RAMP} 70 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 0 2 1 {name=M1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {clears C_int in about 20 ns} 440 -80 0 0 0.2 0.2 {}
C {iopin.sym} -300 -100 0 1 {name=p1 lab=SUM}
C {iopin.sym} -300 100 0 1 {name=p2 lab=RAMP}
C {ipin.sym} -300 200 0 0 {name=p3 lab=RSTH}
C {iopin.sym} -300 260 0 1 {name=p4 lab=VSS}
N -300 -100 400 -100 {lab=SUM}
N 0 -100 0 -50 {lab=SUM}
N 400 -100 400 -30 {lab=SUM}
N -300 100 400 100 {lab=RAMP}
N 0 50 0 100 {lab=RAMP}
N 400 30 400 100 {lab=RAMP}
N -300 200 360 200 {lab=RSTH}
N 360 0 360 200 {lab=RSTH}
N 400 0 410 0 {lab=VSS}
N 410 0 410 260 {lab=VSS}
N -300 260 410 260 {lab=VSS}
N 60 0 100 0 {lab=VSS}
N 100 0 100 260 {lab=VSS}
