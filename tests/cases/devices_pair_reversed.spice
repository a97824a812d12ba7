* ===========================================================================
* devices_pair_reversed.spice  The same two offenders in the other order
* ===========================================================================

.subckt pair_reversed in out VDD VSS
xf  VDD  in  out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=1     l=0.49
xn  out  in  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.35
xp  out  in  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.35
.ends pair_reversed
