v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -40 80 -40 {}
L 4 60 -20 80 -20 {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=D dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=G dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=Q dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=QN dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {D} -55 -45 0 0 0.15 0.15 {}
T {G} -55 -25 0 0 0.15 0.15 {}
T {Q} 45 -45 0 0 0.15 0.15 {}
T {QN} 35 -25 0 0 0.15 0.15 {}
T {@name} 5 65 0 0 0.2 0.2 {}
T {@symname} -50 -75 0 0 0.2 0.2 {}
