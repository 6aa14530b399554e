v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=BL0}
C {iopin.sym} -400 20 0 0 {name=p2 lab=BLB0}
C {iopin.sym} -400 40 0 0 {name=p3 lab=BL1}
C {iopin.sym} -400 60 0 0 {name=p4 lab=BLB1}
C {iopin.sym} -400 80 0 0 {name=p5 lab=BL2}
C {iopin.sym} -400 100 0 0 {name=p6 lab=BLB2}
C {iopin.sym} -400 120 0 0 {name=p7 lab=BL3}
C {iopin.sym} -400 140 0 0 {name=p8 lab=BLB3}
C {iopin.sym} -400 160 0 0 {name=p9 lab=BL4}
C {iopin.sym} -400 180 0 0 {name=p10 lab=BLB4}
C {iopin.sym} -400 200 0 0 {name=p11 lab=BL5}
C {iopin.sym} -400 220 0 0 {name=p12 lab=BLB5}
C {iopin.sym} -400 240 0 0 {name=p13 lab=BL6}
C {iopin.sym} -400 260 0 0 {name=p14 lab=BLB6}
C {iopin.sym} -400 280 0 0 {name=p15 lab=BL7}
C {iopin.sym} -400 300 0 0 {name=p16 lab=BLB7}
C {ipin.sym} -400 320 0 0 {name=p17 lab=WL0}
C {ipin.sym} -400 340 0 0 {name=p18 lab=WL1}
C {ipin.sym} -400 360 0 0 {name=p19 lab=WL2}
C {ipin.sym} -400 380 0 0 {name=p20 lab=WL3}
C {ipin.sym} -400 400 0 0 {name=p21 lab=WL4}
C {ipin.sym} -400 420 0 0 {name=p22 lab=WL5}
C {ipin.sym} -400 440 0 0 {name=p23 lab=WL6}
C {ipin.sym} -400 460 0 0 {name=p24 lab=WL7}
C {iopin.sym} -400 480 0 0 {name=p25 lab=VDD}
C {iopin.sym} -400 500 0 0 {name=p26 lab=VSS}
C {bitcell.sym} 0 0 0 0 {name=xr0c0}
C {lab_pin.sym} -80 -20 0 0 {name=l1 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 80 -20 0 0 {name=l2 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} -80 20 0 0 {name=l3 sig_type=std_logic lab=WL0}
C {lab_pin.sym} -20 -60 0 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 60 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {bitcell.sym} 300 0 0 0 {name=xr0c1}
C {lab_pin.sym} 220 -20 0 0 {name=l6 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 380 -20 0 0 {name=l7 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 220 20 0 0 {name=l8 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 280 -60 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 60 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {bitcell.sym} 600 0 0 0 {name=xr0c2}
C {lab_pin.sym} 520 -20 0 0 {name=l11 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 680 -20 0 0 {name=l12 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 520 20 0 0 {name=l13 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 580 -60 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 60 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {bitcell.sym} 900 0 0 0 {name=xr0c3}
C {lab_pin.sym} 820 -20 0 0 {name=l16 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 980 -20 0 0 {name=l17 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 820 20 0 0 {name=l18 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 880 -60 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 60 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 0 0 0 {name=xr0c4}
C {lab_pin.sym} 1120 -20 0 0 {name=l21 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 1280 -20 0 0 {name=l22 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 1120 20 0 0 {name=l23 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 1180 -60 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 60 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1500 0 0 0 {name=xr0c5}
C {lab_pin.sym} 1420 -20 0 0 {name=l26 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 1580 -20 0 0 {name=l27 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 1420 20 0 0 {name=l28 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 1480 -60 0 0 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 60 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1800 0 0 0 {name=xr0c6}
C {lab_pin.sym} 1720 -20 0 0 {name=l31 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 1880 -20 0 0 {name=l32 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 1720 20 0 0 {name=l33 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 1780 -60 0 0 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 60 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2100 0 0 0 {name=xr0c7}
C {lab_pin.sym} 2020 -20 0 0 {name=l36 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 2180 -20 0 0 {name=l37 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 2020 20 0 0 {name=l38 sig_type=std_logic lab=WL0}
C {lab_pin.sym} 2080 -60 0 0 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 60 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 -200 0 0 {name=xr1c0}
C {lab_pin.sym} -80 -220 0 0 {name=l41 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 80 -220 0 0 {name=l42 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} -80 -180 0 0 {name=l43 sig_type=std_logic lab=WL1}
C {lab_pin.sym} -20 -260 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -140 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {bitcell.sym} 300 -200 0 0 {name=xr1c1}
C {lab_pin.sym} 220 -220 0 0 {name=l46 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 380 -220 0 0 {name=l47 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 220 -180 0 0 {name=l48 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 280 -260 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -140 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {bitcell.sym} 600 -200 0 0 {name=xr1c2}
C {lab_pin.sym} 520 -220 0 0 {name=l51 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 680 -220 0 0 {name=l52 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 520 -180 0 0 {name=l53 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 580 -260 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -140 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {bitcell.sym} 900 -200 0 0 {name=xr1c3}
C {lab_pin.sym} 820 -220 0 0 {name=l56 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 980 -220 0 0 {name=l57 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 820 -180 0 0 {name=l58 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 880 -260 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -140 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 -200 0 0 {name=xr1c4}
C {lab_pin.sym} 1120 -220 0 0 {name=l61 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 1280 -220 0 0 {name=l62 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 1120 -180 0 0 {name=l63 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 1180 -260 0 0 {name=l64 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -140 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1500 -200 0 0 {name=xr1c5}
C {lab_pin.sym} 1420 -220 0 0 {name=l66 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 1580 -220 0 0 {name=l67 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 1420 -180 0 0 {name=l68 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 1480 -260 0 0 {name=l69 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -140 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1800 -200 0 0 {name=xr1c6}
C {lab_pin.sym} 1720 -220 0 0 {name=l71 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 1880 -220 0 0 {name=l72 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 1720 -180 0 0 {name=l73 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 1780 -260 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -140 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2100 -200 0 0 {name=xr1c7}
C {lab_pin.sym} 2020 -220 0 0 {name=l76 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 2180 -220 0 0 {name=l77 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 2020 -180 0 0 {name=l78 sig_type=std_logic lab=WL1}
C {lab_pin.sym} 2080 -260 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -140 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 -400 0 0 {name=xr2c0}
C {lab_pin.sym} -80 -420 0 0 {name=l81 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 80 -420 0 0 {name=l82 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} -80 -380 0 0 {name=l83 sig_type=std_logic lab=WL2}
C {lab_pin.sym} -20 -460 0 0 {name=l84 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -340 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {bitcell.sym} 300 -400 0 0 {name=xr2c1}
C {lab_pin.sym} 220 -420 0 0 {name=l86 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 380 -420 0 0 {name=l87 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 220 -380 0 0 {name=l88 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 280 -460 0 0 {name=l89 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -340 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {bitcell.sym} 600 -400 0 0 {name=xr2c2}
C {lab_pin.sym} 520 -420 0 0 {name=l91 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 680 -420 0 0 {name=l92 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 520 -380 0 0 {name=l93 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 580 -460 0 0 {name=l94 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -340 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {bitcell.sym} 900 -400 0 0 {name=xr2c3}
C {lab_pin.sym} 820 -420 0 0 {name=l96 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 980 -420 0 0 {name=l97 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 820 -380 0 0 {name=l98 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 880 -460 0 0 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -340 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 -400 0 0 {name=xr2c4}
C {lab_pin.sym} 1120 -420 0 0 {name=l101 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 1280 -420 0 0 {name=l102 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 1120 -380 0 0 {name=l103 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 1180 -460 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -340 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1500 -400 0 0 {name=xr2c5}
C {lab_pin.sym} 1420 -420 0 0 {name=l106 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 1580 -420 0 0 {name=l107 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 1420 -380 0 0 {name=l108 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 1480 -460 0 0 {name=l109 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -340 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1800 -400 0 0 {name=xr2c6}
C {lab_pin.sym} 1720 -420 0 0 {name=l111 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 1880 -420 0 0 {name=l112 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 1720 -380 0 0 {name=l113 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 1780 -460 0 0 {name=l114 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -340 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2100 -400 0 0 {name=xr2c7}
C {lab_pin.sym} 2020 -420 0 0 {name=l116 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 2180 -420 0 0 {name=l117 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 2020 -380 0 0 {name=l118 sig_type=std_logic lab=WL2}
C {lab_pin.sym} 2080 -460 0 0 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -340 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 -600 0 0 {name=xr3c0}
C {lab_pin.sym} -80 -620 0 0 {name=l121 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 80 -620 0 0 {name=l122 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} -80 -580 0 0 {name=l123 sig_type=std_logic lab=WL3}
C {lab_pin.sym} -20 -660 0 0 {name=l124 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -540 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {bitcell.sym} 300 -600 0 0 {name=xr3c1}
C {lab_pin.sym} 220 -620 0 0 {name=l126 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 380 -620 0 0 {name=l127 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 220 -580 0 0 {name=l128 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 280 -660 0 0 {name=l129 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -540 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {bitcell.sym} 600 -600 0 0 {name=xr3c2}
C {lab_pin.sym} 520 -620 0 0 {name=l131 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 680 -620 0 0 {name=l132 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 520 -580 0 0 {name=l133 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 580 -660 0 0 {name=l134 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -540 0 0 {name=l135 sig_type=std_logic lab=VSS}
C {bitcell.sym} 900 -600 0 0 {name=xr3c3}
C {lab_pin.sym} 820 -620 0 0 {name=l136 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 980 -620 0 0 {name=l137 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 820 -580 0 0 {name=l138 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 880 -660 0 0 {name=l139 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -540 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 -600 0 0 {name=xr3c4}
C {lab_pin.sym} 1120 -620 0 0 {name=l141 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 1280 -620 0 0 {name=l142 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 1120 -580 0 0 {name=l143 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 1180 -660 0 0 {name=l144 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -540 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1500 -600 0 0 {name=xr3c5}
C {lab_pin.sym} 1420 -620 0 0 {name=l146 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 1580 -620 0 0 {name=l147 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 1420 -580 0 0 {name=l148 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 1480 -660 0 0 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -540 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1800 -600 0 0 {name=xr3c6}
C {lab_pin.sym} 1720 -620 0 0 {name=l151 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 1880 -620 0 0 {name=l152 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 1720 -580 0 0 {name=l153 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 1780 -660 0 0 {name=l154 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -540 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2100 -600 0 0 {name=xr3c7}
C {lab_pin.sym} 2020 -620 0 0 {name=l156 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 2180 -620 0 0 {name=l157 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 2020 -580 0 0 {name=l158 sig_type=std_logic lab=WL3}
C {lab_pin.sym} 2080 -660 0 0 {name=l159 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -540 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 -800 0 0 {name=xr4c0}
C {lab_pin.sym} -80 -820 0 0 {name=l161 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 80 -820 0 0 {name=l162 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} -80 -780 0 0 {name=l163 sig_type=std_logic lab=WL4}
C {lab_pin.sym} -20 -860 0 0 {name=l164 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -740 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {bitcell.sym} 300 -800 0 0 {name=xr4c1}
C {lab_pin.sym} 220 -820 0 0 {name=l166 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 380 -820 0 0 {name=l167 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 220 -780 0 0 {name=l168 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 280 -860 0 0 {name=l169 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -740 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {bitcell.sym} 600 -800 0 0 {name=xr4c2}
C {lab_pin.sym} 520 -820 0 0 {name=l171 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 680 -820 0 0 {name=l172 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 520 -780 0 0 {name=l173 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 580 -860 0 0 {name=l174 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -740 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {bitcell.sym} 900 -800 0 0 {name=xr4c3}
C {lab_pin.sym} 820 -820 0 0 {name=l176 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 980 -820 0 0 {name=l177 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 820 -780 0 0 {name=l178 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 880 -860 0 0 {name=l179 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -740 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 -800 0 0 {name=xr4c4}
C {lab_pin.sym} 1120 -820 0 0 {name=l181 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 1280 -820 0 0 {name=l182 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 1120 -780 0 0 {name=l183 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 1180 -860 0 0 {name=l184 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -740 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1500 -800 0 0 {name=xr4c5}
C {lab_pin.sym} 1420 -820 0 0 {name=l186 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 1580 -820 0 0 {name=l187 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 1420 -780 0 0 {name=l188 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 1480 -860 0 0 {name=l189 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -740 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1800 -800 0 0 {name=xr4c6}
C {lab_pin.sym} 1720 -820 0 0 {name=l191 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 1880 -820 0 0 {name=l192 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 1720 -780 0 0 {name=l193 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 1780 -860 0 0 {name=l194 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -740 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2100 -800 0 0 {name=xr4c7}
C {lab_pin.sym} 2020 -820 0 0 {name=l196 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 2180 -820 0 0 {name=l197 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 2020 -780 0 0 {name=l198 sig_type=std_logic lab=WL4}
C {lab_pin.sym} 2080 -860 0 0 {name=l199 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -740 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 -1000 0 0 {name=xr5c0}
C {lab_pin.sym} -80 -1020 0 0 {name=l201 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 80 -1020 0 0 {name=l202 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} -80 -980 0 0 {name=l203 sig_type=std_logic lab=WL5}
C {lab_pin.sym} -20 -1060 0 0 {name=l204 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -940 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {bitcell.sym} 300 -1000 0 0 {name=xr5c1}
C {lab_pin.sym} 220 -1020 0 0 {name=l206 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 380 -1020 0 0 {name=l207 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 220 -980 0 0 {name=l208 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 280 -1060 0 0 {name=l209 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -940 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {bitcell.sym} 600 -1000 0 0 {name=xr5c2}
C {lab_pin.sym} 520 -1020 0 0 {name=l211 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 680 -1020 0 0 {name=l212 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 520 -980 0 0 {name=l213 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 580 -1060 0 0 {name=l214 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -940 0 0 {name=l215 sig_type=std_logic lab=VSS}
C {bitcell.sym} 900 -1000 0 0 {name=xr5c3}
C {lab_pin.sym} 820 -1020 0 0 {name=l216 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 980 -1020 0 0 {name=l217 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 820 -980 0 0 {name=l218 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 880 -1060 0 0 {name=l219 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -940 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 -1000 0 0 {name=xr5c4}
C {lab_pin.sym} 1120 -1020 0 0 {name=l221 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 1280 -1020 0 0 {name=l222 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 1120 -980 0 0 {name=l223 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 1180 -1060 0 0 {name=l224 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -940 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1500 -1000 0 0 {name=xr5c5}
C {lab_pin.sym} 1420 -1020 0 0 {name=l226 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 1580 -1020 0 0 {name=l227 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 1420 -980 0 0 {name=l228 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 1480 -1060 0 0 {name=l229 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -940 0 0 {name=l230 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1800 -1000 0 0 {name=xr5c6}
C {lab_pin.sym} 1720 -1020 0 0 {name=l231 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 1880 -1020 0 0 {name=l232 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 1720 -980 0 0 {name=l233 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 1780 -1060 0 0 {name=l234 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -940 0 0 {name=l235 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2100 -1000 0 0 {name=xr5c7}
C {lab_pin.sym} 2020 -1020 0 0 {name=l236 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 2180 -1020 0 0 {name=l237 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 2020 -980 0 0 {name=l238 sig_type=std_logic lab=WL5}
C {lab_pin.sym} 2080 -1060 0 0 {name=l239 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -940 0 0 {name=l240 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 -1200 0 0 {name=xr6c0}
C {lab_pin.sym} -80 -1220 0 0 {name=l241 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 80 -1220 0 0 {name=l242 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} -80 -1180 0 0 {name=l243 sig_type=std_logic lab=WL6}
C {lab_pin.sym} -20 -1260 0 0 {name=l244 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -1140 0 0 {name=l245 sig_type=std_logic lab=VSS}
C {bitcell.sym} 300 -1200 0 0 {name=xr6c1}
C {lab_pin.sym} 220 -1220 0 0 {name=l246 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 380 -1220 0 0 {name=l247 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 220 -1180 0 0 {name=l248 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 280 -1260 0 0 {name=l249 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -1140 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {bitcell.sym} 600 -1200 0 0 {name=xr6c2}
C {lab_pin.sym} 520 -1220 0 0 {name=l251 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 680 -1220 0 0 {name=l252 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 520 -1180 0 0 {name=l253 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 580 -1260 0 0 {name=l254 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -1140 0 0 {name=l255 sig_type=std_logic lab=VSS}
C {bitcell.sym} 900 -1200 0 0 {name=xr6c3}
C {lab_pin.sym} 820 -1220 0 0 {name=l256 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 980 -1220 0 0 {name=l257 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 820 -1180 0 0 {name=l258 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 880 -1260 0 0 {name=l259 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -1140 0 0 {name=l260 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 -1200 0 0 {name=xr6c4}
C {lab_pin.sym} 1120 -1220 0 0 {name=l261 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 1280 -1220 0 0 {name=l262 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 1120 -1180 0 0 {name=l263 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 1180 -1260 0 0 {name=l264 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -1140 0 0 {name=l265 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1500 -1200 0 0 {name=xr6c5}
C {lab_pin.sym} 1420 -1220 0 0 {name=l266 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 1580 -1220 0 0 {name=l267 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 1420 -1180 0 0 {name=l268 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 1480 -1260 0 0 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -1140 0 0 {name=l270 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1800 -1200 0 0 {name=xr6c6}
C {lab_pin.sym} 1720 -1220 0 0 {name=l271 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 1880 -1220 0 0 {name=l272 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 1720 -1180 0 0 {name=l273 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 1780 -1260 0 0 {name=l274 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -1140 0 0 {name=l275 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2100 -1200 0 0 {name=xr6c7}
C {lab_pin.sym} 2020 -1220 0 0 {name=l276 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 2180 -1220 0 0 {name=l277 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 2020 -1180 0 0 {name=l278 sig_type=std_logic lab=WL6}
C {lab_pin.sym} 2080 -1260 0 0 {name=l279 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -1140 0 0 {name=l280 sig_type=std_logic lab=VSS}
C {bitcell.sym} 0 -1400 0 0 {name=xr7c0}
C {lab_pin.sym} -80 -1420 0 0 {name=l281 sig_type=std_logic lab=BL0}
C {lab_pin.sym} 80 -1420 0 0 {name=l282 sig_type=std_logic lab=BLB0}
C {lab_pin.sym} -80 -1380 0 0 {name=l283 sig_type=std_logic lab=WL7}
C {lab_pin.sym} -20 -1460 0 0 {name=l284 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -1340 0 0 {name=l285 sig_type=std_logic lab=VSS}
C {bitcell.sym} 300 -1400 0 0 {name=xr7c1}
C {lab_pin.sym} 220 -1420 0 0 {name=l286 sig_type=std_logic lab=BL1}
C {lab_pin.sym} 380 -1420 0 0 {name=l287 sig_type=std_logic lab=BLB1}
C {lab_pin.sym} 220 -1380 0 0 {name=l288 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 280 -1460 0 0 {name=l289 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -1340 0 0 {name=l290 sig_type=std_logic lab=VSS}
C {bitcell.sym} 600 -1400 0 0 {name=xr7c2}
C {lab_pin.sym} 520 -1420 0 0 {name=l291 sig_type=std_logic lab=BL2}
C {lab_pin.sym} 680 -1420 0 0 {name=l292 sig_type=std_logic lab=BLB2}
C {lab_pin.sym} 520 -1380 0 0 {name=l293 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 580 -1460 0 0 {name=l294 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -1340 0 0 {name=l295 sig_type=std_logic lab=VSS}
C {bitcell.sym} 900 -1400 0 0 {name=xr7c3}
C {lab_pin.sym} 820 -1420 0 0 {name=l296 sig_type=std_logic lab=BL3}
C {lab_pin.sym} 980 -1420 0 0 {name=l297 sig_type=std_logic lab=BLB3}
C {lab_pin.sym} 820 -1380 0 0 {name=l298 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 880 -1460 0 0 {name=l299 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -1340 0 0 {name=l300 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1200 -1400 0 0 {name=xr7c4}
C {lab_pin.sym} 1120 -1420 0 0 {name=l301 sig_type=std_logic lab=BL4}
C {lab_pin.sym} 1280 -1420 0 0 {name=l302 sig_type=std_logic lab=BLB4}
C {lab_pin.sym} 1120 -1380 0 0 {name=l303 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 1180 -1460 0 0 {name=l304 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 -1340 0 0 {name=l305 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1500 -1400 0 0 {name=xr7c5}
C {lab_pin.sym} 1420 -1420 0 0 {name=l306 sig_type=std_logic lab=BL5}
C {lab_pin.sym} 1580 -1420 0 0 {name=l307 sig_type=std_logic lab=BLB5}
C {lab_pin.sym} 1420 -1380 0 0 {name=l308 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 1480 -1460 0 0 {name=l309 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 -1340 0 0 {name=l310 sig_type=std_logic lab=VSS}
C {bitcell.sym} 1800 -1400 0 0 {name=xr7c6}
C {lab_pin.sym} 1720 -1420 0 0 {name=l311 sig_type=std_logic lab=BL6}
C {lab_pin.sym} 1880 -1420 0 0 {name=l312 sig_type=std_logic lab=BLB6}
C {lab_pin.sym} 1720 -1380 0 0 {name=l313 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 1780 -1460 0 0 {name=l314 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1820 -1340 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {bitcell.sym} 2100 -1400 0 0 {name=xr7c7}
C {lab_pin.sym} 2020 -1420 0 0 {name=l316 sig_type=std_logic lab=BL7}
C {lab_pin.sym} 2180 -1420 0 0 {name=l317 sig_type=std_logic lab=BLB7}
C {lab_pin.sym} 2020 -1380 0 0 {name=l318 sig_type=std_logic lab=WL7}
C {lab_pin.sym} 2080 -1460 0 0 {name=l319 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2120 -1340 0 0 {name=l320 sig_type=std_logic lab=VSS}
T {generated by python3 -m buds.drawing, do not edit} -400 -100 0 0 0.3 0.3 {}
