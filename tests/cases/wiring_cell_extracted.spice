* ===========================================================================
* wiring_cell_extracted.spice  Extracted chain with coupling, unnamed and stray nets
* ===========================================================================

.subckt chain a y VDD VSS
X0 b a VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.35
X1 b a VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X2 y b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
X3 y b net_1_25_2_5 VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35
X4 net_1_25_2_5 b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=2
X5 VDD y VSS VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5
X6 y VSS VSS sky130_fd_pr__res_high_po_0p35 l=2
X7 stray VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
Cw0 VDD VSS 1e-14
Cw1 VDD a 1.5e-15
Cw2 VSS a 2.25e-15
Cw3 a b 5e-16
Cw4 VSS b 3.5e-15
Cw5 VSS y 4e-15
Cw6 b y
+ 7.5e-16
Cw7 VSS net_1_25_2_5 2e-16
Cw8 VSS stray 1e-16
Cw9 VSS y 1f
.ends chain
