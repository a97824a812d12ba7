* ===========================================================================
* wiring_cell.spice  Two inverting stages with a stacked pull-down
* ===========================================================================

.subckt chain a y VDD VSS
xp1  b    a  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35
xn1  b    a  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.35
xp2  y    b  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.35
xn2  y    b  mid  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2  l=0.35
xn3  mid  b  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=2  l=2
xf   VDD  y  VSS  VSS  sky130_fd_pr__nfet_03v3_nvt  w=4  l=0.5
xr   y    VSS  VSS       sky130_fd_pr__res_high_po_0p35  l=2
.ends chain
