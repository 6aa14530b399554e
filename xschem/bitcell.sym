v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -20 -60 -20 -40 {}
L 4 20 40 20 60 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=BL dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=BLB dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=WL dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=VDD dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=VSS dir=inout}
T {@symname} -30 -6 0 0 0.3 0.3 {}
T {@name} 65 -55 0 0 0.2 0.2 {}
T {BL} -55 -27 0 0 0.2 0.2 {}
T {BLB} 30 -27 0 0 0.2 0.2 {}
T {WL} -55 13 0 0 0.2 0.2 {}
T {VDD} -15 -37 0 0 0.2 0.2 {}
T {VSS} 25 25 0 0 0.2 0.2 {}
