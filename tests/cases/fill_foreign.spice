* ===========================================================================
* fill_foreign.spice  Template naming sizes of another cell
* ===========================================================================

.subckt fill_foreign a b VSS
xr  a  b  VSS  sky130_fd_pr__res_high_po_0p35  w=0.35 l=${fill_other.wide}
xc  a  VSS  sky130_fd_pr__cap_mim_m3_1  w=${fill_cell.wp} l=${fill_cell.wp}
.ends fill_foreign
