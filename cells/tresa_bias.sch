v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_bias.sch  Constant-gm bias with start-up} -620 -450 0 0 0.2 0.2 {}
T {Constant-gm bias} -620 -500 0 0 0.5 0.5 {}
T {start-up} -500 -370 0 0 0.3 0.3 {}
T {beta multiplier} 40 -370 0 0 0.3 0.3 {}
T {output} 520 -370 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 280 -220 0 0 {name=MP1 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror, L 2u for
supply rejection} 320 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 20 -220 0 1 {name=MP2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {mirror, L 2u for
supply rejection} -200 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 0 0 0 {name=MN1 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {unit device, 4 uA} 320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 20 0 0 1 {name=MN2 l=2u w=32u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
T {four units against MN1} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 150 0 0 {name=RS w=1e-6 l=82.0e-6 model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr( int( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m ) )"}
T {about 20 kOhm sets
4 uA per branch} 60 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 540 0 0 0 {name=MNO l=2u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {half of MN1, sinks 2 uA from
the IB diode of tresa_ota} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -180 -100 0 0 {name=MS1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {start-up, pulls the
PMOS gates down} -140 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -220 0 0 {name=MS2 l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {L 100u keeps the pull-up
near 0.5 uA} -380 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 0 0 1 {name=MS3 l=2u w=8u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {releases the start-up
once biased} -370 40 0 0 0.2 0.2 {}
C {iopin.sym} -600 -300 0 1 {name=p1 lab=VDDA}
C {iopin.sym} -600 300 0 1 {name=p2 lab=VSS}
C {opin.sym} 700 -120 0 0 {name=p3 lab=IB}
N -600 -300 300 -300 {lab=VDDA}
N -400 -300 -400 -250 {lab=VDDA}
N -400 -220 -390 -220 {lab=VDDA}
N -390 -220 -390 -250 {lab=VDDA}
N -400 -250 -390 -250 {lab=VDDA}
N 0 -300 0 -250 {lab=VDDA}
N 0 -220 -10 -220 {lab=VDDA}
N -10 -220 -10 -250 {lab=VDDA}
N 0 -250 -10 -250 {lab=VDDA}
N 300 -300 300 -250 {lab=VDDA}
N 300 -220 310 -220 {lab=VDDA}
N 310 -220 310 -250 {lab=VDDA}
N 300 -250 310 -250 {lab=VDDA}
N 40 -220 260 -220 {lab=NP}
N 80 -220 80 -140 {lab=NP}
N 0 -140 80 -140 {lab=NP}
N 0 -190 0 -30 {lab=NP}
N -160 -160 0 -160 {lab=NP}
N -160 -160 -160 -130 {lab=NP}
N 300 -190 300 -30 {lab=NB}
N 40 0 260 0 {lab=NB}
N 220 -60 220 0 {lab=NB}
N 220 -60 300 -60 {lab=NB}
N 300 -60 520 -60 {lab=NB}
N 520 -60 520 0 {lab=NB}
N 0 30 0 120 {lab=NR}
N 0 0 -10 0 {lab=VSS}
N -10 0 -10 50 {lab=VSS}
N -10 50 -50 50 {lab=VSS}
N -50 50 -50 300 {lab=VSS}
N 0 180 0 300 {lab=VSS}
N 300 30 300 300 {lab=VSS}
N 300 0 310 0 {lab=VSS}
N 310 0 310 30 {lab=VSS}
N 300 30 310 30 {lab=VSS}
N 560 30 560 300 {lab=VSS}
N 560 0 570 0 {lab=VSS}
N 570 0 570 30 {lab=VSS}
N 560 30 570 30 {lab=VSS}
N -600 300 560 300 {lab=VSS}
N 560 -30 560 -120 {lab=IB}
N 560 -120 700 -120 {lab=IB}
N -160 -70 -160 300 {lab=VSS}
N -400 -190 -400 -30 {lab=ST}
N -400 -100 -200 -100 {lab=ST}
N -440 -220 -480 -220 {lab=VSS}
N -480 -220 -480 300 {lab=VSS}
N -400 30 -400 300 {lab=VSS}
N -400 0 -410 0 {lab=VSS}
N -410 0 -410 30 {lab=VSS}
N -400 30 -410 30 {lab=VSS}
N -360 0 -340 0 {lab=NB}
C {lab_pin.sym} -340 0 0 1 {name=l1 lab=NB}
C {lab_wire.sym} -300 -100 0 0 {name=l2 lab=ST}
C {lab_wire.sym} 160 -220 0 0 {name=l3 lab=NP}
C {lab_wire.sym} 160 0 0 0 {name=l4 lab=NB}
C {lab_wire.sym} 0 90 0 1 {name=l5 lab=NR}
N -160 -100 -150 -100 {lab=VSS}
N -150 -100 -150 -70 {lab=VSS}
N -160 -70 -150 -70 {lab=VSS}
