* ===========================================================================
* devices_primitive.spice  A primitive resistor in place of a kit device
* ===========================================================================

.subckt primitive in out VSS
xn  out  in  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=0.42  l=0.35
r1  out  VSS  10k
.ends primitive
