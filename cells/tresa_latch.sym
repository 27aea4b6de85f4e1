v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@D @@EN @@ENB @@Q @@QB @VDD @VSS tresa_latch"
template="name=x1 VDD=VDDL VSS=VSS"
extra="VDD VSS"
}
V {}
S {}
E {}
L 4 -70 -30 70 -30 {}
L 4 -70 30 70 30 {}
L 4 -70 -30 -70 30 {}
L 4 70 -30 70 30 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 -90 20 -70 20 {}
L 4 70 -20 90 -20 {}
L 4 70 20 90 20 {}
B 5 -92.5 17.5 -87.5 22.5 {name=D dir=in}
B 5 -92.5 -22.5 -87.5 -17.5 {name=EN dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=ENB dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=Q dir=out}
B 5 87.5 17.5 92.5 22.5 {name=QB dir=out}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 75 -42 0 0 0.2 0.2 {}
T {EN} -65 -24 0 0 0.2 0.2 {}
T {ENB} -65 -4 0 0 0.2 0.2 {}
T {D} -65 16 0 0 0.2 0.2 {}
T {Q} 65 -24 0 1 0.2 0.2 {}
T {QB} 65 16 0 1 0.2 0.2 {}
