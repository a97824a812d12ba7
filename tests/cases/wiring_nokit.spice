* ===========================================================================
* wiring_nokit.spice  A transistor whose model has no gate figures
* ===========================================================================

.subckt chain a y VDD VSS
xn   y  a  VSS  VSS  nokit  w=1  l=0.35
.ends chain
