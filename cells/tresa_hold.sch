v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tresa_hold.sch  Channel hold with series resistor and gate} -400 -420 0 0 0.2 0.2 {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=RAMP}
C {opin.sym} -400 -270 0 0 {name=p2 lab=VOUT}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=G}
C {ipin.sym} -400 -210 0 0 {name=p4 lab=GB}
C {iopin.sym} -400 -180 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RH w=0.5e-6 l=42u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=RAMP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid}
T {rppd for its low TC, 22 kOhm keeps the kick near 120 uA} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN l=0.45u w=1u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l3 lab=VOUT}
C {lab_pin.sym} 280 0 0 0 {name=l4 lab=G}
C {lab_pin.sym} 320 30 0 0 {name=l5 lab=mid}
C {lab_pin.sym} 320 0 0 0 {name=l6 lab=VSS}
T {carries 0.3 to 1.8 V, shared drain on VOUT} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP l=0.4u w=0.8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l7 lab=mid}
C {lab_pin.sym} 580 0 0 0 {name=l8 lab=GB}
C {lab_pin.sym} 620 30 0 0 {name=l9 lab=VOUT}
C {lab_pin.sym} 620 0 0 0 {name=l10 lab=VDDA}
T {narrow: its drain junction and GIDL set the droop} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 0 0 0 {name=CH model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l11 lab=VOUT}
C {lab_pin.sym} 900 30 0 0 {name=l12 lab=VSS}
T {5 pF in one device, 3,330 um2} 960 -20 0 0 0.2 0.2 {}
