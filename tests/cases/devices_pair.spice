* ===========================================================================
* devices_pair.spice  Two offenders around a sound transistor
* ===========================================================================

.subckt pair in out VDD VSS
xp  out  in  VDD  VDD  sky130_fd_pr__pfet_01v8_hvt  w=1     l=0.35
xn  out  in  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.35
xf  VDD  in  out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=1     l=0.49
.ends pair
