v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_dummy.sch  Dummy unit capacitor of the array ring} -260 -250 0 0 0.2 0.2 {}
T {Dummy unit capacitor} -260 -300 0 0 0.5 0.5 {}
C {iopin.sym} -200 120 0 1 {name=p1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -40 0 0 {name=C1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
T {same 4 x 4 um plate as Cu, both plates on VSS} 80 -50 0 0 0.2 0.2 {}
N 0 -120 0 -70 {lab=VSS}
N -100 -120 0 -120 {lab=VSS}
N -100 -120 -100 120 {lab=VSS}
N 0 -10 0 120 {lab=VSS}
N -200 120 0 120 {lab=VSS}
