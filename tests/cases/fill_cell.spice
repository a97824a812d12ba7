* ===========================================================================
* fill_cell.spice  Inverter template with named sizes
* ===========================================================================

.subckt fill_cell in out VDD VSS
xp  out  in  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${wp} l=${length}
xn  out  in  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=${wn} l=${length} nf=${units}
.ends fill_cell
