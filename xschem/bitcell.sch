v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -100 0 0 {name=PU1
W=0.455
L=0.48
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 220 -130 240 -130 {lab=VDD}
C {lab_pin.sym} 240 -130 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 180 -100 160 -100 {lab=qb}
C {lab_pin.sym} 160 -100 0 0 {name=l2 sig_type=std_logic lab=qb}
N 220 -70 240 -70 {lab=q}
C {lab_pin.sym} 240 -70 0 1 {name=l3 sig_type=std_logic lab=q}
N 220 -100 250 -100 {lab=VDD}
C {lab_pin.sym} 250 -100 0 1 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 100 0 0 {name=PD1
W=0.85
L=0.155
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 220 70 240 70 {lab=q}
C {lab_pin.sym} 240 70 0 1 {name=l5 sig_type=std_logic lab=q}
N 180 100 160 100 {lab=qb}
C {lab_pin.sym} 160 100 0 0 {name=l6 sig_type=std_logic lab=qb}
N 220 130 240 130 {lab=VSS}
C {lab_pin.sym} 240 130 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 220 100 250 100 {lab=VSS}
C {lab_pin.sym} 250 100 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -100 0 1 {name=PU2
W=0.455
L=0.48
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
N 480 -130 460 -130 {lab=VDD}
C {lab_pin.sym} 460 -130 0 0 {name=l9 sig_type=std_logic lab=VDD}
N 520 -100 540 -100 {lab=q}
C {lab_pin.sym} 540 -100 0 1 {name=l10 sig_type=std_logic lab=q}
N 480 -70 460 -70 {lab=qb}
C {lab_pin.sym} 460 -70 0 0 {name=l11 sig_type=std_logic lab=qb}
N 480 -100 450 -100 {lab=VDD}
C {lab_pin.sym} 450 -100 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 100 0 1 {name=PD2
W=0.85
L=0.155
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 480 70 460 70 {lab=qb}
C {lab_pin.sym} 460 70 0 0 {name=l13 sig_type=std_logic lab=qb}
N 520 100 540 100 {lab=q}
C {lab_pin.sym} 540 100 0 1 {name=l14 sig_type=std_logic lab=q}
N 480 130 460 130 {lab=VSS}
C {lab_pin.sym} 460 130 0 0 {name=l15 sig_type=std_logic lab=VSS}
N 480 100 450 100 {lab=VSS}
C {lab_pin.sym} 450 100 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=AX1
W=0.45
L=0.355
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 20 270 40 270 {lab=BL}
C {lab_pin.sym} 40 270 0 1 {name=l17 sig_type=std_logic lab=BL}
N -20 300 -40 300 {lab=WL}
C {lab_pin.sym} -40 300 0 0 {name=l18 sig_type=std_logic lab=WL}
N 20 330 40 330 {lab=q}
C {lab_pin.sym} 40 330 0 1 {name=l19 sig_type=std_logic lab=q}
N 20 300 50 300 {lab=VSS}
C {lab_pin.sym} 50 300 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 300 0 1 {name=AX2
W=0.45
L=0.355
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 680 270 660 270 {lab=BLB}
C {lab_pin.sym} 660 270 0 0 {name=l21 sig_type=std_logic lab=BLB}
N 720 300 740 300 {lab=WL}
C {lab_pin.sym} 740 300 0 1 {name=l22 sig_type=std_logic lab=WL}
N 680 330 660 330 {lab=qb}
C {lab_pin.sym} 660 330 0 0 {name=l23 sig_type=std_logic lab=qb}
N 680 300 650 300 {lab=VSS}
C {lab_pin.sym} 650 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=BL}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=BLB}
C {ipin.sym} -200 -20 0 0 {name=p3 lab=WL}
C {iopin.sym} -200 20 0 0 {name=p4 lab=VDD}
C {iopin.sym} -200 60 0 0 {name=p5 lab=VSS}
T {W and L of the six devices are written by python3 -m buds.schematic from design/sizing.toml} -200 420 0 0 0.3 0.3 {}
