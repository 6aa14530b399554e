* a sign-off netlist with the standalone bitcell first, whose pull-ups match bare q and qb, and a column whose
* xcell0 Q-side pull-up is tied to VSS instead of VDD
.subckt bitcell BL BLB WL VDD VSS
X0 qb q VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.17263 pd=1.395 as=0.119 ps=1.13 w=0.85 l=0.155
X1 q WL BL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.17263 pd=1.395 as=0.11925 ps=1.43 w=0.45 l=0.355
X2 VDD qb q VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0637 pd=0.735 as=0.12058 ps=1.44 w=0.455 l=0.48
X3 qb q VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12058 pd=1.44 as=0.0637 ps=0.735 w=0.455 l=0.48
X4 VSS qb q VSS sky130_fd_pr__nfet_01v8_lvt ad=0.119 pd=1.13 as=0.17263 ps=1.395 w=0.85 l=0.155
X5 BLB WL qb VSS sky130_fd_pr__nfet_01v8_lvt ad=0.11925 pd=1.43 as=0.17263 ps=1.395 w=0.45 l=0.355
Cw0 BL VSS 2.4704e-16
.ends bitcell
.subckt rcrt_column BL BLB WL0 PREB VDD VSS
X1 VSS xcell0_qb xcell0_q VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0637 pd=0.735 as=0.12058 ps=1.44 w=0.455 l=0.48
X2 xcell0_qb xcell0_q VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12058 pd=1.44 as=0.0637 ps=0.735 w=0.455 l=0.48
X3 xcell0_q WL0 BL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.17263 pd=1.395 as=0.11925 ps=1.43 w=0.45 l=0.355
X4 BLB WL0 xcell0_qb VSS sky130_fd_pr__nfet_01v8_lvt ad=0.11925 pd=1.43 as=0.17263 ps=1.395 w=0.45 l=0.355
Cw0 BL BLB 5.6e-17
Cw1 BL VSS 4.9e-16
Cw2 BLB VSS 4.8e-16
Cw3 BL xcell0_q 3.3e-17
Cw4 BLB xcell1_qb 3.5e-17
Cw5 VDD VSS 1.06e-15
.ends rcrt_column
