* rcrt_column, two rows in upper case: the Q-side pull-up of xcell0 has Q on its source, BL is on the access
* device's drain
.SUBCKT RCRT_COLUMN BL BLB WL0 WL1 PREB VDD VSS
X0 BL PREB VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.265 pd=2.53 as=0.265 ps=2.53 w=1 l=0.35
X1 VDD XCELL0_QB XCELL0_Q VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0637 pd=0.735 as=0.12058 ps=1.44 w=0.455 l=0.48
X2 XCELL0_QB XCELL0_Q VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12058 pd=1.44 as=0.0637 ps=0.735 w=0.455 l=0.48
X3 BL WL0 XCELL0_Q VSS sky130_fd_pr__nfet_01v8_lvt ad=0.11925 pd=1.43 as=0.17263 ps=1.395 w=0.45 l=0.355
X4 XCELL0_QB WL0 BLB VSS sky130_fd_pr__nfet_01v8_lvt ad=0.17263 pd=1.395 as=0.11925 ps=1.43 w=0.45 l=0.355
X5 VDD XCELL1_QB XCELL1_Q VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0637 pd=0.735 as=0.12058 ps=1.44 w=0.455 l=0.48
X6 BL WL1 XCELL1_Q VSS sky130_fd_pr__nfet_01v8_lvt ad=0.11925 pd=1.43 as=0.17263 ps=1.395 w=0.45 l=0.355
X7 XCELL1_QB WL1 BLB VSS sky130_fd_pr__nfet_01v8_lvt ad=0.17263 pd=1.395 as=0.11925 ps=1.43 w=0.45 l=0.355
CW0 BL BLB 5.6E-17
CW1 BL VSS 4.9E-16
CW2 BLB VSS 4.8E-16
CW3 BL XCELL0_Q 3.3E-17
CW4 BLB XCELL1_QB 3.5E-17
CW5 VDD VSS 1.06E-15
.ENDS RCRT_COLUMN
