v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_unit.sch  One unit capacitor of the array} -400 -200 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=TOP}
C {iopin.sym} -400 -70 0 0 {name=p2 lab=BOT}
C {iopin.sym} -400 -40 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BOT}
T {Cu 4 x 4 um, 24.6 fF} 60 -50 0 0 0.2 0.2 {}
C {capa.sym} 300 0 0 0 {name=CWT m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=TOP}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=VSS}
T {top plate strap to the gear's trunk} 360 -20 0 0 0.2 0.2 {}
C {capa.sym} 600 0 0 0 {name=CWB m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=BOT}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=VSS}
T {bottom plate strap to the gear's trunk} 660 -20 0 0 0.2 0.2 {}
