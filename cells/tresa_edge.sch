v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_edge.sch  SUM-switch gate driver with a shaped turn-off} -120 -350 0 0 0.2 0.2 {}
T {Shaped-edge gate driver} -120 -400 0 0 0.5 0.5 {}
C {ipin.sym} -80 0 0 0 {name=p1 lab=INB}
C {opin.sym} 760 -60 0 0 {name=p2 lab=OUT}
C {iopin.sym} -80 -220 0 1 {name=p3 lab=VDDA}
C {iopin.sym} -80 220 0 1 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 180 -130 0 0 {name=MP l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {fast turn-on, the line in about 2 ns} 260 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 130 0 0 {name=MN l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 200 0 0 0 {name=RS w=0.5e-6 l=73e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1
value="expr( int( ( 1.6e-4 / @w + 1360.0 * ( (@b + 1)* @l + ( 1.081*( @w - 0.04e-6 ) + 0.18e-6 )*@b ) / ( @w - 0.04e-6 ) ) / @m ) )"}
T {200 kOhm with the 240 fF line,
turn-off time constant about 48 ns} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 620 0 0 0 {name=CPAD model=cap_cmim w=11.5e-6 l=11.5e-6 m=1 spiceprefix=X}
T {200 fF, so the MIM and
not the switch gates sets the edge} 640 40 0 0 0.2 0.2 {}
C {capa.sym} 340 120 0 0 {name=CW0 m=1 value=1f footprint=1206 device="ceramic capacitor"}
T {estimated wire load} 400 110 0 0 0.2 0.2 {}
N -80 -220 200 -220 {lab=VDDA}
N 200 -220 200 -160 {lab=VDDA}
N 200 -130 210 -130 {lab=VDDA}
N 210 -130 210 -160 {lab=VDDA}
N 200 -160 210 -160 {lab=VDDA}
N -80 0 100 0 {lab=INB}
N 100 -130 100 130 {lab=INB}
N 100 -130 160 -130 {lab=INB}
N 100 130 160 130 {lab=INB}
N 200 -100 200 -30 {lab=OUT}
N 200 -60 760 -60 {lab=OUT}
N 620 -60 620 -30 {lab=OUT}
N 200 30 200 100 {lab=PD}
N 200 70 340 70 {lab=PD}
N 340 70 340 90 {lab=PD}
N 200 160 200 220 {lab=VSS}
N 200 130 210 130 {lab=VSS}
N 210 130 210 160 {lab=VSS}
N 200 160 210 160 {lab=VSS}
N -80 220 620 220 {lab=VSS}
N 340 150 340 220 {lab=VSS}
N 620 30 620 220 {lab=VSS}
C {lab_wire.sym} 280 70 0 0 {name=l1 lab=PD}
