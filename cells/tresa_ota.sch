v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_ota.sch  Two-stage Miller OTA with class-AB output} -900 -510 0 0 0.2 0.2 {}
T {Two-stage class-AB OTA} -900 -570 0 0 0.5 0.5 {}
T {bias} -700 -450 0 0 0.3 0.3 {}
T {input stage} 80 -450 0 0 0.3 0.3 {}
T {class-AB control} 560 -450 0 0 0.3 0.3 {}
T {output stage and compensation} 900 -450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -780 -320 0 1 {name=MPB l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {diode for IB, tresa_bias
sinks 2 uA from it} -880 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 130 -320 0 0 {name=MPT l=2u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
T {tail 8 uA, L 2u for
output resistance} 170 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -320 0 0 {name=MPS l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {4 uA into the
class-AB pair} 580 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -280 -320 0 0 {name=MPN l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 uA into the
NMOS stack} -240 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -640 -320 0 0 {name=MPC l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {2 uA into the
NMOS diode} -600 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 320 0 1 {name=MNB l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {NMOS diode, 2 uA,
16 um2, its offset share 1.1 mV} -760 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 320 0 0 {name=MNS l=4u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {4 uA out of the
class-AB pair, lands on X} 580 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -460 320 0 0 {name=MNP l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {2 uA out of the
PMOS stack} -425 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -20 -180 0 0 {name=MP1 l=2u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {W/L 20 for gm at 4 uA, 80 um2,
bulk on VDDA keeps
the drains saturated} 20 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 320 -180 0 1 {name=MP2 l=2u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches MP1} 200 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 320 0 1 {name=MN1 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Vgs 0.75 V at 4 uA leaves
the pair in saturation, L 4u
for 0.8 mV of offset} 20 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 320 0 0 {name=MN2 l=4u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {Vgs 0.75 V at 4 uA leaves
the pair in saturation, L 4u
for 0.8 mV of offset} 320 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -180 0 0 {name=MPF l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {floating class-AB
pair, 2 uA idle} 575 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 -180 0 0 {name=MNF l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {floating class-AB
pair, 2 uA idle} 760 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 -320 0 0 {name=MPD1 l=0.8u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {MPO over 10, sets
20 uA output idle} -420 -275 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -460 -180 0 0 {name=MPD2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {matches MPF} -425 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 180 0 0 {name=MND2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MNF} -240 222 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -280 320 0 0 {name=MND1 l=0.8u w=1.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {MNO over 10, sets
20 uA output idle} -240 362 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -240 0 0 {name=MPO l=0.8u w=40u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
T {W 40u sources 120 uA
near 2.7 V} 1220 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 240 0 0 {name=MNO l=0.8u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
T {W 16u sinks 120 uA
near 0.3 V} 1220 285 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 180 2 1 {name=RZX w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr( int( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m ) )"}
T {nulling resistor,
about 2 kOhm} 895 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 120 2 1 {name=CCX model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {Miller 0.6 pF on the NMOS gate,
5 to 7 MHz loop crossing} 890 260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 880 -180 0 0 {name=RZP w=0.5e-6 l=4e-6 model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr( int( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m ) )"}
T {nulling resistor,
about 2 kOhm} 895 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 -120 0 0 {name=CCP model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
T {Miller 0.6 pF on
the PMOS gate} 1000 -225 0 0 0.2 0.2 {}
C {iopin.sym} -900 -400 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -900 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} 400 -180 2 0 {name=p3 lab=INP}
C {ipin.sym} -100 -180 0 0 {name=p4 lab=INN}
C {opin.sym} 1400 0 0 0 {name=p5 lab=OUT}
C {ipin.sym} -900 -240 0 0 {name=p6 lab=IB}
N -900 -400 1200 -400 {lab=VDDA}
N -800 -400 -800 -350 {lab=VDDA}
N -800 -320 -810 -320 {lab=VDDA}
N -810 -320 -810 -350 {lab=VDDA}
N -810 -350 -800 -350 {lab=VDDA}
N -620 -400 -620 -350 {lab=VDDA}
N -620 -320 -610 -320 {lab=VDDA}
N -610 -320 -610 -350 {lab=VDDA}
N -610 -350 -620 -350 {lab=VDDA}
N -440 -400 -440 -350 {lab=VDDA}
N -440 -320 -430 -320 {lab=VDDA}
N -430 -320 -430 -350 {lab=VDDA}
N -430 -350 -440 -350 {lab=VDDA}
N -260 -400 -260 -350 {lab=VDDA}
N -260 -320 -250 -320 {lab=VDDA}
N -250 -320 -250 -350 {lab=VDDA}
N -250 -350 -260 -350 {lab=VDDA}
N 150 -400 150 -350 {lab=VDDA}
N 150 -320 160 -320 {lab=VDDA}
N 160 -320 160 -350 {lab=VDDA}
N 160 -350 150 -350 {lab=VDDA}
N 560 -400 560 -350 {lab=VDDA}
N 560 -320 570 -320 {lab=VDDA}
N 570 -320 570 -350 {lab=VDDA}
N 570 -350 560 -350 {lab=VDDA}
N 1200 -400 1200 -270 {lab=VDDA}
N 1200 -240 1210 -240 {lab=VDDA}
N 1210 -240 1210 -270 {lab=VDDA}
N 1210 -270 1200 -270 {lab=VDDA}
N 0 -180 10 -180 {lab=VDDA}
N 10 -180 10 -125 {lab=VDDA}
N 300 -180 290 -180 {lab=VDDA}
N 290 -180 290 -125 {lab=VDDA}
N -900 400 1200 400 {lab=VSS}
N -620 350 -620 400 {lab=VSS}
N -620 320 -630 320 {lab=VSS}
N -630 320 -630 350 {lab=VSS}
N -630 350 -620 350 {lab=VSS}
N -440 350 -440 400 {lab=VSS}
N -440 320 -430 320 {lab=VSS}
N -430 320 -430 350 {lab=VSS}
N -430 350 -440 350 {lab=VSS}
N -260 350 -260 400 {lab=VSS}
N -260 320 -250 320 {lab=VSS}
N -250 320 -250 350 {lab=VSS}
N -250 350 -260 350 {lab=VSS}
N -260 180 -250 180 {lab=VSS}
N -250 180 -250 320 {lab=VSS}
N 0 350 0 400 {lab=VSS}
N 0 320 -10 320 {lab=VSS}
N -10 320 -10 350 {lab=VSS}
N -10 350 0 350 {lab=VSS}
N 300 350 300 400 {lab=VSS}
N 300 320 310 320 {lab=VSS}
N 310 320 310 350 {lab=VSS}
N 310 350 300 350 {lab=VSS}
N 560 350 560 400 {lab=VSS}
N 560 320 570 320 {lab=VSS}
N 570 320 570 350 {lab=VSS}
N 570 350 560 350 {lab=VSS}
N 1200 270 1200 400 {lab=VSS}
N 1200 240 1210 240 {lab=VSS}
N 1210 240 1210 270 {lab=VSS}
N 1210 270 1200 270 {lab=VSS}
N 740 -180 750 -180 {lab=VSS}
N 750 -180 750 400 {lab=VSS}
N -900 -240 -800 -240 {lab=IB}
N -800 -290 -800 -240 {lab=IB}
N -800 -240 -720 -240 {lab=IB}
N -720 -240 -720 -320 {lab=IB}
N -760 -320 -660 -320 {lab=IB}
N -620 -290 -620 290 {lab=NB}
N -620 260 -540 260 {lab=NB}
N -540 260 -540 320 {lab=NB}
N -580 320 -480 320 {lab=NB}
N -440 -290 -440 -210 {lab=PA}
N -440 -260 -500 -260 {lab=PA}
N -500 -260 -500 -320 {lab=PA}
N -500 -320 -480 -320 {lab=PA}
N -440 -180 -430 -180 {lab=PA}
N -430 -180 -430 -210 {lab=PA}
N -430 -210 -440 -210 {lab=PA}
N -440 -150 -440 290 {lab=VBP}
N -440 -120 -500 -120 {lab=VBP}
N -500 -120 -500 -180 {lab=VBP}
N -500 -180 -480 -180 {lab=VBP}
N -260 -290 -260 150 {lab=VBN}
N -260 120 -320 120 {lab=VBN}
N -320 120 -320 180 {lab=VBN}
N -320 180 -300 180 {lab=VBN}
N -260 210 -260 290 {lab=NA}
N -260 250 -320 250 {lab=NA}
N -320 250 -320 320 {lab=NA}
N -320 320 -300 320 {lab=NA}
N 150 -290 150 -240 {lab=TAIL}
N 0 -240 300 -240 {lab=TAIL}
N 0 -240 0 -210 {lab=TAIL}
N 300 -240 300 -210 {lab=TAIL}
N -100 -180 -40 -180 {lab=INN}
N 340 -180 400 -180 {lab=INP}
N 0 -150 0 290 {lab=X1}
N 0 260 100 260 {lab=X1}
N 100 260 100 320 {lab=X1}
N 40 320 260 320 {lab=X1}
N 300 -150 300 290 {lab=X}
N 300 240 560 240 {lab=X}
N 560 -150 560 290 {lab=X}
N 740 -150 740 -120 {lab=X}
N 740 -120 560 -120 {lab=X}
N 560 240 1160 240 {lab=X}
N 560 -290 560 -210 {lab=GP}
N 560 -240 1160 -240 {lab=GP}
N 740 -210 740 -240 {lab=GP}
N 560 -180 570 -180 {lab=GP}
N 570 -180 570 -210 {lab=GP}
N 570 -210 560 -210 {lab=GP}
N 880 -240 880 -210 {lab=GP}
N 880 -150 880 -60 {lab=ZP}
N 880 -60 1080 -60 {lab=ZP}
N 1080 -60 1080 -90 {lab=ZP}
N 1080 -150 1080 -170 {lab=OUT}
N 1080 -170 1200 -170 {lab=OUT}
N 880 240 880 210 {lab=X}
N 880 150 880 60 {lab=ZX}
N 880 60 1080 60 {lab=ZX}
N 1080 60 1080 90 {lab=ZX}
N 1080 150 1080 170 {lab=OUT}
N 1080 170 1200 170 {lab=OUT}
N 1200 -210 1200 210 {lab=OUT}
N 1200 0 1400 0 {lab=OUT}
C {lab_pin.sym} 110 -320 0 0 {name=l1 lab=IB}
C {lab_pin.sym} 520 -320 0 0 {name=l2 lab=IB}
C {lab_pin.sym} -300 -320 0 0 {name=l3 lab=IB}
C {lab_pin.sym} 520 320 0 0 {name=l4 lab=NB}
C {lab_pin.sym} 520 -180 0 0 {name=l5 lab=VBP}
C {lab_pin.sym} 700 -180 0 0 {name=l6 lab=VBN}
C {lab_wire.sym} -500 320 0 0 {name=l7 lab=NB}
C {lab_wire.sym} -460 -260 0 0 {name=l8 lab=PA}
C {lab_wire.sym} -460 -120 0 0 {name=l9 lab=VBP}
C {lab_wire.sym} -280 120 0 0 {name=l10 lab=VBN}
C {lab_wire.sym} -280 250 0 0 {name=l11 lab=NA}
C {lab_wire.sym} 240 -240 0 0 {name=l12 lab=TAIL}
C {lab_wire.sym} 80 260 0 0 {name=l13 lab=X1}
C {lab_pin.sym} 10 -125 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 290 -125 0 0 {name=l19 lab=VDDA}
C {lab_wire.sym} 460 240 0 0 {name=l14 lab=X}
C {lab_wire.sym} 840 -240 0 0 {name=l15 lab=GP}
C {lab_wire.sym} 1000 -60 0 0 {name=l16 lab=ZP}
C {lab_wire.sym} 1000 60 0 0 {name=l17 lab=ZX}
