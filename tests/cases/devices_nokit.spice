* ===========================================================================
* devices_nokit.spice  A transistor whose model the kit does not define
* ===========================================================================

.subckt nokit_cell in out VSS
xn  out  in  VSS  VSS  nokit  w=0.42  l=0.35
.ends nokit_cell
