v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_dummy.sch  Dummy unit capacitor of the array ring} -400 -200 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VSS}
T {same 4 x 4 um plate as Cu, both plates on VSS} 60 -20 0 0 0.2 0.2 {}
