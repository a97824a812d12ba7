* ===========================================================================
* padload_linear.spice  Pad of linear capacitors and one MIM
* ===========================================================================

.subckt sigpad pad core VDD VSS
cground  pad  VSS  200f
csupply  pad  VDD  50f
xc1      pad  VSS  sky130_fd_pr__cap_mim_m3_1  w=10 l=10
rcore    pad  core 300
ccore    core VSS  20f
.ends sigpad
