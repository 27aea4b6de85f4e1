v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_ota.sch  Two-stage Miller OTA with class-AB output} -400 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode for IB, tresa_bias sinks 2 uA from it} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IB}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MPT l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail 8 uA, L 2u for output resistance} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=TAIL}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IB}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MPS l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 uA into the class-AB pair} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=GP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MPN l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 uA into the NMOS stack} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 0 {name=l13 lab=VBN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=IB}
C {lab_pin.sym} 1220 -30 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MPC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 uA into the NMOS diode} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 30 0 0 {name=l17 lab=NB}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=IB}
C {lab_pin.sym} 1620 -30 0 0 {name=l19 lab=VDDA}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 0 0 0 {name=MNB l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS diode, 2 uA} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 1980 0 0 0 {name=l22 lab=NB}
C {lab_pin.sym} 2020 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 2020 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MNS l=2u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 uA out of the class-AB pair} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=X}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MNP l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 uA out of the PMOS stack} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 0 {name=l29 lab=VBP}
C {lab_pin.sym} 380 400 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 420 430 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 400 0 0 {name=MP1 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {W/L 20 for gm at 4 uA, bulk on VDDA keeps the drains saturated} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 430 0 0 {name=l33 lab=X1}
C {lab_pin.sym} 780 400 0 0 {name=l34 lab=INN}
C {lab_pin.sym} 820 370 0 0 {name=l35 lab=TAIL}
C {lab_pin.sym} 820 400 0 0 {name=l36 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 400 0 0 {name=MP2 l=1u w=20u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches MP1} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 430 0 0 {name=l37 lab=X}
C {lab_pin.sym} 1180 400 0 0 {name=l38 lab=INP}
C {lab_pin.sym} 1220 370 0 0 {name=l39 lab=TAIL}
C {lab_pin.sym} 1220 400 0 0 {name=l40 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 400 0 0 {name=MN1 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Vgs 0.75 V at 4 uA leaves the pair in saturation} 1640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 370 0 0 {name=l41 lab=X1}
C {lab_pin.sym} 1580 400 0 0 {name=l42 lab=X1}
C {lab_pin.sym} 1620 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 400 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 400 0 0 {name=MN2 l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Vgs 0.75 V at 4 uA leaves the pair in saturation} 2040 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 370 0 0 {name=l45 lab=X}
C {lab_pin.sym} 1980 400 0 0 {name=l46 lab=X1}
C {lab_pin.sym} 2020 430 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 400 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 800 0 0 {name=MPF l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {floating class-AB pair, 2 uA idle} 40 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 830 0 0 {name=l49 lab=X}
C {lab_pin.sym} -20 800 0 0 {name=l50 lab=VBP}
C {lab_pin.sym} 20 770 0 0 {name=l51 lab=GP}
C {lab_pin.sym} 20 800 0 0 {name=l52 lab=GP}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 800 0 0 {name=MNF l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {floating class-AB pair, 2 uA idle} 440 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 770 0 0 {name=l53 lab=GP}
C {lab_pin.sym} 380 800 0 0 {name=l54 lab=VBN}
C {lab_pin.sym} 420 830 0 0 {name=l55 lab=X}
C {lab_pin.sym} 420 800 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 800 0 0 {name=MPD1 l=0.8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MPO over 10, sets 20 uA output idle} 840 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 830 0 0 {name=l57 lab=PA}
C {lab_pin.sym} 780 800 0 0 {name=l58 lab=PA}
C {lab_pin.sym} 820 770 0 0 {name=l59 lab=VDDA}
C {lab_pin.sym} 820 800 0 0 {name=l60 lab=VDDA}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MPD2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches MPF} 1240 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 830 0 0 {name=l61 lab=VBP}
C {lab_pin.sym} 1180 800 0 0 {name=l62 lab=VBP}
C {lab_pin.sym} 1220 770 0 0 {name=l63 lab=PA}
C {lab_pin.sym} 1220 800 0 0 {name=l64 lab=PA}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 800 0 0 {name=MND2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MNF} 1640 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 770 0 0 {name=l65 lab=VBN}
C {lab_pin.sym} 1580 800 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 1620 830 0 0 {name=l67 lab=NA}
C {lab_pin.sym} 1620 800 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 800 0 0 {name=MND1 l=0.8u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MNO over 10, sets 20 uA output idle} 2040 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 770 0 0 {name=l69 lab=NA}
C {lab_pin.sym} 1980 800 0 0 {name=l70 lab=NA}
C {lab_pin.sym} 2020 830 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 2020 800 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MPO l=0.8u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {W 40u sources 120 uA near 2.7 V} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1230 0 0 {name=l73 lab=OUT}
C {lab_pin.sym} -20 1200 0 0 {name=l74 lab=GP}
C {lab_pin.sym} 20 1170 0 0 {name=l75 lab=VDDA}
C {lab_pin.sym} 20 1200 0 0 {name=l76 lab=VDDA}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1200 0 0 {name=MNO l=0.8u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {W 16u sinks 120 uA near 0.3 V} 440 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 1170 0 0 {name=l77 lab=OUT}
C {lab_pin.sym} 380 1200 0 0 {name=l78 lab=X}
C {lab_pin.sym} 420 1230 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 1200 0 0 {name=RZX w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {nulling resistor, about 2 kOhm} 840 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 1170 0 0 {name=l81 lab=X}
C {lab_pin.sym} 800 1230 0 0 {name=l82 lab=ZX}
C {sg13g2_pr/cap_cmim.sym} 1200 1200 0 0 {name=CCX model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {Miller 0.6 pF on the NMOS gate, 5 to 7 MHz loop crossing} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1170 0 0 {name=l83 lab=OUT}
C {lab_pin.sym} 1200 1230 0 0 {name=l84 lab=ZX}
C {sg13g2_pr/rppd.sym} 1600 1200 0 0 {name=RZP w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {nulling resistor, about 2 kOhm} 1640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1170 0 0 {name=l85 lab=GP}
C {lab_pin.sym} 1600 1230 0 0 {name=l86 lab=ZP}
C {sg13g2_pr/cap_cmim.sym} 2000 1200 0 0 {name=CCP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {Miller 0.6 pF on the PMOS gate} 2040 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1170 0 0 {name=l87 lab=OUT}
C {lab_pin.sym} 2000 1230 0 0 {name=l88 lab=ZP}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=INN}
C {opin.sym} -400 160 0 0 {name=p5 lab=OUT}
C {ipin.sym} -400 200 0 0 {name=p6 lab=IB}
