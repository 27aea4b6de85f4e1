v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_bias.sch  Constant-gm bias with start-up} -400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror, L 2u for supply rejection} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=NP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror, L 2u for supply rejection} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=NP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=NP}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN1 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit device, 4 uA} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=NB}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 0 0 0 {name=MN2 l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {four units against MN1} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=NP}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=NB}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=NR}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=RS w=1e-6 l=82.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 20 kOhm sets 4 uA per branch} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=l17 lab=NR}
C {lab_pin.sym} 1600 30 0 0 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MNO l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half of MN1, sinks 2 uA from the IB diode of tresa_ota} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l19 lab=IB}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=NB}
C {lab_pin.sym} 2020 30 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up, pulls the PMOS gates down} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l23 lab=NP}
C {lab_pin.sym} -20 400 0 0 {name=l24 lab=ST}
C {lab_pin.sym} 20 430 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 400 0 0 {name=MS2 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {L 100u keeps the pull-up near 0.5 uA} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 430 0 0 {name=l27 lab=ST}
C {lab_pin.sym} 380 400 0 0 {name=l28 lab=VSS}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=VDDA}
C {lab_pin.sym} 420 400 0 0 {name=l30 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 400 0 0 {name=MS3 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {releases the start-up once biased} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 0 {name=l31 lab=ST}
C {lab_pin.sym} 780 400 0 0 {name=l32 lab=NB}
C {lab_pin.sym} 820 430 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 820 400 0 0 {name=l34 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 80 0 0 {name=p3 lab=IB}
