* ===========================================================================
* fill_unknown.spice  Template naming a size that is not listed
* ===========================================================================

.subckt fill_unknown in out VDD VSS
xp  out  in  VDD  VDD  sky130_fd_pr__pfet_01v8_lvt  w=${wp} l=0.35
.ends fill_unknown
