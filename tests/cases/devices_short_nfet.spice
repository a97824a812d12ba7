* ===========================================================================
* devices_short_nfet.spice  An lvt NMOS just under its least length
* ===========================================================================

.subckt short_nfet in out VSS
xn  out  in  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.34
.ends short_nfet
