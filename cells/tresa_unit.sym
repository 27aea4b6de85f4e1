v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @@TOP @@BOT @@VSS tresa_unit"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 0 -50 0 -30 {}
L 4 0 30 0 50 {}
L 4 40 0 60 0 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=TOP dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=BOT dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=VSS dir=inout}
T {@symname} 0 -6 0 0 0.2 0.2 {hcenter=true}
T {@name} 45 -42 0 0 0.2 0.2 {}
T {TOP} 5 -28 0 0 0.2 0.2 {}
T {BOT} 5 16 0 0 0.2 0.2 {}
T {VSS} 35 -4 0 1 0.2 0.2 {}
