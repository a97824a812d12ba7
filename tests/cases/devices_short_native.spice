* ===========================================================================
* devices_short_native.spice  A native NMOS just under its least length
* ===========================================================================

.subckt short_native in out VDD VSS
xf  VDD  in  out  VSS  sky130_fd_pr__nfet_03v3_nvt  w=1  l=0.49
.ends short_native
