v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_phase.sch  Non-overlap phases, control latches and drivers} -400 -100 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 300 0 0 0 {name=xclkbuf VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 0 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 340 0 0 0 {name=l2 lab=CLKI}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 0 0 0 {name=xclkinv VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 0 0 0 {name=l3 lab=CLKI}
C {lab_pin.sym} 640 0 0 0 {name=l4 lab=CLKB}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -80 0 0 {name=MPF l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -110 0 0 {name=l5 lab=VDDL}
C {lab_pin.sym} 880 -80 0 0 {name=l6 lab=F_P2H}
C {lab_pin.sym} 920 -50 0 0 {name=l7 lab=F_P2HN}
C {lab_pin.sym} 920 -80 0 0 {name=l8 lab=VDDL}
T {hv gate takes the 3.3 V P2H} 960 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 80 0 0 {name=MNF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 50 0 0 {name=l9 lab=F_P2HN}
C {lab_pin.sym} 880 80 0 0 {name=l10 lab=F_P2H}
C {lab_pin.sym} 920 110 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 920 80 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -80 0 0 {name=MPC l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -110 0 0 {name=l13 lab=VDDL}
C {lab_pin.sym} 1180 -80 0 0 {name=l14 lab=C_P2H}
C {lab_pin.sym} 1220 -50 0 0 {name=l15 lab=C_P2HN}
C {lab_pin.sym} 1220 -80 0 0 {name=l16 lab=VDDL}
T {hv gate takes the 3.3 V P2H} 1260 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 80 0 0 {name=MNC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 50 0 0 {name=l17 lab=C_P2HN}
C {lab_pin.sym} 1180 80 0 0 {name=l18 lab=C_P2H}
C {lab_pin.sym} 1220 110 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 80 0 0 {name=l20 lab=VSS}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1500 0 0 0 {name=xp2n VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1440 -20 0 0 {name=l21 lab=F_P2}
C {lab_pin.sym} 1440 20 0 0 {name=l22 lab=C_P2}
C {lab_pin.sym} 1560 0 0 0 {name=l23 lab=P2N}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 1800 0 0 0 {name=xp2low VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1740 -40 0 0 {name=l24 lab=F_P2HN}
C {lab_pin.sym} 1740 0 0 0 {name=l25 lab=C_P2HN}
C {lab_pin.sym} 1740 40 0 0 {name=l26 lab=P2N}
C {lab_pin.sym} 1860 0 0 0 {name=l27 lab=P2LOW}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2100 0 0 0 {name=xD1a VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2060 0 0 0 {name=l28 lab=P2LOW}
C {lab_pin.sym} 2140 0 0 0 {name=l29 lab=D1_A}
C {sg13g2_pr/rhigh.sym} 2400 0 0 0 {name=RD1 w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -30 0 0 {name=l30 lab=D1_A}
C {lab_pin.sym} 2400 30 0 0 {name=l31 lab=D1_B}
T {177k x 97 fF, 15 ns after P2H is sensed off; 6 ns left at ff, 125 C, bcs with 40 um} 2460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2500 0 0 0 {name=CD1 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 -30 0 0 {name=l32 lab=D1_B}
C {lab_pin.sym} 2500 30 0 0 {name=l33 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 300 0 0 {name=xD1b VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 300 0 0 {name=l34 lab=D1_B}
C {lab_pin.sym} 340 300 0 0 {name=l35 lab=P2LOWD}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 600 300 0 0 {name=xph1e VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 280 0 0 {name=l36 lab=CLKI}
C {lab_pin.sym} 540 320 0 0 {name=l37 lab=P2LOWD}
C {lab_pin.sym} 660 300 0 0 {name=l38 lab=PH1E}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 300 0 0 {name=xD3a VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 860 300 0 0 {name=l39 lab=PH1E}
C {lab_pin.sym} 940 300 0 0 {name=l40 lab=D3_A}
C {sg13g2_pr/rhigh.sym} 1200 300 0 0 {name=RD3 w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 270 0 0 {name=l41 lab=D3_A}
C {lab_pin.sym} 1200 330 0 0 {name=l42 lab=D3_B}
T {ph1 falls 15 ns after ph1e} 1260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 300 0 0 {name=CD3 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l43 lab=D3_B}
C {lab_pin.sym} 1300 330 0 0 {name=l44 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 300 0 0 {name=xD3b VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1460 300 0 0 {name=l45 lab=D3_B}
C {lab_pin.sym} 1540 300 0 0 {name=l46 lab=PH1ED}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1800 300 0 0 {name=xph1 VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1740 280 0 0 {name=l47 lab=PH1E}
C {lab_pin.sym} 1740 320 0 0 {name=l48 lab=PH1ED}
C {lab_pin.sym} 1860 300 0 0 {name=l49 lab=PH1}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2100 300 0 0 {name=xlatch VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2040 280 0 0 {name=l50 lab=PH1E}
C {lab_pin.sym} 2040 320 0 0 {name=l51 lab=PH1}
C {lab_pin.sym} 2160 300 0 0 {name=l52 lab=LATCH}
T {latches open only while ph1 and ph1e are high} 2160 250 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2400 300 0 0 {name=xph1b VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2360 300 0 0 {name=l53 lab=PH1}
C {lab_pin.sym} 2440 300 0 0 {name=l54 lab=PH1B}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 600 0 0 {name=xph1eb VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 600 0 0 {name=l55 lab=PH1E}
C {lab_pin.sym} 340 600 0 0 {name=l56 lab=PH1EB}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 600 600 0 0 {name=xlfine VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 510 620 0 0 {name=l57 lab=FINE}
C {lab_pin.sym} 510 580 0 0 {name=l58 lab=LATCH}
C {lab_pin.sym} 690 580 0 0 {name=l59 lab=SF}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 900 600 0 0 {name=xlcoarse VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 810 620 0 0 {name=l60 lab=COARSE}
C {lab_pin.sym} 810 580 0 0 {name=l61 lab=LATCH}
C {lab_pin.sym} 990 580 0 0 {name=l62 lab=SC}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 1200 600 0 0 {name=xlrst VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1110 620 0 0 {name=l63 lab=RST}
C {lab_pin.sym} 1110 580 0 0 {name=l64 lab=LATCH}
C {lab_pin.sym} 1290 580 0 0 {name=l65 lab=RSTHL}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1500 900 0 0 {name=xfp1 VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1440 880 0 0 {name=l90 lab=PH1B}
C {lab_pin.sym} 1440 920 0 0 {name=l91 lab=SF}
C {lab_pin.sym} 1560 900 0 0 {name=l92 lab=F_P1}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1800 900 0 0 {name=xfp1e VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1740 880 0 0 {name=l93 lab=PH1EB}
C {lab_pin.sym} 1740 920 0 0 {name=l94 lab=SF}
C {lab_pin.sym} 1860 900 0 0 {name=l95 lab=F_P1E}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2100 900 0 0 {name=xcp1 VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2040 880 0 0 {name=l96 lab=PH1B}
C {lab_pin.sym} 2040 920 0 0 {name=l97 lab=SC}
C {lab_pin.sym} 2160 900 0 0 {name=l98 lab=C_P1}
T {64 gates and wire} 2160 850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 2400 900 0 0 {name=xcp1e VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2340 880 0 0 {name=l99 lab=PH1EB}
C {lab_pin.sym} 2340 920 0 0 {name=l100 lab=SC}
C {lab_pin.sym} 2460 900 0 0 {name=l101 lab=C_P1E}
T {64 gates and wire} 2460 850 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 1200 0 0 {name=xfn1 VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 240 1180 0 0 {name=l102 lab=F_P1}
C {lab_pin.sym} 240 1220 0 0 {name=l103 lab=F_P1E}
C {lab_pin.sym} 360 1200 0 0 {name=l104 lab=FN1}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 600 1200 0 0 {name=xcn1 VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 1180 0 0 {name=l105 lab=C_P1}
C {lab_pin.sym} 540 1220 0 0 {name=l106 lab=C_P1E}
C {lab_pin.sym} 660 1200 0 0 {name=l107 lab=CN1}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 900 1200 0 0 {name=xp1low VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 840 1180 0 0 {name=l108 lab=FN1}
C {lab_pin.sym} 840 1220 0 0 {name=l109 lab=CN1}
C {lab_pin.sym} 960 1200 0 0 {name=l110 lab=P1LOW}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 1200 0 0 {name=xD2a VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1160 1200 0 0 {name=l111 lab=P1LOW}
C {lab_pin.sym} 1240 1200 0 0 {name=l112 lab=D2_A}
C {sg13g2_pr/rhigh.sym} 1500 1200 0 0 {name=RD2 w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1170 0 0 {name=l113 lab=D2_A}
C {lab_pin.sym} 1500 1230 0 0 {name=l114 lab=D2_B}
T {P2 waits 15 ns after P1 and P1E} 1560 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 1200 0 0 {name=CD2 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l115 lab=D2_B}
C {lab_pin.sym} 1600 1230 0 0 {name=l116 lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 1200 0 0 {name=xD2b VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 1200 0 0 {name=l117 lab=D2_B}
C {lab_pin.sym} 1840 1200 0 0 {name=l118 lab=P1LOWD}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 2100 1200 0 0 {name=xfp2n VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2040 1160 0 0 {name=l119 lab=CLKB}
C {lab_pin.sym} 2040 1200 0 0 {name=l120 lab=P1LOWD}
C {lab_pin.sym} 2040 1240 0 0 {name=l121 lab=FN1}
C {lab_pin.sym} 2160 1200 0 0 {name=l122 lab=F_P2CB}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2100 1350 0 0 {name=xfp2 VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2040 1330 0 0 {name=l135 lab=F_P2CB}
C {lab_pin.sym} 2040 1370 0 0 {name=l136 lab=F_P2HN}
C {lab_pin.sym} 2160 1350 0 0 {name=l137 lab=F_P2}
T {bottom switch holds until the SUM switch is sensed off} 2160 1300 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 2400 1200 0 0 {name=xfp2h VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2340 1160 0 0 {name=l123 lab=CLKB}
C {lab_pin.sym} 2340 1200 0 0 {name=l124 lab=P1LOWD}
C {lab_pin.sym} 2340 1240 0 0 {name=l125 lab=FN1}
C {lab_pin.sym} 2460 1200 0 0 {name=l126 lab=F_P2HL}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 300 1500 0 0 {name=xcp2n VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 240 1460 0 0 {name=l127 lab=CLKB}
C {lab_pin.sym} 240 1500 0 0 {name=l128 lab=P1LOWD}
C {lab_pin.sym} 240 1540 0 0 {name=l129 lab=CN1}
C {lab_pin.sym} 360 1500 0 0 {name=l130 lab=C_P2CB}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 300 1650 0 0 {name=xcp2 VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 240 1630 0 0 {name=l138 lab=C_P2CB}
C {lab_pin.sym} 240 1670 0 0 {name=l139 lab=C_P2HN}
C {lab_pin.sym} 360 1650 0 0 {name=l140 lab=C_P2}
T {64 gates and wire} 360 1600 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 600 1500 0 0 {name=xcp2h VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 540 1460 0 0 {name=l131 lab=CLKB}
C {lab_pin.sym} 540 1500 0 0 {name=l132 lab=P1LOWD}
C {lab_pin.sym} 540 1540 0 0 {name=l133 lab=CN1}
C {lab_pin.sym} 660 1500 0 0 {name=l134 lab=C_P2HL}
C {ipin.sym} -400 30 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 60 0 0 {name=p2 lab=FINE}
C {ipin.sym} -400 90 0 0 {name=p3 lab=COARSE}
C {ipin.sym} -400 120 0 0 {name=p4 lab=RST}
C {ipin.sym} -400 390 0 0 {name=p13 lab=F_P2H}
C {ipin.sym} -400 420 0 0 {name=p14 lab=C_P2H}
C {opin.sym} -400 450 0 0 {name=p15 lab=F_P1}
C {opin.sym} -400 480 0 0 {name=p16 lab=F_P1E}
C {opin.sym} -400 510 0 0 {name=p17 lab=F_P2}
C {opin.sym} -400 540 0 0 {name=p18 lab=C_P1}
C {opin.sym} -400 570 0 0 {name=p19 lab=C_P1E}
C {opin.sym} -400 600 0 0 {name=p20 lab=C_P2}
C {opin.sym} -400 630 0 0 {name=p21 lab=F_P2HL}
C {opin.sym} -400 660 0 0 {name=p22 lab=C_P2HL}
C {opin.sym} -400 690 0 0 {name=p23 lab=RSTHL}
C {opin.sym} -400 720 0 0 {name=p24 lab=LATCH}
C {iopin.sym} -400 960 0 0 {name=p32 lab=VDDL}
C {iopin.sym} -400 990 0 0 {name=p33 lab=VSS}
T {estimated wire loads, 2 fF a net of the cell row} -400 1840 0 0 0.2 0.2 {}
C {capa.sym} -400 1900 0 0 {name=CW0 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 1870 0 0 {name=lw0a lab=CLKI}
C {lab_pin.sym} -400 1930 0 0 {name=lw0b lab=VSS}
C {capa.sym} -250 1900 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -250 1870 0 0 {name=lw1a lab=CLKB}
C {lab_pin.sym} -250 1930 0 0 {name=lw1b lab=VSS}
C {capa.sym} -100 1900 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 1870 0 0 {name=lw2a lab=F_P2HN}
C {lab_pin.sym} -100 1930 0 0 {name=lw2b lab=VSS}
C {capa.sym} 50 1900 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 50 1870 0 0 {name=lw3a lab=C_P2HN}
C {lab_pin.sym} 50 1930 0 0 {name=lw3b lab=VSS}
C {capa.sym} 200 1900 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1870 0 0 {name=lw4a lab=P2N}
C {lab_pin.sym} 200 1930 0 0 {name=lw4b lab=VSS}
C {capa.sym} 350 1900 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 350 1870 0 0 {name=lw5a lab=P2LOW}
C {lab_pin.sym} 350 1930 0 0 {name=lw5b lab=VSS}
C {capa.sym} 500 1900 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 1870 0 0 {name=lw6a lab=D1_A}
C {lab_pin.sym} 500 1930 0 0 {name=lw6b lab=VSS}
C {capa.sym} 650 1900 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 650 1870 0 0 {name=lw7a lab=P2LOWD}
C {lab_pin.sym} 650 1930 0 0 {name=lw7b lab=VSS}
C {capa.sym} 800 1900 0 0 {name=CW8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1870 0 0 {name=lw8a lab=PH1E}
C {lab_pin.sym} 800 1930 0 0 {name=lw8b lab=VSS}
C {capa.sym} 950 1900 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 950 1870 0 0 {name=lw9a lab=D3_A}
C {lab_pin.sym} 950 1930 0 0 {name=lw9b lab=VSS}
C {capa.sym} 1100 1900 0 0 {name=CW10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 1870 0 0 {name=lw10a lab=PH1ED}
C {lab_pin.sym} 1100 1930 0 0 {name=lw10b lab=VSS}
C {capa.sym} 1250 1900 0 0 {name=CW11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1250 1870 0 0 {name=lw11a lab=PH1}
C {lab_pin.sym} 1250 1930 0 0 {name=lw11b lab=VSS}
C {capa.sym} 1400 1900 0 0 {name=CW12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 1870 0 0 {name=lw12a lab=PH1B}
C {lab_pin.sym} 1400 1930 0 0 {name=lw12b lab=VSS}
C {capa.sym} 1550 1900 0 0 {name=CW13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1550 1870 0 0 {name=lw13a lab=PH1EB}
C {lab_pin.sym} 1550 1930 0 0 {name=lw13b lab=VSS}
C {capa.sym} 1700 1900 0 0 {name=CW14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 1870 0 0 {name=lw14a lab=SF}
C {lab_pin.sym} 1700 1930 0 0 {name=lw14b lab=VSS}
C {capa.sym} 1850 1900 0 0 {name=CW15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1850 1870 0 0 {name=lw15a lab=SC}
C {lab_pin.sym} 1850 1930 0 0 {name=lw15b lab=VSS}
C {capa.sym} 2000 1900 0 0 {name=CW16 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 1870 0 0 {name=lw16a lab=FN1}
C {lab_pin.sym} 2000 1930 0 0 {name=lw16b lab=VSS}
C {capa.sym} 2150 1900 0 0 {name=CW17 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2150 1870 0 0 {name=lw17a lab=CN1}
C {lab_pin.sym} 2150 1930 0 0 {name=lw17b lab=VSS}
C {capa.sym} 2300 1900 0 0 {name=CW18 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 1870 0 0 {name=lw18a lab=P1LOW}
C {lab_pin.sym} 2300 1930 0 0 {name=lw18b lab=VSS}
C {capa.sym} 2450 1900 0 0 {name=CW19 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2450 1870 0 0 {name=lw19a lab=D2_A}
C {lab_pin.sym} 2450 1930 0 0 {name=lw19b lab=VSS}
C {capa.sym} 2600 1900 0 0 {name=CW20 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 1870 0 0 {name=lw20a lab=P1LOWD}
C {lab_pin.sym} 2600 1930 0 0 {name=lw20b lab=VSS}
C {capa.sym} 2750 1900 0 0 {name=CW21 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2750 1870 0 0 {name=lw21a lab=F_P2HL}
C {lab_pin.sym} 2750 1930 0 0 {name=lw21b lab=VSS}
C {capa.sym} 2900 1900 0 0 {name=CW22 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2900 1870 0 0 {name=lw22a lab=C_P2HL}
C {lab_pin.sym} 2900 1930 0 0 {name=lw22b lab=VSS}
C {capa.sym} 3050 1900 0 0 {name=CW23 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3050 1870 0 0 {name=lw23a lab=RSTHL}
C {lab_pin.sym} 3050 1930 0 0 {name=lw23b lab=VSS}
C {capa.sym} 3200 1900 0 0 {name=CW24 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 1870 0 0 {name=lw24a lab=LATCH}
C {lab_pin.sym} 3200 1930 0 0 {name=lw24b lab=VSS}
C {capa.sym} 3350 1900 0 0 {name=CW25 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3350 1870 0 0 {name=lw25a lab=F_P2CB}
C {lab_pin.sym} 3350 1930 0 0 {name=lw25b lab=VSS}
C {capa.sym} 3500 1900 0 0 {name=CW26 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3500 1870 0 0 {name=lw26a lab=C_P2CB}
C {lab_pin.sym} 3500 1930 0 0 {name=lw26b lab=VSS}
