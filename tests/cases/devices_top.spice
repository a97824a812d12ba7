* ===========================================================================
* devices_top.spice  Top cell that holds only cell instances
* ===========================================================================

.subckt top in out VDD VSS
xleft   in   mid  VDD  VSS  least
xright  mid  out  VDD  VSS  least
.ends top
