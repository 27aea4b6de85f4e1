v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_phase.sch  Non-overlap phases, control latches and drivers} -440 -500 0 0 0.2 0.2 {}
T {Phase generator} -440 -560 0 0 0.5 0.5 {}
T {clock} -240 -440 0 0 0.3 0.3 {}
T {phase-2 sense and phase-1 start} -240 -260 0 0 0.3 0.3 {}
T {phase-1 width and latch enable} 1000 -260 0 0 0.3 0.3 {}
T {control latches} -240 450 0 0 0.3 0.3 {}
T {phase-1 drivers} 240 450 0 0 0.3 0.3 {}
T {phase-2 release} 740 450 0 0 0.3 0.3 {}
T {phase-2 drivers} 1480 450 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_1.sym} -200 -300 0 0 {name=xclkbuf VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 100 -380 0 0 {name=xclkinv VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 -160 0 0 {name=MPF l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv gate takes
the 3.3 V P2H} -395 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 -40 0 0 {name=MNF l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} -220 120 0 0 {name=MPC l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv gate takes
the 3.3 V P2H} -395 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -220 240 0 0 {name=MNC l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} -60 360 0 0 {name=xp2n VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 120 20 0 0 {name=xp2low VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 20 0 0 {name=xD1a VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/rhigh.sym} 420 50 0 0 {name=RD1 w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1
value="expr( int( ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m ) )"}
T {177k x 97 fF, 15 ns after P2H
is sensed off; 6 ns left at ff,
125 C, bcs with 40 um} 320 220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 140 0 0 {name=CD1 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 640 100 0 0 {name=xD1b VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 820 80 0 0 {name=xph1e VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 80 0 0 {name=xD3a VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/rhigh.sym} 1120 110 0 0 {name=RD3 w=0.5e-6 l=80e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1
value="expr( int( ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m ) )"}
T {ph1 falls 20 ns after ph1e starts,
17 ns after the shaped top-plate edge} 1140 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1120 200 0 0 {name=CD3 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1340 160 0 0 {name=xD3b VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 1520 140 0 0 {name=xph1 VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1760 120 0 0 {name=xlatch VDD=VDDL VSS=VSS prefix=sg13g2_}
T {latches open only while
ph1 and ph1e are high} 1760 40 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1760 240 0 0 {name=xph1b VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1760 -80 0 0 {name=xph1eb VDD=VDDL VSS=VSS prefix=sg13g2_}
C {tresa_latch.sym} -100 560 0 0 {name=xlfine VDD=VDDL VSS=VSS}
C {tresa_latch.sym} -100 720 0 0 {name=xlcoarse VDD=VDDL VSS=VSS}
C {tresa_latch.sym} -100 960 0 0 {name=xlrst VDD=VDDL VSS=VSS}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 540 0 0 {name=xfp1 VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 300 640 0 0 {name=xfp1e VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 300 740 0 0 {name=xcp1 VDD=VDDL VSS=VSS prefix=sg13g2_}
T {64 gates and wire} 130 772 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 300 840 0 0 {name=xcp1e VDD=VDDL VSS=VSS prefix=sg13g2_}
T {64 gates and wire} 250 885 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 620 590 0 0 {name=xfn1 VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 620 790 0 0 {name=xcn1 VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_or2_1.sym} 800 690 0 0 {name=xp1low VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 980 690 0 0 {name=xD2a VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_pr/rhigh.sym} 1100 720 0 0 {name=RD2 w=0.5e-6 l=60e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1
value="expr( int( ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m ) )"}
T {P2 waits 15 ns after
P1 and P1E} 1120 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 810 0 0 {name=CD2 model=cap_cmim w=8.0e-6 l=8.0e-6 m=1 spiceprefix=X}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1320 770 0 0 {name=xD2b VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1580 560 0 0 {name=xfp2n VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1780 580 0 0 {name=xfp2 VDD=VDDL VSS=VSS prefix=sg13g2_}
T {bottom switch holds until
the SUM switch is sensed off} 1720 490 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1580 700 0 0 {name=xfp2h VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1580 840 0 0 {name=xcp2n VDD=VDDL VSS=VSS prefix=sg13g2_}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 1780 860 0 0 {name=xcp2 VDD=VDDL VSS=VSS prefix=sg13g2_}
T {64 gates and wire} 1730 905 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_nand3_1.sym} 1580 980 0 0 {name=xcp2h VDD=VDDL VSS=VSS prefix=sg13g2_}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 580 0 0 {name=p2 lab=FINE}
C {ipin.sym} -400 740 0 0 {name=p3 lab=COARSE}
C {ipin.sym} -400 980 0 0 {name=p4 lab=RST}
C {ipin.sym} -400 -100 0 0 {name=p13 lab=F_P2H}
C {ipin.sym} -400 180 0 0 {name=p14 lab=C_P2H}
C {opin.sym} 480 540 0 0 {name=p15 lab=F_P1}
C {opin.sym} 480 640 0 0 {name=p16 lab=F_P1E}
C {opin.sym} 1920 580 0 0 {name=p17 lab=F_P2}
C {opin.sym} 480 740 0 0 {name=p18 lab=C_P1}
C {opin.sym} 480 840 0 0 {name=p19 lab=C_P1E}
C {opin.sym} 1920 860 0 0 {name=p20 lab=C_P2}
C {opin.sym} 1920 700 0 0 {name=p21 lab=F_P2HLB}
C {opin.sym} 1920 980 0 0 {name=p22 lab=C_P2HLB}
C {opin.sym} 60 940 0 0 {name=p23 lab=RSTHL}
C {opin.sym} 1960 120 0 0 {name=p24 lab=LATCH}
C {iopin.sym} -400 -220 0 1 {name=p32 lab=VDDL}
C {iopin.sym} -400 300 0 1 {name=p33 lab=VSS}
T {estimated wire loads, 2 fF a net of the cell row} -440 1090 0 0 0.2 0.2 {}
C {capa.sym} -400 1180 0 0 {name=CW0 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -400 1150 0 0 {name=lw0a lab=CLKI}
C {capa.sym} -300 1180 0 0 {name=CW1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -300 1150 0 0 {name=lw1a lab=CLKB}
C {capa.sym} -200 1180 0 0 {name=CW2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -200 1150 0 0 {name=lw2a lab=F_P2HN}
C {capa.sym} -100 1180 0 0 {name=CW3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 1150 0 0 {name=lw3a lab=C_P2HN}
C {capa.sym} 0 1180 0 0 {name=CW4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1150 0 0 {name=lw4a lab=P2N}
C {capa.sym} 100 1180 0 0 {name=CW5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 100 1150 0 0 {name=lw5a lab=P2LOW}
C {capa.sym} 200 1180 0 0 {name=CW6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 1150 0 0 {name=lw6a lab=D1_A}
C {capa.sym} 300 1180 0 0 {name=CW7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 300 1150 0 0 {name=lw7a lab=P2LOWD}
C {capa.sym} 400 1180 0 0 {name=CW8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 400 1150 0 0 {name=lw8a lab=PH1E}
C {capa.sym} 500 1180 0 0 {name=CW9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 500 1150 0 0 {name=lw9a lab=D3_A}
C {capa.sym} 600 1180 0 0 {name=CW10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1150 0 0 {name=lw10a lab=PH1ED}
C {capa.sym} 700 1180 0 0 {name=CW11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 1150 0 0 {name=lw11a lab=PH1}
C {capa.sym} 800 1180 0 0 {name=CW12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 1150 0 0 {name=lw12a lab=PH1B}
C {capa.sym} 900 1180 0 0 {name=CW13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 1150 0 0 {name=lw13a lab=PH1EB}
C {capa.sym} 1000 1180 0 0 {name=CW14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 1150 0 0 {name=lw14a lab=SF}
C {capa.sym} 1100 1180 0 0 {name=CW15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 1150 0 0 {name=lw15a lab=SC}
C {capa.sym} 1200 1180 0 0 {name=CW16 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1150 0 0 {name=lw16a lab=FN1}
C {capa.sym} 1300 1180 0 0 {name=CW17 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 1150 0 0 {name=lw17a lab=CN1}
C {capa.sym} 1400 1180 0 0 {name=CW18 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 1150 0 0 {name=lw18a lab=P1LOW}
C {capa.sym} 1500 1180 0 0 {name=CW19 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 1150 0 0 {name=lw19a lab=D2_A}
C {capa.sym} 1600 1180 0 0 {name=CW20 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 1150 0 0 {name=lw20a lab=P1LOWD}
C {capa.sym} 1700 1180 0 0 {name=CW21 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 1150 0 0 {name=lw21a lab=F_P2HLB}
C {capa.sym} 1800 1180 0 0 {name=CW22 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1150 0 0 {name=lw22a lab=C_P2HLB}
C {capa.sym} 1900 1180 0 0 {name=CW23 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 1150 0 0 {name=lw23a lab=RSTHL}
C {capa.sym} 2000 1180 0 0 {name=CW24 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 1150 0 0 {name=lw24a lab=LATCH}
C {capa.sym} 2100 1180 0 0 {name=CW25 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 1150 0 0 {name=lw25a lab=F_P2CB}
C {capa.sym} 2200 1180 0 0 {name=CW26 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 1150 0 0 {name=lw26a lab=C_P2CB}
N -400 -300 -240 -300 {lab=CLK}
N -160 -300 740 -300 {lab=CLKI}
N 40 -300 40 -380 {lab=CLKI}
N 40 -380 60 -380 {lab=CLKI}
N 740 -300 740 60 {lab=CLKI}
N 740 60 760 60 {lab=CLKI}
N 140 -380 220 -380 {lab=CLKB}
C {lab_pin.sym} 220 -380 0 1 {name=l1 lab=CLKB}
C {lab_wire.sym} 400 -300 0 0 {name=l2 lab=CLKI}
N -400 -220 -200 -220 {lab=VDDL}
N -200 -220 -200 -190 {lab=VDDL}
N -200 -160 -190 -160 {lab=VDDL}
N -190 -160 -190 -190 {lab=VDDL}
N -190 -190 -200 -190 {lab=VDDL}
N -200 -40 -190 -40 {lab=VSS}
N -190 -40 -190 -10 {lab=VSS}
N -190 -10 -200 -10 {lab=VSS}
N -200 -10 -200 10 {lab=VSS}
C {lab_pin.sym} -200 10 0 1 {name=l3 lab=VSS}
N -400 -100 -260 -100 {lab=F_P2H}
N -240 -160 -260 -160 {lab=F_P2H}
N -260 -160 -260 -40 {lab=F_P2H}
N -260 -40 -240 -40 {lab=F_P2H}
N -200 -130 -200 -70 {lab=F_P2HN}
N -200 -100 20 -100 {lab=F_P2HN}
N 20 -100 20 -20 {lab=F_P2HN}
N 20 -20 60 -20 {lab=F_P2HN}
C {lab_wire.sym} -60 -100 0 0 {name=l4 lab=F_P2HN}
N -200 90 -200 60 {lab=VDDL}
C {lab_pin.sym} -200 60 0 1 {name=l5 lab=VDDL}
N -200 120 -190 120 {lab=VDDL}
N -190 120 -190 90 {lab=VDDL}
N -190 90 -200 90 {lab=VDDL}
N -200 270 -200 300 {lab=VSS}
N -400 300 -200 300 {lab=VSS}
N -200 240 -190 240 {lab=VSS}
N -190 240 -190 270 {lab=VSS}
N -190 270 -200 270 {lab=VSS}
N -400 180 -260 180 {lab=C_P2H}
N -240 120 -260 120 {lab=C_P2H}
N -260 120 -260 240 {lab=C_P2H}
N -260 240 -240 240 {lab=C_P2H}
N -200 150 -200 210 {lab=C_P2HN}
N -200 180 0 180 {lab=C_P2HN}
N 0 180 0 20 {lab=C_P2HN}
N 0 20 60 20 {lab=C_P2HN}
C {lab_wire.sym} -60 180 0 0 {name=l6 lab=C_P2HN}
N 0 360 40 360 {lab=P2N}
N 40 360 40 60 {lab=P2N}
N 40 60 60 60 {lab=P2N}
C {lab_wire.sym} 35 360 0 0 {name=l7 lab=P2N}
C {lab_pin.sym} -120 340 0 0 {name=l8 lab=F_P2}
C {lab_pin.sym} -120 380 0 0 {name=l9 lab=C_P2}
N 180 20 260 20 {lab=P2LOW}
C {lab_wire.sym} 250 20 0 0 {name=l10 lab=P2LOW}
N 340 20 420 20 {lab=D1_A}
N 420 80 420 110 {lab=D1_B}
N 420 100 600 100 {lab=D1_B}
C {lab_wire.sym} 580 100 0 0 {name=l11 lab=D1_B}
N 420 170 420 190 {lab=VSS}
C {lab_pin.sym} 420 190 0 1 {name=l12 lab=VSS}
N 680 100 760 100 {lab=P2LOWD}
C {lab_wire.sym} 750 100 0 0 {name=l13 lab=P2LOWD}
N 880 80 960 80 {lab=PH1E}
N 900 80 900 0 {lab=PH1E}
N 900 0 1440 0 {lab=PH1E}
N 1440 0 1440 120 {lab=PH1E}
N 1440 120 1460 120 {lab=PH1E}
N 1440 0 1680 0 {lab=PH1E}
N 1680 -80 1680 100 {lab=PH1E}
N 1680 100 1700 100 {lab=PH1E}
N 1680 -80 1720 -80 {lab=PH1E}
C {lab_wire.sym} 1200 0 0 0 {name=l14 lab=PH1E}
N 1040 80 1120 80 {lab=D3_A}
N 1120 140 1120 170 {lab=D3_B}
N 1120 160 1300 160 {lab=D3_B}
C {lab_wire.sym} 1280 160 0 0 {name=l15 lab=D3_B}
N 1120 230 1120 250 {lab=VSS}
C {lab_pin.sym} 1120 250 0 1 {name=l16 lab=VSS}
N 1380 160 1460 160 {lab=PH1ED}
N 1580 140 1700 140 {lab=PH1}
N 1640 140 1640 240 {lab=PH1}
N 1640 240 1720 240 {lab=PH1}
C {lab_wire.sym} 1630 140 0 0 {name=l17 lab=PH1}
N 1820 120 1960 120 {lab=LATCH}
N 1800 -80 1880 -80 {lab=PH1EB}
C {lab_pin.sym} 1880 -80 0 1 {name=l18 lab=PH1EB}
N 1800 240 1880 240 {lab=PH1B}
C {lab_pin.sym} 1880 240 0 1 {name=l19 lab=PH1B}
C {lab_pin.sym} -190 540 0 0 {name=l20 lab=LATCH}
C {lab_pin.sym} -190 700 0 0 {name=l21 lab=LATCH}
C {lab_pin.sym} -190 940 0 0 {name=l22 lab=LATCH}
N -400 580 -190 580 {lab=FINE}
N -400 740 -190 740 {lab=COARSE}
N -400 980 -190 980 {lab=RST}
N -10 940 60 940 {lab=RSTHL}
N -10 540 100 540 {lab=SF}
N 100 540 100 660 {lab=SF}
N 100 560 240 560 {lab=SF}
N 100 660 240 660 {lab=SF}
C {lab_wire.sym} 60 540 0 0 {name=l23 lab=SF}
N -10 700 120 700 {lab=SC}
N 120 700 120 860 {lab=SC}
N 120 760 240 760 {lab=SC}
N 120 860 240 860 {lab=SC}
C {lab_wire.sym} 60 700 0 0 {name=l24 lab=SC}
C {lab_pin.sym} 240 520 0 0 {name=l25 lab=PH1B}
C {lab_pin.sym} 240 620 0 0 {name=l26 lab=PH1EB}
C {lab_pin.sym} 240 720 0 0 {name=l27 lab=PH1B}
C {lab_pin.sym} 240 820 0 0 {name=l28 lab=PH1EB}
N 360 540 480 540 {lab=F_P1}
N 420 540 420 570 {lab=F_P1}
N 420 570 560 570 {lab=F_P1}
N 360 640 480 640 {lab=F_P1E}
N 440 640 440 610 {lab=F_P1E}
N 440 610 560 610 {lab=F_P1E}
N 360 740 480 740 {lab=C_P1}
N 420 740 420 770 {lab=C_P1}
N 420 770 560 770 {lab=C_P1}
N 360 840 480 840 {lab=C_P1E}
N 440 840 440 810 {lab=C_P1E}
N 440 810 560 810 {lab=C_P1E}
N 680 590 700 590 {lab=FN1}
N 700 590 700 670 {lab=FN1}
N 700 670 740 670 {lab=FN1}
C {lab_wire.sym} 738 670 0 0 {name=l29 lab=FN1}
N 680 790 720 790 {lab=CN1}
N 720 790 720 710 {lab=CN1}
N 720 710 740 710 {lab=CN1}
C {lab_wire.sym} 715 790 0 0 {name=l30 lab=CN1}
N 860 690 940 690 {lab=P1LOW}
N 1020 690 1100 690 {lab=D2_A}
N 1100 750 1100 780 {lab=D2_B}
N 1100 770 1280 770 {lab=D2_B}
C {lab_wire.sym} 1260 770 0 0 {name=l31 lab=D2_B}
N 1100 840 1100 860 {lab=VSS}
C {lab_pin.sym} 1100 860 0 1 {name=l32 lab=VSS}
N 1360 770 1440 770 {lab=P1LOWD}
N 1440 560 1440 980 {lab=P1LOWD}
N 1440 560 1520 560 {lab=P1LOWD}
N 1440 700 1520 700 {lab=P1LOWD}
N 1440 840 1520 840 {lab=P1LOWD}
N 1440 980 1520 980 {lab=P1LOWD}
C {lab_wire.sym} 1430 770 0 0 {name=l33 lab=P1LOWD}
C {lab_pin.sym} 1520 520 0 0 {name=l34 lab=CLKB}
C {lab_pin.sym} 1520 660 0 0 {name=l35 lab=CLKB}
C {lab_pin.sym} 1520 800 0 0 {name=l36 lab=CLKB}
C {lab_pin.sym} 1520 940 0 0 {name=l37 lab=CLKB}
C {lab_pin.sym} 1520 600 0 0 {name=l38 lab=FN1}
C {lab_pin.sym} 1520 740 0 0 {name=l39 lab=FN1}
C {lab_pin.sym} 1520 880 0 0 {name=l40 lab=CN1}
C {lab_pin.sym} 1520 1020 0 0 {name=l41 lab=CN1}
N 1640 560 1720 560 {lab=F_P2CB}
C {lab_pin.sym} 1720 600 0 0 {name=l42 lab=F_P2HN}
N 1840 580 1920 580 {lab=F_P2}
N 1640 700 1920 700 {lab=F_P2HLB}
N 1640 840 1720 840 {lab=C_P2CB}
C {lab_pin.sym} 1720 880 0 0 {name=l43 lab=C_P2HN}
N 1840 860 1920 860 {lab=C_P2}
N 1640 980 1920 980 {lab=C_P2HLB}
C {lab_wire.sym} 410 20 0 0 {name=l44 lab=D1_A}
C {lab_wire.sym} 1110 80 0 0 {name=l45 lab=D3_A}
C {lab_wire.sym} 1450 160 0 0 {name=l46 lab=PH1ED}
C {lab_wire.sym} 930 690 0 0 {name=l47 lab=P1LOW}
C {lab_wire.sym} 1090 690 0 0 {name=l48 lab=D2_A}
C {lab_wire.sym} 1710 560 0 0 {name=l49 lab=F_P2CB}
C {lab_wire.sym} 1710 840 0 0 {name=l50 lab=C_P2CB}
N -460 1240 2300 1240 {lab=VSS}
N -400 1210 -400 1240 {lab=VSS}
N -300 1210 -300 1240 {lab=VSS}
N -200 1210 -200 1240 {lab=VSS}
N -100 1210 -100 1240 {lab=VSS}
N 0 1210 0 1240 {lab=VSS}
N 100 1210 100 1240 {lab=VSS}
N 200 1210 200 1240 {lab=VSS}
N 300 1210 300 1240 {lab=VSS}
N 400 1210 400 1240 {lab=VSS}
N 500 1210 500 1240 {lab=VSS}
N 600 1210 600 1240 {lab=VSS}
N 700 1210 700 1240 {lab=VSS}
N 800 1210 800 1240 {lab=VSS}
N 900 1210 900 1240 {lab=VSS}
N 1000 1210 1000 1240 {lab=VSS}
N 1100 1210 1100 1240 {lab=VSS}
N 1200 1210 1200 1240 {lab=VSS}
N 1300 1210 1300 1240 {lab=VSS}
N 1400 1210 1400 1240 {lab=VSS}
N 1500 1210 1500 1240 {lab=VSS}
N 1600 1210 1600 1240 {lab=VSS}
N 1700 1210 1700 1240 {lab=VSS}
N 1800 1210 1800 1240 {lab=VSS}
N 1900 1210 1900 1240 {lab=VSS}
N 2000 1210 2000 1240 {lab=VSS}
N 2100 1210 2100 1240 {lab=VSS}
N 2200 1210 2200 1240 {lab=VSS}
C {lab_pin.sym} -460 1240 0 0 {name=lw27 lab=VSS}
C {lab_pin.sym} -190 560 0 0 {name=l40 lab=LATCHB}
C {lab_pin.sym} -10 580 0 1 {name=l43 lab=SFB}
C {lab_pin.sym} -190 720 0 0 {name=l41 lab=LATCHB}
C {lab_pin.sym} -10 740 0 1 {name=l44 lab=SCB}
C {lab_pin.sym} -190 960 0 0 {name=l42 lab=LATCHB}
C {lab_pin.sym} -10 980 0 1 {name=l45 lab=RSTHLB}
C {sg13g2_stdcells/sg13g2_inv_1.sym} -100 1040 0 0 {name=xlatchb VDD=VDDL VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -140 1040 0 0 {name=l46 lab=LATCH}
C {lab_pin.sym} -60 1040 0 1 {name=l47 lab=LATCHB}
C {capa.sym} 2300 1180 0 0 {name=CW27 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 1150 0 0 {name=lw27a lab=LATCHB}
N 2300 1210 2300 1240 {lab=VSS}
