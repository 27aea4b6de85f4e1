v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_hold.sch  Channel hold with series resistor and gate} -120 -300 0 0 0.2 0.2 {}
T {Channel hold} -120 -350 0 0 0.5 0.5 {}
C {ipin.sym} -80 100 0 0 {name=p1 lab=RAMP}
C {opin.sym} 760 60 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -80 -120 0 0 {name=p3 lab=G}
C {ipin.sym} -80 -160 0 0 {name=p4 lab=GB}
C {iopin.sym} -80 -200 0 1 {name=p5 lab=VDDA}
C {iopin.sym} -80 200 0 1 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} 100 20 2 1 {name=RH w=0.5e-6 l=42u model=rppd body=VSS spiceprefix=X b=0 m=1
value="expr( int( ( 70.0e-6 / @w + 260.0 * ( (@b + 1)* @l + ( 1.081*( @w + 6.0e-9 ) + 0.18e-6 )*@b ) / ( @w + 6.0e-9 ) ) / @m ) )"}
T {rppd for its low TC,
22 kOhm keeps the kick near 120 uA} -60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 2 0 {name=MN l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {carries 0.3 to 1.8 V,
shared drain on VOUT} 290 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 0 0 0 {name=MP l=0.4u w=0.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
T {narrow: its drain junction
and GIDL set the droop} 520 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 640 120 0 0 {name=CH model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
T {5 pF in one device, 3,330 um2} 660 160 0 0 0.2 0.2 {}
N -80 100 100 100 {lab=RAMP}
N 100 50 100 100 {lab=RAMP}
N 100 -60 100 -10 {lab=mid}
N 100 -60 480 -60 {lab=mid}
N 280 -60 280 -30 {lab=mid}
N 480 -60 480 -30 {lab=mid}
N 280 30 280 60 {lab=VOUT}
N 480 30 480 60 {lab=VOUT}
N 280 60 760 60 {lab=VOUT}
N 640 60 640 90 {lab=VOUT}
N -80 -120 320 -120 {lab=G}
N 320 -120 320 0 {lab=G}
N -80 -160 440 -160 {lab=GB}
N 440 -160 440 0 {lab=GB}
N 280 0 270 0 {lab=VSS}
N 270 0 270 200 {lab=VSS}
N -80 200 640 200 {lab=VSS}
N 640 150 640 200 {lab=VSS}
N 480 0 490 0 {lab=VDDA}
N 490 -200 490 0 {lab=VDDA}
N -80 -200 490 -200 {lab=VDDA}
C {lab_wire.sym} 200 -60 0 0 {name=l1 lab=mid}
