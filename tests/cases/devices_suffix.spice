* ===========================================================================
* devices_suffix.spice  A length written with an SI suffix
* ===========================================================================

.subckt suffix in out VSS
xn  out  in  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.35u
.ends suffix
