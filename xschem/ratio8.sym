v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=BL dir=inout}
T {BL} -55 -107 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=BLB dir=inout}
T {BLB} -55 -67 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=RWL0 dir=in}
T {RWL0} -55 -27 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=RWL1 dir=in}
T {RWL1} -55 13 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=RWL2 dir=in}
T {RWL2} -55 53 0 0 0.2 0.2 {}
L 4 80 -100 60 -100 {}
B 5 77.5 -102.5 82.5 -97.5 {name=RWL3 dir=in}
T {RWL3} 5 -107 0 0 0.2 0.2 {}
L 4 80 -60 60 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=RWL4 dir=in}
T {RWL4} 5 -67 0 0 0.2 0.2 {}
L 4 80 -20 60 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=RWL5 dir=in}
T {RWL5} 5 -27 0 0 0.2 0.2 {}
L 4 80 20 60 20 {}
B 5 77.5 17.5 82.5 22.5 {name=RWL6 dir=in}
T {RWL6} 5 13 0 0 0.2 0.2 {}
L 4 80 60 60 60 {}
B 5 77.5 57.5 82.5 62.5 {name=RWL7 dir=in}
T {RWL7} 5 53 0 0 0.2 0.2 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
T {VDD} 5 -115 0 0 0.2 0.2 {}
L 4 0 140 0 120 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {VSS} 5 105 0 0 0.2 0.2 {}
T {@symname} -40 -160 0 0 0.3 0.3 {}
T {@name} 65 -140 0 0 0.2 0.2 {}
