* ===========================================================================
* wiring_one.spice  One transistor for the gate load by hand
* ===========================================================================

.subckt one g d VSS
xn   d  g  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=1.5  l=0.35
.ends one
