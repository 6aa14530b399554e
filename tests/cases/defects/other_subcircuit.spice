* the xcell0 Q-side pull-up only in another subcircuit, whose name begins with the column's
.subckt rcrt_column_spare BL BLB WL0 PREB VDD VSS
X1 VDD xcell0_qb xcell0_q VDD sky130_fd_pr__pfet_01v8_lvt ad=0.0637 pd=0.735 as=0.12058 ps=1.44 w=0.455 l=0.48
X2 xcell0_qb xcell0_q VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12058 pd=1.44 as=0.0637 ps=0.735 w=0.455 l=0.48
.ends rcrt_column_spare
.subckt rcrt_column BL BLB WL0 PREB VDD VSS
X2 xcell0_qb xcell0_q VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.12058 pd=1.44 as=0.0637 ps=0.735 w=0.455 l=0.48
X3 xcell0_q WL0 BL VSS sky130_fd_pr__nfet_01v8_lvt ad=0.17263 pd=1.395 as=0.11925 ps=1.43 w=0.45 l=0.355
X4 BLB WL0 xcell0_qb VSS sky130_fd_pr__nfet_01v8_lvt ad=0.11925 pd=1.43 as=0.17263 ps=1.395 w=0.45 l=0.355
.ends rcrt_column
