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
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
L 4 -80 -80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 80 -60 80 {}
L 4 60 0 80 0 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -10 -50 10 -30 {}
L 4 10 -30 10 30 {}
L 4 10 30 -10 50 {}
L 4 -10 50 -10 -50 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=A0 dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=A1 dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A2 dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A3 dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=S0 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=S1 dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=S2 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=S3 dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
T {A0} -55 -85 0 0 0.15 0.15 {}
T {A1} -55 -65 0 0 0.15 0.15 {}
T {A2} -55 -45 0 0 0.15 0.15 {}
T {A3} -55 -25 0 0 0.15 0.15 {}
T {S0} -55 15 0 0 0.15 0.15 {}
T {S1} -55 35 0 0 0.15 0.15 {}
T {S2} -55 55 0 0 0.15 0.15 {}
T {S3} -55 75 0 0 0.15 0.15 {}
T {Y} 45 -5 0 0 0.15 0.15 {}
T {@name} 5 105 0 0 0.2 0.2 {}
T {@symname} -50 -115 0 0 0.2 0.2 {}
