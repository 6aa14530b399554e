v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BL}
C {iopin.sym} -400 20 0 0 {name=p2 lab=BLB}
C {ipin.sym} -400 40 0 0 {name=p3 lab=WL0}
C {ipin.sym} -400 60 0 0 {name=p4 lab=WL1}
C {ipin.sym} -400 80 0 0 {name=p5 lab=WL2}
C {ipin.sym} -400 100 0 0 {name=p6 lab=WL3}
C {ipin.sym} -400 120 0 0 {name=p7 lab=WL4}
C {ipin.sym} -400 140 0 0 {name=p8 lab=WL5}
C {ipin.sym} -400 160 0 0 {name=p9 lab=WL6}
C {ipin.sym} -400 180 0 0 {name=p10 lab=WL7}
C {ipin.sym} -400 200 0 0 {name=p11 lab=RWLIN0}
C {ipin.sym} -400 220 0 0 {name=p12 lab=RWLIN1}
C {ipin.sym} -400 240 0 0 {name=p13 lab=RWLIN2}
C {ipin.sym} -400 260 0 0 {name=p14 lab=RWLIN3}
C {ipin.sym} -400 280 0 0 {name=p15 lab=RWLIN4}
C {ipin.sym} -400 300 0 0 {name=p16 lab=RWLIN5}
C {ipin.sym} -400 320 0 0 {name=p17 lab=RWLIN6}
C {ipin.sym} -400 340 0 0 {name=p18 lab=RWLIN7}
C {ipin.sym} -400 360 0 0 {name=p19 lab=TRIG}
C {ipin.sym} -400 380 0 0 {name=p20 lab=T0}
C {ipin.sym} -400 400 0 0 {name=p21 lab=T1}
C {ipin.sym} -400 420 0 0 {name=p22 lab=PREB}
C {iopin.sym} -400 440 0 0 {name=p23 lab=VDD}
C {iopin.sym} -400 460 0 0 {name=p24 lab=VSS}
C {ratio8.sym} 0 -2200 0 0 {name=xratio}
C {lab_pin.sym} -80 -2300 0 0 {name=l1 sig_type=std_logic lab=BL}
C {lab_pin.sym} -80 -2260 0 0 {name=l2 sig_type=std_logic lab=BLB}
C {lab_pin.sym} -80 -2220 0 0 {name=l3 sig_type=std_logic lab=RWL0}
C {lab_pin.sym} -80 -2180 0 0 {name=l4 sig_type=std_logic lab=RWL1}
C {lab_pin.sym} -80 -2140 0 0 {name=l5 sig_type=std_logic lab=RWL2}
C {lab_pin.sym} 80 -2300 0 0 {name=l6 sig_type=std_logic lab=RWL3}
C {lab_pin.sym} 80 -2260 0 0 {name=l7 sig_type=std_logic lab=RWL4}
C {lab_pin.sym} 80 -2220 0 0 {name=l8 sig_type=std_logic lab=RWL5}
C {lab_pin.sym} 80 -2180 0 0 {name=l9 sig_type=std_logic lab=RWL6}
C {lab_pin.sym} 80 -2140 0 0 {name=l10 sig_type=std_logic lab=RWL7}
C {lab_pin.sym} 0 -2340 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -2060 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 0 0 0 {name=xcell0}
C {lab_pin.sym} -80 -20 0 0 {name=l13 sig_type=std_logic lab=BL}
C {lab_pin.sym} 80 -20 0 0 {name=l14 sig_type=std_logic lab=BLB}
C {lab_pin.sym} -80 20 0 0 {name=l15 sig_type=std_logic lab=WL0}
C {lab_pin.sym} -20 -60 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {rwl_driver.sym} 400 -1600 0 0 {name=xdriver0}
C {lab_pin.sym} 320 -1640 0 0 {name=l18 sig_type=std_logic lab=RWLIN0}
C {lab_pin.sym} 320 -1600 0 0 {name=l19 sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 480 -1640 0 0 {name=l20 sig_type=std_logic lab=RWL0}
C {lab_pin.sym} 400 -1680 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -1520 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 -200 0 0 {name=xcell1}
C {lab_pin.sym} -80 -220 0 0 {name=l23 sig_type=std_logic lab=BL}
C {lab_pin.sym} 80 -220 0 0 {name=l24 sig_type=std_logic lab=BLB}
C {lab_pin.sym} -80 -180 0 0 {name=l25 sig_type=std_logic lab=WL1}
C {lab_pin.sym} -20 -260 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -140 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {rwl_driver.sym} 400 -1800 0 0 {name=xdriver1}
C {lab_pin.sym} 320 -1840 0 0 {name=l28 sig_type=std_logic lab=RWLIN1}
C {lab_pin.sym} 320 -1800 0 0 {name=l29 sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 480 -1840 0 0 {name=l30 sig_type=std_logic lab=RWL1}
C {lab_pin.sym} 400 -1880 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -1720 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 -400 0 0 {name=xcell2}
C {lab_pin.sym} -80 -420 0 0 {name=l33 sig_type=std_logic lab=BL}
C {lab_pin.sym} 80 -420 0 0 {name=l34 sig_type=std_logic lab=BLB}
C {lab_pin.sym} -80 -380 0 0 {name=l35 sig_type=std_logic lab=WL2}
C {lab_pin.sym} -20 -460 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -340 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {rwl_driver.sym} 400 -2000 0 0 {name=xdriver2}
C {lab_pin.sym} 320 -2040 0 0 {name=l38 sig_type=std_logic lab=RWLIN2}
C {lab_pin.sym} 320 -2000 0 0 {name=l39 sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 480 -2040 0 0 {name=l40 sig_type=std_logic lab=RWL2}
C {lab_pin.sym} 400 -2080 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -1920 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 -600 0 0 {name=xcell3}
C {lab_pin.sym} -80 -620 0 0 {name=l43 sig_type=std_logic lab=BL}
C {lab_pin.sym} 80 -620 0 0 {name=l44 sig_type=std_logic lab=BLB}
C {lab_pin.sym} -80 -580 0 0 {name=l45 sig_type=std_logic lab=WL3}
C {lab_pin.sym} -20 -660 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -540 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {rwl_driver.sym} 400 -2200 0 0 {name=xdriver3}
C {lab_pin.sym} 320 -2240 0 0 {name=l48 sig_type=std_logic lab=RWLIN3}
C {lab_pin.sym} 320 -2200 0 0 {name=l49 sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 480 -2240 0 0 {name=l50 sig_type=std_logic lab=RWL3}
C {lab_pin.sym} 400 -2280 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -2120 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 -800 0 0 {name=xcell4}
C {lab_pin.sym} -80 -820 0 0 {name=l53 sig_type=std_logic lab=BL}
C {lab_pin.sym} 80 -820 0 0 {name=l54 sig_type=std_logic lab=BLB}
C {lab_pin.sym} -80 -780 0 0 {name=l55 sig_type=std_logic lab=WL4}
C {lab_pin.sym} -20 -860 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -740 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {rwl_driver.sym} 400 -2400 0 0 {name=xdriver4}
C {lab_pin.sym} 320 -2440 0 0 {name=l58 sig_type=std_logic lab=RWLIN4}
C {lab_pin.sym} 320 -2400 0 0 {name=l59 sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 480 -2440 0 0 {name=l60 sig_type=std_logic lab=RWL4}
C {lab_pin.sym} 400 -2480 0 0 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -2320 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 -1000 0 0 {name=xcell5}
C {lab_pin.sym} -80 -1020 0 0 {name=l63 sig_type=std_logic lab=BL}
C {lab_pin.sym} 80 -1020 0 0 {name=l64 sig_type=std_logic lab=BLB}
C {lab_pin.sym} -80 -980 0 0 {name=l65 sig_type=std_logic lab=WL5}
C {lab_pin.sym} -20 -1060 0 0 {name=l66 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -940 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {rwl_driver.sym} 400 -2600 0 0 {name=xdriver5}
C {lab_pin.sym} 320 -2640 0 0 {name=l68 sig_type=std_logic lab=RWLIN5}
C {lab_pin.sym} 320 -2600 0 0 {name=l69 sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 480 -2640 0 0 {name=l70 sig_type=std_logic lab=RWL5}
C {lab_pin.sym} 400 -2680 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -2520 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 -1200 0 0 {name=xcell6}
C {lab_pin.sym} -80 -1220 0 0 {name=l73 sig_type=std_logic lab=BL}
C {lab_pin.sym} 80 -1220 0 0 {name=l74 sig_type=std_logic lab=BLB}
C {lab_pin.sym} -80 -1180 0 0 {name=l75 sig_type=std_logic lab=WL6}
C {lab_pin.sym} -20 -1260 0 0 {name=l76 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -1140 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {rwl_driver.sym} 400 -2800 0 0 {name=xdriver6}
C {lab_pin.sym} 320 -2840 0 0 {name=l78 sig_type=std_logic lab=RWLIN6}
C {lab_pin.sym} 320 -2800 0 0 {name=l79 sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 480 -2840 0 0 {name=l80 sig_type=std_logic lab=RWL6}
C {lab_pin.sym} 400 -2880 0 0 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -2720 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 -1400 0 0 {name=xcell7}
C {lab_pin.sym} -80 -1420 0 0 {name=l83 sig_type=std_logic lab=BL}
C {lab_pin.sym} 80 -1420 0 0 {name=l84 sig_type=std_logic lab=BLB}
C {lab_pin.sym} -80 -1380 0 0 {name=l85 sig_type=std_logic lab=WL7}
C {lab_pin.sym} -20 -1460 0 0 {name=l86 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -1340 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {rwl_driver.sym} 400 -3000 0 0 {name=xdriver7}
C {lab_pin.sym} 320 -3040 0 0 {name=l88 sig_type=std_logic lab=RWLIN7}
C {lab_pin.sym} 320 -3000 0 0 {name=l89 sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 480 -3040 0 0 {name=l90 sig_type=std_logic lab=RWL7}
C {lab_pin.sym} 400 -3080 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -2920 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {oneshot.sym} 800 -1600 0 0 {name=xoneshot}
C {lab_pin.sym} 720 -1640 0 0 {name=l93 sig_type=std_logic lab=TRIG}
C {lab_pin.sym} 720 -1600 0 0 {name=l94 sig_type=std_logic lab=T0}
C {lab_pin.sym} 880 -1640 0 0 {name=l95 sig_type=std_logic lab=T1}
C {lab_pin.sym} 880 -1600 0 0 {name=l96 sig_type=std_logic lab=PULSEB}
C {lab_pin.sym} 800 -1680 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 800 -1520 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPRE1
W=1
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
C {lab_pin.sym} 20 330 0 0 {name=l99 sig_type=std_logic lab=BL}
C {lab_pin.sym} -20 300 0 0 {name=l100 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 20 270 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 300 0 0 {name=l102 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 300 0 0 {name=MPRE2
W=1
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
C {lab_pin.sym} 220 330 0 0 {name=l103 sig_type=std_logic lab=BLB}
C {lab_pin.sym} 180 300 0 0 {name=l104 sig_type=std_logic lab=PREB}
C {lab_pin.sym} 220 270 0 0 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 300 0 0 {name=l106 sig_type=std_logic lab=VDD}
T {generated by python3 -m buds.drawing, do not edit} -400 -100 0 0 0.3 0.3 {}
