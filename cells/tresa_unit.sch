v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_unit.sch  One unit capacitor of the array} -260 -250 0 0 0.2 0.2 {}
T {Unit capacitor} -260 -300 0 0 0.5 0.5 {}
C {iopin.sym} -200 -120 0 1 {name=p1 lab=TOP}
C {iopin.sym} -200 0 0 1 {name=p2 lab=BOT}
C {iopin.sym} -200 120 0 1 {name=p3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 -60 0 0 {name=C1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
T {Cu 4 x 4 um, 24.6 fF} 20 -20 0 0 0.2 0.2 {}
C {capa.sym} 400 -60 0 0 {name=CWT m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {top plate strap to the gear's trunk} 470 -50 0 0 0.2 0.2 {}
C {capa.sym} 200 50 0 0 {name=CWB m=1 value=2f footprint=1206 device="ceramic capacitor"}
T {bottom plate strap to the gear's trunk} 270 60 0 0 0.2 0.2 {}
N -200 -120 400 -120 {lab=TOP}
N 0 -120 0 -90 {lab=TOP}
N 400 -120 400 -90 {lab=TOP}
N -200 0 200 0 {lab=BOT}
N 0 -30 0 0 {lab=BOT}
N 200 0 200 20 {lab=BOT}
N -200 120 400 120 {lab=VSS}
N 200 80 200 120 {lab=VSS}
N 400 -30 400 120 {lab=VSS}
