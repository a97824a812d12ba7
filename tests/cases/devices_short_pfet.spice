* ===========================================================================
* devices_short_pfet.spice  An lvt PMOS just under its least length
* ===========================================================================

.subckt short_pfet in out VDD
xp  out  in  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=1  l=0.34
.ends short_pfet
