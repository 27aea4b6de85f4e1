v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_unit.sch  One input capacitor with its four switches} -400 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=4.0e-6 l=4.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=TOP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=BOT}
T {Cu 4 x 4 um, 24.6 fF} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 200 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 170 0 0 {name=l3 lab=VREF}
C {lab_pin.sym} -320 200 0 0 {name=l4 lab=P1}
C {lab_pin.sym} -280 230 0 0 {name=l5 lab=BOT}
C {lab_pin.sym} -280 200 0 0 {name=l6 lab=VSS}
T {small and equal, RC near 0.1 ns} -240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 400 0 0 {name=M2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -280 370 0 0 {name=l7 lab=BOT}
C {lab_pin.sym} -320 400 0 0 {name=l8 lab=P2}
C {lab_pin.sym} -280 430 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -280 400 0 0 {name=l10 lab=VSS}
T {same size as M1} -240 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l11 lab=VREF}
C {lab_pin.sym} 280 -200 0 0 {name=l12 lab=P1E}
C {lab_pin.sym} 320 -170 0 0 {name=l13 lab=TOP}
C {lab_pin.sym} 320 -200 0 0 {name=l14 lab=VSS}
T {least charge on TOP} 360 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 200 0 0 {name=M4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l15 lab=SUM}
C {lab_pin.sym} 280 200 0 0 {name=l16 lab=P2H}
C {lab_pin.sym} 320 230 0 0 {name=l17 lab=TOP}
C {lab_pin.sym} 320 200 0 0 {name=l18 lab=VSS}
T {hv, SUM reaches 2 V. Least W for channel charge} 360 150 0 0 0.2 0.2 {}
C {iopin.sym} -400 30 0 0 {name=p1 lab=VREF}
C {iopin.sym} -400 60 0 0 {name=p2 lab=SUM}
C {iopin.sym} -400 90 0 0 {name=p3 lab=VSS}
C {ipin.sym} -400 120 0 0 {name=p4 lab=P1}
C {ipin.sym} -400 150 0 0 {name=p5 lab=P1E}
C {ipin.sym} -400 180 0 0 {name=p6 lab=P2}
C {ipin.sym} -400 210 0 0 {name=p7 lab=P2H}
