* ===========================================================================
* devices_text_width.spice  A transistor whose width is not a number
* ===========================================================================

.subckt text_width in out VSS
xn  out  in  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=wide  l=0.35
.ends text_width
