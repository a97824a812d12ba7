* ===========================================================================
* devices_hvt.spice  A PMOS of a flavour outside the set
* ===========================================================================

.subckt hvt in out VDD
xp  out  in  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt  w=1  l=0.35
.ends hvt
