* ===========================================================================
* devices_no_length.spice  A transistor without its length
* ===========================================================================

.subckt no_length in out VSS
xn  out  in  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42
.ends no_length
