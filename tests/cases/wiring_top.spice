* ===========================================================================
* wiring_top.spice  The chain placed with a load on its output
* ===========================================================================

.subckt top in out VDD VSS
xc   in   out  VDD  VSS  chain
xl   VSS  out  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1  l=0.35
.ends top
