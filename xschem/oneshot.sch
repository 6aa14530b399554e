v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=TRIG}
C {ipin.sym} -400 20 0 0 {name=p2 lab=T0}
C {ipin.sym} -400 40 0 0 {name=p3 lab=T1}
C {opin.sym} -400 60 0 0 {name=p4 lab=PULSEB}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VDD}
C {iopin.sym} -400 100 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNI1
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=trigb}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MPI1
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=trigb}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MNI2
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=start}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=trigb}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=MPI2
W=1.68
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=start}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=trigb}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MNC1
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=start}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=MPC1
W=0.42
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=start}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNC2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 0 0 0 {name=MPC2
W=3.78
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1420 30 0 0 {name=l29 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=chain1}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MNT0
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 sig_type=std_logic lab=tap0}
C {lab_pin.sym} -20 200 0 0 {name=l34 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 20 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 200 0 0 {name=MPT0
W=1.26
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 230 0 0 {name=l37 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 180 200 0 0 {name=l38 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 220 170 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=MNT1
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l41 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 380 200 0 0 {name=l42 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 420 230 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MPT1
W=1.26
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 230 0 0 {name=l45 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 580 200 0 0 {name=l46 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 620 170 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 200 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MNT2
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l49 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 780 200 0 0 {name=l50 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 820 230 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MPT2
W=1.26
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1020 230 0 0 {name=l53 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 980 200 0 0 {name=l54 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 1020 170 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 200 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 200 0 0 {name=MNT3
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l57 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1180 200 0 0 {name=l58 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 1220 230 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 200 0 0 {name=MPT3
W=1.26
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1420 230 0 0 {name=l61 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 1380 200 0 0 {name=l62 sig_type=std_logic lab=chain2}
C {lab_pin.sym} 1420 170 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1420 200 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MCAP1
W=1.3
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 400 0 0 {name=l66 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 20 430 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 400 0 0 {name=MCAP2
W=5.4
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 370 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 400 0 0 {name=l70 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 220 430 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=MCAP3
W=7.7
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 400 0 0 {name=l74 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 420 430 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 420 400 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MNS0A
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l77 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} 580 400 0 0 {name=l78 sig_type=std_logic lab=T0}
C {lab_pin.sym} 620 430 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 400 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MPS0A
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l81 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} 780 400 0 0 {name=l82 sig_type=std_logic lab=T0}
C {lab_pin.sym} 820 370 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 400 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 400 0 0 {name=MNS0B
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l85 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 980 400 0 0 {name=l86 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} 1020 430 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 400 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 400 0 0 {name=MPS0B
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l89 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 1180 400 0 0 {name=l90 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} 1220 370 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 400 0 0 {name=l92 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 400 0 0 {name=MNS1A
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l93 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} 1380 400 0 0 {name=l94 sig_type=std_logic lab=T1}
C {lab_pin.sym} 1420 430 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPS1A
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l97 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} -20 600 0 0 {name=l98 sig_type=std_logic lab=T1}
C {lab_pin.sym} 20 570 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l100 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 600 0 0 {name=MNS1B
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l101 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 180 600 0 0 {name=l102 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} 220 630 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 600 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 600 0 0 {name=MPS1B
W=0.84
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 630 0 0 {name=l105 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 380 600 0 0 {name=l106 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} 420 570 0 0 {name=l107 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 600 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 600 0 0 {name=MNA0
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l109 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 580 600 0 0 {name=l110 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} 620 630 0 0 {name=l111 sig_type=std_logic lab=mux01}
C {lab_pin.sym} 620 600 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 600 0 0 {name=MPA0
W=1.26
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l113 sig_type=std_logic lab=tap0}
C {lab_pin.sym} 780 600 0 0 {name=l114 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 820 570 0 0 {name=l115 sig_type=std_logic lab=mux01}
C {lab_pin.sym} 820 600 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 600 0 0 {name=MNA1
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l117 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 980 600 0 0 {name=l118 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 1020 630 0 0 {name=l119 sig_type=std_logic lab=mux01}
C {lab_pin.sym} 1020 600 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MPA1
W=1.26
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1220 630 0 0 {name=l121 sig_type=std_logic lab=tap1}
C {lab_pin.sym} 1180 600 0 0 {name=l122 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} 1220 570 0 0 {name=l123 sig_type=std_logic lab=mux01}
C {lab_pin.sym} 1220 600 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 600 0 0 {name=MNA2
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l125 sig_type=std_logic lab=tap2}
C {lab_pin.sym} 1380 600 0 0 {name=l126 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} 1420 630 0 0 {name=l127 sig_type=std_logic lab=mux23}
C {lab_pin.sym} 1420 600 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MPA2
W=1.26
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l129 sig_type=std_logic lab=tap2}
C {lab_pin.sym} -20 800 0 0 {name=l130 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 20 770 0 0 {name=l131 sig_type=std_logic lab=mux23}
C {lab_pin.sym} 20 800 0 0 {name=l132 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 800 0 0 {name=MNA3
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 770 0 0 {name=l133 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 180 800 0 0 {name=l134 sig_type=std_logic lab=sel0}
C {lab_pin.sym} 220 830 0 0 {name=l135 sig_type=std_logic lab=mux23}
C {lab_pin.sym} 220 800 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 800 0 0 {name=MPA3
W=1.26
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 830 0 0 {name=l137 sig_type=std_logic lab=tap3}
C {lab_pin.sym} 380 800 0 0 {name=l138 sig_type=std_logic lab=sel0b}
C {lab_pin.sym} 420 770 0 0 {name=l139 sig_type=std_logic lab=mux23}
C {lab_pin.sym} 420 800 0 0 {name=l140 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 800 0 0 {name=MNB0
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l141 sig_type=std_logic lab=mux01}
C {lab_pin.sym} 580 800 0 0 {name=l142 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} 620 830 0 0 {name=l143 sig_type=std_logic lab=selected}
C {lab_pin.sym} 620 800 0 0 {name=l144 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 800 0 0 {name=MPB0
W=1.26
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 830 0 0 {name=l145 sig_type=std_logic lab=mux01}
C {lab_pin.sym} 780 800 0 0 {name=l146 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 820 770 0 0 {name=l147 sig_type=std_logic lab=selected}
C {lab_pin.sym} 820 800 0 0 {name=l148 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 800 0 0 {name=MNB1
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l149 sig_type=std_logic lab=mux23}
C {lab_pin.sym} 980 800 0 0 {name=l150 sig_type=std_logic lab=sel1}
C {lab_pin.sym} 1020 830 0 0 {name=l151 sig_type=std_logic lab=selected}
C {lab_pin.sym} 1020 800 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MPB1
W=1.26
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l153 sig_type=std_logic lab=mux23}
C {lab_pin.sym} 1180 800 0 0 {name=l154 sig_type=std_logic lab=sel1b}
C {lab_pin.sym} 1220 770 0 0 {name=l155 sig_type=std_logic lab=selected}
C {lab_pin.sym} 1220 800 0 0 {name=l156 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 800 0 0 {name=MNF1
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l157 sig_type=std_logic lab=former}
C {lab_pin.sym} 1380 800 0 0 {name=l158 sig_type=std_logic lab=start}
C {lab_pin.sym} 1420 830 0 0 {name=l159 sig_type=std_logic lab=former_mid}
C {lab_pin.sym} 1420 800 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MNF2
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l161 sig_type=std_logic lab=former_mid}
C {lab_pin.sym} -20 1000 0 0 {name=l162 sig_type=std_logic lab=selected}
C {lab_pin.sym} 20 1030 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 1000 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MPF1
W=1.68
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 220 1030 0 0 {name=l165 sig_type=std_logic lab=former}
C {lab_pin.sym} 180 1000 0 0 {name=l166 sig_type=std_logic lab=start}
C {lab_pin.sym} 220 970 0 0 {name=l167 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 1000 0 0 {name=l168 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MPF2
W=1.68
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 420 1030 0 0 {name=l169 sig_type=std_logic lab=former}
C {lab_pin.sym} 380 1000 0 0 {name=l170 sig_type=std_logic lab=selected}
C {lab_pin.sym} 420 970 0 0 {name=l171 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 1000 0 0 {name=l172 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1000 0 0 {name=MNO1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 620 970 0 0 {name=l173 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 580 1000 0 0 {name=l174 sig_type=std_logic lab=former}
C {lab_pin.sym} 620 1030 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 1000 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 1000 0 0 {name=MPO1
W=2.1
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 820 1030 0 0 {name=l177 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 780 1000 0 0 {name=l178 sig_type=std_logic lab=former}
C {lab_pin.sym} 820 970 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 1000 0 0 {name=l180 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1000 0 0 {name=MNO2
W=2.52
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1020 970 0 0 {name=l181 sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 980 1000 0 0 {name=l182 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1020 1030 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 1000 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1000 0 0 {name=MPO2
W=6.3
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l185 sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 1180 1000 0 0 {name=l186 sig_type=std_logic lab=pulse}
C {lab_pin.sym} 1220 970 0 0 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 1000 0 0 {name=l188 sig_type=std_logic lab=VDD}
T {generated by python3 -m buds.drawing, do not edit} -400 -100 0 0 0.3 0.3 {}
